AlgebraicRef: 0.55 V all-MOS voltage reference for SKY130
==========================================================

AlgebraicRef is a 0.55 V voltage reference IP for the SKY130 process that
needs no bipolar device. It runs from 1.6 V to 1.98 V over -20 C to 85 C,
draws 19.1 uA (0.87 nA when powered down through EN) and drives 20 pF in
parallel with 1 MOhm. A diode-connected
nfet_01v8 and a diode-connected pfet_01v8 run near their zero temperature
coefficient currents, a res_high_po divider sums their gate voltages so that
their drifts cancel, and a unity-gain buffer drives the output. A 4-bit
static trim of the PMOS branch current sets the temperature coefficient
after a single test at 27 C, or after a second insertion at 85 C where the
tester offers one, and a test pin gives the tester the diode voltages and a
copy of the bias current.

.. image:: vref_temperature.png

=========================================  ==================  ================
Parameter (all corners and crossings)      Value               Source
=========================================  ==================  ================
Output voltage, untrimmed, tt              0.5502 V            extracted core
Temperature coefficient after trim (box)   23.5 ppm/C at most  extracted core
TC after two-point trim, per part (box)    14.2 ppm/C at most  extracted core
Output voltage after trim, -20 to 85 C     0.5321 to 0.5580 V  extracted core
Line regulation, 1.6 to 1.98 V             0.52 %/V at most    extracted core
Supply current, tt                         19.1 uA             extracted core
PSRR at 10 kHz                             38.0 dB at least    extracted core
Output noise, 10 Hz to 100 kHz             83.5 uVrms at most  extracted core
Start-up to 1%                             41.1 us at most     extracted core
Supply current in power-down, tt           0.87 nA             extracted core
Wake-up from EN to 1%                      34.3 us at most     extracted core
=========================================  ==================  ================

Every figure in this datasheet comes from ``signoff run
signoff/algebraicref.toml`` of commit d8cc192 (SIGNOFF OPEN, only the
two-point row of ``signoff/pending`` fails), with the core (ztc_core)
extracted from its layout with its wiring capacitance and the other blocks
simulated from their schematics. It is written "extracted core" below. The
per-part figures of both trim procedures come from ``signoff sim
signoff/algebraicref.toml two_point`` of commit b1b54cf, which runs the
one-point procedure on each sample too and has the circuits of d8cc192.
Figures of the model come from the model bench of the signoff run and are
written "model". The curves are drawn by ``scripts/datasheet_plots.py``
from the records of the signoff run (``make plots RUN=d8cc192``), and each
names the run under its axes.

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
TPIN       analog     tester pin, high impedance when TSEL is 00 or EN is low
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
     - 0.5373
     - 0.5502
     - 0.5622
     - V
     - extracted core
   * - Output voltage, untrimmed, 3-sigma
     - ss_cold, 30 mismatch samples
     - 0.5456
     -
     -
     - 0.5634
     - extracted core
   * - Output voltage, untrimmed, 3-sigma at every corner
     - 30 mismatch samples a corner
     - 0.5292
     -
     -
     - 0.5709
     - extracted core
   * - Output voltage after trim
     - -20 to 85 C, 1.6 to 1.98 V, code of the tester procedure
     - 0.5321
     -
     -
     - 0.5580
     - extracted core
   * - Temperature coefficient after trim (box)
     - -20 to 85 C, at 1.6, 1.8 and 1.98 V
     - 4.2
     - 6.0
     - 23.5
     - ppm/C
     - extracted core
   * - Line regulation
     - 1.6 to 1.98 V, 27 C, code 8
     - 0.45
     - 0.48
     - 0.52
     - %/V
     - extracted core
   * - PSRR
     - 10 kHz, code 8
     - 38.0
     - 40.2
     - 40.2
     - dB
     - extracted core
   * - Slope shift with supply
     - box TC at the one-point code, worse of 1.6 and 1.98 V less 1.8 V
     - 1.36
     - 2.34
     - 2.75
     - ppm/C
     - extracted core
   * - TC after two-point trim, per part (box)
     - worst of 1.6, 1.8 and 1.98 V, 3 mismatch samples a corner
     - 5.0
     - 7.2
     - 14.2
     - ppm/C
     - extracted core
   * - Supply current
     - idle, every corner
     - 14.9
     - 19.1
     - 24.4
     - uA
     - extracted core
   * - Start-up time to 1% of final value
     - 10 us supply ramp, 10 mismatch samples a corner
     - 18.1
     - 27.7
     - 41.1
     - us
     - extracted core
   * - Supply current in power-down
     - EN low, last 100 us of 1 ms
     - 0.51
     - 0.87
     - 73.4
     - nA
     - extracted core
   * - Wake-up time to 1% of the value before power-down
     - EN rising at a steady supply, after 100 us, 1 ms or 1 us of
       power-down; 10 mismatch samples a corner after 100 us
     - 12.3
     - 23.4
     - 34.3
     - us
     - extracted core
   * - Start-up time with EN rising 5 us into the supply ramp
     - from the start of the 10 us ramp
     - 17.8
     - 26.5
     - 40.1
     - us
     - extracted core
   * - Output noise
     - 10 Hz to 100 kHz, code 8
     - 71.4
     - 78.0
     - 83.5
     - uVrms
     - extracted core
   * - Test pin error
     - 100 us after select, 85 C, 10 pF
     -
     -
     - 0.002
     - 0.024
     - extracted core
   * - Buffer phase margin
     - rated load
     - 64.5
     - 72.7
     - 81.0
     - deg
     - extracted core
   * - Buffer unity-gain frequency
     - rated load
     - 0.46
     - 0.58
     - 0.69
     - MHz
     - extracted core
   * - Trim code picked
     - 10 mismatch samples a corner
     - 4
     - 6
     - 8
     -
     - extracted core
   * - Trim step
     - largest step between adjacent codes
     -
     -
     - 15.3
     - 15.5
     - extracted core
   * - Model against transistors
     - -20 to 85 C at the procedure's code
     - 0.012
     - 0.016
     - 0.039
     - %
     - model
   * - Model noise against .noise
     - 10 Hz to 100 kHz, code 8
     - 0.6
     - 0.9
     - 3.7
     - %
     - model

