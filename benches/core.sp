AlgebraicRef drawn core output at the untrimmed code
.include ../ip/bias_gen.spice
.include ../ip/ota.spice

VDD vdd 0 dc {vdd}
* core pins through 1 kOhm, code 8
VON3 drive_on3 0 {vdd}
RON3 drive_on3 trim_on3 1k
VON2 drive_on2 0 0
RON2 drive_on2 trim_on2 1k
VON1 drive_on1 0 0
RON1 drive_on1 trim_on1 1k
VON0 drive_on0 0 0
RON0 drive_on0 trim_on0 1k
VOFF3 drive_off3 0 0
ROFF3 drive_off3 trim_off3 1k
VOFF2 drive_off2 0 {vdd}
ROFF2 drive_off2 trim_off2 1k
VOFF1 drive_off1 0 {vdd}
ROFF1 drive_off1 trim_off1 1k
VOFF0 drive_off0 0 {vdd}
ROFF0 drive_off0 trim_off0 1k

* running, power-down controls through 1 kOhm
VPD drive_pd 0 0
RPD drive_pd pd 1k
VPDB drive_pd_b 0 {vdd}
RPDB drive_pd_b pd_b 1k
xbias vdd 0 pb pd pd_b bias_gen
xcore vdd 0 pb vn vp vc trim_on3 trim_on2 trim_on1 trim_on0 trim_off3 trim_off2 trim_off1 trim_off0 ztc_core
xbuffer vdd 0 pb vc vref vref pd ota

* vref load
CLOAD vref 0 20p
RLOAD vref 0 1meg

.control
set num_threads=1
op
let vc_out = v(vc)
echo "vc = $&vc_out"
.endc
.end
