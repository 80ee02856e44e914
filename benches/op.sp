AlgebraicRef operating point: idle at the untrimmed code
.include ../ip/algebraicref.spice

* supply and pins, untrimmed code 8, test mux off
VDD vdd 0 dc {vdd}
VEN drive_en 0 dc {vdd}
REN drive_en en 1k
VTRIM3 drive_trim3 0 dc {vdd}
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
* tpin has no dc path, so the operating point leaves it where the off switches' leakage holds it
CTESTER tpin 0 10p
CLOAD vref 0 20p
RLOAD vref 0 1meg

XDUT vdd 0 vref en trim3 trim2 trim1 trim0 tsel1 tsel0 tpin algebraicref

* replicas of the kick device and of the pb reference's units
* The replicas are placed after XDUT so that the circuit keeps its own mismatch draws. The kit uses mult
* only to scale the threshold mismatch, so a large mult leaves each replica nominal and the unit reads
* the current of a nominal pb unit. The replicas have their own supply, which keeps them out of idd.
VREP vdd_copy 0 dc {vdd}
ENG ng_copy 0 xdut.xbias.ng 0 1
EHOLD hold_copy 0 xdut.xbias.hold 0 1
EKICK kick_copy 0 xdut.xbias.kick 0 1
EPB pb_copy 0 xdut.pb 0 1
EX x_copy 0 xdut.xbias.x 0 1
XREPPS ng_copy hold_copy kick_copy vdd_copy sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e12
XREPPB x_copy pb_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1e12
XREPPU pb_copy pb_copy vdd_copy vdd_copy sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1e12

.control
set num_threads=1
save v(vref) v(xdut.vn) v(xdut.vp) v(xdut.vc) i(vdd) @m.xrepps.msky130_fd_pr__pfet_01v8[id] @m.xreppb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xreppu.msky130_fd_pr__pfet_01v8_lvt[id]

* from the operating point at full supply
* VC settles at about 8 us an e-fold (ss_cold), so a start 50 mV off on ng, pb or VC has settled to
* about 0.01 mV by 70 us, where the window opens.
tran 0.5u 80u

* flatness first, because the averages below take the name vref
meas tran vref_high max v(vref) from=70u to=80u
meas tran vref_low min v(vref) from=70u to=80u

meas tran vref avg v(vref) from=70u to=80u
meas tran vn avg v(xdut.vn) from=70u to=80u
meas tran vp avg v(xdut.vp) from=70u to=80u
meas tran vc avg v(xdut.vc) from=70u to=80u
meas tran idd avg i(vdd) from=70u to=80u
meas tran istart avg @m.xrepps.msky130_fd_pr__pfet_01v8[id] from=70u to=80u
meas tran ibranch avg @m.xreppb.msky130_fd_pr__pfet_01v8_lvt[id] from=70u to=80u
meas tran ipullup avg @m.xreppu.msky130_fd_pr__pfet_01v8_lvt[id] from=70u to=80u
let idd_ua = -idd*1e6
* three units on x and the diode on pb carry the bias current
let ibias = 3*abs(ibranch) + abs(ipullup)
let ibias_ua = ibias*1e6
let startup_pct = 100*abs(istart)/ibias
let vref_drift_mv = 1000*(vref_high - vref_low)
echo "idd_ua = $&idd_ua"
echo "ibias_ua = $&ibias_ua"
echo "startup_pct = $&startup_pct"
echo "vref_drift_mv = $&vref_drift_mv"
.endc
.end
