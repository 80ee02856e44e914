AlgebraicRef start-up after a 10 us supply ramp, then 100 us of power-down and the wake-up
.include ../ip/algebraicref.spice

* supply ramp with EN and the pins rising with it, EN low from 100 us to 200 us
VDD vdd 0 pwl(0 0 10u {vdd})
VEN drive_en 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0 200u 0 200.01u {vdd})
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
save v(vref) v(en) v(vdd)
* steps of at most 0.1 us resolve a 0.3 us spike of vref
tran 20n 300u 0 0.1u uic
wrdata startup.txt v(vref) v(en)
* curve for the datasheet, 401 points on a 0.25 us grid
set startup_plot = $curplot
setplot new
compose time start=0 stop=100u step=0.25u
setscale time
let vdd_curve = interpolate({$startup_plot}.v(vdd))
let vref_curve = interpolate({$startup_plot}.v(vref))
wrdata startup_curve.txt vdd_curve vref_curve
.endc
.end
