* The cells of bench trim
* ztc_core, extracted by Magic
.subckt ztc_core vdd vss
.ends
* bias_gen
.subckt bias_gen vdd vss pb
.ends
