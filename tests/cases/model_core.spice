* small core for the netlist reader
.subckt ztc_core vdd vss pb vn vp vc trim_on3 trim_on2 trim_on1 trim_on0 trim_off3 trim_off2 trim_off1 trim_off0
X1 vn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8
X2 vdd pb vp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8
X3 vp gate0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8
X4 vp gate1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8
X5 vp gate2 vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=20 l=8
X6 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8
X7 vp gate3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8
X8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8
X9 vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8
X10 vss vss vp vp sky130_fd_pr__pfet_01v8 w=1.8 l=1
X11 gate0 trim_on0 pb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X12 vn mid vss sky130_fd_pr__res_high_po_0p35 l=100
X13 mid vc vss sky130_fd_pr__res_high_po_0p35 l=100
X14 vp vc vss sky130_fd_pr__res_high_po_0p35 l=100
X15 vc vss vss sky130_fd_pr__res_high_po_0p35 l=100
X16 vc vss sky130_fd_pr__cap_mim_m3_1 l=28 w=28
C1 vc vdd 1f
.ends ztc_core
