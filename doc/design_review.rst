Design review
=============

The plan was reviewed against the specification before any circuit was built.
Each finding below was worked as a concrete case. The table gives the failing
case, its severity, the fix taken and the run or test that covers it. Row names
are those of ``signoff/algebraicref.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The PMOS diode at 1.1 V sat in weak inversion and drifted about
       -1.5 mV/K, while its flat point (about 1.9 V at constant current)
       left no headroom for its mirror legs at 1.6 V.
     - serious
     - Diodes swept first (``make sweeps``). VP placed near 1.28 V at code 8,
       the NMOS set above its own flat point, weak to moderate inversion
       pfet_01v8_lvt legs switched at their gates.
     - ``headroom`` bench, row ``core_leg_headroom`` (at least 0.1 V at
       code 15, every corner), ``tc`` and ``psrr``
   * - R2
     - The bias stack (pfet_01v8 VSG, NMOS VGS, resistor drop) needed 1.77 V
       at the 1.6 V corners.
     - serious
     - pfet_01v8_lvt mirror, strong-inversion NMOS pair.
     - ``bias`` bench, row ``bias_stack_margin`` (at least 0.15 V)
   * - R3
     - Binary legs around code 8 could not give both the range and a step
       under 50 ppm/C.
     - serious
     - Range sized from the measured untrimmed slopes. Binary half-unit legs
       on a four-unit base leg, untrimmed code 8 zeroes the slope at tt.
     - ``trim`` bench prints the slope at codes 0, 8 and 15 and the largest
       step at every corner
   * - R4
     - Reading VP at code 15 put the legs at their saturation edge, and a
       large divider draw made the fit depend on the res corner.
     - serious
     - VP read at codes 4 and 12. The divider draws at most 10% of the base
       leg. The procedure's code is compared with the best of all 16 codes.
     - ``trim`` bench, row ``trim_prediction`` (at most 30 ppm/C of excess
       box TC), ``tests/test_tester.py``
   * - R5
     - A tc point built from transients at each temperature made the fault
       stage run for 90 to 180 minutes.
     - serious
     - tc is one readings run and one ``.dc temp`` run a point, and each
       fault aims at a short AC row.
     - bench run times in the closing record of each CI run
   * - R6
     - The PSRR budget added a 40 dB and a 30 dB path to 35 dB.
     - minor
     - Loop gain of at least 33 dB at 10 kHz, legs kept saturated, and the
       pb mirror units lengthened to l = 2 um.
     - ``psrr`` at every corner, ``stability`` prints the loop gain at
       10 kHz
   * - R7
     - A GBW of 1 MHz into 20 pF did not fit the buffer's current.
     - minor
     - GBW near 0.5 to 1 MHz with a 6.4 pF MIM Miller capacitor and a
       res_high_po nulling resistor.
     - ``stability`` at every corner
   * - R8
     - The buffer input pair with its n-well on VDD kept only 0.05 V of tail
       margin at sf_cold.
     - minor
     - Input pair well on its common source, sf_cold taken as the PMOS
       headroom corner.
     - ``buffer`` bench, row ``buffer_tail_margin`` (at least 0.15 V)
   * - R9
     - An inverter-sensed start-up leg stayed on at ff_hot and injected
       16% of the branch current.
     - minor
     - The leg senses a copy of the branch current and turns off by
       current.
     - ``op`` bench, row ``startup_leg_off`` (at most 1%)
   * - S1
     - A start-up record whose bias never starts stays flat near 0 V, is
       within 1% of its own last value, and would report a short settling
       time.
     - serious
     - The startup bench accepts a final value only if the record ends flat
       within 0.55 V plus or minus 10%. Otherwise it reports the whole record
       length and ``started = 0``.
     - row ``startup_final_value`` (every corner, 10 samples),
       ``tests/test_bench_scripts.py``
   * - S2
     - With VC fed from the 1.1 MOhm divider alone, the buffer's common
       source node moves VC through the input pair's gate capacitance, and
       the phase margin at tt fell from 69 to 46 degrees.
     - serious
     - 4.8 pF MIM on VC. Its 5 us time constant adds about 17 us to the
       start-up, which stays under 40 us.
     - ``stability`` and ``startup`` at every corner
