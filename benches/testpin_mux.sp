test mux settling onto a 10 pF tester load

* supply ramp
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1

* running, power-down controls through 1 kOhm
VPD drive_pd 0 0
RPD drive_pd pd 1k
VPDB drive_pd_b 0 pwl(0 0 10u {vdd})
RPDB drive_pd_b pd_b 1k
Xbias vdd 0 pb pd pd_b bias_gen

* vn diode on four pb units
XLN1 vn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLN2 vn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLN3 vn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLN4 vn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN vn vn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vp diode on four pb units, own n-well on its source
XLP1 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLP2 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLP3 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLP4 vp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP 0 0 vp vp sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* select lines from kit inverters
Vsel_vn drive_vn 0 pwl(0 0 20u 0 20.001u {vdd} 125u {vdd} 125.001u 0)
Rsel_vn drive_vn in_vn 1k
Xinv_vn_b in_vn 0 0 vdd vdd sel_vn_b sky130_fd_sc_hd__inv_1
Xinv_vn sel_vn_b 0 0 vdd vdd sel_vn sky130_fd_sc_hd__inv_1

Vsel_vp drive_vp 0 pwl(0 0 125u 0 125.001u {vdd})
Rsel_vp drive_vp in_vp 1k
Xinv_vp_b in_vp 0 0 vdd vdd sel_vp_b sky130_fd_sc_hd__inv_1
Xinv_vp sel_vp_b 0 0 vdd vdd sel_vp sky130_fd_sc_hd__inv_1

Vsel_bias drive_bias 0 0
Rsel_bias drive_bias in_bias 1k
Xinv_bias_b in_bias 0 0 vdd vdd sel_bias_b sky130_fd_sc_hd__inv_1
Xinv_bias sel_bias_b 0 0 vdd vdd sel_bias sky130_fd_sc_hd__inv_1

Xmux vdd 0 pb vn vp tpin sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b test_mux

* tester load
Ctester tpin 0 10p

.control
set num_threads=1
save vn vp tpin
tran 10n 225u 0 100n
meas tran tpin_vn find v(tpin) at=120u
meas tran node_vn find v(vn) at=120u
meas tran tpin_vp find v(tpin) at=225u
meas tran node_vp find v(vp) at=225u
let err_vn_mv = 1000*abs(tpin_vn - node_vn)
let err_vp_mv = 1000*abs(tpin_vp - node_vp)
echo "vn = $&node_vn"
echo "vp = $&node_vp"
echo "err_vn_mv = $&err_vn_mv"
echo "err_vp_mv = $&err_vp_mv"
.endc
.end
