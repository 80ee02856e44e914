output buffer operating point with the bias generator

.param vc_target=0.55

* supply ramp
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vmeter vdd vdd_ota 0

* running, power-down controls through 1 kOhm
VPD drive_pd 0 0
RPD drive_pd pd 1k
VPDB drive_pd_b 0 pwl(0 0 10u {vdd})
RPDB drive_pd_b pd_b 1k
Xbias vdd 0 pb pd pd_b bias_gen

* input divider
* the top leg scales with the corner's supply so that vc stays near 0.55 v
XRTOP vdd inp 0 sky130_fd_pr__res_high_po w=0.35 l={100*(vdd-vc_target)/vc_target}
XRBOTTOM inp 0 0 sky130_fd_pr__res_high_po w=0.35 l=100

Xota vdd_ota 0 pb inp out out pd ota

* vref load
CLOAD out 0 20p
RLOAD out 0 1meg

* replica of a tail unit, on its own copy of the supply so that it stays out of the buffer's current
* It is placed after the circuit so that the circuit keeps its own mismatch draws. The kit uses mult only
* to scale the threshold mismatch, so a large mult leaves the replica nominal.
EVDD vdd_copy 0 vdd_ota 0 1
EPB pb_copy 0 pb 0 1
ECOMMON common_copy 0 xota.common 0 1
XREPMT common_copy pb_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1e12

.control
set num_threads=1
save inp out vdd_ota i(vmeter) xota.common @m.xrepmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 50n 150u 0 100n

* late window, after start-up
* the tail margin uses the model's own vdsat of a tail unit, read on its replica
meas tran vc avg v(inp) from=130u to=150u
meas tran vref avg v(out) from=130u to=150u
meas tran ota_current avg i(vmeter) from=130u to=150u
let tail_vsd = v(vdd_ota) - v(xota.common)
meas tran vsd_tail avg tail_vsd from=130u to=150u
meas tran vdsat_tail avg @m.xrepmt.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=130u to=150u
let offset_mv = 1000*(vref - vc)
let ota_ua = 1e6*ota_current
let tail_margin = vsd_tail - abs(vdsat_tail)
echo "vc = $&vc"
echo "offset_mv = $&offset_mv"
echo "ota_ua = $&ota_ua"
echo "tail_margin = $&tail_margin"
.endc
.end
