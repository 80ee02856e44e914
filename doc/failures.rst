Design failures
===============

The figures in this file come from runs made while the blocks were being
sized: single-bench runs of the schematic with ``signoff sim``, or plain
ngspice decks of the schematic with the kit's corner files. An entry that
took its figure from an extracted layout says so.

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

Bias current set by the sheet
    The strong-inversion beta multiplier's current goes as 1/R^2, and both
    diodes sit in strong inversion, so the res corners moved the untrimmed
    VREF to 0.581 V (ss, 1.6 V, -20 C, res low) and 0.506 V (ff, 1.6 V,
    85 C, res high). A weak-inversion multiplier alone (current as 1/R)
    still left 73 mV between those two crossings after the divider was
    refitted. The diodes' current is now beta V0^2 with V0 a resistor-ratio
    voltage of the multiplier, which leaves 24.6 mV between them.

Mismatch gain of the first beta V0^2 generator
    The first converter put a resistor under N1 alone, so the multiplier's
    current depended on the difference of the two resistors and the P
    mirror's ratio error was multiplied by R_x/(R - R_x), about 4.7. Over 16
    samples at tt the output current had a 36 % sigma. The resistor is now
    one string with N1 on its tap, so both branch currents share the bottom
    part and a ratio error reaches V0 at about its own size (4.0 % sigma of
    the output current at ss_cold, then 3.4 % after the mirror was enlarged
    to w = 25 um, l = 20 um).

Supply-tracking cascode that would not converge
    A pfet_01v8_lvt cascode on the copy into N1, with its gate one narrow
    lvt VSG under the supply, halved the bias current's change between 1.6 V
    and 1.98 V (0.46 % against 0.92 % at tt). With ngspice's HSPICE
    compatibility mode, which signoff sets, every point of a .dc temperature
    sweep then fell back to gmin stepping, and the 16-code trim bench took
    8 minutes 46 seconds at one corner instead of 82 seconds. The cascode was
    dropped, see the line regulation entry.

Slow trim gates at ss_cold
    With the pb units lengthened to w = 20 um, l = 8 um, the eight legs of
    bit 3 hang 1280 um^2 of gate on gate3. At ss_cold the standard-vth pass
    pfet cannot pass pb (0.94 V) and the 0.42 um nfet had only 0.66 V of
    gate drive, so VP crept up for 70 us after start-up and two of ten
    samples never settled within the 100 us record. The pass nfets are now
    4 um wide and the start-up settles in 33 to 37 us.

Leaky lvt pass switches
    A first fix of the slow trim gates used pfet_01v8_lvt pass devices. Off
    at ff_hot, each leaked 25 nA from a parked gate into pb, about 9 % of the
    pb diode's current, and the untrimmed VREF fell by 11 mV. The pass pfets
    are standard-vth again and the nfets carry the charge.

Half units in the layout
    The first layout drew each w = 10 um pb unit as two w = 5 um halves,
    which LVS merges. The kit bins w = 5 um and w = 10 um apart, so the
    extracted core's VC at tt (core bench on the extracted layout) rose from 0.5488 V to 0.5746 V. Every leg is
    now one device of the unit's width in both the schematic and the layout.

Buffer phase margin with the longer units
    With the buffer's tail and output source made of the w = 20 um,
    l = 8 um units, the phase margin fell to 51.0 degrees at ss_cold_res_low
    and 54.7 degrees at ff_hot. The output stage now has 18 source units
    and four nfet units, which gives 64.4 degrees at the worst corner.

Tester procedure noise over mismatch
    The procedure scaled the NMOS slope by the square root of the bias
    copy's current. The copy leg's own mismatch then moved the predicted
    slope with a 17 ppm/C sigma over ten samples at tt, against a 4.9 ppm/C
    spread of the real slope, and the picked code ranged from 5 to 11 while
    the best code stayed at 7 or 8. With the new bias the NMOS overdrive
    follows a resistor ratio, so the procedure now keeps the NMOS slope at
    its typical value (codes 7 to 9 on the same samples).

Buffer offset step in the temperature sweep
    In the first circuit's tc sweep at fs_cold and 1.6 V, VREF less VC
    stepped from -0.16 mV to -0.30 mV at -12.5 C and back at -10 C. The
    same sweep with reltol 1e-5 is smooth (-0.1663 mV at -12.5 C), so the
    step was the solver's default tolerance on VREF and no device. The
    command benches' decks now solve to reltol 1e-5, at no measurable cost.

