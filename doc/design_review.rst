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

Review of the first whole circuit
---------------------------------

The first whole circuit was measured on the schematic at the five corners and
at two crossing corners (ss_cold_res_low: ss, 1.6 V, -20 C, res and cap low;
ff_hot_low: ff, 1.6 V, 85 C, res and cap high). Cases M1 to M6 are those
measurements, T1 to T8 the review of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1, T1
     - VREF moved about 107 mV per e-fold of bias current, and the current
       went as 1/R^2, so the untrimmed VREF was 0.5806 V at ss_cold_res_low
       and 0.5062 V at ff_hot_low.
     - serious
     - Each diode's current is beta V0^2, with V0 a resistor-ratio voltage
       of a weak-inversion multiplier (design notes, bias generator).
     - row ``vref_corners`` with the two crossings as corners of
       ``signoff/algebraicref.toml``
   * - M2, T2
     - The trim ran out at the crossings (code 0 left +108 ppm/C at
       ss_cold_res_low), and 3-sigma of the picked codes passed code 15 at
       ss_cold.
     - serious
     - Bias made sheet-free, trim legs of one unit on a ten-unit base leg,
       divider re-centred, NMOS slope of the procedure held at its typical
       value.
     - rows ``trim_code_range`` (codes 1 to 14 over ten samples at every
       corner), ``temperature_coefficient``, ``trim_prediction``
   * - M3, T3
     - Line regulation 5.0 %/V at tt, with the PSRR at 10 kHz no better.
     - serious
     - Self-cascoded multiplier, l = 8 um mirror units. Measured 0.96 to
       1.17 %/V, short of the 1 %/V row after three attempts
       (``doc/failures.rst``).
     - row ``line_regulation`` (open), row ``psrr``
   * - M4
     - The untrimmed 3-sigma left 0.528 to 0.572 V at sf_cold and at
       several 1.6 V, 85 C crossings.
     - minor
     - Bias mismatch cut by area (4.9 % to 3.4 % sigma), budget by
       contributor in the design notes.
     - stretch row ``untrimmed_spread_every_corner``
   * - M5
     - VREF less VC stepped by 0.14 mV at one point of the fs_cold, 1.6 V
       temperature sweep.
     - minor
     - The default solver tolerance. Command-bench decks solve to
       reltol 1e-5.
     - ``tc`` sweep at fs_cold, 1.6 V (step gone, run of the first circuit
       with reltol 1e-5 smooth as well)
   * - M6
     - An ngspice output file was committed, and the stability deck repeats
       the top level's wiring.
     - minor
     - File removed and ignored. A test compares the deck's instances with
       the top level's, less the broken feedback pin.
     - ``tests/test_stability_deck.py``
   * - T4
     - A wider trim and a stronger bias take the PMOS legs' headroom at
       code 15.
     - serious
     - PMOS diode widened to w = 1.8 um. Headroom read from replica legs,
       because the drawn core's devices are renamed.
     - row ``core_leg_headroom`` at every corner and crossing, ten samples
   * - T5
     - Nominal mirror ratios miss the 1 % that 0.2 % of VREF needs.
     - serious
     - The model reads every leg and both diode currents in place, through
       0 V sources in a copy of the extracted core.
     - rows ``model_agreement`` and ``trim_weights`` at every corner
   * - T6
     - Start-up margin at the high-res corners with the core extracted.
     - minor
     - Trim gate switches widened (see U4).
     - row ``startup`` and ``startup_final_value`` at every corner and
       crossing, extracted core
   * - T7
     - Swapping the 1 and 2 unit legs leaves the untrimmed and read codes
       unchanged.
     - minor
     - The model fault swaps the legs of bits 2 and 3.
     - fault ``trim_weights_swapped`` (rows ``trim_weights`` and
       ``model_trim_excess``)
   * - T8
     - The combinational logic gives STA no path to time.
     - minor
     - The flow's SDC sets a 100 ns virtual clock with input and output
       delays.
     - rows ``flow_slack_slow`` and ``flow_slack_fast``

