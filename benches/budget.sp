AlgebraicRef mismatch contributors at the untrimmed code
.include ../ip/algebraicref.spice

* supply ramp and pins, untrimmed code 8, test mux off
VDD vdd 0 pwl(0 0 10u {vdd})
VEN drive_en 0 pwl(0 0 10u {vdd})
REN drive_en en 1k
VTRIM3 drive_trim3 0 pulse(0 {vdd} 12u 1n 1n 1 2)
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

* loads
CTESTER tpin 0 10p
CLOAD vref 0 20p
RLOAD vref 0 1meg

XDUT vdd 0 vref en trim3 trim2 trim1 trim0 tsel1 tsel0 tpin algebraicref

.control
set num_threads=1
* NB, MN and MP are read by device name, because the split needs each one's current with its own
* mismatch and no port or replica carries that. The deck is run on the schematic only (make budget).
save v(vref) v(xdut.vn) v(xdut.vp) v(xdut.vc) @m.xdut.xbias.xnb1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xnb2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmp.msky130_fd_pr__pfet_01v8[id]
tran 50n 150u
meas tran vref avg v(vref) from=140u to=150u
meas tran vn avg v(xdut.vn) from=140u to=150u
meas tran vp avg v(xdut.vp) from=140u to=150u
meas tran vc avg v(xdut.vc) from=140u to=150u
meas tran ib1 avg @m.xdut.xbias.xnb1.msky130_fd_pr__nfet_01v8[id] from=140u to=150u
meas tran ib2 avg @m.xdut.xbias.xnb2.msky130_fd_pr__nfet_01v8[id] from=140u to=150u
meas tran in avg @m.xdut.xcore.xmn.msky130_fd_pr__nfet_01v8[id] from=140u to=150u
meas tran ip avg @m.xdut.xcore.xmp.msky130_fd_pr__pfet_01v8[id] from=140u to=150u
let ib_ua = abs(ib1 + ib2)*1e6
let in_ua = abs(in)*1e6
let ip_ua = abs(ip)*1e6
echo "vref_v = $&vref"
echo "vn_v = $&vn"
echo "vp_v = $&vp"
echo "vc_v = $&vc"
echo "ib_ua = $&ib_ua"
echo "in_ua = $&in_ua"
echo "ip_ua = $&ip_ua"
.endc
.end
