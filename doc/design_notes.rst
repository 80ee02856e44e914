Design notes
============

Figures in the sections Tester procedure, Untrimmed spread, Supply rejection
and Two-point trim come from ``signoff run signoff/algebraicref.toml`` of
commit d8cc192, and those of the other sections from the same run of commit
6c8cf29, before the supply rejection, in both cases with the core extracted
from its layout (capacitance only) and the other blocks as schematics,
unless a paragraph names another run. DC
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
* The pair and the P mirror are self-cascoded with wide devices. NB's
  current goes into x, the node on which three of the four pb reference
  units drain (Supply rejection). I_B moves 0.55 to 0.61 % between 1.6 V and
  1.98 V at 27 C.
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
supply on six points of the 2.5 C grid (-20, -5, 25, 27.5, 70 and 85 C). The
box TC on those points can never exceed a code's TC on the whole grid, so
the bench sweeps the whole grid only at the procedure's code and at each
code whose coarse TC lies under the least whole-grid TC found so far, which
finds the best of all 16 codes whatever shape the TC takes over the codes.
Slopes are in ppm/C of VREF from a straight-line fit over -20 to 85 C, taken
through the six points' interpolating polynomial. The leg margin is VSD less VDSsat of the PMOS legs at code 15 at the
corner's own supply and temperature, the least over ten mismatch samples
(``headroom`` bench, read on replica legs because the extraction renames the
core's devices).

=================  ======  ======  =========  ======  =======  =======  ======
Corner             VN (V)  VP (V)  Untrimmed  Code 0  Code 15  Largest  Leg
                                   slope                       step     margin
=================  ======  ======  =========  ======  =======  =======  ======
tt                 1.0394  1.2756  6.2        -95.1   72.4     15.1     0.373
ss_cold            1.0170  1.3099  -17.5      -116.5  47.3     14.8     0.168
ff_hot             1.0786  1.2333  28.5       -74.1   95.8     15.3     0.558
sf_cold            0.9636  1.3624  4.2        -97.9   71.5     15.2     0.111
fs_cold            1.0283  1.2582  -9.6       -111.8  56.4     15.4     0.207
ss_cold_res_low    1.0359  1.3233  13.9       -85.1   78.9     14.8     0.151
ff_hot_low         1.0476  1.2129  -13.9      -116.9  53.5     15.4     0.206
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
0.3 uV/K at most. They were fitted again for the bias generator of the
supply rejection, whose current law differs.

Per corner, from the same run (TC is the box figure after the trim at the
worst of 1.6, 1.8 and 1.98 V, codes over mismatch are those the procedure
picked for ten samples):

=================  =========  =========  ==========  ===============
Corner             Procedure  Best code  TC after    Codes over
                   code                  trim        mismatch
=================  =========  =========  ==========  ===============
tt                 6          6          8.4         5 to 6
ss_cold            7          6          12.0        6 to 8
ff_hot             4          5          16.5        4 to 5
sf_cold            5          6          9.5         4 to 6
fs_cold            6          7          10.0        6 to 7
ss_cold_res_low    5          4          19.2        5 to 6
ff_hot_low         6          8          23.5        5 to 7
=================  =========  =========  ==========  ===============

The procedure misses the best code by two at ff_hot_low, where it predicts
an untrimmed slope of 24.0 ppm/C against 0.1 ppm/C simulated, and by one at
five other corners. Before the supply rejection it missed by at most one
(10.5 ppm/C at most against the best code, now 20.2 at ff_hot_low). The
error is largest at the two crossings of process and resistor sheet, and it
was there before: the trim bench on commit 94fc018 predicts +18.8 ppm/C too
high at ff_hot_low and 4.6 ppm/C too low at ss_cold_res_low, against +23.9
and -18.5 ppm/C now. A likely path is the sheet setting the pair's current
and so, through N1's weak-inversion VGS, the temperature law of the bias
current, which the one-point readings at 27 C do not see, but it was not
isolated. The two-point procedure measures the slope instead.

Untrimmed spread and mismatch budget
------------------------------------

The untrimmed VREF and its 3-sigma over 30 samples:

=================  ========  ===================  ===========  ======
Corner             VREF (V)  3-sigma (V)          Line reg.    PSRR
                                                  (%/V)        (dB)
=================  ========  ===================  ===========  ======
tt                 0.5502    0.5420 to 0.5587     0.482        40.2
ss_cold            0.5544    0.5456 to 0.5634     0.502        38.0
ff_hot             0.5482    0.5404 to 0.5563     0.470        40.1
sf_cold            0.5549    0.5463 to 0.5639     0.513        39.5
fs_cold            0.5436    0.5357 to 0.5518     0.465        39.6
ss_cold_res_low    0.5622    0.5537 to 0.5709     0.522        39.0
ff_hot_low         0.5373    0.5292 to 0.5457     0.454        39.3
=================  ========  ===================  ===========  ======

The stretch row of the untrimmed 3-sigma at every corner is met, with
1.2 mV to spare at ff_hot_low and 1.3 mV at ss_cold_res_low. It missed at
ff_hot_low before (0.5273 V in the run of 6c8cf29), and a netlist with other
devices draws other mismatch values for the same seeds, so 30 samples fix
the sigma to about 13 % and the margin is thin. The budget below, from the
circuit before the supply rejection, splits the sigma at ss_cold by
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

Drawing the bias generator splits its wide devices into fingers and its
resistor string into segments, and must not raise the bias share. The same
budget with 100 samples at ss_cold on the schematics gives the same split
before and after (``signoff sim ... budget --schematic --samples 100``, the deck reading both NB copies, on
17cf4bb, the previous head, and on 7b8fa8c, whose netlists are drawn):

=================  ==========  ==========
Contributor        17cf4bb     7b8fa8c
                   (mV)        (mV)
=================  ==========  ==========
Bias current       2.75        2.76
Mirror units       0.76        0.73
Diodes             1.29        1.12
Divider            0.23        0.25
Buffer offset      1.28        1.23
Root sum           3.39        3.31
VREF               3.50        3.42
=================  ==========  ==========

With 30 samples the two gave a bias share of 2.51 and 3.04 mV, which is
the sampling spread of 30 samples when other devices draw other values for
the same seeds.

Supply rejection
----------------

VREF moves about 100 mV per e-fold of the diodes' current, so a line
regulation of 0.3 %/V (0.6 mV from 1.6 V to 1.98 V) would let that current
move 0.63 % at most over the supply range. Before this change it moved 2.1
to 2.4 % at 27 C (plain ngspice operating points of the whole reference at
code 8, 1.6 V against 1.98 V, the corners' process and passives). Two shares
make that up, and each was given its own structure:

=================================  ============  ========  ============  ==============================================
Share                              Before (%)    Goal (%)  After (%)     Structure
=================================  ============  ========  ============  ==============================================
Multiplier's own current (I_B)     0.9 to 1.3    0.4       0.55 to 0.61  pair's cascodes widened, P mirror's lengthened
Unit legs against the pb diode     1.1 to 1.5    0.2       0.3 to 0.7    pb reference with three units on x
Total                              2.1 to 2.4    0.63      0.85 to 1.24
=================================  ============  ========  ============  ==============================================

The After column comes from the same kind of operating points on the
circuit of commit 422dd66 at the seven corners and crossings (NMOS legs 0.85
to 0.98 %, PMOS legs 1.01 to 1.24 %). The line regulation reached is 0.45
to 0.52 %/V at the seven corners and crossings (table under Untrimmed
spread), and its row is tightened to 0.63 %/V. The 0.3 %/V goal is not
reached.

Copies against the pb diode. A leg's drain sits at VN (about 1.04 V) or VP
(1.27 to 1.41 V), so its VSD follows the supply, while the old diode's VSD
was its own VSG. Three of the four pb reference units (XPB1 to XPB3) now
drain into a node x held a gate-source voltage under a ground-referred bias
vb by an nfet in common gate (XMNG), so their VSD follows the supply as the
legs' does and their ratio to the legs stays put. The fourth unit (XPU) is a
diode on pb, and XMNG carries its current. A rise of x cuts XMNG's current,
pb rises and the units on x give less, so the loop is negative. The diode is
the one part of the reference left with a VSD of its own, a quarter of the
old error. A smaller diode was tried and dropped: after the kick drives ng
high, XMNG pulls pb well under its level, and only the diode pulls it back.

NB drains straight into x. x is held off the supply, so NB needs no cascode,
and NB's cascode would have had no room at sf_cold. NB is two copies of the
old device, since the reference now has four units. A single wider device
moved the bias current's temperature law, because NB's threshold follows
N1's only at the width it was drawn with.

vb comes from a fifth-size copy of the multiplier's P mirror (one long
device, for headroom at ss_cold) into two stacked diodes. The upper diode
runs near its flat point, so x stays within 0.55 to 0.69 V over the corners
and temperatures and nearly flat over temperature. vb does not depend on pb,
so start-up needs nothing new: the kick drives ng, the mirror lifts vb,
XMNG turns on and pulls pb down. x must stay above NB's VDSAT and under pb,
and XMNG, NB and the vb copy each keep at least 0.2 V of margin at every
corner at 1.6 V (``bias`` bench). The legs cannot be cascoded instead,
because the PMOS legs keep only 0.11 V of margin at sf_cold at code 15.

The multiplier. Its current is set by ratios and V0, and what moves it with
the supply is drain conductance where a drain follows pm, one VSG under VDD.
Two nodes do. The P mirror's output cascode XPC2 sees the whole supply step
on its VSD, and the pair's cascode XNC2 has its drain on pm, so the step
reaches N2's drain through XNC2's finite gain. N2 sits some 0.14 V above its
knee, where its drain conductance is high. Lengthening the P mirror's
self-cascodes from 1 um to 4 um (at twice the width) removes about a fifth
of this share. Doubling the width of the pair's cascodes (XNC1, XNC2, lvt,
w = 160 um) lowers their VGS, gives the pair more VDS and removes a fifth
more. It also halves the rise of the line regulation from -20 C to 85 C
(0.45 to 0.59 %/V at tt against 0.50 to 0.78 %/V), which is what moves the
output's slope with supply. A cascode over XNC2 biased from vb removed two
fifths of the share, but it has no room at 1.6 V and sf_cold and its first
form would not converge without gmin stepping, and a pair of l = 8 um cut the
share to 0.6 % but tripled the curvature left after trim
(``doc/failures.rst``). Neither is part of the circuit.