Line regulation over 1 %/V (three attempts)
    The first circuit's VREF moved 5.0 %/V between 1.6 V and 1.98 V at tt.
    First attempt: the multiplier's pair and the P mirror were
    self-cascoded and the pb units lengthened to l = 8 um, which gave 0.95 to
    1.17 %/V over the seven corners. Second attempt: a supply-tracking
    pfet_01v8_lvt cascode on the copy into N1 halved the bias current's part,
    but was dropped because of the gmin stepping above. Third attempt: the
    same cascode with its gate taken from an lvt follower of the mirror's
    gate, which matched the two mirror halves' VSD at every supply, gave the
    same convergence failure (26 of 43 sweep points). The row stays open at
    1.17 %/V (ss_cold_res_low). The rest is the legs' own output conductance
    (about 1.2 % over the supply range at l = 8 um), which only a cascode
    whose gate follows the supply can remove, and the PMOS legs have 0.11 V
    of margin at sf_cold and code 15. The row was met later without cascoded
    legs, by holding the pb reference's drain off the supply instead (the
    entries below).

First trim step over 20 ppm/C
    With a base leg of four units and trim legs of whole units, code 1 added
    25 % to the PMOS current, and the step from code 0 to code 1 was 22 to
    26 ppm/C at every corner (the review's runs of the proposed netlists).
    Because the slope follows the square root of the current, the first step
    is the largest. The base leg is now ten units, which gives at most
    15.4 ppm/C a step.

Model error from a constant NMOS leg ratio
    The first model took the NMOS branch as a fixed multiple of the base leg
    (the mean over three temperatures). At sf_cold the NMOS legs' current
    against the base legs' moved from 4.05 to 4.01 units across temperature,
    because the NMOS legs sit at VSD 0.64 V and the PMOS legs at 0.25 V,
    close to the knee. VN was off by 2.8 mV at 85 C and model.error_pct was
    0.116 % (``signoff sim`` of the model bench at each corner, extracted
    core). The model
    now carries the legs' channel-length modulation, read from the base legs
    at codes 0 and 15, and the NMOS ratio as a law in temperature (0.018 to
    0.025 % at every corner).

Model compared at its own fit points
    The next model took its leg currents from the whole circuit at the very
    code, supply and temperatures that it was then compared at. A plain
    quadratic through the three in-place VREFs scored as well as the model,
    and a model with a wrong diode law passed the row (the review of the
    model, V1, from its runs of the model bench on the extracted core). The
    leg currents are now read at codes 0 and 15 only, at
    -19, 32.75 and 84.5 C, off the comparison's 2.5 C grid, and a row of the
    project's own compares the model at codes 0 and 15 and at the other end
    of the supply as well.

Model slope off at the other supply end
    The bias current's supply coefficient was read at one temperature. In
    the circuit, VREF(1.98 V) less VREF(1.6 V) is 1.80 mV at -20 C and
    2.66 mV at 85 C (ff_hot_low, code 8, extracted core), so the model's box
    TC at 1.98 V was 15 to 17 ppm/C off there (the review, V2). The coefficient is now read
    at the three fit temperatures and carried as a law in temperature.

Leakage at fs_cold, 85 C
    With fast PMOS at 85 C the off trim legs carry 3.6 nA a unit and the
    test mux, switched off, pushes about 1.8 nA into each of VN and VP. The
    model without them was 0.084 % off at code 0 and its slope 7.6 ppm/C
    off (``signoff sim`` of the model bench at fs_cold, extracted core). Both leakages are now model terms, each read from a block run and
    fitted as an exponential in temperature. The buffer's output also
    tracks its input with a small gain error that grows hot (0.25 mV at
    80 C over a 15 mV shift of VC), so the buffer is read at two input
    levels.

Mismatch run of the bias generator
    One ngspice run of 100 bias generators, each drawing its own devices,
    took 2 minutes 18 seconds to converge, against about 10 seconds for 25
    (the model bench at tt, schematic bias generator).
    The model bench runs two chunks of 25, each from a copy of the corner's
    header with its own seed, because a later seed line in the deck does not
    change the draws.

Flow defaults that the logic does not fit
    The stock flow handed the SDC's 100 ns period to abc as 100 ps, and its
    port buffering picked the delay cell clkdlybuf4s15_1. The flow's
    configuration sets ABC_CLOCK_PERIOD_IN_PS and names buf_2 for the port
    buffers. A core sized by utilisation stopped in pdn with PDN-0185, so
    the die is fixed at 80 um square.

Test-mux gates leaking from a pin left at VDD
    The first ``mux_disturb`` run at ff_hot could not judge the select of the
    bias copy. The copy charged the floating pin to 1.968 V, and with the pin
    that close to VDD the off lvt pfets of the VN and VP gates (w = 3 um,
    l = 0.5 um, gate at VDD) conducted from the pin into VN and VP. VREF
    stood 2.2 mV high for as long as the pin stayed there, also with the
    relay holding the pin at VDD and the mux off. Each pfet side became a
    tee of two pfets with the middle pulled to VSS while off, and the same
    run then recovered within 0.1 % after 30.5 us at ff_hot.

Model bench deck left on the old ports
    When bias_gen and ota gained their power-down ports, the mismatch deck
    of the model bench kept the old instance lines of both blocks, so
    ngspice rejected it and the model rows could not be measured. The
    design review of the power-down found it before a whole run. The lines
    were mended, and ``tests/test_block_ports.py`` now checks every block
    instance in the decks and in the decks that the Python benches write
    against the block's own port list.

TC helped by the test pin's leakage
    With the pfet tees in the test mux, the TC after trim rose from 12.38 to
    14.21 ppm/C at fs_cold (1.6 V) and from 15.22 to 15.83 ppm/C at
    ff_hot_low with the same codes and readings. In the first circuit the
    floating pin settled near 1.43 V at fs_cold and 85 C and pushed 1.8 nA
    through the VN gate's single lvt pfet into VN, 0.13 % of the NMOS
    branch, which raised VN by 0.42 mV at the hot end and flattened it. The
    tees remove that path, and the nfet side got a tee too, with its middle
    held at VDD while off, so that a pin held at VSS cannot reach VN or VP
    through an nfet at VGS of zero either. The higher figure is the
    circuit's own and stays far under 150 ppm/C.

Wake-ups judged over too short a window
    The first start-up and wake benches judged each wake-up over the 70 us
    before the next change of EN and took the final value from the last
    10 us, which must be flat within 0.5 mV. With VC settling at 8 us per
    e-fold at ss_cold, a wake-up at 45 us would still have been moving there
    and read as a part that never woke, though it met the 50 us row. The
    design review of the power-down found it, and each wake-up now has
    100 us (``tests/test_bench_scripts.py`` holds a wake-up at 48 us).

Pb reference on x with a small pull-up
    The first drain-matched pb reference had its two units on x and only a
    twentieth of a unit as the diode on pb (plain ngspice operating points of
    the whole reference at code 8 and 27 C). Line regulation fell to
    0.44 %/V at tt and 0.50 %/V at ss_cold_res_low, but the start-up bench at
    tt never settled in 100 us. The kick drives ng to 1.74 V, NB pulls x to
    ground and XMNG pulls pb 0.1 V under its level (1.18 V at 24 us against
    1.29 V), after which only the small diode lifted pb, so VREF sat near
    0.68 V for 60 us. An nfet_01v8_lvt from VDD to pb with its gate on x
    (w = 20 um, l = 0.5 um) shortened the settling to about 45 us, too close
    to the 50 us limit. The diode on pb is now a whole unit, which pulls pb
    back as the old diode did (start-up at tt in 21.9 us), and the line
    regulation at tt rose to 0.60 %/V with two units on x and to 0.56 %/V
    with three.

Cascode over the pair's drain that would not converge
    A cascode nfet over XNC2 with its gate on vb (and a second kick device
    on vb, since vb comes from the P mirror) held XNC2's drain near 0.57 V and
    took the line regulation to 0.27 %/V at tt, 0.28 %/V at ss_cold_res_low
    and 0.29 %/V at sf_cold and -20 C. Its operating point needed gmin
    stepping at tt, and at most corners for each of six other sizes of the
    cascode. The one size that converged (w = 1 um, l = 4 um) left the pair's
    cascode 6 mV of VDS at ff_hot and 85 C, because vb falls faster with
    temperature than ng, and VREF fell to 0.484 V. With vb from a single copy
    device (below) the same cascode converged at every corner, but between
    d2 and pm at 1.6 V, sf_cold and -20 C it leaves about 0.41 V, about
    what two devices need with 0.15 V of margin each, and XNC2 went into
    triode at 85 C. It is not in the circuit.

NB's cascode without room once its drain was on x
    With NB's cascode XNCB left between NB and x, its margin (x less nb less
    its VDSAT) was 0.084 V at tt against the bias stack row's 0.15 V, and no
    level of x fits both it and XMNG's margin under pb at sf_cold and -20 C.
    x is held off the supply, so the cascode had nothing left to do. NB now
    drains into x directly, with 0.21 V or more of margin at every corner.

