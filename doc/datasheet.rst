AlgebraicRef: 0.55 V all-MOS voltage reference for SKY130
==========================================================

AlgebraicRef is a 0.55 V voltage reference IP for the SKY130 process that
needs no bipolar device. It runs from 1.6 V to 1.98 V over -20 C to 85 C,
draws 18.4 uA (0.74 nA when powered down through EN) and drives 20 pF in
parallel with 1 MOhm. A diode-connected
nfet_01v8 and a diode-connected pfet_01v8 run near their zero temperature
coefficient currents, a res_high_po divider sums their gate voltages so that
their drifts cancel, and a unity-gain buffer drives the output. A 4-bit
static trim of the PMOS branch current sets the temperature coefficient
after a single test at 27 C, and a test pin gives the tester the diode
voltages and a copy of the bias current.

.. image:: vref_temperature.png

=========================================  ==================  ================
Parameter (all corners and crossings)      Value               Source
=========================================  ==================  ================
Output voltage, untrimmed, tt              0.5503 V            extracted core
Temperature coefficient after trim (box)   15.8 ppm/C at most  extracted core
Output voltage after trim, -20 to 85 C     0.5367 to 0.5624 V  extracted core
Supply current, tt                         18.4 uA             extracted core
PSRR at 10 kHz                             38.1 dB at least    extracted core
Output noise, 10 Hz to 100 kHz             84.3 uVrms at most  extracted core
Start-up to 1%                             41.3 us at most     extracted core
Supply current in power-down, tt           0.74 nA             extracted core
Wake-up from EN to 1%                      34.4 us at most     extracted core
=========================================  ==================  ================

Every figure in this datasheet comes from ``signoff run
signoff/algebraicref.toml`` of commit 6c8cf29 (SIGNOFF OPEN, only the rows
of ``signoff/pending`` fail), with the core (ztc_core) extracted from its
layout with its wiring capacitance and the other blocks simulated from their
schematics. It is written "extracted core" below. Figures of the model come
from the model bench of the same run and are written "model". The curves
are drawn by ``scripts/datasheet_plots.py`` from the records of that run
(``make plots RUN=6c8cf29``), and each names the run under its axes.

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
not reach the output. The core mirrors the bias into four units for the NMOS
diode and ten to twenty-five units for the PMOS diode, as the trim code sets.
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
     - 0.5367
     - 0.5503
     - 0.5613
     - V
     - extracted core
   * - Output voltage, untrimmed, 3-sigma
     - ss_cold, 30 mismatch samples
     - 0.5438
     -
     - 0.5628
     - V
     - extracted core
   * - Output voltage, untrimmed, 3-sigma at every corner
     - 30 mismatch samples a corner
     - 0.5273
     -
     - 0.5700
     - V
     - extracted core
   * - Output voltage after trim
     - -20 to 85 C, 1.6 to 1.98 V, code of the tester procedure
     - 0.5367
     -
     - 0.5624
     - V
     - extracted core
   * - Temperature coefficient after trim (box)
     - -20 to 85 C, at 1.6, 1.8 and 1.98 V
     - 1.6
     - 6.7
     - 15.8
     - ppm/C
     - extracted core
   * - Line regulation
     - 1.6 to 1.98 V, 27 C, code 8
     - 0.95
     - 1.05
     - 1.17
     - %/V
     - extracted core
   * - PSRR
     - 10 kHz, code 8
     - 38.1
     - 39.9
     - 39.9
     - dB
     - extracted core
   * - Supply current
     - idle, every corner
     - 14.2
     - 18.4
     - 23.4
     - uA
     - extracted core
   * - Start-up time to 1% of final value
     - 10 us supply ramp, 10 mismatch samples a corner
     - 19.9
     - 28.7
     - 41.3
     - us
     - extracted core
   * - Supply current in power-down
     - EN low, last 100 us of 1 ms
     - 0.40
     - 0.74
     - 73.0
     - nA
     - extracted core
   * - Wake-up time to 1% of the value before power-down
     - EN rising at a steady supply, after 100 us, 1 ms or 1 us of
       power-down; 10 mismatch samples a corner after 100 us
     - 12.0
     - 22.5
     - 34.4
     - us
     - extracted core
   * - Start-up time with EN rising 5 us into the supply ramp
     - from the start of the 10 us ramp
     - 20.6
     - 27.6
     - 40.6
     - us
     - extracted core
   * - Output noise
     - 10 Hz to 100 kHz, code 8
     - 72.2
     - 78.9
     - 84.3
     - uVrms
     - extracted core
   * - Test pin error
     - 100 us after select, 85 C, 10 pF
     -
     - 0.002
     - 0.024
     - mV
     - extracted core
   * - Buffer phase margin
     - rated load
     - 64.4
     - 72.7
     - 80.9
     - deg
     - extracted core
   * - Buffer unity-gain frequency
     - rated load
     - 0.45
     - 0.58
     - 0.69
     - MHz
     - extracted core
   * - Trim code picked
     - 10 mismatch samples a corner
     - 5
     - 7
     - 10
     -
     - extracted core
   * - Trim step
     - largest step between adjacent codes
     -
     - 15.1
     - 15.4
     - ppm/C
     - extracted core
   * - Model against transistors
     - -20 to 85 C at the procedure's code
     - 0.014
     - 0.019
     - 0.041
     - %
     - model
   * - Model noise against .noise
     - 10 Hz to 100 kHz, code 8
     - 0.2
     - 0.8
     - 3.6
     - %
     - model

