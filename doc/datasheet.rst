AlgebraicRef: 0.55 V all-MOS voltage reference for SKY130
==========================================================

AlgebraicRef is a 0.55 V voltage reference IP for the SKY130 process that
needs no bipolar device. It runs from 1.6 V to 1.98 V over -20 C to 85 C,
draws 17.5 uA (0.89 nA when powered down through EN) and drives 20 pF in
parallel with 1 MOhm. A diode-connected
nfet_01v8 and a diode-connected pfet_01v8 run near their zero temperature
coefficient currents, a res_high_po divider sums their gate voltages so that
their drifts cancel, and a unity-gain buffer drives the output. A 4-bit
static trim of the PMOS branch current sets the temperature coefficient
after a single test at 27 C, or after a second insertion at 85 C where the
tester offers one, and a test pin gives the tester the diode voltages and a
copy of the bias current.

.. image:: vref_temperature.png

=====================================================  ==================  ================
Parameter (all corners and crossings)                  Value               Source
=====================================================  ==================  ================
Output voltage, untrimmed, tt                          0.5509 V            extracted blocks
Temperature coefficient after trim (box)               21.7 ppm/C at most  extracted blocks
TC after two-point trim, per part (box)                25.8 ppm/C at most  extracted blocks
Output voltage after trim, -20 to 85 C                 0.5328 to 0.5589 V  extracted blocks
Line regulation, 1.6 to 1.98 V                         0.53 %/V at most    extracted blocks
Supply current, tt                                     17.5 uA             extracted blocks
PSRR at 10 kHz                                         35.7 dB at least    extracted blocks
Output noise, 10 Hz to 100 kHz                         85.3 uVrms at most  extracted blocks
Start-up to 1%                                         40.3 us at most     extracted blocks
Supply current in power-down, tt                       0.89 nA             extracted blocks
Wake-up from EN to 1%                                  32.9 us at most     extracted blocks
Peak of VREF over its final value at 20 pF and 1 MOhm  4.1 % at most       extracted blocks
=====================================================  ==================  ================

Every figure in this datasheet comes from ``signoff run
signoff/algebraicref.toml`` of commit 1ec917c (SIGNOFF OPEN, with the
two-point row as the one row that fails, listed in ``signoff/pending``, and
all six planted faults caught), unless its paragraph names another run. In
that run the four analog blocks (bias_gen, ztc_core, ota and test_mux) are
extracted from their layouts with their wiring capacitance and no wiring
resistance, and the control logic is simulated from the netlist typed out of
its routed flow. It is written "extracted blocks" below. Figures of the
model come from the model bench of the same run and are written "model".
The few figures of older runs were taken on the circuits before the
buffer's tail and second stage and the bias generator's resistor string
changed, with only the core drawn, and each of them names its run. The
curves are drawn by ``scripts/datasheet_plots.py`` from the records of the
signoff run, and each names the run under its axes.

Block diagram
-------------

::

            +-------------+ PB  +----------------------------+ VC  +-----------+
   VDD ---->|  bias_gen   |---->|  ztc_core                  |---->|    ota    |---> VREF
            | beta mult.  |     |  MN diode -> VN --R1--+    |     | unity gain|     20 pF || 1 MOhm
            | + start-up  |     |  MP diode -> VP --R2--+-VC |     +-----------+
            +-------------+     |  PMOS trim legs    R3 to VSS|
                  | PB          +---------^------------------+
                  v                       | TRIM_ON, TRIM_OFF  VN, VP
            +-------------+  SEL_*  +-----+------+          |
  TSEL[1:0]>|    ctrl     |-------->|  test_mux  |<---------+
  TRIM[3:0]>| (kit cells) |         | 3 TGs      |----> TPIN (tester, 10 pF)
       EN -->|             |--> PD, PD_B to bias_gen and ota
            +-------------+         +------------+

