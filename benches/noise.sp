AlgebraicRef output noise from 10 Hz to 100 kHz
.include ../ip/algebraicref.spice

VDD vdd 0 dc {vdd} ac 0
* pins through 1 kOhm, untrimmed code 8, test mux off
VEN drive_en 0 {vdd}
REN drive_en en 1k
VTRIM3 drive_trim3 0 {vdd}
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
noise v(vref) vdd dec 20 10 100k
setplot noise2
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
* curve for the datasheet
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