Line regulation misses the project's own bound of 1 %/V at four of the seven
corners. It is listed in ``signoff/pending`` with its three attempts. The
3-sigma spread at every corner is a stretch figure and reaches 0.7 mV below
0.528 V at ff_hot_low. The start-up time at the two crossings (41.3 us at
ff_hot_low) is held to 50 us by a row of its own, as is every wake-up.

Supply current by corner:

=================  ================  ================  =====================
Corner             Supply (uA)       Bias (uA)         Buffer (uA)
=================  ================  ================  =====================
tt                 18.37             0.666             9.16
ss_cold            14.18             0.523             7.12
ff_hot             23.45             0.842             11.67
sf_cold            16.74             0.619             8.38
fs_cold            15.49             0.567             7.78
ss_cold_res_low    15.92             0.582             7.91
ff_hot_low         20.79             0.759             10.45
=================  ================  ================  =====================

The buffer's current comes from its own bias bench (``buffer``, at the
same corners), the bias current from the op bench.

Typical characteristics
-----------------------

VREF over temperature at the code that the tester procedure picks, at 1.8 V
for tt and at each corner's own supply otherwise, is the first figure above.
Each curve keeps within 0.9 mV over -20 C to 85 C.

.. image:: vref_supply.png

VREF rises 1.9 mV to 2.5 mV from 1.6 V to 1.98 V at 27 C. The rise comes
from the bias current and from the mirror legs' own output conductance.

.. image:: trim_codes.png

VREF at 27 C rises about 2.3 mV a code. The output slope rises 15 ppm/C from
code 0 to code 1 and 9 ppm/C from code 14 to code 15, because the PMOS slope
follows the square root of the branch current. Over the corners it runs from
-116.9 ppm/C at code 0 to +95.8 ppm/C at code 15, and the best code lies
between 6 and 10.

.. image:: psrr.png

The supply rejection is 40.6 to 45 dB at low frequency. It dips to 34.5 dB
near 30 kHz (ss_cold_res_low), where the buffer's loop gain has fallen and
the VC filter has not yet taken over, and recovers above 100 kHz.

.. image:: noise.png

The output noise is flicker noise of the bias generator up to about 10 kHz.
The 4.8 pF filter on VC and the buffer's bandwidth roll it off above 20 kHz.
The model's split at tt gives 67.3 uVrms from the bias current, 28.6 uVrms
from the buffer, 25.8 uVrms from the divider, 16.9 uVrms from the two diodes
and 4.5 uVrms from the mirror legs' own noise.

.. image:: startup.png