Self-cascoded copy for vb without headroom at ss_cold
    vb first came from a self-cascoded fifth-size copy of the P mirror, whose
    inner node sits only some 0.15 V under VDD. At ss_cold and 1.6 V that copy
    kept 0.07 V of margin (0.04 V at ss_cold_res_low). A single long device
    (pfet_01v8_lvt, w = 5 um, l = 20 um) has 0.22 V or more at every corner,
    and the supply moves vb by under 2 mV.

A wider NB that moved the trim code
    To feed three reference units, NB was first widened from 1 um to 1.41 um.
    The bias current then rose 1.3 % less from -20 C to 85 C, the untrimmed
    slope at tt went from -1.7 ppm/C to -42 ppm/C, and the procedure's codes
    over ten mismatch samples ran from 10 to 14 at the corners, the row's
    limit. NB's threshold follows N1's only at the width it was drawn with.
    NB is now two copies of the old device feeding four reference units (three
    on x, one diode), which leaves the untrimmed slope at -11 ppm/C at tt and
    the codes at 8 to 10 there.

A model bin that stopped the simulator at ss and -20 C
    vb's upper diode was first an nfet_01v8 of w = 0.42 um and l = 20 um. At
    ss and -20 C its model bin fails BSIM4's parameter check, which ngspice
    treats as fatal, so the operating point was never reached. The diode is
    now l = 16 um, and every corner was run at -20, 27 and 85 C.

