AlgebraicRef output buffer offset in unity gain at 0.55 V
.include ../ip/ota.spice

VDD vdd 0 dc {vdd}
VINP inp 0 0.55
VPD pd 0 0

* pb from one diode-connected pb unit at the tt unit current
* The buffer bench draws 7.47 uA at tt for 22 units, so 0.34 uA a unit, held at every corner.
IPB pb 0 0.34u
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

Xota vdd 0 pb inp out out pd ota

* vref load
CLOAD out 0 20p
RLOAD out 0 1meg

.control
set num_threads=1
save inp out
op
let offset_mv = 1000*(v(out) - v(inp))
echo "offset_mv = $&offset_mv"
.endc
.end
