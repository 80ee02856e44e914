Design failures
===============

The figures in this file come from single-bench runs of the schematic with
``signoff sim`` at one corner, made while the blocks were being sized.

Bias law weaker than planned
    The core was first sized with a stand-in bias current rising as T^2.
    With the real bias_gen (about T^0.8, because res_high_po rises with
    temperature in the kit) both VN and VP fell with temperature and the
    output slope was -534 ppm/C at code 8. The NMOS diode was moved above its
    flat point (w/l 0.1, VN near 0.93 V), the PMOS diode was shortened to
    l = 1 um, and the divider was reweighted.

Phase margin lost at the buffer input
    With VC driven only by the 1.1 MOhm divider, the buffer's phase margin at
    tt was 45.5 degrees against 69 degrees from a stiff source, because the
    input pair's common source node moves VC through its gate capacitance.
    A 4.8 pF MIM capacitor on VC restored 69 degrees.

Supply rejection under the limit
    With pb mirror units of l = 1 um, the bias current moved about 20%
    between 1.6 V and 1.98 V and the PSRR at 10 kHz was 25.6 dB at sf_cold.
    The units were lengthened to w = 10 um, l = 2 um everywhere, which gave
    30.4 dB at the worst corner.

VREF low at tt after the longer units
    The longer units cut the bias current by 9% and VREF at tt fell to
    0.541 V, under the 0.5445 V limit. The bias generator's seven resistor
    segments were shortened from 20 um to 18 um.

Untrimmed spread over the limit at ss_cold
    The 3-sigma spread of 30 mismatch samples at ss_cold reached 0.5735 V,
    above 0.572 V, with a mean of 0.555 V and a sigma of 5.9 mV. The divider
    weights were lowered by about 1.5% (34, 53 and 22 segments), which moved
    the mean down by 6 mV. The sigma is still about three times the plan's
    mismatch budget, mostly from the currents of the pb units, and the row
    passes with 3.6 mV to spare.

Tester procedure with guessed coefficients
    With coefficients estimated by hand, the procedure picked code 2 at tt,
    a box TC of 88.6 ppm/C against 11.3 ppm/C at the best code. The
    coefficients are now fitted to a trim run at tt by ``scripts/fit_tester.py``.

Divider draw taken at twice its size in the procedure
    The procedure kept a segment resistance of 187 kOhm after the divider's
    segments were halved to l = 100 um (100.5 kOhm each at tt), so it took the
    divider's draw from VN and VP at half its size. Its coefficients had been
    fitted with the same error, so the codes picked were unchanged. The
    constant now matches the segment, and the coefficients were fitted again.
