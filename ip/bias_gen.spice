.subckt bias_gen vdd vss pb pd pd_b

* multiplier mirror, self-cascoded
XP1 p1 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58   $ large, the mirror ratio sets v0 and most of the bias mismatch
XPC1 pm pm p1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ wide for p1's vsd, long for the gain that keeps p2 off the supply
XP2 p2 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
XPC2 ng pm p2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* weak inversion pair, ratio 8
XNC1 ng ng d1 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58   $ wide lvt, low vgs leaves the pair its vds and flattens line regulation over temperature
XN1 d1 ng tap vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ source on the tap lifts ng by v0
XNC2 pm ng d2 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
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
XNB1 x ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.67 ua at tt in strong inversion; a second copy feeds the fourth pb unit
XNB2 x ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ copies of one width keep nb's threshold on n1's

* pb reference, three units on x and one diode
* x sits a gate-source voltage under vb, so the three units' vsd follows the supply as the legs' does
* and their ratio to the legs stays put. mng carries the diode's current and closes the loop that
* sets pb. The diode keeps a vsd of its own, a quarter of the old error, because a smaller one let
* the kick leave pb low for tens of microseconds.
XPB1 x pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ unit copied by every pb consumer
XPB2 x pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB3 x pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNG pb vb x vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ wide lvt, x about 0.6 v and flat over temperature
XPU pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ a whole unit pulls pb back up after the kick

* bias vb for mng, about 1.12 v at tt
XPV vb pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ a fifth of the multiplier's mirror, one device for headroom at ss_cold
XMV1 vb vb mv vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ near its flat point, so vb falls only as fast as mng's vgs
XMV2 mv mv vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ wide lvt sets x between nb's vdsat and pb, 0.55 to 0.69 v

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
Cx x vss 5f
Cvb vb vss 3f
Cmv mv vss 2f
Chold hold vss 3f
Cmid mid vss 2f
Ckick kick vss 2f
.ends bias_gen
