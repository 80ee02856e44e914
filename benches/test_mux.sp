test mux on-resistance from vn to tpin at the lowest supply
.include ../ip/test_mux.spice

* 1.6 V at every corner, since the gates are weakest there
VDD vdd 0 1.6
VPB pb 0 1.05

* vn selected
VSEL_VN sel_vn 0 1.6
VSEL_VN_B sel_vn_b 0 0
VSEL_VP sel_vp 0 0
VSEL_VP_B sel_vp_b 0 1.6
VSEL_BIAS sel_bias 0 0
VSEL_BIAS_B sel_bias_b 0 1.6

* operating levels, the pin stepped 10 mV above vn
VVN vn 0 1.04
VVP vp 0 1.28
VTPIN tpin 0 1.04

Xmux vdd 0 pb vn vp tpin sel_vn sel_vn_b sel_vp sel_vp_b sel_bias sel_bias_b test_mux

.control
set num_threads=1
save i(vvn)
dc vtpin 1.04 1.05 0.01
* the difference of two points cancels the off gates' leakage into the pin
let step_current = i(vvn)[1] - i(vvn)[0]
let ron_vn = 0.01 / step_current / 1000
echo "ron_vn_kohm = $&ron_vn"
.endc
.end
