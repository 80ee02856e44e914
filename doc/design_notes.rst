Design notes
============

Figures in this file come from ``signoff run signoff/algebraicref.toml`` of
commit 0439161 with the core extracted from its layout (capacitance only) and
the other blocks as schematics, unless a paragraph names another run. DC
figures are the same on the schematic, because the extraction adds
capacitance only.

Operating point
---------------

Both diodes are fed from pb mirror units (pfet_01v8_lvt, w = 20 um,
l = 8 um), so their currents follow the bias generator. The generator's
current rises about as T^0.8 over temperature. Under that law the PMOS diode
cannot reach its flat point below the 1.6 V supply, so VP falls with
temperature and the NMOS diode is set above its own flat point, where VN
rises. The divider weights cancel the two slopes at the untrimmed code 8.

The flat points were found on the schematic devices by ``make sweeps``
(``scripts/diode_sweep.py``, run on commit 85d1898). Each diode is fed by four pb units of the real
bias_gen at 1.8 V, its W/L is swept from 0.03 to 30 at a fixed L, and the
table gives the gate voltage at 27 C where the -20 C and 85 C values meet.
Where W/L would need W under 0.42 um, L is lengthened instead, so the rows at
short L fall on the same device.

=====  ======  ===========================  ===========================
Card   L (um)  NMOS flat VGS at 27 C (V)    PMOS flat VSG at 27 C (V)
=====  ======  ===========================  ===========================
tt     1       0.795                        1.423
tt     4       0.795                        1.453
tt     8       0.764                        1.549
ss     4       0.814                        1.459
sf     4       0.765                        1.506
fs     4       0.823                        1.397
=====  ======  ===========================  ===========================

At tt, 1.8 V, 27 C and code 8, VN is 1.039 V (nfet_01v8 w = 0.42 um,
l = 8 um, four units, slope +0.89 mV/K) and VP is 1.276 V (pfet_01v8
w = 1.8 um, l = 1 um, 18 units, slope -0.81 mV/K). The divider of 100 kOhm
unit segments (51 from VN, 47 from VP, 22 to ground) gives weights of 0.227
and 0.246 and draws 0.15 uA from VP, 4 % of the code 0 current. The unit
current is 0.337 uA and the whole reference draws 18.4 uA, of which the
buffer takes 9.2 uA.

Bias generator
--------------

A strong-inversion beta multiplier gives a current that goes as
1/(beta R^2). Both diodes sit in strong inversion, so VREF moves about
100 mV per e-fold of their current, and the res_high_po sheet alone moved the
untrimmed VREF of the first circuit to 0.581 V (ss, 1.6 V, -20 C, res low) and
0.506 V (ff, 1.6 V, 85 C, res high).

The generator therefore sets the diodes' current as beta V0^2, with V0 a
resistor-ratio voltage of the multiplier, so that the sheet drops out of the
diodes' overdrive:

* The multiplier runs its pair in weak inversion, N2 being eight copies of
  N1 (nfet_01v8 w = 32 um, l = 4 um). Its resistor is one string, with N2's
  source at the top and N1's source on a tap. Both branch currents meet in
  the bottom part, so the tap sits at

      V0 = 2 (R_bottom / R_top) n UT ln 8,

  about 0.31 V at 27 C (operating point of bias_gen alone at tt),
  proportional to absolute temperature and a ratio of the string.
* The multiplier's gate node ng is then VGS1 + V0. A long nfet_01v8 (NB,
  w = 1 um, l = 16 um) driven from ng carries

      I_B = (beta_NB / 2) (VGS1 - Vth + V0)^2

  into the pb diode. The kit's corners move thresholds only, and NB's
  threshold tracks N1's, so I_B depends neither on the sheet nor on the
  threshold corner.
* The pair, NB and the P mirror are self-cascoded with wide devices, which
  holds I_B to within 0.9 to 1.3 % between 1.6 V and 1.98 V (plain ngspice
  operating points of bias_gen alone at the seven corners' process and
  temperature, loaded by one unit leg held at 0.9 V).
* The start-up leg senses a pb copy and kicks ng, as before.

The sheet now moves VREF by 7.6 mV between the res corners at ss (31 mV
before), and the untrimmed VREF spans 0.5367 V (ff_hot_low) to 0.5613 V
(ss_cold_res_low) over the seven corners.

Core
----