Review of the bias change
-------------------------

The change was written into the design notes and reviewed against the
specification and the plan alone, with simulations of the proposed netlists
(base leg of four units at the time).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Buffer phase margin 49.7 degrees at ss_cold_res_low and 52.9 degrees
       at ff_hot with the longer pb units.
     - serious
     - Output stage of 18 source units and four nfet units.
     - row ``buffer_phase_margin`` at every corner and crossing
   * - U2
     - Untrimmed 3-sigma at ss_cold_res_low 0.5782 V, and only 0.6 mV inside
       the limit at ss_cold.
     - serious
     - Slow-corner level lowered by the divider refit, bias mirror enlarged.
     - row ``untrimmed_spread`` (ss_cold), stretch row
       ``untrimmed_spread_every_corner``
   * - U3
     - Trim steps of 22 to 26 ppm/C between codes 0 and 1.
     - minor
     - Base leg of ten units.
     - ``trim`` bench prints the largest step at every corner
   * - U4
     - Start-up 46 to 47 us at ss_cold, 2.7 us inside the limit.
     - minor
     - The slow part was the charging of the trim legs' gates; the pass
       nfets are 4 um wide.
     - rows ``startup`` and ``startup_final_value``
   * - U5
     - Many devices had no junction areas in the proposal.
     - minor
     - Every device carries ad, as, pd and ps.
     - reading of ``ip/``

Review of the model, logic and flow
-----------------------------------