The bias generator is a weak-inversion beta multiplier whose resistor-ratio
voltage V0 sets each diode's current as beta V0^2, so the resistor sheet does
not reach the output. Three of the bias generator's four reference units
drain into a node held a gate-source voltage above ground, so their VSD
follows the supply as the mirror legs' does and the legs' current holds its
ratio to the bias as the supply moves. The core mirrors the bias into four
units for the NMOS diode and ten to twenty-five units for the PMOS diode, as the trim code sets.
The buffer is a two-stage OTA with a Miller capacitor, in unity gain.

Pins
----

=========  =========  ============================================================
Pin        Direction  Description
=========  =========  ============================================================
VDD        supply     1.6 V to 1.98 V
VSS        ground
VREF       output     0.55 V reference, for 20 pF in parallel with 1 MOhm; pulled to
                      VSS when EN is low
EN         input      high: the reference runs; low: power-down. CMOS levels of VDD
TRIM[3:0]  input      static trim code, CMOS levels of VDD; code 8 untrimmed
TSEL[1:0]  input      test select: 00 off, 01 VN, 10 VP, 11 bias copy
TPIN       analog     tester pin, kept between VSS and VDD; high impedance when TSEL
                      is 00 or EN is low
=========  =========  ============================================================

Operating conditions
--------------------

==============================  ===========================================
Condition                       Range
==============================  ===========================================
Supply VDD                      1.6 V to 1.98 V
Temperature                     -20 C to 85 C
Output load                     20 pF in parallel with 1 MOhm (rated), see
                                the load limits below
Tester load on TPIN             10 pF
Trim and select inputs          static during operation
EN low time                     at least 1 us
==============================  ===========================================

The corners are the five of the specification (tt at 1.8 V and 27 C, ss and
sf and fs at 1.6 V and -20 C, ff at 1.98 V and 85 C, with res and cap high at
ss and low at ff) and two crossings where the resistor corner adds to the
process shift: ss_cold_res_low (ss, 1.6 V, -20 C, res and cap low) and
ff_hot_low (ff, 1.6 V, 85 C, res and cap high).

Electrical characteristics
--------------------------

Minimum and maximum are taken over the seven corners and crossings, typical
is tt. The output load is 20 pF in parallel with 1 MOhm unless stated.