CI stopped at its pip install
    On a machine whose system Python refuses pip (externally managed), the
    CI script stopped at its first pip install. Python packages now go into a
    virtual environment under build/, made by ``make deps``, whose bin leads
    PATH so that the benches run the same interpreter, and the script installs
    python3-venv where the system lacks it.

Slope shift with supply over 3 ppm/C (three attempts)
    The row holds the box TC at the one-point code at the worse of 1.6 V and
    1.98 V, less that at 1.8 V, to 3 ppm/C (runs of the supply_shift bench
    with ``signoff sim`` at each corner). The circuit before the supply
    rejection gave 5.80 ppm/C at tt. First attempt: the pb reference on x
    with lengthened P-mirror self-cascodes (commit 0ffddb0) gave 3.45 to
    4.61 ppm/C, because the line regulation still rose from 0.50 %/V at
    -20 C to 0.78 %/V at 85 C (tt), which tilts the output's slope between
    supplies by about 10 ppm/C. Second attempt: a pair of l = 8 um gave 0.38
    to 0.49 ppm/C at tt, sf_cold and ff_hot, but only because the box TC at
    the best code rose from 5.0 to 13.1 ppm/C at tt, and a large curvature
    hides a tilt. The pair stays at l = 4 um. Third attempt: the pair's
    cascodes widened to w = 120 um gave 2.42 to 3.56 ppm/C, and to
    w = 160 um 1.36 to 2.75 ppm/C at the seven corners and crossings with
    6.0 ppm/C at the best code at tt. The row is met with the second width.

Two-point code one step off the best (attempts)
    The two-point procedure picks its code from chords at 1.8 V, while its
    row judges every code at the worst of three supplies, where neighbouring
    codes differ by 5 to 9 ppm/C. With the tester's tt curvature it picked
    the code next to the best at tt (sample 2, 4.79 ppm/C over) and ff_hot
    (sample 2, 9.13 ppm/C over) on commit 0ffddb0. Procedures replayed on
    readings of every code at every supply at both insertions, 21 samples
    (outside CI): reading all three supplies and taking the worst predicted
    supply left tt sample 2 at 4.79 and raised ff_hot_low sample 2 from 0 to
    9.50. A third code and a quadratic fit changed nothing. The simulated
    curvature of each part cleared the three misses but left two under
    1 ppm/C and added one of 6.3. Per-supply curvatures from a nominal run,
    a supply-dependent curvature fitted at tt, and curvatures predicted from
    the part's own 27 C and 85 C readings (off by 0.07 to 0.14 ppm/C^2,
    against 0.01 that decides a pick) did not clear ff_hot. The curvature at
    each supply varies from part to part by more than the pick can stand,
    and the chord less 47 times the curvature is itself 1 to 2 ppm/C off the
    fitted slope. Without a third temperature the row cannot be met by the
    procedure alone.

