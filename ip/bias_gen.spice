.subckt bias_gen vdd vss pb

* lvt mirror
XP1A pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ unit copied by every pb consumer
XP1B pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ unit
XP2A ng pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ unit
XP2B ng pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ unit

* nmos pair
XN1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ w/l 1/3 for about 0.15 v overdrive
XN2A pb ng src vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ k of 8 lowers the gain from mirror offset
XN2B pb ng src vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2C pb ng src vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2D pb ng src vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2E pb ng src vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2F pb ng src vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2G pb ng src vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2H pb ng src vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source resistor
XR1 src r1 vss sky130_fd_pr__res_high_po w=0.35 l=18   $ seven units set 0.8 ua a branch at tt
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=18
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=18
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=18
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=18
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=18
XR7 r6 vss vss sky130_fd_pr__res_high_po w=0.35 l=18

* start-up
* The copy current lifts hold through two narrow diodes to within 0.3 to 0.5 V of vdd, which turns the
* kick device off by current rather than by the level of ng. With no bias, hold sits low and the kick
* device drives ng.
XPC hold pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ unit copy of the branch current
XNH1 hold hold mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ narrow and long for a high hold level
XNH2 mid mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ narrow and long for a high hold level
XPS ng hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ standard vth keeps leakage low at ff_hot
XCH hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ holds hold low against coupling from the ramp

* wire load
Cpb pb vss 20f
Cng ng vss 5f
Csrc src vss 3f
Cr1 r1 vss 1f
Cr2 r2 vss 1f
Cr3 r3 vss 1f
Cr4 r4 vss 1f
Cr5 r5 vss 1f
Cr6 r6 vss 1f
Chold hold vss 3f
Cmid mid vss 2f
.ends bias_gen
