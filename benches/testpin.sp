AlgebraicRef test pin settling onto VN and VP
.include ../ip/algebraicref.spice

* supply ramp, then VN selected at 30 us and VP at 140 us
VDD vdd 0 pwl(0 0 10u {vdd})
VEN drive_en 0 pwl(0 0 10u {vdd})
REN drive_en en 1k
VTRIM3 drive_trim3 0 pwl(0 0 10u {vdd})
RTRIM3 drive_trim3 trim3 1k
VTRIM2 drive_trim2 0 0
RTRIM2 drive_trim2 trim2 1k
VTRIM1 drive_trim1 0 0
RTRIM1 drive_trim1 trim1 1k
VTRIM0 drive_trim0 0 0
RTRIM0 drive_trim0 trim0 1k
VTSEL1 drive_tsel1 0 pwl(0 0 140u 0 140.001u {vdd})
RTSEL1 drive_tsel1 tsel1 1k
VTSEL0 drive_tsel0 0 pwl(0 0 30u 0 30.001u {vdd} 140u {vdd} 140.001u 0)
RTSEL0 drive_tsel0 tsel0 1k

* loads
CTESTER tpin 0 10p
CLOAD vref 0 20p
RLOAD vref 0 1meg

XDUT vdd 0 vref en trim3 trim2 trim1 trim0 tsel1 tsel0 tpin algebraicref

.control
set num_threads=1
save v(tpin) v(xdut.vn) v(xdut.vp)
tran 50n 245u uic
meas tran tpin_vn find v(tpin) at=130.001u
meas tran node_vn find v(xdut.vn) at=130.001u
meas tran tpin_vp find v(tpin) at=240.001u
meas tran node_vp find v(xdut.vp) at=240.001u
let err_vn_mv = abs(tpin_vn - node_vn)*1e3
let err_vp_mv = abs(tpin_vp - node_vp)*1e3
let error_mv = err_vn_mv
if err_vp_mv > err_vn_mv
  let error_mv = err_vp_mv
end
echo "err_vn_mv = $&err_vn_mv"
echo "err_vp_mv = $&err_vp_mv"
echo "error_mv = $&error_mv"
.endc
.end