VREF overshoot after a short power-down (attempts)
    After EN was low for 1 us, VREF peaked 12.6 to 19.7 % over its value
    (wake bench at every corner and crossing, schematic bias and buffer, core
    and mux extracted, commit 2bb5898). Two overshoots added. The buffer
    slewed VREF up from VSS while stage1 sat near VSS, and passed VC by
    about 80 mV for 0.3 us (0.634 V at tt). The kick drove ng to 1.75 V, pb
    fell to 1.15 V against 1.29 V, VN and VP ran near 1.6 V, and VC rose to
    0.616 V for some 10 us. First attempt, the kick weakened (XPS 0.42 um
    wide, 1, 2 and 4 um long): 11.0, 9.3 and 6.8 % at tt, with the
    start-up in the ramp 1 to 6 us slower (wake bench at tt on 2d82a3c with
    the buffer's first, leaking lift of stage1). Second attempt, the kick
    ended by a copy of the multiplier's mirror into hold (XPH, gate pm, 1 to
    5 um wide and 4 um long): at 5 um the peak fell under 0.4 % but the
    wake-up after 1 us took 51.8 us at ss_cold, and at 2 um the peak was
    still 9.0 % at ff_hot while the start-up took 46.1 to 48.0 us over 10
    samples at ss_cold (wake and start-up benches on 29f2e1e with the
    variant applied, four tail units and the same lift, bias and buffer as
    schematics). The kick's overshoot of VN and VP is what charges VC's
    filter (5.5 to 8 us per e-fold) within the 50 us, so ending it early
    trades the peak for start-up time. Third attempt, at the buffer: the
    tail cut to four units and stage1 lifted to a threshold under pd. The
    lift leaked (next entry). Stage1 parked on VC in power-down instead
    (XDS between stage1 and inp) holds stage1 near its level, and VC shares
    its charge with the Miller capacitor, so VC waits about 0.3 V low and
    the kick's overshoot only brings it up sooner, as after a long
    power-down. The peak after 1 us is then 0 to 3.2 % at every corner
    and crossing and the wake-up after 1 us 10 to 22 us (wake bench on
    98ae415 with the buffer of 51512a5, nominal, schematic bias and buffer,
    core and mux extracted). The kick is left as it was.

Stage1 lifted in power-down leaked through the input pair
    The first cut of the buffer's power-down lift was an nfet from VDD to
    stage1 driven by pd. It held stage1 near 0.87 V, which drove MP1
    backwards into the common node, through MP2 (its gate on VREF at VSS)
    and the mirror diode to VSS. The power-down current rose to 18.6 uA at
    tt and 37.5 uA at ff_hot (rows ``powerdown_current`` and
    ``powerdown_current_typical`` in the run of commit 2d82a3c). Parking
    stage1 on the buffer's own input leaves MP1 with no gate drive, so no
    path remains.

A layout script that stopped early left a stale GDS
    Magic exits with 0 after a Tcl error in its script, so ``make`` took a
    script that stopped half way for a success and kept the GDS of the
    previous build. The rule now removes the GDS first and fails when none
    was written.

The buffer's load sweep ended before its 55 degree crossing
    With the buffer's tail cut to four units the margin at ss_cold stayed
    over 55 degrees up to the sweep's last load, 70 pF at 1 MOhm, so the
    loads bench gave no figure there (run of commit 2d82a3c). The sweep now
    runs to 150 pF and down to 50 kOhm.

EN-low pulses under 1 us still overshoot
    With stage1 parked on VC, power-downs of 1 us to 30 us peak at most
    4.1 %, but EN-low pulses of 10 ns to 200 ns, shorter than the datasheet
    allows, let VREF peak 2.7 to 18.3 % over its value (``make en-pulse`` of
    commit 7b8fa8c at tt, ss_cold, sf_cold and ff_hot). Such a pulse resets
    ng and hold within nanoseconds, so the kick fires, while stage1 and VC
    have not had time to move. Not mended: the datasheet keeps EN low for
    at least 1 us, and a filter on EN in the control logic would be the fix.
