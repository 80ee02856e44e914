output buffer operating point with the bias generator

.param vc_target=0.55

* supply ramp
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1
Vmeter vdd vdd_ota 0

Xbias vdd 0 pb bias_gen

* input divider
* the top leg scales with the corner's supply so that vc stays near 0.55 v
XRTOP vdd inp 0 sky130_fd_pr__res_high_po w=0.35 l={100*(vdd-vc_target)/vc_target}
XRBOTTOM inp 0 0 sky130_fd_pr__res_high_po w=0.35 l=100

Xota vdd_ota 0 pb inp out out ota

* vref load
CLOAD out 0 20p
RLOAD out 0 1meg

.control
set num_threads=1
save inp out vdd_ota i(vmeter) xota.common @m.xota.xmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 50n 150u 0 100n

* late window, after start-up
* the tail margin uses the model's own vdsat of one tail unit
meas tran vc avg v(inp) from=130u to=150u
meas tran vref avg v(out) from=130u to=150u
meas tran ota_current avg i(vmeter) from=130u to=150u
let tail_vsd = v(vdd_ota) - v(xota.common)
meas tran vsd_tail avg tail_vsd from=130u to=150u
meas tran vdsat_tail avg @m.xota.xmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=130u to=150u
let offset_mv = 1000*(vref - vc)
let ota_ua = 1e6*ota_current
let tail_margin = vsd_tail - abs(vdsat_tail)
echo "vc = $&vc"
echo "offset_mv = $&offset_mv"
echo "ota_ua = $&ota_ua"
echo "tail_margin = $&tail_margin"
.endc
.end