The planted fault ``pmos_well_to_vdd`` (the PMOS diode's well on VDD) was
caught by the PSRR row, at least 26 dB. With this bias generator the faulty
part still keeps 26.1 to 27.0 dB at 10 kHz (the fault run within the signoff
run of commit 422dd66), so the fault is now judged by the line regulation
row, which it fails at 8.0 %/V at tt and 8.1 %/V at ff_hot_low against
0.63 %/V (``signoff sim`` of linereg on a patched copy of the circuits of
d8cc192).
The fault itself is unchanged.

The change adds 0.77 uA of supply current at tt (19.14 against 18.37 uA,
op bench), for the fourth unit, vb's branch and a slightly higher leg
current, inside the 1 uA allowed. Every .dc temperature sweep of the whole reference converges
without falling back to true gmin stepping, as before: each point of a
signoff sweep is solved afresh, and every such point starts with ngspice's
dynamic gmin stepping, on the old circuit as on the new.

PSRR at 10 kHz follows the DC figure until the buffer's loop gain runs out.
pb is loaded by some 70 pF of unit gates whose sources are on VDD, so it
follows the supply at 10 kHz as it does at DC. The PSRR is 44 to 52 dB at
low frequency and 38.0 to 40.2 dB at 10 kHz (table under Untrimmed spread),
against the 45 dB aimed at. The low-frequency figure rose by 4 to 7 dB with
this change and the 10 kHz figure by at most 1 dB, so at 10 kHz something else
sets it, most likely the buffer's own path, which this change leaves alone.
No run splits it.

Two-point trim
--------------

The one-point procedure predicts the output's slope from readings at 27 C
and stays the default. The two-point procedure measures it. At each of two
insertions, 27 C and 85 C, the tester powers the part at 1.8 V and reads
VREF at codes 4 and 12 with the bias copy selected and TPIN held at 0.9 V,
as the one-point VREF reading is taken, 100 us after each setting
(``algebraicref/tester.py``). Each code's chord slope from 27 C to 85 C
follows, in ppm/C of its 27 C value. Chord and curvature both follow the
PMOS legs' overdrive, so they are taken as lines in the square root of the
PMOS units, which on the model at tt leaves 0.7 ppm/C at code 8 between the
two read codes (a line in the units leaves 3 ppm/C). The chord from 27 C to
85 C is not the slope at the centre of -20 to 85 C: for
VREF = a + b (T - 32.5) + c (T - 32.5)^2 the chord is b + 47 c. The model's
curvature c at tt and 1.8 V (0.19 ppm/C^2 at code 0 and 0.12 at code 15,
from the model bench at tt) is taken off each chord, and the code whose
parabola has the least box TC over -20 to 85 C is written
(``model.pick_code_two_point``). The procedure takes no corner name, and a
missing, non-positive or repeated reading stops it.

No trim at one supply removes the slope's shift with supply, so the
two-point row is relative. The code it picks is judged by its box TC at the
worst of 1.6, 1.8 and 1.98 V, against the best of all 16 codes judged the
same way, and may be at most 2 ppm/C worse, at every corner and crossing
with three mismatch samples. The bench (``two_point``) records each code on
the six coarse points of the trim bench and takes its box TC from their
interpolating polynomial on the 2.5 C grid, which lies within 0.046 ppm/C of
whole-grid sweeps at tt, ss_cold_res_low and ff_hot_low (bench
``two_point_check``, outside CI). All 16 codes are first recorded at -20 C
and 85 C at 1.8 V. Their end-point spread is a lower bound of each code's
box TC at the worst supply, so only codes whose bound lies under the best
worst-supply figure found are recorded at all three supplies. A second row
holds the slope's shift with supply at the one-point code to 3 ppm/C (box
TC at the worse of 1.6 and 1.98 V less that at 1.8 V), from the nominal
runs of bench ``supply_shift``.