The 3-sigma spread at every corner is a stretch figure and now keeps inside
0.528 V to 0.572 V at every corner. The start-up time at the two crossings
(41.1 us at ff_hot_low) is held to 50 us by a row of its own, as is every
wake-up. The temperature coefficient after the one-point trim reaches
23.5 ppm/C at ff_hot_low, where the procedure picks code 6 against the best
code 8 (Trim and test).

Line regulation, PSRR at 10 kHz and the slope's shift with supply by corner
(line regulation at 27 C and code 8, the shift at the one-point code):

=================  ===============  ==========  ================
Corner             Line regulation  PSRR        Slope shift
                   (%/V)            (dB)        (ppm/C)
=================  ===============  ==========  ================
tt                 0.482            40.2        2.34
ss_cold            0.502            38.0        2.18
ff_hot             0.470            40.1        1.61
sf_cold            0.513            39.5        1.36
fs_cold            0.465            39.6        2.75
ss_cold_res_low    0.522            39.0        1.95
ff_hot_low         0.454            39.3        2.04
=================  ===============  ==========  ================

Supply current by corner:

=================  ================  ================  =====================
Corner             Supply (uA)       Bias (uA)         Buffer (uA)
=================  ================  ================  =====================
tt                 19.14             1.350             9.14
ss_cold            14.90             1.063             7.17
ff_hot             24.36             1.709             11.61
sf_cold            17.53             1.253             8.42
fs_cold            16.18             1.149             7.79
ss_cold_res_low    16.77             1.183             7.99
ff_hot_low         21.78             1.549             10.49
=================  ================  ================  =====================

The buffer's current comes from its own bias bench (``buffer``, at the
same corners), the bias current (the four pb reference units) from the op
bench.

Typical characteristics
-----------------------

VREF over temperature at the code that the tester procedure picks, at 1.8 V
for tt and at each corner's own supply otherwise, is the first figure above.
Each curve keeps within 1.3 mV over -20 C to 85 C.

.. image:: vref_supply.png

VREF rises 0.93 mV to 1.12 mV from 1.6 V to 1.98 V at 27 C. About half of
the rise comes from the bias current, whose multiplier still sees the supply
through the drain conductance of its pair, and the rest from the PMOS legs
near their knee and the one reference unit that keeps its own VSD.

.. image:: trim_codes.png

VREF at 27 C rises about 2.3 mV a code. The output slope rises 15 ppm/C from
code 0 to code 1 and 9 ppm/C from code 14 to code 15, because the PMOS slope
follows the square root of the branch current. Over the corners it runs from
-103.7 ppm/C at code 0 to +114.4 ppm/C at code 15, and the best code lies
between 4 and 8.

.. image:: psrr.png

The supply rejection is 44 to 52 dB at low frequency. It dips to 33.9 dB
near 35 kHz (ss_cold_res_low), where the buffer's loop gain has fallen and
the VC filter has not yet taken over, and recovers above 100 kHz. At 10 kHz
it is 38.0 to 40.2 dB, under the 45 dB aimed at.

.. image:: noise.png

The output noise is flicker noise of the bias generator up to about 10 kHz.
The 4.8 pF filter on VC and the buffer's bandwidth roll it off above 20 kHz.
The model's split at tt gives 66.4 uVrms from the bias current, 28.6 uVrms
from the buffer, 25.8 uVrms from the divider, 16.9 uVrms from the two diodes
and 4.5 uVrms from the mirror legs' own noise.

