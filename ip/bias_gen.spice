.subckt bias_gen vdd vss pb pd pd_b

* multiplier mirror, self-cascoded
XP1 p1 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58   $ large, the mirror ratio sets v0 and most of the bias mismatch
XPC1 pm pm p1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ wide, holds p1 near 0.19 v under vdd
XP2 p2 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPC2 ng pm p2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* weak inversion pair, ratio 8
XNC1 ng ng d1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ wide lvt self-cascode, low vgs leaves n1 its vds
XN1 d1 ng tap vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ source on the tap lifts ng by v0
XNC2 pm ng d2 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XN2A d2 ng src vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2B d2 ng src vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2C d2 ng src vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2D d2 ng src vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2E d2 ng src vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2F d2 ng src vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2G d2 ng src vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2H d2 ng src vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* resistor string
* both branch currents meet in the bottom part, so the tap sits at
* v0 = 2 (r_bottom / r_top) n ut ln 8, a ratio of the string and free of the sheet
XRT src tap vss sky130_fd_pr__res_high_po w=0.35 l=150   $ about 0.44 ua a branch at tt
XRB tap vss vss sky130_fd_pr__res_high_po w=0.35 l=350   $ v0 near 0.31 v at 27 c

* square-law converter
* nb's overdrive is vgs1 - vth + v0, so i = beta v0^2 with the thresholds of n1 and nb cancelling
XNCB pb ng nb vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XNB nb ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.67 ua at tt in strong inversion

* pb diode, two units
XPB1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ unit copied by every pb consumer
XPB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up
* The copy current lifts hold through two narrow diodes to within 0.3 to 0.5 V of vdd, which turns the
* kick device off by current rather than by the level of ng. With no bias, hold sits low and the kick
* device drives ng.
XPC hold pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ unit copy of the output current
XNH1 hold hold mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ narrow and long for a high hold level
XNH2 mid mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ narrow and long for a high hold level
XPS ng hold kick vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ standard vth keeps leakage low at ff_hot
XPK kick pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ opens the kick path in power-down, so it cannot fight the ng pull-down
XCH hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ holds hold low against coupling from the ramp

* power-down
* pb must reach vdd well inside the shortest power-down, so the pull-up is sized for some 70 pf of unit gates
XDPB pb pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ standard vth, leaks little into pb when off
XDNG ng pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDH hold pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ re-arms the kick: the hold diodes stop conducting two thresholds up

* wire load
Cpb pb vss 30f
Cpm pm vss 10f
Cng ng vss 10f
Csrc src vss 3f
Ctap tap vss 5f
Cnb nb vss 3f
Chold hold vss 3f
Cmid mid vss 2f
Ckick kick vss 2f
.ends bias_gen
