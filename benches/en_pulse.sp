AlgebraicRef wake-up after power-downs of 10 ns to 30 us
.include ../ip/algebraicref.spice

.param low=1u
* EN falls at 20 us for the time low, from the operating point at full supply
VDD vdd 0 dc {vdd}
VEN drive_en 0 pwl(0 {vdd} 20u {vdd} 20.01u 0 {20.01u+low} 0 {20.02u+low} {vdd})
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
save v(vref) v(en)
foreach width 10n 20n 50n 100n 200n 500n 1u 3u 10u 30u
  alterparam low=$width
  reset
  * steps of at most 0.1 us resolve a 0.3 us spike of vref
  tran 5n 125u 0 0.1u
  wrdata en_pulse_{$width}.txt v(vref) v(en)
  destroy all
end
echo "records = 10"
.endc
.end
