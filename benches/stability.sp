AlgebraicRef buffer loop gain in unity gain with its load
.include ../ip/bias_gen.spice
.include ../ip/ctrl.spice
.include ../ip/ztc_core.spice
.include ../ip/ota.spice
.include ../ip/test_mux.spice

VDD vdd 0 dc {vdd}
* pins through 1 kOhm, untrimmed code 8, test mux off
VEN drive_en 0 {vdd}
REN drive_en en 1k
VTRIM3 drive_trim3 0 {vdd}
RTRIM3 drive_trim3 trim3 1k
VTRIM2 drive_trim2 0 0
RTRIM2 drive_trim2 trim2 1k
VTRIM1 drive_trim1 0 0
RTRIM1 drive_trim1 trim1 1k
VTRIM0 drive_trim0 0 0
RTRIM0 drive_trim0 trim0 1k
VTSEL1 drive_tsel1 0 0
RTSEL1 drive_tsel1 tsel1 1k
VTSEL0 drive_tsel0 0 0
RTSEL0 drive_tsel0 tsel0 1k

* the top level, with the feedback wire broken by a series source
xbias vdd 0 pb pd pd_b bias_gen
xctrl vdd 0 en trim3 trim2 trim1 trim0 tsel1 tsel0 trim_on3 trim_on2 trim_on1 trim_on0
+ trim_off3 trim_off2 trim_off1 trim_off0 sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b pd pd_b ctrl
xcore vdd 0 pb vn vp vc trim_on3 trim_on2 trim_on1 trim_on0 trim_off3 trim_off2 trim_off1 trim_off0 ztc_core
xota vdd 0 pb vc feedback vref pd ota
xmux vdd 0 pb vn vp tpin sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b test_mux

* inn is a gate, so the series injection gives the loop gain exactly
VINJECT feedback vref dc 0 ac 1

* loads
CTESTER tpin 0 10p
CLOAD vref 0 20p
RLOAD vref 0 1meg

.control
set num_threads=1
ac dec 40 1 100meg
wrdata loop.txt -v(vref)/v(feedback)
.endc
.end
