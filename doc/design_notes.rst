Design notes
============

Operating point
---------------

Both diodes are fed from pb mirror units (pfet_01v8_lvt, w = 10 um, l = 2 um),
so their currents follow the bias generator. The generator's current rises
only about as T^0.8 over temperature, far less than the T^2 assumed in the
plan, because res_high_po rises by 0.05 %/K in the kit. Under that law the
PMOS diode cannot reach its flat point below the 1.6 V supply, so VP falls
with temperature and the NMOS diode is set above its own flat point, where VN
rises. The divider weights cancel the two slopes at code 8.

The flat points were found on the schematic devices by ``make sweeps`` (``scripts/diode_sweep.py``). Each
diode is fed by four pb units of the real bias_gen at 1.8 V, its W/L is swept
from 0.03 to 30 at a fixed L, and the table gives the gate voltage at 27 C
where the -20 C and 85 C values meet. Where W/L would need W under 0.42 um,
L is lengthened instead, so the rows at L = 0.5 and 1 um fall on the same
device.

=====  ======  ===========================  ===========================
Card   L (um)  NMOS flat VGS at 27 C (V)    PMOS flat VSG at 27 C (V)
=====  ======  ===========================  ===========================
tt     1       0.792                        1.390
tt     2       0.794                        1.397
tt     4       0.781                        1.451
tt     8       0.753                        1.495
ss     1       0.814                        1.371
ss     4       0.795                        1.464
sf     1       0.746                        1.435
sf     4       0.748                        1.486
fs     1       0.835                        1.333
fs     4       0.805                        1.409
=====  ======  ===========================  ===========================

The chosen point at tt, 1.8 V, 27 C and code 8 is VN = 0.930 V (nfet_01v8
w = 0.42 um, l = 4 um, 1.6 uA, slope +0.51 mV/K) and VP = 1.276 V
(pfet_01v8 w = 0.9 um, l = 1 um, 3.2 uA, slope -0.81 mV/K). The divider of
100 kOhm unit segments (34 from VN, 53 from VP, 22 to ground) gives weights of
0.314 and 0.201, and draws 0.14 uA from VP, 9% of the code 0 current.

Bias generator
--------------

The first bias generator was a strong-inversion beta multiplier whose
current goes as 1/(beta R^2). Both diodes sit in strong inversion, so VREF
moved about 107 mV per e-fold of current, and the res_high_po sheet alone
moved the untrimmed VREF to 0.581 V (ss, 1.6 V, -20 C, res low) and 0.506 V
(ff, 1.6 V, 85 C, res high). The current also rose about 25 %/V with the
supply, so the line regulation was 5.0 %/V.

The generator now sets each diode's current as beta V0^2, with V0 a
resistor-ratio voltage of the multiplier, so that the sheet drops out of
the overdrive. The multiplier runs its pair in weak inversion (N1 and N2 of
ratio 8). N1's source sits on a tap of the resistor string, so that the
tap carries both branch currents and rises to

    V0 = 2 (R_bottom / R_top) n UT ln 8,

about 0.30 V at 27 C, proportional to absolute temperature and free of the
sheet. The multiplier's gate node is then VGS1 + V0, and a long nfet_01v8
(NB, w = 1 um, l = 16 um) driven from it carries

    I_B = (beta_NB / 2) (VGS1 - Vth + V0)^2,

which is mirrored into pb. The corner cards move thresholds only, and the
threshold of NB tracks that of N1, so I_B depends neither on the sheet nor
on the threshold corner. A first version that put the resistor under N1
alone multiplied the mirror's ratio error by R_x/(R - R_x), about 4.7, and
gave a 36 % sigma of I_B over 16 mismatch samples. The tap shares one
resistor between both branches, so a ratio error enters V0 at about its own
size.

Supply rejection comes from three changes. The pair and NB have
self-cascodes of wide nfet_01v8_lvt devices. The copy of the multiplier
current into N1 passes a pfet_01v8_lvt cascode whose gate (vcp) sits one
narrow lvt VSG below the supply, so the copy's VSD follows the diode side's
VSG at every supply. The pb mirror unit became pfet_01v8_lvt w = 20 um,
l = 8 um everywhere (core legs, buffer, test mux copy, start-up sense),
which cuts its change of current between 1.6 V and 1.98 V from 5.3 % to
1.3 %. The multiplier's current now moves by 0.1 to 0.5 % over the supply
range.

Core resized
------------

The bias current rises about as T^0.8 again, so the two diodes keep their
roles. The NMOS diode is nfet_01v8 w = 0.42 um, l = 8 um (VN near 1.02 V,
+0.82 mV/K) and the PMOS diode pfet_01v8 w = 1.8 um, l = 1 um (VP near
1.20 V, -0.98 mV/K). The larger NMOS slope raises the PMOS weight to about
0.23, which both widens the trim's reach and balances the threshold shifts
of the sf and fs cards. The divider has 40 segments from VN, 48 from VP and
22 to ground. Every mirror leg is one pb unit, with a base leg of four units
and trim legs of 1, 2, 4 and 8 units, so all legs are the same device (two
w = 5 um halves do not conduct as one w = 10 um device in the kit's binned
models).