The NMOS branch is four pb units. The PMOS branch is a base leg of ten units
and trim legs of 1, 2, 4 and 8 units, all the same device, because the kit
bins w = 5 um and w = 10 um apart and a half unit does not conduct as half a
unit. The trim legs' gates are switched between pb and VDD by a 4 um nfet and
a standard-vth pfet, so no switch sits in the current path. The pass nfet is
wide because at ss_cold the pfet cannot pass pb near 0.94 V and the legs of
bit 3 hang 1280 um^2 of gate on their switch. VC is filtered by 4.8 pF of MIM
for the buffer's phase margin.

Trim
----

The predicted slope follows the square root of the PMOS current, so the steps
shrink from code 0 to code 15, and the base leg of ten units keeps the first
step under 20 ppm/C. The ``trim`` bench sweeps all 16 codes at each corner's
supply, with slopes in ppm/C of VREF from a straight-line fit over -20 to
85 C. The leg margin is VSD less VDSsat of the PMOS legs at code 15 at the
corner's own supply and temperature, the least over ten mismatch samples
(``headroom`` bench, read on replica legs because the extraction renames the
core's devices).

=================  ======  ======  =========  ======  =======  =======  ======
Corner             VN (V)  VP (V)  Untrimmed  Code 0  Code 15  Largest  Leg
                                   slope                       step     margin
=================  ======  ======  =========  ======  =======  =======  ======
tt                 1.0394  1.2756  6.2        -95.0   72.5     15.1     0.371
ss_cold            1.0170  1.3099  -17.5      -116.5  47.3     14.8     0.167
ff_hot             1.0787  1.2333  28.9       -73.6   96.2     15.3     0.555
sf_cold            0.9636  1.3624  4.2        -97.8   71.5     15.2     0.110
fs_cold            1.0283  1.2582  -8.1       -110.3  57.9     15.3     0.205
ss_cold_res_low    1.0359  1.3233  14.0       -85.1   79.0     14.8     0.149
ff_hot_low         1.0476  1.2129  -13.4      -116.5  53.9     15.4     0.204
=================  ======  ======  =========  ======  =======  =======  ======

Tester procedure
----------------

The tester powers the part at 1.8 V and 27 C. It reads the bias copy through
TPIN held at 0.9 V, VN through TPIN and VREF at code 8, and VP through TPIN at
codes 4 and 12 (``algebraicref/tester.py`` holds the sequence). The model's
trim search (``algebraicref/model.py``) fits VP = Vt + sqrt(I/beta) to the
two VP readings and predicts the output slope at 32.5 C for every code. The
NMOS overdrive follows the bias generator's resistor ratio, so the NMOS slope
is taken at its typical value. The procedure returns the code whose predicted
slope is nearest zero. Its fixed coefficients were fitted by
``scripts/fit_tester.py`` to a trim run at tt, where the PMOS slope fit leaves
0.4 uV/K at most.

Per corner, from the same run (TC is the box figure after the trim at the
worst of 1.6, 1.8 and 1.98 V, codes over mismatch are those the procedure
picked for ten samples):

=================  =========  =========  ==========  ===============
Corner             Procedure  Best code  TC after    Codes over
                   code                  trim        mismatch
=================  =========  =========  ==========  ===============
tt                 7          8          12.4        7 to 9
ss_cold            9          10         11.9        8 to 10
ff_hot             6          5          7.7         5 to 7
sf_cold            7          8          8.8         6 to 8
fs_cold            8          9          12.4        7 to 9
ss_cold_res_low    7          7          13.2        6 to 8
ff_hot_low         8          9          15.2        7 to 9
=================  =========  =========  ==========  ===============

Untrimmed spread and mismatch budget
------------------------------------

The untrimmed VREF and its 3-sigma over 30 samples:

=================  ========  ===================  ===========  ======
Corner             VREF (V)  3-sigma (V)          Line reg.    PSRR
                                                  (%/V)        (dB)
=================  ========  ===================  ===========  ======
tt                 0.5503    0.5384 to 0.5626     1.05         39.9
ss_cold            0.5537    0.5413 to 0.5664     1.12         38.1
ff_hot             0.5488    0.5371 to 0.5607     0.99         39.3
sf_cold            0.5545    0.5423 to 0.5671     1.11         38.9
fs_cold            0.5435    0.5319 to 0.5553     1.00         39.5
ss_cold_res_low    0.5613    0.5491 to 0.5737     1.17         38.4
ff_hot_low         0.5367    0.5247 to 0.5489     0.95         39.4
=================  ========  ===================  ===========  ======

The stretch row of the untrimmed 3-sigma at every corner misses at
ff_hot_low (0.5247 V, 3.3 mV low) and ss_cold_res_low (0.5737 V, 1.7 mV
high). The same circuit drawn with the legs in one row gave a 3-sigma of
0.5275 to 0.5703 V at those two corners, because the extracted devices draw
other mismatch values for the same seeds, so 30 samples fix the sigma to
about 13 %. The budget below splits the sigma at ss_cold by
contributor (``make budget``: schematic, 30 samples, ``benches/budget.sp``
and ``scripts/mismatch_budget.py``). The diodes' voltages are regressed on
the logarithm of their own currents, and each current is split into the bias
current and the mirror's ratio to it.

=================  ==========
Contributor        Sigma (mV)
=================  ==========
Bias current       2.70
Mirror units       0.99
Diodes             1.35
Divider            0.27
Buffer offset      1.32
Root sum           3.45
VREF               3.86
=================  ==========

In the same budget run the bias current's sigma is 3.4 %. Its largest shares are the P mirror of the
multiplier, whose ratio error reaches V0 at about its own size, and NB
against N1.

Line regulation
---------------

VREF moves 0.95 to 1.17 %/V between 1.6 V and 1.98 V at 27 C, against the
project's 1 %/V. In the bias_gen runs named above, the bias current changes
by 0.9 to 1.3 % over that range and a unit leg, whose VSD follows the supply,
by 1.1 to 1.5 % more. At a
sensitivity near 100 mV per e-fold that is about 2 mV. A supply-tracking
cascode on the multiplier's copy halved the bias part but made every point of
a .dc temperature sweep fall back to gmin stepping (``doc/failures.rst``).
The remaining leg part needs cascoded legs whose gates follow the supply,
which the PMOS legs' 0.11 V of margin at sf_cold and code 15 does not leave
room for. The row stays open with its three attempts.

Crossings
---------

``signoff/algebraicref.toml`` judges every row at ss_cold_res_low (ss, 1.6 V,
-20 C, res and cap low) and ff_hot_low (ff, 1.6 V, 85 C, res and cap high) as
well as at the five corners. Outside CI, the shortest bench of each block
(op, bias, buffer, stability, headroom, testpin and linereg) was run once with
``signoff sim`` at five further crossings, with a scratch configuration that
includes the project's, on the circuits of commit 85d1898 and the core's
first (one-row) layout extracted: ff at 1.6 V and 85 C with res and cap low, sf and ss at 1.6 V and
85 C, fs at 1.98 V and -20 C, and sf at 1.6 V and -20 C with res and cap high.
VREF stayed within 0.5454 to 0.5568 V, the phase margin at 67 degrees or more,
the PMOS leg margin at 0.131 V or more, the bias stack margin at 0.38 V or
more and the test pin error at 0.013 mV or less. The line regulation ran from
0.99 to 1.14 %/V there.

Buffer
------

The buffer's phase margin is 64 to 81 degrees over the corners and crossings
with a unity gain frequency of 0.45 to 0.69 MHz and 34 to 39 dB of loop gain
at 10 kHz. Its second stage has 18 pb units and four nfet units, which keeps
the mirror's current density in the second stage.

Layout
------

``layout/ztc_core.tcl`` draws the core in Magic from the kit's generators
(``make layout``, under 2 s). The NMOS branch, base and trim legs are units
in two rows, above and below the wiring bundle, each mirrored about the same
centre with a dummy at each end, in n-well rings on VDD. The two diodes sit
beside the upper row in their own rings. The divider's 120 segments are
interleaved with a dummy at each end in a p+ ring, beside the column of the
three MIM units. The core is 32,603 um^2 and carries 2.13 pF of wiring
capacitance. ``signoff run signoff/core.toml`` passes DRC, LVS and the core's
row in about 12 s. The extracted core lowers the worst PSRR from 39.7 dB to
38.1 dB (ss_cold) and leaves the TC after trim at 15.2 ppm/C.

.. image:: ztc_core_layout.png

Bench run times
---------------

From the same run, the longest single run of each bench, taken as the span
from its deck to the last write of its log (``scripts/run_summary.py``):

=========  ====  ===============
Bench      Runs  Longest run (s)
=========  ====  ===============
op         217   8.2
startup    70    9.8
tc         21    12.2
trim       7     123.9
code       70    3.0
headroom   70    1.1
testpin    7     10.2
linereg    7     1.1
psrr       7     1.4
stability  7     1.4
noise      7     1.0
bias       7     1.1
buffer     7     0.8
=========  ====  ===============

The whole run took 6 minutes 47 seconds on 8 cores, the faults 7 seconds.
