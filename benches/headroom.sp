AlgebraicRef core leg headroom at codes 8 and 15
.include ../ip/bias_gen.spice
.include ../ip/ctrl.spice
.include ../ip/ztc_core.spice

.param high=1
VDD vdd 0 dc {vdd}
* pins through 1 kOhm, code 8 or 15
VEN drive_en 0 {vdd}
REN drive_en en 1k
VTRIM3 drive_trim3 0 {vdd}
RTRIM3 drive_trim3 trim3 1k
VTRIM2 drive_trim2 0 {high*vdd}
RTRIM2 drive_trim2 trim2 1k
VTRIM1 drive_trim1 0 {high*vdd}
RTRIM1 drive_trim1 trim1 1k
VTRIM0 drive_trim0 0 {high*vdd}
RTRIM0 drive_trim0 trim0 1k
VTSEL1 drive_tsel1 0 0
RTSEL1 drive_tsel1 tsel1 1k
VTSEL0 drive_tsel0 0 0
RTSEL0 drive_tsel0 tsel0 1k

xbias vdd 0 pb pd pd_b bias_gen
xctrl vdd 0 en trim3 trim2 trim1 trim0 tsel1 tsel0 trim_on3 trim_on2 trim_on1 trim_on0
+ trim_off3 trim_off2 trim_off1 trim_off0 sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b pd pd_b ctrl
xcore vdd 0 pb vn vp vc trim_on3 trim_on2 trim_on1 trim_on0 trim_off3 trim_off2 trim_off1 trim_off0 ztc_core
* the buffer input is a gate, the mux off: neither loads the core at dc

* replica legs probe the drawn core's legs, whose devices the extraction renames
XREPP repp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
EREPP repp 0 vp 0 1
XREPN repn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
EREPN repn 0 vn 0 1

.control
set num_threads=1
op
let sat_p = abs(@m.xrepp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_n = abs(@m.xrepn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_p15 = v(vdd) - v(vp) - sat_p
let margin_n = v(vdd) - v(vn) - sat_n
let vp15 = v(vp)
echo "vp15 = $&vp15"
echo "margin_p15 = $&margin_p15"
echo "margin_n = $&margin_n"
alterparam high=0
reset
op
let margin_p8 = v(vdd) - v(vp) - abs(@m.xrepp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vp8 = v(vp)
echo "vp8 = $&vp8"
echo "margin_p8 = $&margin_p8"
.endc
.end