.. image:: startup.png

The bias generator starts just after the end of the supply ramp (10.6 us at tt).
Until its current settles the mirror gate pb overshoots, VN and VP rise to
about 1.5 V, and the buffer's output source turns on before its second stage
takes the load, so VREF runs about 0.1 V ahead of VC for a microsecond. VREF
then follows VC, which charges through the divider's 1.1 MOhm into the VC
filter, and is within 1% at 26.6 us to 27.7 us at tt.

Power-down
----------

EN low powers the reference down. The bias generator's mirror gate is pulled
to VDD, which turns off every mirrored current, the multiplier is stopped,
VREF is pulled to VSS by a small nfet so the load never floats, and TPIN is
high impedance whatever TSEL is. TRIM and TSEL may change while EN is low.
When EN rises the start-up runs again, and VREF returns within 1 % of its
value before the power-down. EN must stay low for at least 1 us. Shorter
pulses of 10 ns to 500 ns also woke the part within 33.1 us at sf_cold,
ss_cold and tt in a run outside CI (``make en-pulse``, extracted core and
schematic blocks, with the test mux of a72c319, which takes no part in the
wake-up).

=================  ===========  ============  ============  ===========  ============
Corner             Supply in    Wake-up       Wake-up       Wake-up      EN rising in
                   power-down   after 100 us  after 1 ms    after 1 us   the ramp
                   (nA)         (us, 10       (us)          (us)         (us from
                                samples)                                 ramp start)
=================  ===========  ============  ============  ===========  ============
tt                 0.87         22.3 to 23.4  23.0          27.1         26.5
ss_cold            0.51         28.9 to 30.8  30.7          31.8         37.8
ff_hot             73.4         12.3 to 13.1  13.6          23.9         17.8
sf_cold            0.51         22.2 to 23.8  23.8          26.6         31.3
fs_cold            0.80         25.0 to 25.9  25.9          25.1         31.2
ss_cold_res_low    0.51         14.0 to 15.0  14.8          22.8         22.8
ff_hot_low         70.4         32.9 to 34.1  34.3          31.9         40.1
=================  ===========  ============  ============  ===========  ============

The power-down current is the leakage of the mirror units with VSG of zero,
largest when hot. After a short power-down the bias overshoots on waking
and VREF rises some 80 mV before it settles, so the wake-up after 1 us takes
longer than after 1 ms at most corners.

Output buffer load limits
-------------------------

The load bench measures the phase margin of the broken loop at 1, 5, 10 and
20 pF with 1 MOhm, 10 MOhm and an open output, at 30 to 70 pF with 1 MOhm,
and at 300 kOhm down to 100 kOhm with 20 pF. Over the rated load (up to 20 pF with 1 MOhm or more) the
worst phase margin is 64.5 degrees (ss_cold_res_low at 20 pF and 1 MOhm).

=================  ===============  ==========================  ===========================
Corner             Margin at 20 pF  Largest load for 55 deg     Least resistance for 55 deg
                   and 1 MOhm       at 1 MOhm (pF)              at 20 pF (kOhm)
                   (deg)
=================  ===============  ==========================  ===========================
tt                 72.7             42.1                        168
ss_cold            76.5             49.5                        194
ff_hot             67.5             34.6                        156
sf_cold            73.9             44.2                        178
fs_cold            72.1             41.7                        194
ss_cold_res_low    64.5             30.6                        270
ff_hot_low         81.0             59.0                        118
=================  ===============  ==========================  ===========================

At every corner the buffer keeps 55 degrees up to 30 pF at 1 MOhm and down to
300 kOhm at 20 pF. Under about 120 kOhm the output stage's source of 18 pb
units cannot carry 0.55 V and the loop gain stays below one.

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

The waits are those of the start-up row (50 us, counted from the later of
the supply and EN) and of the test pin row (100 us after a select). The trim search (``algebraicref/model.py``):

1. The PMOS diode current at each read code is the code's leg count times
   I_u, less the divider's draw (VP - VREF)/R2 with R2 of 47 unit segments.
2. VP = Vth + sqrt(I/beta) is fitted through the two VP readings, which
   gives the PMOS threshold and gain factor of this part at 27 C.
3. For every code 0 to 15, VP and its overdrive Vov follow from the fit, and
   the PMOS slope is dVth/dT + kappa Vov / (2 T) at 32.5 C, with the fixed
   coefficients dVth/dT = -1.632 mV/K and kappa = 1.616.
4. The output slope is the divider's weights on the NMOS slope (0.922 mV/K,
   fixed) and on the PMOS slope, over VREF.
5. The code whose slope is nearest zero is written.

The procedure takes no corner name and no second temperature. The codes it
picks, against the best of all 16 codes from a temperature sweep of each:

