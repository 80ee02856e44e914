AlgebraicRef line regulation from 1.6 V to 1.98 V at 27 C
.include ../ip/algebraicref.spice

VDD vdd 0 dc 1.6
* pins through 1 kOhm, untrimmed code 8, test mux off
VEN drive_en 0 dc 1.6
REN drive_en en 1k
VTRIM3 drive_trim3 0 dc 1.6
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
op
let vref_first = v(vref)
alter VDD dc=1.98
alter VTRIM3 dc=1.98
op
let vref_high = v(vref)
let vref_low = op1.vref_first
let linereg_pct_v = 100*abs(vref_high - vref_low)/(0.38*vref_low)
echo "vref_low = $&vref_low"
echo "vref_high = $&vref_high"
echo "linereg_pct_v = $&linereg_pct_v"
* curve for the datasheet
* trim3 stays at 1.98 V over the sweep, so it is above the supply below 1.98 V. The ctrl input
* is a gate and still reads high, which leaves the code at 8 as in the two readings above.
dc VDD 1.6 1.98 0.01
wrdata linereg.txt v(vref)
.endc
.end
