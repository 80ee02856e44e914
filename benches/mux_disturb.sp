AlgebraicRef VREF disturbed by the test mux, TSEL walked with TPIN left at VSS and at VDD
.include ../ip/algebraicref.spice

* TSEL selects VN, VP and the bias copy for 100 us each, first with TPIN left at VSS, then at VDD.
* The tester relay sets the pin 15 us before each select and opens 10 us before it.
VDD vdd 0 dc {vdd}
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
VTSEL1 drive_tsel1 0 pwl(0 0 140u 0 140.01u {vdd} 240u {vdd} 240.01u 0 260u 0 260.01u {vdd} 360u {vdd}
+ 360.01u 0 500u 0 500.01u {vdd} 600u {vdd} 600.01u 0 620u 0 620.01u {vdd} 720u {vdd}
+ 720.01u 0)
RTSEL1 drive_tsel1 tsel1 1k
VTSEL0 drive_tsel0 0 pwl(0 0 20u 0 20.01u {vdd} 120u {vdd} 120.01u 0 260u 0 260.01u {vdd} 360u {vdd}
+ 360.01u 0 380u 0 380.01u {vdd} 480u {vdd} 480.01u 0 620u 0 620.01u {vdd} 720u {vdd}
+ 720.01u 0)
RTSEL0 drive_tsel0 tsel0 1k

* tester: force level, relay through 1 kOhm, 10 pF on the pin
VFORCE force 0 pwl(0 0 362u 0 362.01u {vdd})
VRELAY relay 0 pwl(0 1 10u 1 10.01u 0 125u 0 125.01u 1 130u 1 130.01u 0 245u 0
+ 245.01u 1 250u 1 250.01u 0 365u 0 365.01u 1 370u 1 370.01u 0 485u 0
+ 485.01u 1 490u 1 490.01u 0 605u 0 605.01u 1 610u 1 610.01u 0)
STESTER force tpin relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=1k roff=1e12
CTESTER tpin 0 10p

* output load
CLOAD vref 0 20p
RLOAD vref 0 1meg

XDUT vdd 0 vref en trim3 trim2 trim1 trim0 tsel1 tsel0 tpin algebraicref

.control
set num_threads=1
save v(vref) v(tsel0) v(tsel1) v(tpin)
tran 20n 760u 0 0.2u
wrdata mux_disturb.txt v(vref) v(tsel1) v(tsel0) v(tpin)
.endc
.end