The two-point row misses at three of 21 samples, each by one code (up to
4.98 ppm/C at ff_hot), and stays in ``signoff/pending``. At the nominal
corners (bench ``two_point_check`` of commit b9224dc, outside CI) the
two-point code is the best one at five of seven, and one step off at sf_cold
(1.21 ppm/C over) and fs_cold (2.18 ppm/C over). Its box TC at the worst
supply is 5.4 to 11.3 ppm/C there, against 8.4 to 23.5 ppm/C at the
one-point code. The curvature of a
part at each supply varies from part to part by more than the pick can
stand, and the procedure reads one supply. The attempts to cure that are in
``doc/failures.rst``. A 32 uV difference between the two insertions' readings
moves a chord by 1 ppm/C, so the tester must repeat VREF to well under that
between insertions, against the part's own 84 uVrms of noise from 10 Hz to
100 kHz. No run perturbs the readings.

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

The buffer's tail has four pb units and its output source 18, with eight
second-stage nfet units at the mirror's current density. The tail's share of
the output current stays under that of Cc in Cc plus the 20 pF load, so the
output can follow the first stage when it slews. Nine tail units left the
loop 55.4 degrees at 30 pF. Four give 66.6 to 77.4 degrees there, and 74.4
to 85.3 degrees at 20 pF, with a unity gain frequency of 0.22 to 0.36 MHz
at every corner and crossing (run of 402ab4f, every block extracted). The
smaller loop gain at 10 kHz lowers the worst PSRR from 38.0 to 35.7 dB.

The sensitive nodes are stage1 and the zero between Rz and the Miller
plates. Extra capacitance on stage1 costs 4.4 degrees of margin at 30 pF per
picofarad at ff_hot, and on zero 0.6 degrees (loads bench at ff_hot with a
capacitor added to the schematic buffer of 51512a5). The wiring on stage1 is held under
1 pF, which keeps 62 degrees, and on zero under 3 pF. The drawn buffer
carries 82 fF on stage1 and 302 fF on zero, 286 fF of it to the output.

In power-down XDS parks stage1 on the buffer's input. Stage1 then waits
near its working level, MP1 has no gate drive, so no current flows through
the pair, and VC shares its charge with the Miller plates, whose bottom
plates XDO holds at VSS. After 1 us of power-down VC starts some 0.3 V low,
so the kick's overshoot brings it up as after a long power-down instead of
lifting it over its value.

Power-down
----------

EN reaches the analog blocks only through ``ctrl``, which turns it into two
complementary controls in kit cells, pd (high in power-down) and pd_b, and
holds the three selects of the test mux off while EN is low, so TPIN is high
impedance. The trim controls follow TRIM whatever EN is, because every trim
leg is off once pb sits at VDD.

==========  ========  =====  ==========================================  ====================
Device      Block     Gate   In power-down                               Size (um)
==========  ========  =====  ==========================================  ====================
XDPB        bias_gen  pd_b   pulls pb to VDD, every pb unit turns off    pfet_01v8 4 / 0.5
XDNG        bias_gen  pd     pulls ng to VSS, the multiplier stops       nfet_01v8 1 / 0.5
XDH         bias_gen  pd     pulls hold to VSS, which re-arms the kick   nfet_01v8 1 / 0.5
XPK         bias_gen  pd     opens the kick path in series with XPS      pfet_01v8 2 / 0.5
XDO         ota       pd     pulls VREF to VSS                           nfet_01v8 1 / 0.5
XDS         ota       pd     parks stage1 on VC                          nfet_01v8 1 / 0.5
==========  ========  =====  ==========================================  ====================

Every pull switch is a standard-vth device that sits at VGS of zero while EN
is high. XPK is on then and carries only the kick's leakage. With pb at VDD
no pb unit conducts (core legs, buffer tail and output source, start-up copy
and test-mux copy), ng at VSS stops the multiplier and the square-law
converter, and the core's nodes discharge through the diodes and the
divider. The buffer's output stage has no current, so the 1 MOhm load and
XDO hold VREF at VSS. The kick path is opened because XPS would otherwise
turn on as soon as hold falls and drive ng against XDNG.

