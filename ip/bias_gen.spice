.subckt bias_gen vdd vss pb pd pd_b

* multiplier mirror, self-cascoded, in equal fingers
XP1_1 p1 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58   $ large, the mirror ratio sets v0 and most of the bias mismatch
XP1_2 p1 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58
XP2_1 p2 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58
XP2_2 p2 pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58
XPC1_1 pm pm p1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ wide for p1's vsd, long for the gain that keeps p2 off the supply
XPC1_2 pm pm p1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC1_3 pm pm p1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC1_4 pm pm p1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC1_5 pm pm p1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC1_6 pm pm p1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC1_7 pm pm p1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC1_8 pm pm p1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC2_1 ng pm p2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC2_2 ng pm p2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC2_3 ng pm p2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC2_4 ng pm p2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC2_5 ng pm p2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC2_6 ng pm p2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC2_7 ng pm p2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC2_8 ng pm p2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* weak inversion pair, ratio 8, and its cascodes, in fingers of 16 um
XNC1_1 ng ng d1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ wide lvt, low vgs leaves the pair its vds and flattens line regulation over temperature
XNC1_2 ng ng d1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC1_3 ng ng d1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC1_4 ng ng d1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC1_5 ng ng d1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC1_6 ng ng d1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC1_7 ng ng d1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC1_8 ng ng d1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC1_9 ng ng d1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC1_10 ng ng d1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2_1 pm ng d2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2_2 pm ng d2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2_3 pm ng d2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2_4 pm ng d2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2_5 pm ng d2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2_6 pm ng d2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2_7 pm ng d2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2_8 pm ng d2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2_9 pm ng d2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2_10 pm ng d2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN1_1 d1 ng tap vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ source on the tap lifts ng by v0
XN1_2 d1 ng tap vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2A_1 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2A_2 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2B_1 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2B_2 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2C_1 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2C_2 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2D_1 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2D_2 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2E_1 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2E_2 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2F_1 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2F_2 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2G_1 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2G_2 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2H_1 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2H_2 d2 ng src vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* resistor string in 50 um segments
* both branch currents meet in the bottom part, so the tap sits at
* v0 = 2 (r_bottom / r_top) n ut ln 8, a ratio of the string and free of the sheet.
* Equal segments, heads included, make the ratio exactly 7 / 3.
XRT1 src rt1 vss sky130_fd_pr__res_high_po w=0.35 l=50   $ about 0.44 ua a branch at tt
XRT2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRT3 rt2 tap vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB1 tap rb1 vss sky130_fd_pr__res_high_po w=0.35 l=50   $ v0 near 0.31 v at 27 c
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB7 rb6 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
XRD1 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=50   $ dummy segments at the ends of the array
XRD2 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=50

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

.ends bias_gen