Figures of the proposal, from plain ngspice operating points and .dc
temperature sweeps of the schematic at code 8:

============  ==========  ===============  ==============  ===============
Corner        VREF (V)    Slope (ppm/C)    Zero-slope      VREF at 1.98 V
                          code 8           code            less 1.6 V (mV)
============  ==========  ===============  ==============  ===============
tt            0.5524      +1               8               see tc
ss_cold       0.5587      -21              10              1.7
ff_hot        0.5479      +23              6.5             n/a
sf_cold       0.5537      -2               8               1.6
fs_cold       0.5491      -31              10              1.4
ss, res low   0.5658      +13              7               1.7
ff, 1.6 V,    0.5365      -26              10.5            2.4
85 C, res hi
============  ==========  ===============  ==============  ===============

The sheet now moves VREF by 7 mV between the res corners at ss (31 mV
before), and the untrimmed spread over the seven corners is 29 mV (80 mV
with the first bias and the new core). Open points that the review and the
benches must settle: the mismatch spread of I_B (3.7 % sigma in 21 samples
at tt, against 4.9 % before), the trim codes over mismatch, the headroom of
the PMOS legs at code 15 at sf_cold, start-up from zero at every corner with
the extra cascode gate vcp, and the line regulation at the hot corners.

Trim
----

The PMOS branch is a base leg of four units and binary legs of 1, 2, 4 and 8
half units. The predicted slope follows the square root of the PMOS current,
so the steps shrink from code 0 to code 15. The trim bench sweeps all 16
codes at each corner's supply. The figures below are from the same run as the
README's table (schematic, commit fab4cd4), with slopes in ppm/C of VREF from
a straight-line fit over -20 to 85 C.

=======  ======  ======  ======  =========  ======  ===============  =========  =====  ==========
Corner   VN (V)  VP (V)  VREF    Untrimmed  Code 0  Code 15          Largest    Leg    Procedure
                         (V)     slope                               step       margin code / best
=======  ======  ======  ======  =========  ======  ===============  =========  =====  ==========
tt       0.9303  1.2759  0.5486  -2.4       -93.6   59.7             12.7       0.365  8 / 8
ss_cold  0.9125  1.3067  0.5493  -36.7      -126.2  25.0             12.3       0.165  11 / 12
ff_hot   0.9701  1.2488  0.5555  68.5       -24.5   132.6            12.9       0.532  4 / 2
sf_cold  0.8490  1.3509  0.5382  -11.5      -108.6  56.1             13.3       0.121  8 / 9
fs_cold  0.9453  1.2558  0.5493  13.6       -80.9   75.7             13.4       0.201  8 / 7
=======  ======  ======  ======  =========  ======  ===============  =========  =====  ==========

The leg margin is VSD less VDSsat of the PMOS legs at code 15 at the corner's
own supply and temperature (``headroom`` bench). At ff_hot the untrimmed
slope lies 68.5 ppm/C above zero and code 0 still leaves -24.5 ppm/C, so the
range covers every corner, but the untrimmed spread over mismatch has not
been measured yet and the range holds little spare at ff_hot.

Tester procedure
----------------

The tester powers the part at 1.8 V and 27 C. It reads the bias copy through
TPIN held at 0.9 V, VN through TPIN and VREF at code 8, and VP through TPIN at
codes 4 and 12. ``algebraicref/tester.py`` fits VP = Vt + sqrt(I/beta) to the
two VP readings, scales the NMOS overdrive by the square root of its current,
and predicts the output slope at 32.5 C for every code. It returns the code
whose predicted slope is nearest zero. Its fixed coefficients were fitted by
``scripts/fit_tester.py`` to a trim run at tt, where the PMOS slope fit leaves
7.8 uV/K at most. The excess box TC of the procedure's code over the best
code was at most 13.7 ppm/C (ff_hot) in the run above.

Buffer
------

The buffer's phase margin is 63 to 68 degrees over the corners with a unity
gain frequency of 0.45 to 0.97 MHz and 34 to 42 dB of loop gain at 10 kHz.
A 4.8 pF MIM capacitor on VC is needed for that margin (see the design review,
case S2).

Bench run times
---------------

From the same run, the longest single run of each bench, taken as the span
from its deck to the last write of its log (``scripts/run_summary.py``):

=========  ====  ===============
Bench      Runs  Longest run (s)
=========  ====  ===============
op         35    5.0
startup    50    6.4
tc         15    8.1
trim       5     68.0
testpin    5     6.0
psrr       5     0.8
stability  5     0.9
noise      5     0.9
headroom   5     0.7
bias       5     1.2
buffer     5     0.9
=========  ====  ===============

The whole run took 2 minutes 17 seconds on 8 cores, the faults 2.5 seconds.
