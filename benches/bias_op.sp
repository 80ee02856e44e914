bias generator operating point and start-up

* supply ramp
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1

* running, power-down controls through 1 kOhm
VPD drive_pd 0 0
RPD drive_pd pd 1k
VPDB drive_pd_b 0 pwl(0 0 10u {vdd})
RPDB drive_pd_b pd_b 1k
Xbias vdd 0 pb pd pd_b bias_gen

* pb load: core legs 29, buffer 22, test mux copy 1
XL1 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL2 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL3 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL4 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL5 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL6 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL7 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL8 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL9 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL10 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL11 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL12 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL13 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL14 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL15 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL16 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL17 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL18 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL19 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL20 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL21 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL22 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL23 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL24 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL25 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL26 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL27 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL28 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL29 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL30 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL31 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL32 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL33 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL34 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL35 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL36 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL37 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL38 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL39 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL40 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL41 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL42 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL43 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL44 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL45 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL46 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL47 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL48 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL49 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL50 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL51 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XL52 sink pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNSINK sink sink 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replicas of nb, the kick device and the stacked devices
* The replicas are placed after the circuit so that it keeps its own mismatch draws. The kit uses mult
* only to scale the threshold mismatch, so a large mult leaves each replica nominal.
ENG ng_copy 0 xbias.ng 0 1
EPB pb_copy 0 pb 0 1
EX x_copy 0 xbias.x 0 1
EVB vb_copy 0 xbias.vb 0 1
EPM pm_copy 0 xbias.pm 0 1
ED2 d2_copy 0 xbias.d2 0 1
EP2 p2_copy 0 xbias.p2 0 1
EHOLD hold_copy 0 xbias.hold 0 1
EKICK kick_copy 0 xbias.kick 0 1
XREPNB x_copy ng_copy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e12
XREPPS ng_copy hold_copy kick_copy vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e12
XREPNC2 pm_copy ng_copy d2_copy 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1e12
XREPPC2 ng_copy pm_copy p2_copy vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1e12
XREPMNG pb_copy vb_copy x_copy 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1e12
XREPPV vb_copy pm_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=1e12

.control
set num_threads=1
save vdd pb xbias.ng xbias.pm xbias.d2 xbias.p2 xbias.x xbias.vb @m.xrepnb.msky130_fd_pr__nfet_01v8[id] @m.xrepps.msky130_fd_pr__pfet_01v8[id]
save @m.xrepnc2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xreppc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xrepnb.msky130_fd_pr__nfet_01v8[vdsat] @m.xrepmng.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xreppv.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 20n 100u 0 50n
let ibranch = @m.xrepnb.msky130_fd_pr__nfet_01v8[id]
let istart = abs(@m.xrepps.msky130_fd_pr__pfet_01v8[id])
meas tran ibias avg ibranch from=90u to=100u
meas tran istartup avg istart from=90u to=100u

* saturation margins of the stacked devices at the end of the run
let m_nc2 = v(xbias.pm) - v(xbias.d2) - abs(@m.xrepnc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_nb = v(xbias.x) - abs(@m.xrepnb.msky130_fd_pr__nfet_01v8[vdsat])
let m_pc2 = v(xbias.p2) - v(xbias.ng) - abs(@m.xreppc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_nc2 find m_nc2 at=100u
meas tran margin_nb find m_nb at=100u
meas tran margin_pc2 find m_pc2 at=100u
let m_mng = v(pb) - v(xbias.x) - abs(@m.xrepmng.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_pv = v(vdd) - v(xbias.vb) - abs(@m.xreppv.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran margin_mng find m_mng at=100u
meas tran margin_pv find m_pv at=100u
let stack_margin = min(min(min(margin_nc2, margin_nb), margin_pc2), min(margin_mng, margin_pv))

* two nb copies carry the bias current
let ibias_total = 2*ibias
let ibias_ua = ibias_total*1e6
let startup_ua = istartup*1e6
let startup_ratio_pct = 100*istartup/ibias_total
let threshold = 0.9*ibias
meas tran t90 when ibranch=$&threshold rise=1
let start_us = t90*1e6
echo "ibias_ua = $&ibias_ua"
echo "startup_ua = $&startup_ua"
echo "startup_ratio_pct = $&startup_ratio_pct"
echo "stack_margin = $&stack_margin"
echo "start_us = $&start_us"
.endc
.end
