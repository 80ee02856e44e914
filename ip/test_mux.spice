.subckt test_mux vdd vss pb vn vp tpin sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b

* vn gate
* Each side is a tee whose middle is held at the far rail when off, so no level of the pin reaches vn
* through an off device. Single devices leaked into vn and vp from the pin when hot: 2.2 mV on vref
* with the pin near vdd, 0.11 mV with it near vss.
XNVN vn sel_vn teen_vn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ carries the low end of the range
XNVNT teen_vn sel_vn tpin vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPVNU teen_vn sel_vn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ takes the outer nfet's leakage
XPVN vn sel_vn_b tee_vn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ lvt covers the middle at 1.6 v
XPVNT tee_vn sel_vn_b tpin vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNVND tee_vn sel_vn_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ takes the outer pfet's leakage

* vp gate
XNVP vp sel_vp teen_vp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNVPT teen_vp sel_vp tpin vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPVPU teen_vp sel_vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPVP vp sel_vp_b tee_vp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPVPT tee_vp sel_vp_b tpin vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNVPD tee_vp sel_vp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias copy gate
XNBC copy sel_bias tpin vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBC copy sel_bias_b tpin vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bias copy leg
XPCOPY copy copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ pb unit

* copy gate switch
* The copy gate is parked on vdd rather than left floating, so the leg draws nothing when deselected.
XNGATE copy_gate sel_bias pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ gate charge only
XPGATE copy_gate sel_bias_b pb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long l cuts leakage into pb
XPPARK copy_gate sel_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ gate charge only

.ends test_mux
