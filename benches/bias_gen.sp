bias generator alone: pb unit current against beta v0^2 of the square-law converter
.include ../ip/bias_gen.spice

* supply ramp, running
Vsupply vdd 0 pwl(0 0 10u {vdd})
VPD pd 0 0
VPDB pd_b 0 pwl(0 0 10u {vdd})
Xbias vdd 0 pb pd pd_b bias_gen

* pb load: the gates of the pb units outside the block, and one unit with its drain held at 0.9 V
CUNITS pb vdd 66p
VUNIT unit_drain 0 0.9
XUNIT unit_drain pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* beta of nb from a replica of its two copies in parallel, with the drain on x and the gate 25 mV either
* side of ng. The slope of the square root of the current gives beta in i = beta vov^2 without the
* threshold. A large mult leaves each replica nominal, since the kit uses mult only to scale the mismatch.
ENG_HIGH ng_high 0 xbias.ng 0 1
VNG_HIGH gate_high ng_high 0.025
ENG_LOW ng_low 0 xbias.ng 0 1
VNG_LOW ng_low gate_low 0.025
EX x_copy 0 xbias.x 0 1
VREP_HIGH x_copy drain_high 0
VREP_LOW x_copy drain_low 0
XREP_HIGH drain_high gate_high 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e12
XREP_HIGH2 drain_high gate_high 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e12
XREP_LOW drain_low gate_low 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e12
XREP_LOW2 drain_low gate_low 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e12

.control
set num_threads=1
save i(vunit) i(vrep_high) i(vrep_low) xbias.tap xbias.ng
tran 50n 150u 0 0.2u
meas tran iunit avg i(vunit) from=130u to=150u
meas tran ihigh avg i(vrep_high) from=130u to=150u
meas tran ilow avg i(vrep_low) from=130u to=150u
meas tran v0 avg v(xbias.tap) from=130u to=150u
let ipb = abs(iunit)
let root_beta = (sqrt(abs(ihigh)) - sqrt(abs(ilow))) / 0.05
let beta = root_beta^2
let ipb_ua = ipb*1e6
let v0_mv = v0*1000
let beta_ua_v2 = beta*1e6
let ipb_ratio = ipb / (beta*v0^2)
echo "ipb_ua = $&ipb_ua"
echo "v0_mv = $&v0_mv"
echo "beta_ua_v2 = $&beta_ua_v2"
echo "ipb_ratio = $&ipb_ratio"
.endc
.end