The bias generator starts near the end of the supply ramp (9.3 us at tt).
Until its current settles the mirror gate pb overshoots, VN and VP rise to
about 1.5 V, and the buffer's output source turns on before its second stage
takes the load, so VREF runs about 0.1 V ahead of VC for a microsecond. VREF
then follows VC, which charges through the divider's 1.1 MOhm into the VC
filter, and is within 1% at 27 us to 29 us at tt.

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
tt                 0.74         21.2 to 22.5  23.0          27.8         27.6
ss_cold            0.41         28.0 to 29.5  29.6          32.7         38.8
ff_hot             73.0         12.0 to 13.2  13.7          24.9         20.6
sf_cold            0.40         22.7 to 23.8  24.0          26.8         34.0
fs_cold            0.68         23.2 to 24.2  24.7          26.2         30.1
ss_cold_res_low    0.41         13.5 to 14.4  14.3          24.0         24.4
ff_hot_low         70.0         32.9 to 33.8  34.4          32.7         40.6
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
worst phase margin is 64.4 degrees (ss_cold_res_low at 20 pF and 1 MOhm).

=================  ===============  ==========================  ===========================
Corner             Margin at 20 pF  Largest load for 55 deg     Least resistance for 55 deg
                   and 1 MOhm       at 1 MOhm (pF)              at 20 pF (kOhm)
                   (deg)
=================  ===============  ==========================  ===========================
tt                 72.7             42.1                        168
ss_cold            76.4             49.2                        195
ff_hot             67.6             34.7                        154
sf_cold            73.8             44.1                        179
fs_cold            72.1             41.7                        195
ss_cold_res_low    64.4             30.4                        274
ff_hot_low         80.9             58.8                        118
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
   coefficients dVth/dT = -1.634 mV/K and kappa = 1.585.
4. The output slope is the divider's weights on the NMOS slope (0.893 mV/K,
   fixed) and on the PMOS slope, over VREF.
5. The code whose slope is nearest zero is written.

The procedure takes no corner name and no second temperature. The codes it
picks, against the best of all 16 codes from a temperature sweep of each:

=================  ====  ====  ==============  ==============  ===================
Corner             Code  Best  TC at code      TC at best      Codes over 10
                                (ppm/C)         (ppm/C)         mismatch samples
=================  ====  ====  ==============  ==============  ===================
tt                 7     8     6.74            5.54            7 to 9
ss_cold            9     10    11.96           7.55            8 to 10
ff_hot             6     6     7.17            7.17            5 to 7
sf_cold            7     8     8.92            4.95            6 to 8
fs_cold            8     9     14.21           9.57            7 to 9
ss_cold_res_low    7     7     5.27            5.27            6 to 8
ff_hot_low         8     9     15.83           5.33            7 to 9
=================  ====  ====  ==============  ==============  ===================

The TC figures are at each corner's own supply from the trim bench. The
procedure's code costs at most 10.5 ppm/C against the best code.

Selecting a node moves VREF. The pin's 10 pF shares its charge with VN or
VP, the diode recovers on its own current and VC follows through the
divider. With the pin left at VSS or at VDD before a select, VREF moves by
up to 61 mV (ff_hot_low) to 100 mV (ss_cold_res_low) and is back within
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
tt                 0.019       0.022          0.57         79.5       78.9
ss_cold            0.021       0.050          0.83         74.7       72.2
ff_hot             0.014       0.078          1.36         84.8       84.3
sf_cold            0.025       0.095          1.81         74.4       74.3
fs_cold            0.041       0.045          2.53         74.3       73.8
ss_cold_res_low    0.025       0.065          0.85         77.4       74.7
ff_hot_low         0.021       0.046          0.61         82.4       81.6
=================  ==========  =============  ===========  =========  =========

The model's mismatch terms of the untrimmed output at tt, one sigma, are
2.94 mV from the bias current (2.9 % sigma), 1.30 mV from the buffer
offset, 1.02 mV and 0.74 mV from the PMOS and NMOS diodes, 0.35 mV and
0.11 mV from the NMOS and PMOS mirror legs and 0.25 mV from the divider,
3.48 mV in all against 2.98 mV over the 30 samples of the op bench. VREF
moves 0.22 V and 0.25 V per volt of the NMOS and PMOS thresholds and 102 mV
per e-fold of bias current at tt.

Layout
------

The core is drawn in 32,603 um^2 with 2.13 pF of wiring. The bias
generator, buffer, test mux and control logic are not drawn into the macro
yet.

.. image:: ztc_core_layout.png