=================  ====  ====  ==============  ==============  ===================
Corner             Code  Best  TC at code      TC at best      Codes over 10
                                (ppm/C)         (ppm/C)         mismatch samples
=================  ====  ====  ==============  ==============  ===================
tt                 6     6     6.02            6.02            5 to 6
ss_cold            7     6     7.39            5.41            6 to 8
ff_hot             4     5     13.17           8.35            4 to 5
sf_cold            5     6     9.49            5.56            4 to 6
fs_cold            6     7     9.99            3.92            6 to 7
ss_cold_res_low    5     4     14.85           5.83            5 to 6
ff_hot_low         6     8     23.49           3.32            5 to 7
=================  ====  ====  ==============  ==============  ===================

The TC figures are at each corner's own supply from the trim bench. The
procedure's code costs at most 20.2 ppm/C against the best code, at
ff_hot_low, where the predicted untrimmed slope is 24.0 ppm/C against 0.1
simulated. The prediction misses most at the two crossings of process and
resistor sheet (at ss_cold_res_low by -18.5 ppm/C). The two-point procedure
below removes most of that excess.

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
   fixed at 0.194 ppm/C^2 at code 0 and 0.116 ppm/C^2 at code 15.
3. The slope at 32.5 C is the chord less 47 C times the curvature, because
   the chord of a parabola from 27 C to 85 C is its slope at 56 C.
4. The code whose parabola has the least box TC over -20 C to 85 C is
   written.

A difference of 32 uV between the two insertions' readings of one code moves
its chord by 1 ppm/C, so the tester must repeat VREF to well under that
between insertions. The part's own output noise is 84 uVrms at most from
10 Hz to 100 kHz. No run includes tester error.

Per part, the box TC at the worst of 1.6, 1.8 and 1.98 V after each
procedure, over three mismatch samples a corner (the codes and TC of the
best code are judged the same way):

=================  ==============  ==============  ==============  ==============
Corner             One-point       Two-point       Best code       Two-point
                   (ppm/C)         (ppm/C)         (ppm/C)         codes
=================  ==============  ==============  ==============  ==============
tt                 9.3 to 14.9     7.2 to 9.7      7.2 to 9.7      5 to 6
ss_cold            8.7 to 14.8     5.0 to 8.7      5.0 to 8.7      6
ff_hot             14.2 to 19.1    9.7 to 14.2     9.2 to 9.9      4 to 5
sf_cold            7.6 to 25.5     7.6 to 11.9     7.6 to 8.6      5 to 6
fs_cold            7.1 to 9.9      7.1 to 9.9      7.1 to 8.8      6
ss_cold_res_low    16.3 to 21.5    8.1 to 11.2     8.1 to 10.8     3 to 4
ff_hot_low         20.5 to 36.7    9.2 to 13.4     9.2 to 10.3     7 to 8
=================  ==============  ==============  ==============  ==============

The two-point code lands one step off the best at three of the 21 samples
(up to 4.98 ppm/C over it, at ff_hot), against the project's 2 ppm/C, so
that row stays open. The spread of the two-point code over many parts would
come from the model, and has not been run.

Selecting a node moves VREF. The pin's 10 pF shares its charge with VN or
VP, the diode recovers on its own current and VC follows through the
divider. With the pin left at VSS or at VDD before a select, VREF moves by
up to 61 mV (ff_hot_low) to 99 mV (ss_cold_res_low) and is back within
0.1 % after 32 us to 47 us (``mux_disturb`` bench, every corner). The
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
tt                 0.016       0.018          0.84         78.7       78.0
ss_cold            0.018       0.043          1.54         73.9       71.4
ff_hot             0.012       0.077          0.44         84.0       83.5
sf_cold            0.021       0.094          0.63         73.5       73.4
fs_cold            0.039       0.038          1.62         73.8       73.1
ss_cold_res_low    0.020       0.061          1.99         76.9       74.2
ff_hot_low         0.020       0.041          0.54         81.2       80.3
=================  ==========  =============  ===========  =========  =========

The model's mismatch terms of the untrimmed output at tt, one sigma, are
2.72 mV from the bias current (2.7 % sigma), 1.00 mV from the buffer
offset, 0.94 mV and 0.73 mV from the PMOS and NMOS diodes, 0.32 mV and
0.10 mV from the NMOS and PMOS mirror legs and 0.26 mV from the divider,
3.16 mV in all against 2.78 mV over the 30 samples of the op bench. VREF
moves 0.22 V and 0.25 V per volt of the NMOS and PMOS thresholds and 102 mV
per e-fold of bias current at tt.

Layout
------

The core is drawn in 32,603 um^2 with 2.13 pF of wiring. The bias
generator, buffer, test mux and control logic are not drawn into the macro
yet.

.. image:: ztc_core_layout.png