The model bench, the logic bench and the flow were reviewed against the
specification and the plan, with runs of the model bench at every corner and
scratch comparisons of the model at other codes and supplies, all on the
extracted core, of the working tree between 988c1ef and b88f43f. V1 to V7 are
its findings, with the figures of those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The leg currents were read at the compared code, supply and
       temperatures, so a quadratic through three in-place VREFs scored
       0.0157 % at tt against the model's 0.0178 %, and a model with VGS
       linear in ln I passed at 0.036 %.
     - serious
     - Legs read at codes 0 and 15 only, at -19, 32.75 and 84.5 C, off the
       comparison's grid. The model is also compared at codes 0 and 15 and
       at the other supply end.
     - rows ``model_agreement`` and ``model_elsewhere``
   * - V2
     - The supply coefficient was read at 32.5 C alone, so the model's box TC
       at 1.98 V was 15 to 17 ppm/C off at ff_hot_low.
     - serious
     - Coefficient read at the three fit temperatures. The box TC of the
       model and of the circuit are compared on every compared sweep.
     - row ``model_slope`` (at most half the largest trim step, 7.5 ppm/C)
   * - V3
     - The off trim legs carry 25.8 nA at fs_cold and 85 C (0.41 % of the
       PMOS diode's current), which the model left out.
     - minor
     - Leakage of an off unit and of the test mux are model terms. The
       in-place accounting (legs, mux and divider against the diodes) is
       printed as ``model.closure_pct``.
     - row ``model_slope`` at fs_cold, figure ``model.closure_pct``
   * - V4
     - The trim-weight fault was caught only by a count of identical
       devices, and the procedure picks code 15 under it, where the swap
       cancels.
     - serious
     - A second entry of the same fault is aimed at the model's own trim
       search: the model's TC at the procedure's code less its TC at its
       best code (66.2 ppm/C at tt under the fault).
     - rows ``trim_weights`` and ``model_trim_excess`` under fault
       ``trim_weights_swapped``
   * - V5
     - The mismatch terms were 21 % under the sample sigma of 30 op samples
       at tt (2.59 mV against 3.26 mV), with 40 copies a block.
     - minor
     - Seeded runs of 25 copies, each from its own copy of the corner's
       header: four runs first (3.05 mV at tt), then two in 96a5c49
       (3.43 mV at tt in the signoff run of 96a5c49, extracted core). Either
       is within the 30 samples' own uncertainty of about 13 %.
     - figure ``model.sigma_total_mv`` against the op bench's samples
   * - V6
     - With zero minimum delays the hold slack is the path delay itself and
       the setup slack is 39 ns of a 40 ns window, so the flow rows cannot
       fail on a path shorter than 40 ns.
     - minor
     - Left as is. The pins are static during operation and change only at
       the tester or through configuration registers, so no real budget is
       tighter, and the rows hold the flow's repair and routing to account.
     - rows ``flow_slack_slow``, ``flow_slack_fast``, ``flow_violations``
   * - V7
     - The leg-fit arithmetic had no known-answer test, and the comparison
       sweep's point count was not checked.
     - minor
     - Synthetic in-place records with a known lambda, weights, leakage and
       supply coefficient. The bench fails on a sweep other than 43 points
       from -20 to 85 C.
     - ``tests/test_model_bench.py``


Review of the power-down and the CI time
----------------------------------------

The plan's third review gave P3 to P5 for this step. The power-down design
and the CI allocation were then written into the design notes and reviewed
by reading, by one reviewer, against the specification, the plan and the
netlists and benches as they stood, with no simulation. Its findings are W1
to W5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P3
     - The wake-up cases were judged only by a final value inside 10 %, so a
       part settling at 80 us would pass. After a short power-down pb, with
       some 70 pF of unit gates, might not reach VDD before EN rose, leaving
       the multiplier at zero with the kick off.
     - serious
     - Every wake-up is judged as the start-up, 1 % by 50 us, against the
       value before the power-down. XDPB brings pb within 0.1 V of VDD in
       about 170 ns at ss_cold, and the datasheet asks for EN low for 1 us.
       The planted slip leaves out hold's pull-down, which only the wake-up
       rows catch.
     - rows ``wakeup``, ``wakeup_after_1ms``, ``wakeup_after_1us``,
       ``wakeup_in_ramp``; fault ``hold_pulldown_missing``; ``make
       en-pulse`` (10 ns to 1 us, outside CI)
   * - P4
     - op, bias_op, ota_op and the budget deck read devices inside bias_gen,
       ota and the core by name, which extraction renames.
     - serious
     - op, bias and buffer read replicas driven from the blocks' labelled
       nets (ng, hold, kick, nb, pm, d2, p2 in bias_gen, common in ota). The
       budget deck keeps its three device probes, because its split needs
       each diode's own current with its own mismatch draw, which no port
       or replica carries. It runs only with ``--schematic``, which
       simulates the schematics after drawing too.
     - op, bias and buffer at tt and ss_cold on a copy with every device of
       bias_gen, ota and test_mux renamed and shuffled, equal to every
       printed digit; ``tests/test_bench_probes.py``
   * - P5
     - The new rows would push CI past 120 minutes on a 2-core machine.
     - serious
     - Allocation per bench and fault in the design notes; op from the
       operating point, wake-up folded into the start-up transient, trim
       walk, fewer loads, weight faults on short benches.
     - ``time bash .ci/run`` of a64a533 and of d023a13, one after the other
       on one machine: 120.5 and 53.3 CPU-minutes, 44 % (design notes, CI
       time)
   * - W1
     - The model bench's mismatch deck kept the old instance lines of
       bias_gen and ota, so ngspice rejected it and the model rows, the
       locked ``model_agreement`` among them, could not be measured.
     - serious
     - Lines mended. A static test checks every block instance in the decks
       and in the decks that the Python benches write against the block's
       port list.
     - ``tests/test_block_ports.py``; model bench at every corner
   * - W2
     - The allocation counted a weight bench that was not yet in the
       configuration, gave the start-up bench 77 runs instead of 70, and
       claimed 60 % against a baseline of 94 CPU-minutes at 57.
     - serious
     - The weight bench and the moved row land with the allocation. Run
       counts are taken from the configuration, and both trees are timed
       one after the other on a quiet machine.
     - design notes, CI time
   * - W3
     - The 1 us minimum low time of EN was in no document, and nothing was
       tested below it.
     - minor
     - EN, its minimum low time, the power-down current and the wake-up are
       in the datasheet. ``make en-pulse`` runs power-downs of 10 ns to
       1 us at sf_cold, ss_cold and tt, and every width wakes within
       33.1 us.
     - ``make en-pulse`` (design notes, Power-down)
   * - W4
     - Each wake-up was judged over only 70 us, so a part settling at
       45 us could read as never woken. The notes gave VC 14.4 pF where the
       netlist has 4.8 pF.
     - minor
     - 100 us for each wake-up in both benches. The notes give 4.8 pF and
       5.5 to 8 us per e-fold.
     - ``tests/test_bench_scripts.py`` (a wake-up settling at 48 us counts
       as started)
   * - W5
     - The notes described the benches and a leakage check differently from
       the decks.
     - minor
     - The notes were rewritten from the decks and the configuration, and
       the leakage check names the runs behind it.
     - design notes, Power-down

Review of the supply rejection and the two-point trim
-----------------------------------------------------

The plan's third review gave P1 and P2 for this step. The supply-rejection
design and the two-point procedure were written into the design notes and
reviewed by reading, by one reviewer, against the specification, the plan,
the netlists, the benches and the two-point code as they stood, with no
simulation. The circuit it read was the first cut (two units on x, a
twentieth of a unit as the diode on pb, NB's cascode kept). Its findings are
S1 to S5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At one code the box TC moved 6 to 8 ppm/C with supply, and a line
       regulation taken at 27 C did not bound it.
     - serious
     - Row ``supply_slope_shift`` of the project's own (box TC at the
       one-point code at the worse of 1.6 and 1.98 V less that at 1.8 V, at
       most 3 ppm/C). The pb reference on x left 3.45 to 4.61 ppm/C. The
       pair's cascodes, widened to flatten the line regulation over
       temperature, bring it to 1.36 to 2.75 ppm/C, the third recorded
       attempt (``doc/failures.rst``).
     - ``supply_shift`` bench at every corner and crossing
   * - P2
     - Line regulation 0.95 to 1.17 %/V against 1 %/V, three of seven
       conditions over.
     - serious
     - pb reference on a ground-referred node x (three units on x, one
       diode), the P mirror's self-cascodes lengthened, the pair's cascodes
       widened. 0.45 to 0.52 %/V; the row is tightened to the worst figure
       plus a fifth (0.63 %/V). The plan's 0.3 %/V target is not reached.
     - ``linereg`` at every corner and crossing, row ``line_regulation``
   * - S1
     - The two-point bench redid the trim bench's coarse deck at three
       supplies with whole-grid sweeps, about three trim runs each, so its
       28 runs would add 67 to 106 CPU-minutes to CI.
     - serious
     - Box TC from the six coarse points through their interpolating
       polynomial (within 0.046 ppm/C of the whole grid at tt,
       ss_cold_res_low and ff_hot_low), codes pruned by their 1.8 V
       end-point bound, the supply shift in a bench of its own at the
       nominal corners only. About 12.5 CPU-minutes for both rows.
     - bench ``two_point_check`` (outside CI), design notes, CI time
   * - S2
     - The structure could not reach 0.3 %/V. The bias current moved
       0.74 % against a 0.4 % goal, and the PMOS legs near their knee still
       moved more than the units on x.
     - serious
     - Accepted as unmet. A cascode over the pair's drain that would take
       the multiplier's share to 0.37 % has no room at 1.6 V and sf_cold,
       and a smaller diode on pb stalls the start-up after the kick
       (``doc/failures.rst``).
     - ``linereg`` at every corner and crossing; design notes, Supply
       rejection
   * - S3
     - The two-point chord needs readings repeatable to about 32 uV per
       ppm/C between insertions, while the part's own noise is 84 uVrms, and
       the fixed curvature was fitted at tt. The notes called the slope
       linear in the units.
     - serious
     - The required repeatability is stated in the datasheet's two-point
       procedure. The notes describe the square-root interpolation. The
       curvature is refitted on the new bias generator. No run perturbs the
       readings, so the effect of tester error is not simulated.
     - ``tests/test_two_point.py`` (synthetic parts); row
       ``two_point_excess``
   * - S4
     - The bias bench's replicas and the op bench's unit still described
       the old pb diode, so the stack margin read NCB against pb and
       ``tests/test_bench_probes.py`` failed. XMNG and the vb copy had no
       margin check.
     - serious
     - Replicas follow the netlist. The stack margin now covers NB against
       x, XMNG against pb and the vb copy against VDD. NB's cascode is gone
       and vb comes from one long device, because their margins did not
       close (``doc/failures.rst``).
     - ``bias`` at every corner and crossing, row ``bias_stack_margin``;
       ``tests/test_bench_probes.py``
   * - S5
     - The longer self-cascodes add some 560 um^2 of gate and 2 to 3 pF on
       pm, which may slow the start-up, whose margin at the crossings was
       8.7 us.
     - moderate
     - Start-up and wake-up measured at every corner and crossing with the
       final circuit. The bias generator's gate area rises by about
       870 um^2, inside its 11,500 um^2 budget to be checked when it is
       drawn.
     - rows ``startup``, ``startup_crossings``, ``wakeup`` and the three
       wake-up cases

Review of the drawing plan
--------------------------

The plan for drawing the bias generator, the buffer and the test mux and
for assembling the macro was reviewed by reading, by one reviewer, against
the specification, the landed design of 94fc018 and signoff's own
documentation. The figures of D2 come from the wake-up deck of 94fc018 with
the nodes saved. Its findings are D1 to D5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``miller_to_vss`` and ``hold_pulldown_missing`` patched only the
       netlists, so once the buffer and the bias generator were drawn their
       rows would run on the unchanged layout, or LVS would fail, and
       neither counts as a catch.
     - serious
     - Each patch also edits the block's layout script (the Miller plates'
       bottom strap onto the vss track, XDH left out), and each fault
       rebuilds every GDS with ``make layout``. Both patched layouts pass
       DRC and LVS against their patched netlists.
     - faults ``miller_to_vss`` and ``hold_pulldown_missing`` in
       ``signoff run signoff/algebraicref.toml``
   * - D2
     - VREF overshot by up to 15 % when EN returned after a short
       power-down, from the buffer's slew with stage1 at VSS and from the
       kick driving ng to 1.75 V, and no row bounded it.
     - serious
     - Stage1 parked on VC in power-down (XDS), which also leaves VC below
       its value so the kick's overshoot brings it up rather than over; the
       buffer's tail cut to four units. Five peak rows of the project's own
       at 5 % on the existing start-up and wake-up transients, stepped at
       0.1 us. Ending the kick early traded the peak for start-up time and
       was taken back (Design failures, VREF overshoot after a short
       power-down).
     - rows ``peak_after_ramp``, ``peak_after_100us``, ``peak_in_ramp``,
       ``peak_after_1ms`` and ``peak_after_1us``; tests of
       ``startup_post.peak_pct``
   * - D3
     - The drawn blocks' configurations could have set their own corners.
     - minor
     - Locked limits files for bias_gen, ota, test_mux and the macro, each
       included by the configuration of its name.
     - check ``lock`` of each configuration
   * - D4
     - The area budgets did not close at the drawn core's fill.
     - serious
     - Goals on each block's area: bias_gen at most 11,500, ota 16,000,
       test_mux 1,500 um^2. Drawn: 10,668, 13,910 and 1,191 um^2.
     - check ``goals`` of each block's configuration
   * - D5
     - The plan's port names (VDD, TRIM[3:0]) disagreed with the netlist's
       lower-case scalars, so a blackbox module would not link to the LEF.
     - serious
     - Every block's layout labels its ports with the netlist's names, which
       LVS ties to the netlist. The LEF, the blackbox module and their
       OpenROAD link test come with the macro, which is not built yet.
     - LVS of each block's configuration; the link test is pending with
       the macro (row ``macro_assembled``)