Waking runs the supply start-up again. When EN rises hold sits at VSS, so XPS
kicks ng, the multiplier and NB pull pb down, the copy XPC lifts hold and
the kick turns off. Without XDH hold would not come back down by itself. Its
two stacked diodes stop conducting near two thresholds, so hold rests high
enough after a power-down to keep XPS off, and at ss_cold the part does not
wake (fault ``hold_pulldown_missing``).

A short power-down is the hard case. pb carries about 60 unit gates, some
70 pF, while ng and hold fall within nanoseconds. If EN rose before pb
reached VDD, XPC could lift hold again while ng starts from VSS, the kick
would turn off with the multiplier at zero current, and pb would settle one
threshold under VDD with hold two diode drops up. XDPB is sized to finish
well inside the shortest power-down that the datasheet allows (EN low for
1 us). With VSG of 1.6 V it brings pb within 0.1 V of VDD in about 170 ns at
ss_cold in a plain ngspice transient of the schematic blocks (before the
benches existed), and by the card arithmetic about a third slower at
sf_cold, whose standard-vth pfet is the slowest. ``make en-pulse`` runs
power-downs of 10 ns to 30 us outside CI, from the operating point at full
supply, at 0.1 us steps. In its run on commit 7b8fa8c (every block
extracted) every width woke, and from 1 us up the peak stays inside the
5 % of the rows. EN-low pulses of 10 ns to 200 ns, shorter than the
datasheet allows, still let VREF peak 2.7 to 18.3 % over its value, because
ng and hold are already reset while stage1 and VC have not yet moved.

============  ===================================  ===================================
Corner        Wake-up to 1 % (us), EN low for       Peak over the value before (%),
              10 ns, 100 ns, 1, 3, 10, 30 us        same widths
============  ===================================  ===================================
tt            28.2, 27.0, 21.6, 18.0, 13.5, 18.3   16.2, 8.8, 1.75, 1.05, 0.31, 0.00
ss_cold       32.3, 31.2, 13.5, 15.6, 19.7, 25.1   14.5, 12.1, 0.73, 0.38, 0.07, 0.00
sf_cold       24.9, 25.3, 19.5, 12.4, 15.4, 19.5   13.1, 5.8, 1.13, 0.64, 0.18, 0.00
ff_hot        24.9, 24.3, 22.1, 21.7, 21.8, 21.2   18.3, 11.0, 4.06, 3.32, 2.62, 1.74
============  ===================================  ===================================

When running, the switches' leakage reaches pb, ng, hold and VREF. The
budget is 0.05 % of VREF at ff_hot (0.27 mV). The op bench's deck of
a64a533, run on this circuit with EN tied high, gives VREF at ff_hot
0.5487856 V against 0.5487892 V on a64a533 (3.6 uV, 0.0007 %), and
0.5366820 V against 0.5366867 V at ff_hot_low (schematic blocks, extracted
core, nominal).

After a short power-down the kick drives ng close to VDD before hold rises,
pb falls some 0.15 V under its level and VN and VP overshoot for several
microseconds. VC comes back through the divider's 1.16 MOhm on the 4.8 pF of
filter, 5.5 us per e-fold at tt and about 8 us at ss_cold with res and cap
high. After a long power-down VC starts from zero and the overshoot only
charges it sooner, which is what brings the start-up inside 50 us. After
1 us it used to start near its value, and VREF peaked 12.6 to 19.7 % over
it. With stage1 parked on VC in power-down, VC shares its charge with the
Miller plates and starts some 0.3 V low, so the same overshoot brings it up
sooner there too (Design failures, VREF overshoot after a short power-down,
keeps the attempts on the kick).

The rows are judged on two benches:

* ``startup`` runs one transient a sample, 10 samples at every corner and
  crossing. The supply ramps in 10 us with EN high and the start-up is
  judged over 100 us, EN is low from 100 us to 200 us, and the wake-up is
  judged over the 100 us after EN rises (rows ``startup``,
  ``startup_final_value``, ``startup_crossings``, ``wakeup``,
  ``peak_after_ramp`` and ``peak_after_100us``).
* ``wake`` runs at every corner and crossing without samples. EN rises 5 us
  into the supply ramp, and the settling counts from the start of the ramp
  (row ``wakeup_in_ramp``). EN is then low from 100 us to 1100 us, the
  supply current is averaged over the last 100 us of that power-down (rows
  ``powerdown_current`` and ``powerdown_current_typical``), and the wake-up
  is judged over the next 100 us (row ``wakeup_after_1ms``). EN is low
  again for 1 us at 1200 us and the wake-up is judged to 1301 us (rows
  ``wakeup_after_1us``, ``peak_in_ramp``, ``peak_after_1ms`` and
  ``peak_after_1us``).

``algebraicref/benches/startup_post.py`` cuts the record at the edges of EN.
The first part is judged as the start-up always was: its final value is the
mean of its last 10 us, which must be flat within 0.5 mV and inside 10 % of
0.55 V, and the settling time is the last time VREF lies outside 1 % of it.
Every later part must come back within 1 % of that same value, with a flat
last 10 us. A part that does not is printed as its whole length. Each part
also prints its highest VREF over that value, in percent, which the peak
rows hold to 5 %. Both benches step at most 0.1 us, a third of the buffer's
0.3 us spike, and the reading fails where a step beside the peak is longer. The fault
``hold_pulldown_missing`` leaves the supply start-up untouched and is
caught by ``wakeup_after_1us`` on the short bench.

Test-mux disturbance
--------------------

The ``mux_disturb`` bench selects VN, VP and the bias copy for 100 us each,
first with TPIN left at VSS by the tester and then at VDD, and reports the
largest move of VREF and the time until it is back within 0.1 %. Selecting
VN onto 10 pF at VSS shares the pin's charge with VN, which collapses and
recovers on its 1.35 uA, and VC follows through the divider. At ss_cold VREF
falls by 77.7 mV and is back within 0.1 % after 46.7 us (signoff run of
6c8cf29, extracted core, other blocks schematic), inside
the tester's 100 us wait after a select (row ``mux_recovery``).

The first circuit's VN and VP gates were single devices. At ff_hot a pin
left within some tens of millivolts of VDD (after the bias copy had charged
it) drove subthreshold current through the off lvt pfets into VN and VP, and
VREF stood 2.2 mV high for as long as the pin stayed there. A floating pin
also reached VN when hot: at fs_cold and 85 C it settled near 1.43 V and
pushed 1.8 nA into VN. Each side of both gates is now a tee of two devices
whose middle is held at the far rail while off (VSS for the pfets, VDD for
the nfets), so the inner device always sees a reverse gate drive and no
level of the pin reaches VN or VP.