.. list-table::
   :header-rows: 1
   :widths: 34 24 9 9 9 8 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output voltage, untrimmed
     - code 8, each corner
     - 0.5380
     - 0.5509
     - 0.5629
     - V
     - extracted blocks
   * - Output voltage, untrimmed, 3-sigma
     - ss_cold, 30 mismatch samples
     - 0.5439
     -
     - 0.5671
     - V
     - extracted blocks
   * - Output voltage, untrimmed, 3-sigma at every corner
     - 30 mismatch samples a corner
     - 0.5274
     -
     - 0.5747
     - V
     - extracted blocks
   * - Output voltage after trim
     - -20 to 85 C, 1.6 to 1.98 V, code of the tester procedure
     - 0.5328
     -
     - 0.5589
     - V
     - extracted blocks
   * - Temperature coefficient after trim (box)
     - -20 to 85 C, at 1.6, 1.8 and 1.98 V
     - 5.7
     - 7.7
     - 21.7
     - ppm/C
     - extracted blocks
   * - Line regulation
     - 1.6 to 1.98 V, 27 C, code 8
     - 0.46
     - 0.49
     - 0.53
     - %/V
     - extracted blocks
   * - PSRR
     - 10 kHz, code 8
     - 35.7
     - 37.4
     - 37.8
     - dB
     - extracted blocks
   * - Slope shift with supply
     - box TC at the one-point code, worse of 1.6 and 1.98 V less 1.8 V
     - 0.87
     - 1.39
     - 2.22
     - ppm/C
     - extracted blocks
   * - TC after two-point trim, per part (box)
     - worst of 1.6, 1.8 and 1.98 V, 3 mismatch samples a corner
     - 6.2
     - 7.3
     - 25.8
     - ppm/C
     - extracted blocks
   * - Supply current
     - idle, every corner
     - 13.7
     - 17.5
     - 22.3
     - uA
     - extracted blocks
   * - Start-up time to 1% of final value
     - 10 us supply ramp, 10 mismatch samples a corner
     - 23.9
     - 26.5
     - 40.3
     - us
     - extracted blocks
   * - Supply current in power-down
     - EN low, last 100 us of 1 ms
     - 0.54
     - 0.89
     - 67.6
     - nA
     - extracted blocks
   * - Wake-up time to 1% of the value before power-down
     - EN rising at a steady supply, after 100 us, 1 ms or 1 us of
       power-down; 10 mismatch samples a corner after 100 us
     - 9.8
     - 21.8
     - 32.9
     - us
     - extracted blocks
   * - Start-up time with EN rising 5 us into the supply ramp
     - from the start of the 10 us ramp
     - 18.5
     - 26.5
     - 40.1
     - us
     - extracted blocks
   * - Peak of VREF over its final value
     - highest after the ramp, with EN in the ramp and after 100 us, 1 ms
       and 1 us of power-down, at 20 pF and 1 MOhm
     -
     - 1.76
     - 4.07
     - %
     - extracted blocks
   * - Output noise
     - 10 Hz to 100 kHz, code 8
     - 73.3
     - 79.8
     - 85.3
     - uVrms
     - extracted blocks
   * - Test pin error
     - 100 us after select, 85 C, 10 pF
     -
     - 0.002
     - 0.024
     - mV
     - extracted blocks
   * - Buffer phase margin
     - rated load
     - 74.4
     - 79.7
     - 85.3
     - deg
     - extracted blocks
   * - Buffer unity-gain frequency
     - rated load
     - 0.22
     - 0.29
     - 0.36
     - MHz
     - extracted blocks
   * - Trim code picked
     - 10 mismatch samples a corner
     - 4
     - 5
     - 8
     -
     - extracted blocks
   * - Trim step
     - largest step between adjacent codes
     -
     - 15.2
     - 15.3
     - ppm/C
     - extracted blocks
   * - Model against transistors
     - -20 to 85 C at the procedure's code
     - 0.010
     - 0.016
     - 0.021
     - %
     - model
   * - Model noise against .noise
     - 10 Hz to 100 kHz, code 8
     - 1.1
     - 1.7
     - 4.3
     - %
     - model

The 3-sigma spread at every corner is a stretch figure. It misses 0.528 V
to 0.572 V at both crossings, with 0.5274 V at ff_hot_low and 0.5747 V at
ss_cold_res_low, and is listed as open. The start-up time at the two
crossings (40.3 us at ff_hot_low) is held to 50 us by a row of its own, as
is every wake-up, and every peak of VREF is held to 5 %. The temperature
coefficient after the one-point trim reaches 21.7 ppm/C at ss_cold_res_low
and 1.98 V, where the procedure picks code 5 against the best code 4 (Trim
and test).

Line regulation, PSRR at 10 kHz and the slope's shift with supply by corner
(line regulation at 27 C and code 8, the shift at the one-point code):

=================  ===============  ==========  ================
Corner             Line regulation  PSRR        Slope shift
                   (%/V)            (dB)        (ppm/C)
=================  ===============  ==========  ================
tt                 0.487            37.4        1.39
ss_cold            0.509            35.7        2.22
ff_hot             0.473            37.8        1.21
sf_cold            0.519            36.9        0.87
fs_cold            0.467            36.9        1.95
ss_cold_res_low    0.528            36.8        1.97
ff_hot_low         0.457            36.6        1.99
=================  ===============  ==========  ================

Supply current by corner:

=================  ================  ================  =====================
Corner             Supply (uA)       Bias (uA)         Buffer (uA)
=================  ================  ================  =====================
tt                 17.54             1.358             7.51
ss_cold            13.68             1.071             5.91
ff_hot             22.29             1.717             9.51
sf_cold            16.06             1.258             6.92
fs_cold            14.84             1.158             6.41
ss_cold_res_low    15.40             1.192             6.58
ff_hot_low         19.91             1.555             8.60
=================  ================  ================  =====================

The buffer's current comes from its own bias bench (``buffer``, at the
same corners), the bias current (the four pb reference units) from the op
bench.

