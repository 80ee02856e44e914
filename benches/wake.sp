AlgebraicRef wake-up with EN rising in the supply ramp, after 1 ms and after 1 us of power-down
.include ../ip/algebraicref.spice

* EN rises 5 us into the supply ramp, is low from 100 us to 1100 us and from 1200 us to 1201 us
VDD vdd 0 pwl(0 0 10u {vdd})
VEN drive_en 0 pwl(0 0 5u 0 5.01u {vdd/2} 10u {vdd} 100u {vdd} 100.01u 0 1100u 0 1100.01u {vdd} 1200u {vdd} 1200.01u 0 1201u 0 1201.01u {vdd})
REN drive_en en 1k
VTRIM3 drive_trim3 0 pwl(0 0 10u {vdd})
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
save v(vref) v(en) i(vdd)
* steps of at most 0.1 us resolve a 0.3 us spike of vref
tran 20n 1301u 0 0.1u uic
wrdata startup.txt v(vref) v(en)
* supply current over the last 100 us of the long power-down
meas tran idd_off avg i(vdd) from=1000u to=1100u
let pd_ua = -idd_off*1e6
echo "pd_ua = $&pd_ua"
.endc
.end
