AlgebraicRef start-up after a 10 us supply ramp
.include ../ip/algebraicref.spice

* supply ramp, the pins rising with it
VDD vdd 0 pwl(0 0 10u {vdd})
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

XDUT vdd 0 vref trim3 trim2 trim1 trim0 tsel1 tsel0 tpin algebraicref

.control
set num_threads=1
save v(vref)
save v(vdd)
tran 20n 100u uic
wrdata startup.txt v(vref)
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