Typical characteristics
-----------------------

VREF over temperature at the code that the tester procedure picks, at 1.8 V
at every corner, is the first figure above. Each curve keeps within 1.2 mV
over -20 C to 85 C.

.. image:: vref_supply.png

VREF rises 0.93 mV to 1.13 mV from 1.6 V to 1.98 V at 27 C. The rise comes
from the bias current, whose multiplier still sees the supply through the
drain conductance of its pair, and from the PMOS legs near their knee and the
one reference unit that keeps its own VSD.

.. image:: trim_codes.png

VREF at 27 C rises about 2.3 mV a code. The output slope rises about
15 ppm/C from code 0 to code 1 and 9 ppm/C from code 14 to code 15, because
the PMOS slope follows the square root of the branch current. Over the
corners it runs from -99.2 ppm/C at code 0 (ff_hot_low) to +117.0 ppm/C at
code 15 (ss_cold_res_low), and the best code lies between 4 and 8.

.. image:: psrr.png

The supply rejection is 44 to 52 dB at low frequency. It dips to 31.9 dB
near 30 kHz (ss_cold_res_low), where the buffer's loop gain has fallen and
the VC filter has not yet taken over, and recovers above 100 kHz. At 10 kHz
it is 35.7 to 37.8 dB, under the 45 dB aimed at.

.. image:: noise.png

The output noise is flicker noise of the bias generator up to about 10 kHz.
The 4.8 pF filter on VC and the buffer's bandwidth roll it off above 20 kHz.
The model's split at tt gives 66.3 uVrms from the bias current, 34.9 uVrms
from the buffer, 25.7 uVrms from the divider, 16.9 uVrms from the two diodes
and 4.5 uVrms from the mirror legs' own noise.

.. image:: startup.png

The bias generator starts just after the end of the supply ramp (10.7 us at
tt, bias bench). Until its current settles the mirror gate pb overshoots and
so do VN and VP, and the buffer's output source turns on before its second
stage takes the load, so VREF jumps to 0.44 V at 12.2 us and falls back to
0.25 V within a microsecond (tt sample 1, drawn above). VREF then follows VC,
which charges through the divider's 1.1 MOhm into the VC filter, and is
within 1% at 26.1 us to 26.7 us over the ten samples at tt.

With a lighter load the start-up jump is larger and carries VREF well above
its final value.

Power-down
----------

EN low powers the reference down. The bias generator's mirror gate is pulled
to VDD, which turns off every mirrored current, the multiplier is stopped,
the buffer's first stage is parked on VC, VREF is pulled to VSS by a small
nfet so the load never floats, and TPIN is high impedance whatever TSEL is.
TRIM and TSEL may change while EN is low. When EN rises the start-up runs
again, and VREF returns within 1 % of its value before the power-down. EN
must stay low for at least 1 us.

Power-downs of 10 ns to 30 us all woke the part, within 32.5 us, at tt,
ss_cold, sf_cold and ff_hot in a run of ``make en-pulse`` outside CI
(commit 7b8fa8c, extracted blocks, no mismatch). From 1 us up VREF peaks at
most 4.1 % over its value (3.3 % after 3 us, 2.6 % after 10 us, ff_hot).
Shorter EN-low pulses, which the datasheet does not allow, let it peak up to
18.3 % (10 ns to 200 ns).

Start-up and wake-up times count to 1 % of the final value, or of the value
before the power-down. The start-up and the wake-up after 100 us come from
the ten mismatch samples of each corner, the others from one run a corner.

=================  ===========  ============  ============  ==========  ==========  ============
Corner             Supply in    Start-up      Wake-up       Wake-up     Wake-up     EN rising in
                   power-down   (us from      after 100 us  after 1 ms  after 1 us  the ramp
                   (nA)         ramp start)   (us)          (us)        (us)        (us from
                                                                                    ramp start)