Layout
------

``layout/ztc_core.tcl`` draws the core in Magic from the kit's generators
(``make layout``, under 2 s). The NMOS branch, base and trim legs are units
in two rows, above and below the wiring bundle, each mirrored about the same
centre with a dummy at each end, in n-well rings on VDD. The two diodes sit
beside the upper row in their own rings. The divider's 120 segments are
interleaved with a dummy at each end in a p+ ring, beside the column of the
three MIM units. The core is 32,603 um^2 and carries 2.13 pF of wiring
capacitance. ``signoff run signoff/core.toml`` of 1801521, run by
``.ci/run`` on a clean clone, passes DRC, LVS and the core's row, its checks
taking 16 s in all. The extracted core lowers the worst PSRR from 39.7 dB to
38.1 dB (ss_cold) and left the TC after trim at 15.2 ppm/C in the run of
96a5c49, before the test mux's tees (15.8 ppm/C now).

.. image:: ztc_core_layout.png

The other blocks are drawn the same way, each by its own script that
sources ``layout/procs.tcl`` (rectangles, via stacks, generated devices,
bundles of metal2 tracks, tap rings, the common-centroid order, labels and
the resistor snake). Every port carries the netlist's lower-case name, and
so does every inner net that a bench reads (pm, d2, p2, ng, x, vb, hold and
kick in the bias generator, common, stage1, mirror and zero in the buffer),
so the benches probe the extracted blocks by the same names.

``layout/bias_gen.tcl`` puts N1 and the eight N2 units, two fingers of
w = 16 um each, in a 3 x 3 array with N1 at its centre, a dummy column at
each end of every row and a row of short dummies above and below. XNC1 and
XNC2 stand side by side in two rows, crossed between them. The P mirror (two
fingers of w = 12.5 um a device) and its self-cascodes (eight fingers of
w = 10 um) are interdigitated ABBA in two rows of one n-well, over the row
of the pb units, which keep the orientation of the core's legs. The
resistor string is twelve 50 um segments, three of XRT and seven of XRB
interleaved, with a dummy tied to VSS at each end. Every segment has its own
two heads, so XRB/XRT is exactly 7/3 against 2.3245 for the two long
resistors before, which raises V0 by 0.3 % and the pb current by 0.6 % at
tt, and the model's coefficients were refitted on it. The outer P1 and PC1
fingers have no dummy beside them, about 1 um from the n-well's edge, which
the models do not simulate.

``layout/ota.tcl`` puts the tail and the output source in two rows of pb
units about one bundle, the input pair's eight units ABBA over BAAB with a
dummy at each end in their own n-wells tied to common, the mirror and the
eight second-stage units in one row with MN1 and MN2 at its centre, Rz
straight beside the stage1 risers and the four Miller plates in a row with
their bottom plates joined on metal3 to the output. ``layout/test_mux.tcl``
puts the three gates in a column of strips by the TPIN riser, each tee's
middle device between its outer two, with VN and VP each between two VSS
tracks.

Each block has a configuration of its own (``signoff/BLOCK.toml``) with the
five corners of the locked file of its name, DRC, LVS, extraction, one row
on the block alone and a goal on its area. All four end in SIGNOFF PASS
(``signoff run`` of commit 405bc2f, extracted layouts):

==========  ==========  ===========  =========  ====================================  =========================
Block       Area (um2)  Goal (um2)   Wiring     Row on the block alone                Worst over five corners
==========  ==========  ===========  =========  ====================================  =========================
ztc_core    32,603      none         2.13 pF    VC at the untrimmed code              0.5444 to 0.5554 V
bias_gen    10,668      11,500       1.20 pF    pb unit current over beta V0^2        0.263 to 0.332
ota         13,910      16,000       1.54 pF    offset in unity gain at 0.55 V        0.029 to 0.036 mV
test_mux    1,191       1,500        0.14 pF    on-resistance, VN to TPIN at 1.6 V    8.1 to 16.7 kOhm
==========  ==========  ===========  =========  ====================================  =========================

The nodes whose wiring moves a row have the limits below. Those of stage1
and zero were measured after the buffer's first layout and before the bias
generator went into the whole reference. Stage1 costs 4.4 degrees of margin at
30 pF per picofarad and zero 0.6 degrees (loads bench at ff_hot with a
capacitor added to the schematic buffer of 51512a5). pb and ng set the wake-up through
the charge that the kick moves, so their wiring is held to 2 % of the gate
capacitance they carry. The trim gates hold a static code, so only their
coupling matters.

=========  =====================  ========  =========================================
Node       Limit                  Drawn     Reason
=========  =====================  ========  =========================================
stage1     1 pF                   84 fF     keeps 62 degrees at 30 pF at ff_hot
zero       3 pF                   300 fF    keeps 64 degrees at 30 pF at ff_hot
pb         1.4 pF                 57 fF     2 % of some 70 pF of unit gates
ng         0.3 pF                 239 fF    2 % of some 14 pF of pair and NB gates
trim_on    as drawn in the core   core      static code, driven by kit cells
=========  =====================  ========  =========================================

