.subckt algebraicref vdd vss vref en trim3 trim2 trim1 trim0 tsel1 tsel0 tpin

* bias
xbias vdd vss pb pd pd_b bias_gen

* power-down, select and trim decode
xctrl vdd vss en trim3 trim2 trim1 trim0 tsel1 tsel0 trim_on3 trim_on2 trim_on1 trim_on0
+ trim_off3 trim_off2 trim_off1 trim_off0 sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b pd pd_b ctrl

* reference core
xcore vdd vss pb vn vp vc trim_on3 trim_on2 trim_on1 trim_on0 trim_off3 trim_off2 trim_off1 trim_off0 ztc_core

* output buffer in unity gain
xota vdd vss pb vc vref vref pd ota

* tester access
xmux vdd vss pb vn vp tpin sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b test_mux

.ends algebraicref