=================  ===========  ============  ============  ==========  ==========  ============
tt                 0.89         26.1 to 26.7  21.5 to 22.0  22.1        21.6        26.5
ss_cold            0.55         36.9 to 37.8  28.9 to 29.6  29.9        13.5        36.9
ff_hot             67.6         25.6 to 27.1  19.4 to 20.6  20.3        22.1        18.5
sf_cold            0.54         30.5 to 31.2  22.1 to 22.6  22.9        19.5        30.8
fs_cold            0.81         31.5 to 32.0  24.4 to 24.8  25.2        9.8         31.6
ss_cold_res_low    0.55         23.9 to 32.0  14.2 to 14.6  14.6        21.5        31.5
ff_hot_low         64.8         39.7 to 40.3  31.5 to 32.1  32.9        20.1        40.1
=================  ===========  ============  ============  ==========  ==========  ============

The highest VREF over its final value, or over its value before the
power-down, in percent, from the runs without mismatch (each peak row allows
at most 5 %):

=================  ==========  ============  ==========  ==========  ==========
Corner             After the   After 100 us  EN in the   After 1 ms  After 1 us
                   ramp                      ramp
=================  ==========  ============  ==========  ==========  ==========
tt                 0.048       0.000         0.034       0.000       1.760
ss_cold            0.005       0.000         0.007       0.000       0.735
ff_hot             1.238       1.200         0.882       1.207       4.065
sf_cold            0.093       0.000         0.098       0.000       1.138
fs_cold            0.000       0.000         0.000       0.000       0.960
ss_cold_res_low    1.085       0.402         1.219       0.572       2.937
ff_hot_low         0.001       0.001         0.001       0.001       0.001
=================  ==========  ============  ==========  ==========  ==========

The rows of the peaks after the ramp and after 100 us are judged on the ten
mismatch samples of the start-up bench at every corner, where they reach
1.369 % and 1.308 % (ff_hot), the other three on the wake bench's run
without mismatch. The power-down current is
the leakage of the mirror units with VSG of zero, largest when hot.

In power-down a switch in the buffer (XDS) parks its first stage on VC, and
VC shares its charge with the Miller plates, so after a short power-down VC
starts some 0.3 V low (Design notes, Buffer). The kick's overshoot on waking then brings
VC up, as after a long power-down, instead of lifting it over its value.
After 1 us of power-down VREF peaks at most 4.1 % over its value, against
12.6 % to 19.7 % before the first stage was parked (wake bench of commit
2bb5898, core extracted, other blocks as schematics), and the wake-up after
1 us is shorter than after 1 ms at five of the seven corners.

Output buffer load limits
-------------------------

The load bench measures the phase margin of the broken loop at 1, 5, 10 and
20 pF with 1 MOhm, 10 MOhm and an open output, at 30 to 150 pF with 1 MOhm,
and at 300 kOhm down to 50 kOhm with 20 pF. Over the rated load (up to 20 pF
with 1 MOhm or more) the margin is least at 20 pF and 1 MOhm at every
corner, 74.38 degrees at worst (ss_cold_res_low).

=================  ==========  ==========  ==========  ===============  ================
Corner             Margin at   Margin at   Margin at   Largest load     Least resistance
                   20 pF and   30 pF and   300 kOhm    for 55 deg at    for 55 deg at
                   1 MOhm      1 MOhm      and 20 pF   1 MOhm (pF)      20 pF (kOhm)
                   (deg)       (deg)       (deg)
=================  ==========  ==========  ==========  ===============  ================
tt                 79.69       71.80       74.77       64.8             121.4
ss_cold            82.39       75.22       75.76       77.3             148.5
ff_hot             75.69       67.39       72.09       53.3             102.1
sf_cold            80.65       72.97       75.21       68.5             132.7
fs_cold            79.57       72.09       73.83       67.0             141.3
ss_cold_res_low    74.38       66.60       68.50       52.1             156.8
ff_hot_low         85.27       77.39       81.21       82.4             100.0
=================  ==========  ==========  ==========  ===============  ================