With the four blocks drawn every row of the models configuration runs on
their extracted netlists. The table gives each row's worst figure with the
bias generator, the buffer and the test mux as schematics (the run of
17cf4bb, the previous head, core extracted) and as drawn (the run of
402ab4f, four blocks extracted, before the model's refit). The buffer's
tail was cut between the two runs, which moves the buffer's rows, the
supply current and PSRR; the peak rows are new.

=============================  ============  ============  ==========================
Row                            Schematic     Drawn         Unit, where (drawn)
=============================  ============  ============  ==========================
temperature_coefficient        23.49         21.68         ppm/C, ss_cold_res_low
untrimmed_spread (upper)       0.56344       0.56713       V, ss_cold, 30 samples
startup                        38.66         37.83         us, ss_cold
psrr                           38.03         35.67         dB, ss_cold
supply_current                 19.14         17.54         uA, tt
test_pin                       0.024         0.024         mV, fs_cold at 85 C
model_agreement                0.0391        0.0208        %, sf_cold
output_noise (stretch)         83.5          85.3          uVrms, ff_hot
vref_typical                   0.55022       0.55089       V, tt
vref_corners                   0.5373-       0.5380-       V, ff_hot_low to
                               0.5622        0.5629        ss_cold_res_low
buffer_phase_margin            64.55         74.38         deg, ss_cold_res_low
core_leg_headroom              0.110         0.114         V, sf_cold
bias_stack_margin              0.200         0.201         V, ss_cold_res_low
buffer_tail_margin             0.350         0.388         V, sf_cold
trim_prediction                20.17         14.15         ppm/C, ff_hot_low
line_regulation                0.522         0.528         %/V, ss_cold_res_low
untrimmed_spread_every_corner  0.5709        0.5747        V, ss_cold_res_low (miss)
buffer_load_30pf               55.39         66.60         deg, ss_cold_res_low
buffer_load_300k               56.96         68.50         deg, ss_cold_res_low
model_elsewhere                0.094         0.095         %, sf_cold
model_slope                    1.99          1.63          ppm/C, ss_cold_res_low
model_trim_excess              20.39         14.90         ppm/C, ff_hot_low
noise_model                    3.7           4.3           %, ss_cold_res_low
startup_crossings              41.06         40.34         us, ff_hot_low
wakeup                         34.11         32.14         us, ff_hot_low
wakeup_after_1ms               34.29         32.87         us, ff_hot_low
wakeup_after_1us               31.94         22.10         us, ff_hot
wakeup_in_ramp                 40.14         40.10         us, ff_hot_low
peak_after_ramp                0.93          1.24          %, ff_hot
peak_after_100us               0.48          1.20          %, ff_hot
peak_after_1ms                 0.42          1.21          %, ff_hot
peak_after_1us                 19.73         4.07          %, ff_hot
peak_in_ramp                   1.02          1.22          %, ss_cold_res_low
powerdown_current              0.0734        0.0676        uA, ff_hot
mux_recovery                   47.34         47.68         us, ff_hot_low
supply_slope_shift             2.75          2.39          ppm/C, tt
two_point_excess               4.98          15.42         ppm/C, fs_cold (pending)
=============================  ============  ============  ==========================

The peak figures of the schematic column come from the start-up and wake
benches at 0.1 us steps on the same circuits (commit 2bb5898, before the
buffer changed), since the previous head had no peak rows. The
untrimmed_spread_every_corner stretch row, met at 0.5709 V before, now
misses at 0.5747 V, and the 30-sample 3-sigma at ss_cold moved by 3.7 mV.
Splitting the bias generator's devices into fingers and renumbering them by
extraction changes how the fixed seeds fall on the devices, and the bias
current rose 0.6 % with the 7/3 string. The two-point row's worst rose from
4.98 to 15.42 ppm/C, one code off at more samples, before the curvature
was refitted.

.. image:: bias_gen_layout.png

.. image:: ota_layout.png

.. image:: test_mux_layout.png

Model
-----

``algebraicref/model.py`` writes the reference as its equations. Each diode
is VGS = Vth(T) + sqrt(I/beta(T)), with Vth quadratic in temperature and beta
a power of T with a curvature term. A unit leg carries I_u(T) (1 + lambda(T)
VSD), where I_u follows the bias law, a power of T with a curvature term and
a supply coefficient that is itself a law in temperature. The NMOS branch is
w_N(T) units, the PMOS branch ten units plus the measured weights of the
trim bits that are on, and each unit left off adds its leakage. The test mux,
switched off, adds its own leakage into VN and VP. The divider gives VC as
the conductance-weighted sum of VN and VP and draws (VN - VC)/R1 and
(VP - VC)/R2, and the buffer adds its offset and its tracking error. The
model solves the two branches against the divider's draw by fixed-point
passes.

The ``model`` bench fits every parameter at each corner from runs of that
corner alone, through the corner's header and netlist:

* a copy of the extracted core with a 0 V source in series with every leg and
  each diode, in the whole circuit at codes 0 and 15 and at -19, 32.75 and
  84.5 C, and again at code 15 at the other end of the supply. Lambda comes
  from the base legs at the two codes, whose gates see the same pb, the trim
  weights from the legs at code 15, the leakage from the off legs at code 0;
* each diode at three currents at each of those temperatures (the NMOS diode
  within 10 % of its own current, the PMOS diode across the trim's range);
* the divider's resistors with VN and VP forced, the buffer with its input
  forced at two levels, and the test mux switched off with VN and VP forced.

None of the fit temperatures lies on the comparison's 2.5 C grid and no run
is at the procedure's code, so every compared point is out of sample. The
bench then runs the tester's readings, picks the code with the model's trim
search and compares the model with the whole circuit from -20 C to 85 C at
that code (``model.error_pct``, locked row ``model_agreement``), at codes 0
and 15 and at the other supply end (``model_elsewhere``), and compares the
box TC of each (``model_slope``, half the largest trim step). It prints the
trim weights measured in place (``trim_weights``, 1 % of a leg being what
0.2 % of VREF allows) and the model's own TC at the procedure's code less
its TC at its own best code (``model_trim_excess``).

=================  =====  =========  ============  ========  ========  =========
Corner             Code   Error (%)  Elsewhere     Slope     Weights   Trim
                                     (%)           (ppm/C)   (%)       excess
                                                                       (ppm/C)
=================  =====  =========  ============  ========  ========  =========
tt                 7      0.019      0.022         0.59      0.000     2.18
ss_cold            9      0.021      0.050         0.85      0.000     5.38
ff_hot             6      0.013      0.077         1.34      0.000     0.00
sf_cold            7      0.025      0.095         1.81      0.000     4.55
fs_cold            8      0.038      0.045         2.49      0.000     6.89
ss_cold_res_low    7      0.025      0.065         0.86      0.000     0.00
ff_hot_low         8      0.021      0.046         0.60      0.000     9.65
=================  =====  =========  ============  ========  ========  =========

The weights are exact because the trim legs are the same unit device at the
same VSD, so the row bounds the design against a wrong count or wiring. With
the legs of bits 2 and 3 swapped in the schematic and in the layout script
(the ``trim_weights_swapped`` fault, whose core still passes LVS), the
weights read 8 and 4, the procedure picks code 15 at tt and the model finds
66.2 ppm/C of trim excess there, so both rows fail.

The noise model takes the blocks' own .noise runs at the untrimmed code and
the corner's temperature: the bias generator under its real pb load, read
through one unit leg and split into the part common to every leg and a leg's
own part; each diode under a noiseless current; the divider with its
capacitance and the buffer's input on VC; and the buffer with its input
held. It combines them through the model's node conductances and the
transfer functions to VC and VREF of the same runs, the pb part adding in
amplitude over all legs. It is within 0.2 % to 3.6 % of the whole circuit's
.noise (row ``noise_model``, 20 %), with the bias generator's flicker noise
the largest part (67 of 79 uVrms at tt).

The error terms of the untrimmed output are the model's sensitivities times
the one-sigma spread of each block, read from 50 copies of each block in two
runs with seeds of their own. In the run of 96a5c49 the root sum was 3.28 to 3.61 mV over the
corners against 3.13 to 3.43 mV over the op bench's 30 samples of each
corner, with the bias current (2.2 to 3.6 % sigma) the largest term. The
process term is the spread of the model's untrimmed VREF over the corners
(0.5373 V at ff_hot_low to 0.5618 V at ss_cold_res_low), and the passives
enter through the bias current's sensitivity of 85 to 125 mV per e-fold.

Control logic and flow
----------------------

``rtl/ctrl.sv`` passes TRIM to the trim switches, decodes TSEL into the
three transmission gates of the test mux, each with its complement, and
turns EN into the power-down controls pd and pd_b. While EN is low every
select is held off. ``tb/ctrl_tb.sv`` drives all 128 words of EN, TRIM and
TSEL and compares every output with a decode table of its own, and
``tb/ctrl_reset_tb.sv`` starts with every input unknown and fails on any
unknown or floating output after a legal word. The ``logic`` bench runs both
in Icarus on the RTL and on ``ip/ctrl.spice`` read back as kit cells, with 0
failures and 0 unknown outputs. With VN and VP swapped in the decode (fault
``logic_select``) the 32 words with EN high and TSEL 01 or 10 fail.

``flow/run.sh`` takes the RTL through the stock OpenROAD flow on sky130hd
with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries,
the kit's fastest view being at 1.95 V. The SDC sets a 100 ns virtual clock
with 30 ns input and output delays, flop-driven inputs, 20 fF output loads
and a 5 % derate. The die is fixed at 80 um square with a 60 um core,
because a core sized by utilisation leaves no room for the met4 straps. The
routed block holds 34 cells, 23 of them port buffers. The ``flow`` bench runs
the flow in its own folder, times the routed design one corner at a time
and prints the worst slack at each: 0.468 ns (slow) and 0.172 ns (fast),
both hold with zero minimum delays, against setup slacks of 39.0 ns and
39.6 ns, with no routing, antenna or DRC violation. The pins are static in
use, so these rows mainly hold the flow's repair and routing to account.
``ip/ctrl.spice`` is typed out from the routed netlist by
``scripts/ctrl_spice.py``, leaving out the cells with supply pins only.

CI time
-------

CI must finish within 120 minutes on a machine with two cores, so its CPU
time (user plus system of ``time bash .ci/run``) is held to 60 % of that of
commit a64a533, both measured one after the other on the same machine.
The allocation below was written before the power-down benches were built
and corrected after the design review (run counts from the configuration).
It summed to 57 CPU-minutes. The supply-shift and two-point rows add 12.6
CPU-minutes (7 nominal runs of about 13 s and 21 sample runs of about
31 s), which brings it to 69.6 CPU-minutes against the 72.3 that 60 % of
a64a533 allows. A clean-clone CI of commit 85b8a24, whose sample runs also
ran the one-point procedure on each part (about 6 s more a run), took
12 min 3 s and 69.2 + 3.6 = 72.8 CPU-minutes, over both figures, so the
sample runs no longer do that. The datasheet's per-part one-point figures
come from that mode's run of commit b1b54cf.

Drawing the bias generator, the buffer and the test mux adds to the
allocation, estimated from single runs of each bench and configuration at
tt on this machine: the start-up and wake-up benches step at most 0.1 us to
resolve the peak, 3 s more on each of the 70 start-up runs and 24 s more on
each of the 7 wake runs (6.3 minutes); the load sweep grows from 19 to 25
loads (0.6); each block's own configuration runs DRC, LVS, extraction and
its row at five corners (test mux 0.1, buffer 0.2, bias generator about 0.5
CPU-minutes); the models configuration extracts three more blocks once
(0.3). That brings the allocation to 77.8 CPU-minutes, which two cores run
in about 40 minutes.

That estimate timed the new step on schematic blocks and missed how much
the extracted blocks slow every simulation of the whole reference. Clean-clone
CI runs on this machine, one after the other, each with an empty HOME:

=========  ===========  ===============================  ===================
Commit     Wall time    CPU time (user plus system)      Summed run spans
=========  ===========  ===============================  ===================
17cf4bb    11 min 23 s  65.0 + 3.3 = 68.4 minutes        62.1 minutes
2f83998    19 min 11 s  103.4 + 4.5 = 107.9 minutes      96.9 minutes
d92d0dc    15 min 47 s  82.6 + 3.7 = 86.4 minutes        76.9 minutes
=========  ===========  ===============================  ===================

17cf4bb is the previous head, with the bias generator, buffer and test mux
as schematics. 2f83998 has every block drawn, and d92d0dc differs from it
only in judging the two start-up peak rows on the start-up bench's mismatch
samples instead of seven runs of their own, which saves about 1.6 minutes.
The two drawn runs differ by a fifth with the same simulations, which is
the spread of this machine from run to run. By bench (summed run spans, in
minutes):

===================  =============  =============  =============
Bench                17cf4bb        2f83998        d92d0dc
                     (runs)         (runs)         (runs)
===================  =============  =============  =============
startup              4.5 (70)       18.0 (77)      11.2 (70)
model                11.7 (7)       19.6 (7)       15.1 (7)
two_point            9.2 (21)       10.5 (21)      9.8 (21)
trim                 7.0 (7)        8.2 (7)        7.2 (7)
op                   5.5 (217)      7.3 (217)      6.2 (217)
tc                   7.3 (21)       8.7 (21)       5.6 (21)
wake                 1.1 (7)        4.8 (7)        4.7 (7)
code                 3.2 (70)       4.2 (70)       3.6 (70)
the rest             12.6           15.8           13.5
===================  =============  =============  =============

The start-up and wake-up benches run two and a half to four times longer,
from the 0.1 us step and the extracted blocks together, and the other
simulations of the whole reference up to a third longer. No row, corner or
sample count was cut. The allocation is set to the higher drawn run, 108
CPU-minutes, about 54 minutes of simulation on two cores, inside the 120
minutes that such a machine allows but over the 60 % of a64a533 that CI was
held to before (64.3 minutes on this machine). The review machine's figure
of 48.0 CPU-minutes for 94fc018 was not measured here; this machine took
45.5 for 94fc018 on the day of the supply rejection.

Measured one after the other on a quiet machine with 8 cores, each a clean
clone with an empty HOME, on the day of the supply rejection:

=========  ===========  ===============================  =========
Commit     Wall time    CPU time (user plus system)      Share
=========  ===========  ===============================  =========
a64a533    20 min 52 s  103.7 + 3.5 = 107.2 minutes      100 %
94fc018    7 min 49 s   42.7 + 2.8 = 45.5 minutes        42 %
b9224dc    10 min 59 s  63.5 + 3.3 = 66.8 minutes        62 %
=========  ===========  ===============================  =========

b9224dc keeps inside the allocation's 69.6 minutes, which was written in the
minutes of an earlier, slower machine, but not inside 60 % of a64a533 on
this one (64.3 minutes). Summed run spans, which also count waits for a
core, rose from 41.0 to 60.9 minutes against 94fc018: 10.3 for the two new
benches, and 9.6 because every simulation of the whole reference runs 15 to
35 % longer with the new bias generator (model 8.1 to 10.2, tc 5.3 to 7.2,
trim 5.5 to 6.7, op 5.5 to 6.4, start-up 3.3 to 4.2 minutes). No row,
corner or sample count was cut to close the gap.

Measured before, on an earlier machine with 8 cores, each a clean clone
with an empty HOME:

=========  ===========  ===============================  =========
Commit     Wall time    CPU time (user plus system)      Share
=========  ===========  ===============================  =========
a64a533    23 min 0 s   116.8 + 3.7 = 120.5 minutes      100 %
d023a13    9 min 0 s    50.2 + 3.0 = 53.3 minutes        44 %
=========  ===========  ===============================  =========

The clean-clone CI of 7655f12, which adds documents, the pending text and
a docstring, took 9 min 8 s and 51.6 + 3.2 = 54.8 CPU-minutes on the same
machine, 45 % of a64a533's, and that of db3ca68 (the trim-weight formula
and probed deck shared between two benches) 9 min 42 s and 54.0 + 3.2 =
57.2 CPU-minutes, 47 %. The same code thus varies by about 7 % from run to
run here, and the last figure lies 0.2 minutes over the allocation's total.

The bench columns are the sums of the run spans of each bench in those two
runs (from a run's deck to the last write of its log), which also count
any time a run waited for a core.

===========================================  =====  ==========  ==========  ==========
Bench or fault                               Runs   a64a533     Allocation  d023a13
                                                    (minutes)   (minutes)   (minutes)
===========================================  =====  ==========  ==========  ==========
op                                           217    31.0        7.5         5.7
startup, with the wake-up after 100 us       70     13.7        8.0         3.9
wake (EN in the ramp, 1 ms and 1 us)         7      .           1.5         0.9
mux_disturb                                  7      .           1.3         1.5
trim                                         7      22.6        5.0         7.4
model                                        7      10.0        9.5         10.1
model_trim                                   7      .           1.5         1.0
loads                                        7      8.9         2.0         1.1
tc                                           21     5.6         4.3         6.1
code                                         70     3.5         3.2         3.6
headroom, testpin, linereg, psrr,            140    4.3         4.5         5.6
stability, noise, bias, buffer, weights
logic and flow benches                       2      1.0         1.0         1.0
faults miller_to_vss, pmos_well_to_vdd,      15     0.6         0.7         0.6
logic_select
fault trim_weights_swapped                   7      15.1        0.3         0.5
fault trim_weights_swapped_excess            7      15.4        1.5         2.2
fault hold_pulldown_missing (wake)           7      .           1.5         1.5
supply_shift                                 7      .           1.6         .
two_point (three mismatch samples)           21     .           11.0        .
flow, layout, core configuration, pytest,    .      .           3.7         .
installs
Total                                        .      .           69.6        53.3 (CPU)
===========================================  =====  ==========  ==========  ==========

The whole stays inside its allocation, but trim (by 2.4 minutes), tc (1.8),
the group of short benches (1.1), the second trim-weight fault (0.7), model
(0.6), code (0.4) and mux_disturb (0.2) each took more than their share.
The whole reference now carries the power-down switches, the test mux's
tees and a larger ctrl netlist, so every sweep of the whole circuit runs
about 10 % longer than on a64a533 (tc 6.1 against 5.6 minutes), which the
allocation had not counted. The trim bench's whole-grid sweeps at two codes
cost more than estimated.

The levers are these. The op bench starts its transient from the DC
operating point at full supply instead of a 150 us power-up, takes the idle
figures from the end of an 80 us transient, and shows with row
``op_settled`` that the record is flat. The start-up bench folds the wake-up
into its own transient rather than adding a second set of 70 runs. The trim
bench sweeps every code on six points of the grid and the whole grid only
where a code could still win. The load bench keeps only the loads that its
rows and the datasheet's limits need. The trim-weight fault is aimed at a
short bench of its own, and its second entry at the model's trim search
alone (``model_trim``), instead of the whole model bench at every corner. No
row, corner or sample count is cut.

On two cores the same CPU time gives about 27 minutes of simulation on
this machine. The machine of the plan's third review took 272 CPU-minutes
for a64a533; at the same 44 % this revision would take about 120
CPU-minutes there, about an hour on two cores. CI was not run on a 2-core
machine.