At every corner the buffer keeps 55 degrees up to 30 pF at 1 MOhm and down to
300 kOhm at 20 pF, the datasheet's largest load capacitance and least load
resistance. The output stage's source of 18 pb units cannot carry 0.55 V
into 100 kOhm at ss_cold, fs_cold and ss_cold_res_low, into 70 kOhm at tt,
sf_cold and ff_hot_low, and into 50 kOhm at ff_hot, and there the loop gain
stays below one. At ff_hot_low the margin is still 58.5 degrees at 100 kOhm,
so its least resistance is the last load with a loop.

Trim and test
-------------

The trim corrects the temperature coefficient only. It is set once, at test,
from readings at 1.8 V and 27 C, by the model's trim search, with EN held
high throughout. The sequence is held in ``algebraicref/tester.py``:

====  ==========================  =====  =====  ==================  ============
Step  Reading                     TSEL   TRIM   TPIN                Wait before
====  ==========================  =====  =====  ==================  ============
1     bias copy current (I_u)     11     8      held at 0.9 V       50 us after
                                                                    power-up
2     VREF                        11     8      held at 0.9 V       none
3     VN                          01     8      read, 10 pF         100 us
4     VP at code 4 (VP_low)       10     4      read, 10 pF         100 us
5     VP at code 12 (VP_high)     10     12     read, 10 pF         100 us
6     write the picked code       00     code   off
====  ==========================  =====  =====  ==================  ============

TPIN is left open while VDD ramps, and the tester connects its 0.9 V force
only once VDD is up, in this procedure and in the two-point procedure below.
A force held through the supply ramp delayed the start-up past 50 us when
hot, and at fs, 1.6 V and 85 C the reference failed to start (single runs
with the blocks extracted, started from the operating point with the force
on; no bench of the project forces TPIN during a ramp).

The waits are those of the start-up row (50 us, counted from the later of
the supply and EN) and of the test pin row (100 us after a select). The trim search (``algebraicref/model.py``):

1. The PMOS diode current at each read code is the code's leg count times
   I_u, less the divider's draw (VP - VREF)/R2 with R2 of 47 unit segments.
2. VP = Vth + sqrt(I/beta) is fitted through the two VP readings, which
   gives the PMOS threshold and gain factor of this part at 27 C.
3. For every code 0 to 15, VP and its overdrive Vov follow from the fit, and
   the PMOS slope is dVth/dT + kappa Vov / (2 T) at 32.5 C, with the fixed
   coefficients dVth/dT = -1.6325 mV/K and kappa = 1.6145.
4. The output slope is the divider's weights on the NMOS slope (0.926 mV/K,
   fixed) and on the PMOS slope, over VREF.
5. The code whose slope is nearest zero is written.

The procedure takes no corner name and no second temperature. The codes it
picks, against the best of all 16 codes from a temperature sweep of each:

=================  ====  ====  ==============  ==============  ===================
Corner             Code  Best  TC at code      TC at best      Codes over 10
                                (ppm/C)         (ppm/C)         mismatch samples
=================  ====  ====  ==============  ==============  ===================
tt                 5     5     7.68            7.68            5 to 6
ss_cold            7     6     9.78            3.55            6 to 8
ff_hot             4     4     10.98           10.98           4 to 5
sf_cold            5     5     7.14            7.14            4 to 6
fs_cold            6     5     10.46           8.92            6 to 7
ss_cold_res_low    5     4     17.20           7.73            5 to 6
ff_hot_low         6     8     19.38           5.23            5 to 7
=================  ====  ====  ==============  ==============  ===================

The TC figures are at each corner's own supply from the trim bench. The
procedure's code costs at most 14.15 ppm/C against the best code, at
ff_hot_low, where the predicted untrimmed slope is 26.2 ppm/C against 3.9
simulated. The prediction misses most at the two crossings of process and
resistor sheet (by +22.3 ppm/C at ff_hot_low and -18.9 ppm/C at
ss_cold_res_low). The two-point procedure below picks the best code at every
sample of both crossings, though not at fs_cold.

Two-point procedure. Where the tester offers a second insertion at 85 C,
the code can be picked from measured slopes instead. EN is held high, the
supply is 1.8 V at both insertions:

====  ==========================  =====  =====  ==================  ============
Step  Reading                     TSEL   TRIM   TPIN                Wait before
====  ==========================  =====  =====  ==================  ============
1     VREF at 27 C, code 4        11     4      held at 0.9 V       100 us after
                                                                    power-up
2     VREF at 27 C, code 12       11     12     held at 0.9 V       100 us
3     VREF at 85 C, code 4        11     4      held at 0.9 V       100 us after
                                                                    power-up
4     VREF at 85 C, code 12       11     12     held at 0.9 V       100 us
5     write the picked code       00     code   off
====  ==========================  =====  =====  ==================  ============

The search (``model.pick_code_two_point``):

1. Each read code's chord slope is (VREF at 85 C - VREF at 27 C) / 58 K,
   over its VREF at 27 C.
2. Chords and the model's curvature are taken as lines in the square root of
   the PMOS units, which gives them for every code 0 to 15. The curvature is
   fixed at 0.198 ppm/C^2 at code 0 and 0.116 ppm/C^2 at code 15.
3. The slope at 32.5 C is the chord less 47 C times the curvature, because
   the chord of a parabola from 27 C to 85 C is its slope at 56 C.
4. The code whose parabola has the least box TC over -20 C to 85 C is
   written.

A difference of 32 uV between the two insertions' readings of one code moves
its chord by 1 ppm/C, so the tester must repeat VREF to well under that
between insertions. The part's own output noise is 85 uVrms at most from
10 Hz to 100 kHz. No run includes tester error.

Per part, the box TC at the worst of 1.6, 1.8 and 1.98 V after each
procedure, over three mismatch samples a corner (the codes and TC of the
best code are judged the same way):

=================  ==============  ==============  ==============  ================
Corner             Two-point       Best code       Two-point       One-point,
                   (ppm/C)         (ppm/C)         codes           b1b54cf (ppm/C)
=================  ==============  ==============  ==============  ================
tt                 6.8 to 8.0      6.8 to 8.0      5 to 6          9.3 to 14.9
ss_cold            6.7 to 10.5     6.7 to 7.8      6 to 7          8.7 to 14.8
ff_hot             8.0 to 12.1     8.0 to 12.1     4 to 5          14.2 to 19.1
sf_cold            6.2 to 9.2      6.2 to 9.2      5 to 6          7.6 to 25.5
fs_cold            13.8 to 25.8    7.6 to 12.7     3 to 5          7.1 to 9.9
ss_cold_res_low    7.5 to 8.5      7.5 to 8.5      3 to 4          16.3 to 21.5
ff_hot_low         8.9 to 11.2     8.9 to 11.2     7 to 8          20.5 to 36.7
=================  ==============  ==============  ==============  ================

The one-point column comes from an older run, ``signoff sim
signoff/algebraicref.toml two_point`` of commit b1b54cf, which also ran the
one-point procedure on each sample. It has the circuits of d8cc192, with the
core extracted and the other blocks as schematics, before the buffer and the
bias string changed, and the run of 1ec917c does not repeat it. The fixed
seeds also fall differently on the split devices of the drawn blocks, so that
column compares corners, not parts.

The two-point code misses the best code at five of the 21 samples, by one
step at samples 1 and 3 of ss_cold and of fs_cold and by two steps at
fs_cold sample 2, where it costs 15.42 ppm/C against the project's 2 ppm/C,
so that row stays open. The spread of the two-point code over many parts
would come from the model, and has not been run.

Selecting a node moves VREF. The pin's 10 pF shares its charge with VN or
VP, the diode recovers on its own current and VC follows through the
divider. With the pin left at VSS or at VDD before a select, VREF moves by
up to 60 mV (ff_hot_low) to 99 mV (ss_cold_res_low) and is back within
0.1 % after 32 us to 48 us (``mux_disturb`` bench, every corner). The
readings above are taken 100 us after a select, so they are not disturbed,
but VREF is not a reference while TSEL changes. With TSEL at 00 the pin
reaches neither VN nor VP at any level, because each side of their gates is
a tee whose middle is held at the far rail.

Control logic
-------------

``rtl/ctrl.sv`` decodes the pins into the switch controls. TRIM drives the
trim legs' gate switches directly (trim_on equal to TRIM, trim_off its
complement), EN gives the power-down controls pd and pd_b, and TSEL closes
at most one transmission gate of the test mux while EN is high:

====  =========================================
TSEL  Selected on TPIN
====  =========================================
00    nothing, TPIN high impedance
01    VN
10    VP
11    copy of one bias unit, into TPIN
====  =========================================

The logic is taken through the stock OpenROAD flow on sky130hd (``flow/``)
into 34 cells on an 80 um square die, and ``ip/ctrl.spice`` is typed out
from the routed netlist. Its self-checking testbench checks all 128 input
words of EN, TRIM and TSEL with 0 failures, and the reset test in Icarus leaves no unknown or
floating output after a legal word. With a 100 ns virtual clock, input and
output delays of 30 ns and a 5% derate, the worst slack is 0.468 ns at the
slow corner and 0.172 ns at the fast corner (both hold, the setup slack is
39.0 ns and 39.6 ns), with no routing or DRC violation.

Model
-----

The model (``algebraicref/model.py``) writes each diode as VGS = Vth(T) +
sqrt(I/beta(T)), the bias current as a law in temperature and supply, the
legs with their channel-length modulation and leakage, the divider with its
draw from VN and VP, and the buffer with its offset and tracking error. Its
parameters at each corner come from block runs of that corner alone: each
diode at three currents and three temperatures, every leg's current read in
place at codes 0 and 15 at -19, 32.75 and 84.5 C, the divider, the buffer
and the test mux. None of these is a point that the model is then compared
at.

=================  ==========  =============  ===========  =========  =========
Corner             Error at    Error at       Slope error  Noise      Noise
                   code (%)    codes 0, 15    (ppm/C)      model      circuit
                               and other                   (uVrms)    (uVrms)
                               supply (%)
=================  ==========  =============  ===========  =========  =========
tt                 0.016       0.018          0.52         81.1       79.8
ss_cold            0.018       0.043          1.18         76.3       73.3
ff_hot             0.010       0.077          0.34         86.4       85.3
sf_cold            0.021       0.095          0.43         75.9       75.0
fs_cold            0.015       0.028          1.08         76.4       75.1
ss_cold_res_low    0.019       0.062          1.63         79.4       76.1
ff_hot_low         0.018       0.041          0.43         83.6       82.2
=================  ==========  =============  ===========  =========  =========

The model's mismatch terms of the untrimmed output at tt, one sigma, are
2.21 mV from the bias current (2.15 % sigma), 1.11 mV from the buffer
offset, 1.09 mV and 0.62 mV from the PMOS and NMOS diodes, 0.26 mV and
0.08 mV from the NMOS and PMOS mirror legs and 0.26 mV from the divider,
2.79 mV in all against 3.71 mV over the 30 samples of the op bench. VREF
moves 0.22 V and 0.25 V per volt of the NMOS and PMOS thresholds and 103 mV
per e-fold of bias current at tt.

Layout
------

The four analog blocks are drawn, and each passes DRC and LVS in its own
signoff configuration. The areas and wiring capacitance below come from the
run of each configuration at commit 405bc2f, whose extracted netlists are
those that the run of 1ec917c simulates.

==========  ===========  ===========
Block       Area (um^2)  Wiring (pF)
==========  ===========  ===========
ztc_core    32,603       2.13
bias_gen    10,668       1.20
ota         13,910       1.54
test_mux    1,191        0.14
==========  ===========  ===========

The control logic is routed on its own (Control logic) and simulated from
its typed-out netlist. The control logic and the four blocks are not yet
assembled into the macro, which has no layout, LEF or blackbox view yet.
Each picture is drawn by ``make layout-png`` from the GDS of ``make layout``.

.. image:: ztc_core_layout.png

.. image:: bias_gen_layout.png

.. image:: ota_layout.png

.. image:: test_mux_layout.png
