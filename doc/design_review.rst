Design review
=============

The reviews of the regulator plan, before any design work and after the first reference, the
review of the first reference itself and the review of the amplifier and the loop raised the
findings below. Each has a row with its failing case, severity, fix, and the test or run that
covers it. Where the block is not built yet, the row names the block or the open issue that will
cover it, and its specification rows stay in ``signoff/pending``. Unless a row names its own run,
the failing cases quote the reviews' figures, from runs that the design review describes and this
repository does not keep.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The averaging stage defines no DC level: off-state pseudo-resistors carry femtoamperes at
       -40 °C and their mismatch gives up to 260 ppm/°C.
     - high
     - The DC level of ``vref`` comes from the pairs; the MOS capacitors ``mab`` and ``mac`` set
       only the response to fast steps.
     - ``reftemp`` at every corner and 40 samples: ``reference_tc``, ``reference_tc_mc``, and
       ``reference_settle`` and ``reference_settle_mc``, which time ``vref`` into 1 mV of its DC
       operating point after the rail's 1 µs ramp from zero.
   * - R2
     - A diode-connected long LV device at a few nanoamperes falls below 4 U_T of V_DS when hot.
     - high
     - Every pair device keeps 4 U_T of V_DS; the sparse devices ``ml`` and ``mr`` feed HV NMOS
       sinks, and followers ``mxl`` and ``mxr`` from the sink nodes drive their gates.
     - The sizing reports V_DS / 4 U_T per pair device and corner over -40 °C to 125 °C and
       fails below 1; ``make crossings`` reports the least margin over its 20 cases (1.30).
   * - R3
     - The divider current drifts with temperature when R2's gate voltage is fixed.
     - high
     - R2's gate at its ZTC voltage, the divider sized as one unit.
     - Divider issue (``vout_low``, ``vout_high`` pending).
   * - R4
     - The error gain from ``vx`` to ``vout`` is about 6, not 3, and the budget did not close.
     - high
     - Budget at gain 6, reference designed for 50 ppm/°C.
     - Divider issue (sizing test of the gain, ``vout`` rows pending).
   * - R5
     - A trim ladder on R2 moves the diode off its ZTC point.
     - high
     - Series trim resistor of like devices.
     - Divider issue (``dc`` bench, pending).
   * - R6
     - The trim range does not cover corners and mismatch.
     - high
     - Range from the corner spread plus 4 sigma of the schematic's Monte Carlo.
     - Divider issue. Its inputs from this cell are ``vref``'s spread over the corners and its
       Monte Carlo sigma, in the reference's results below.
   * - R7
     - Successive approximation keeps the code below the target.
     - medium
     - Compare with the next code up and keep the nearer.
     - Calibration issue (``cuecells:calibration:sar`` pending).
   * - R8
     - Start-up overshoot to 1.46 V to 1.67 V stresses the LV devices.
     - high
     - Soft start and an over-voltage path.
     - Driver and regulator issues (``startup_peak`` pending).
   * - R9
     - The phase margin is worst at 100 µA into a current sink.
     - medium
     - Pole-splitting compensation sized at that load.
     - The amplifier has the port ``comp``, the ``vref`` inverter's output, for the capacitor from
       ``vout``; the path from ``comp`` to ``vout`` inverts. The ``amp`` bench prints the
       amplifier's own UGF with 1 pF on ``comp`` (1.30 MHz to 1.55 MHz, extracted, ``signoff run
       signoff/regulator.toml`` on commit ``2af39cd``), with no row. In the review of the amplifier
       such a capacitor moved the stand-in loop's margin by under 5° (R34), so the compensation and
       ``phase_margin`` (pending) pass to the issue "The regulator loop at schematic level".
   * - R10
     - The ripple window ends before the loop settles.
     - medium
     - 5 µs run, last 20 cycles, no value while the mean still moves.
     - Regulator issue (``ripple`` pending).
   * - R11
     - The FFT cross-check compared unlike quantities.
     - medium
     - Rebuild the waveform from amplitude and phase.
     - Regulator issue (ripple cross-check and its tests).
   * - R12
     - CI did not fit in 60 minutes.
     - high
     - 50 ps ripple step, measured times with 25 % margin.
     - The CI time table below.
   * - R13
     - A row with samples never runs the process corners.
     - high
     - Each such row appears twice in the locked limits.
     - The locked limits, included unchanged by ``signoff/regulator.toml``; ``reference_tc``
       runs the five corners and ``reference_tc_mc`` the 40 samples.
   * - R14
     - Stacked pairs do not fit a 0.45 V rail.
     - high
     - The reference runs on ``vout`` (1.05 V). The CTAT pair is the HV PMOS ``mh`` under the
       LV PMOS ``ml``; the PTAT pair is the follower ``mf`` over K units ``mr`` in a branch of its
       own, so no pair stands on another.
     - ``reference_tc``, ``reference_tc_mc``, ``reference_current`` and the ``k_equals_one``
       fault, which must fail ``reference_tc``.
   * - R15
     - Floating resistor segments with bodies on the substrate are not like devices.
     - high
     - Isolated NMOS with body on source.
     - Divider issue (``cuecells:cell:divider`` pending).
   * - R16
     - The CTAT slope moves with the corner, so zero slope at tt is not enough.
     - high
     - K and K' solved for the smallest largest deviation from the 27 °C value at the worst of
       the five corners; ``vref``'s spread reported.
     - The sizing's report and ``sizes.toml``; ``reference_tc`` and ``reference_drift`` at every
       corner, ``reference_tc_mc``. ``reference_drift`` is not met (R28).
   * - R17
     - The bare LV-over-HV cell moves ``vref`` by 30 to 68 mV/V of ``vin_low``.
     - high
     - The reference runs on ``vout`` behind an RC filter, and its source is cascoded by
       ``mb5``.
     - ``reference_rail`` at every corner at -40 °C, 27 °C and 125 °C (at most 10 mV/V). The
       figures are in the reference's results. ``line_regulation`` is pending with the
       regulator.
   * - R18
     - A source-follower level shift overshoots the inverter trip point.
     - medium
     - No followers; the trip point is matched by sizing.
     - The amplifier has no follower. Its inputs sit at ``vref`` on a 1.05 V rail (R27), so no trip
       point is matched. The ``amp`` bench's sweeps of ``vx`` at -40 °C, 27 °C and 125 °C at every
       corner, extracted, find every sink current; the 2 µA point lies 6.7 µV to 7.6 µV from
       ``vref`` at 27 °C.
       ``amplifier_sense`` also holds the sink on and off on either side over ±60 mV. On a 0.95 V
       rail at ``ss`` and -40 °C the output turns back, and the sink carries about 20 µA with
       ``vx`` 9 mV to 15 mV above ``vref``, a crossing miss named in the crossings row of
       ``signoff/pending`` (R41, and the amplifier's design notes, section Crossings).
   * - R19
     - The over-voltage path must be fast.
     - medium
     - Sized for the time it has; the start-up bench runs both tap orders. R24 below
       corrects the time to about 3 ns.
     - Driver and regulator issues (``startup_peak`` pending).

Later cases on the plan
-----------------------

R20 to R25 came from reading the plan and the specification again after the first reference was
built. R24 was checked here by a hand calculation and R25 by a one-block simulation. The others
concern blocks that are not built, were checked by reading the plan, and held. Each rule is carried
in the reason of the pending row that the block will close.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R20
     - With the over-voltage path active, the pass gate, the HV diode and the LV sink's drain are
       one node at ``vin_high``, so the sink's drain sees 1.9 V at ripple peaks, above its 1.65 V
       limit. No row checks device stress.
     - high
     - An HV NMOS cascode between the LV sink and the pass gate; the driver bench reports the
       sink's drain with the over-voltage path on and 1.9 V on ``vin_high``.
     - Driver issue (``cuecells:cell:driver`` and ``driver_stress`` pending).
   * - R21
     - Settling is judged against ``vout``'s own final value, so a regulator stuck at 0 V or
       0.4 V passes ``startup_settle`` and ``startup_peak``.
     - high
     - The start-up bench prints ``settle_us`` only when ``vout`` ends between 1.029 V and
       1.071 V in both tap orders at the trimmed code, and fails otherwise.
     - Regulator issue (``regulator:spec:startup_settle`` pending).
   * - R22
     - ``vout`` is trimmed and judged at 50 µA only; at 5 µA and 125 °C the amplifier output must
       move about 85 mV and ``vout`` about 17 mV.
     - high
     - The ``dc`` bench holds the trimmed code and includes 5 µA and 100 µA loads in
       ``vout_min_v`` and ``vout_max_v``; the amplifier's DC gain target is 50 dB.
     - ``amplifier_gain`` (at least 50 dB at 0.2 µA, 2 µA and 4 µA of sink, -40 °C to 125 °C),
       extracted, ``signoff run signoff/regulator.toml`` on commit ``2af39cd``: 52.7 dB at worst
       (``ff_high_cold`` at 125 °C, 0.2 µA), 62.1 dB to 77.2 dB elsewhere at 125 °C and above
       80 dB when cold. ``vout_low`` and
       ``vout_high`` wait for the regulator issue (pending).
   * - R23
     - A probe in series with the one ``vout`` port of the extracted regulator measures an
       impedance ratio, not loop gain, because divider and compensation join inside the cell.
     - high
     - A sense port carries the divider, the compensation capacitor and every feedback
       connection, joined to ``vout`` outside the cell with the probe in that joint.
     - Regulator issue (``regulator:spec:phase_margin`` pending).
   * - R24
     - 125 µA into 4 pF is 31 V/µs, so ``vout`` passes from 1.12 V to 1.2 V in 2.6 ns (hand
       calculation: 0.08 V × 4 pF / 125 µA), not the 47 ns of R19.
     - high
     - Soft start limits the slew of ``vout`` so that the over-voltage path's real delay fits in
       80 mV in both tap orders, at 5 µA and 100 µA.
     - Regulator issue (``regulator:spec:startup_peak`` pending).
   * - R25
     - R2's gate voltage (about 0.42 V at its ZTC point) cannot come from a branch on
       ``vin_low``. In a one-block run (tt, 27 °C, an LV PMOS source at V_SG = 0.3 V into a
       0.3/20 µm LV NMOS diode, ``ngspice benches/studies/r2_gate_from_vin_low.sp`` beside the
       kit's ``.spiceinit``), the diode moved from 0.411 V to 0.485 V as ``vin_low`` went from
       0.433 V to 0.567 V, 0.55 V/V.
     - high
     - R2's control branch runs from ``vout`` with a start-up path from ``vin_low``.
     - Divider issue (``cuecells:cell:divider`` pending).

Review of the first reference
-----------------------------

The first reference was simulated alone at each corner's own temperature, and its code and tests
were read. R26 to R30 are answered by the reference rework. Its figures below are from
``signoff run signoff/regulator.toml`` on commit ``e13b6ce`` (extracted, every corner at its own
temperature, 40 samples), from 300 samples of ``signoff sim signoff/regulator.toml reftemp
--samples 300`` on the same commit, and from the committed ``sizes.toml`` that ``make
sizing-reference`` wrote on that commit. R31 to R33 are answered by the repairs below, and the
figures of the first reference in the sign-off report did not change with them (the same seven
figures in ``report.json`` before and after, and the same 60 values in ``spec/values.csv``). Those
two sign-off runs were not kept. ``signoff run signoff/regulator.toml`` on commits ``3744963`` and
``fa02156``, before and after the repairs, would repeat them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R26
     - ``vref`` settles to 1 mV after 2.2 ms at ``tt``, 10 ms at ``ff_high_cold`` and 0.26 s at
       ``sf_low_cold`` after a 1 µs ramp of its rail, against the 50 µs start-up row.
     - high
     - The reference runs on ``vout`` with a self-biased source and a start-up; no node is biased
       by leakage.
     - ``reference_settle`` (at most 20 µs): 7.0 µs to 15.4 µs, worst ``ss_low_hot``;
       ``reference_settle_mc``: 12.4 µs at worst over 300 samples; ``reference_bias_cold`` (at
       least 2 nA): 20.6 nA to 25.3 nA.
   * - R27
     - On ``vin_low``, ``vref`` moves 10 to 15 mV/V when hot and 32 to 53 mV/V at -40 °C, and
       its mean shifts by 3 to 10 mV under 0.05 V of ripple at the cold corners.
     - high
     - The reference and the amplifier run on ``vout`` with start-up paths from ``vin_low``; the
       reference's RC filter keeps the 960 MHz ripple off its rectifying nodes.
     - ``reference_rail`` (at most 10 mV/V from 0.95 V to 1.15 V at -40 °C, 27 °C and 125 °C):
       2.4 to 6.5 mV/V; ``reference_ripple`` (at most 0.3 mV): 0.1 µV to 0.8 µV at the bench's
       50 ps step. The amplifier's offset moves 0.1 µV/V to 4.9 µV/V over the same rail range,
       as the ``amp`` bench prints without a row (extracted, ``signoff run
       signoff/regulator.toml`` on commit ``2af39cd``).
   * - R28
     - ``vref`` moves 1.67 mV from its 27 °C value at ``fs_high_hot``, about 11 mV at ``vout``
       against the 3.2 mV budget term.
     - high
     - The sizing minimises the largest deviation from the 27 °C value at the worst corner.
     - ``reference_drift`` and ``reference_drift_mc`` (at most 3.2 mV): not met. 3.5 mV to
       6.6 mV at the corners (worst ``ss_low_hot``), 246 of 300 samples over (worst 10.3 mV).
       Both stay in ``signoff/pending`` with the best figure; the reference's notes give the
       cause (the CTAT pair's slope moves by 54 µV/K over the corners) and four attempts.
   * - R29
     - 300 samples of the extracted reference gave a TC sigma of 27 ppm/°C and three samples
       over 150 ppm/°C, the worst 167.
     - high
     - The sizing reports the Monte Carlo sigma and designs for mean plus 4 sigma under
       150 ppm/°C.
     - ``reference_tc_mc`` over 40 samples in every sign-off; the 300-sample run gave none over
       150 ppm/°C, worst 105.4, mean 38.8 and sigma 19.8, so mean plus 4 sigma is 118.0. The
       sizing's 100 schematic samples gave mean plus 4 sigma 118.4.
   * - R30
     - 15 mV of corner spread plus 8 sigma of 4.1 mV is about 315 mV at ``vout``, against a
       195 mV trim range.
     - medium
     - The reworked reference reports its spread and sigma; the divider's sizing closes the
       budget with them.
     - ``vref`` spreads by 8.0 mV over the five corners (532.5 mV to 540.5 mV) and has a sigma of
       11.7 mV over the 300 samples (11.7 mV over the sizing's 100 schematic samples). At
       ``vout``, times 1.05 V / 537 mV, the spread plus 8 sigma is about 198 mV, just over the
       195 mV trim range; the divider issue must widen the range or narrow the sigma
       (``cuecells:cell:divider`` pending).
   * - R31
     - The 4 U_T check read the grid's choice while ``sizes.toml`` came from a hook that existed
       only for the K = 1 patch; with no feasible sizing the choice fell back to all sizings.
     - high
     - ``Solution`` holds the chosen sizing's own runs and refuses runs of another sizing; its
       ``failures()`` (4 U_T on every pair device, worst TC within ``reference_tc``) gate the
       write; no feasible sizing raises. The K = 1 patch now changes the committed
       ``sizes.toml``, and the fault's build starts from the netlists.
     - ``tests/test_reference_solve.py``: ``test_sizing_writes_the_sizing_that_it_judged``,
       ``test_choice_without_a_feasible_sizing_raises``,
       ``test_drift_just_past_its_row_fails_with_nothing_written``,
       ``test_solution_refuses_runs_of_another_sizing_and_missing_ripple``; the ``k_equals_one``
       fault, which the reworked reference's patch makes nine ``mr`` units one, caught by
       ``spec:reference_tc`` at 868.7 ppm/°C in the sign-off run on commit ``e13b6ce``.
   * - R32
     - The bad-deck tests accepted any error, and the pickers had no test in both orders.
     - medium
     - Every error test names its error (``match=``); the least margin, the worst TC, the
       sizing's choice and the survey's pick are tested on unequal values in both orders, and the
       choice and the pick on a tie as well; the crossings judge each case against the sizing's
       own targets; ``run_deck`` has a 1800 s time-out; every interpolation raises outside its
       range.
     - ``tests/test_spice.py`` (``test_hung_run_becomes_an_error``, a 10 ms transient at a 1 ps
       step against a 1 s time-out), ``tests/test_reference_solve.py``,
       ``tests/test_reference_measure.py``, ``tests/test_fit.py``, ``tests/test_kit.py``,
       ``tests/test_layout_*.py``. On commit ``dc3ddf3``, ``env -u PDK_ROOT .venv/bin/pytest
       tests/test_spice.py`` failed 8 of its 16 cases, each on ``PDK_ROOT is not set`` (the
       thread-limit test passed, since that check comes first). The same with ngspice off
       ``PATH`` failed 7, each on ``ngspice not found on PATH``, and the thread-limit and kit
       tests passed.
   * - R33
     - Five ``reference_*`` modules sat in the library package, corners were copied into code,
       and the generic writers imported the reference's sizing.
     - medium
     - The library holds what every block uses; the reference's code is in
       ``cuecells/blocks/reference/``; corners and limits come from ``cuecells.spec``; one device
       table in ``cuecells.kit``, checked against the kit's own PCell limits.
     - ``tests/test_kit.py`` (``test_device_table_holds_the_kit_pcell_limits``, HV width at
       0.295 µm and 0.30 µm), ``tests/test_spec.py``, ``tests/test_netlist.py``; ``.ci/run``
       regenerates the files of every block in ``CELLS`` and compares them with the committed
       ones.

Review of the amplifier and the loop
------------------------------------

The third review read the reworked reference and the first amplifier, drew 150 new Monte Carlo
samples of both extracted cells with another seed, and built a stand-in loop around the two
signed-off cells. That loop held the signed-off reference and amplifier, a 1/4 µm LV NMOS sink, a
2/0.45 µm HV PMOS diode mirrored 25 times into the pass device, a 2 MΩ divider, 4 pF and a
current-sink load. Most of the findings are left to open issues, cited below by the head of their
titles: "The regulator loop at schematic level" (the loop issue), "Driver and pass device to a
signed-off layout" (the driver issue) and "The trim budget" (the trim budget issue). Their new rows
(``loop_gain_margin``, ``amplifier_kickback``, ``load_step_settle``, ``dip_recovery`` and
``reference_sigma``) are on the locked pending list and enter the specification with their issues.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R34
     - The stand-in loop, broken at the sink's gate by voltage and current injection, had phase
       margins of -114° (``tt``, 5 µA) to -14° (``ss`` and 125 °C, 100 µA) under 87 dB to 117 dB
       of loop gain. Four or five poles lie between 15 kHz and 40 kHz, and capacitors of 0.5 pF to
       5 pF from ``vout`` to ``comp`` moved the margin by under 5°.
     - high
     - The loop is designed as one piece at schematic level before the driver is laid out, with
       one dominant pole and every nanoampere node either dominant or made fast. The paper's
       single-stage amplifier is its first recorded attempt.
     - The ``loop`` bench (``cuecells.blocks.regulator.loop``) on the regulator's schematic, rows
       ``phase_margin`` and ``loop_gain_margin`` at 5 µA and 100 µA, resistive and sink, at every
       corner. In the sign-off run of commit 16b274e both hold at all 20 points, worst 73.6°
       (``ff_high_cold``) and 11.5 dB (``sf_low_cold``), 100 µA into a sink. Both stay listed until
       the regulator is laid out. The loop's design notes give the three attempts, the variants of the kept design and
       the pole table at ``tt`` (``benches/studies/loop_poles.py``).
   * - R35
     - With the probe at ``vx`` the loop gain came out inverted (-224 at DC) at both loads and
       every capacitor. ``vout`` also feeds the reference and the amplifier, and the loop through
       their supplies, which that probe leaves closed, has a gain above 1.
     - high
     - The regulator has an output port ``vout`` and a sense port ``vsense`` that feeds everything
       else, joined at the load, and the ``loop`` bench probes that joint.
     - The ``loop`` bench probes the joint of ``vout`` and ``vsense`` by voltage and current
       injection. ``tests/test_regulator_loop.py`` compares its loop gain at DC and phase margin
       with a break at the sink's gate on the committed schematic at ``tt`` and 5 µA into a sink
       (positive at DC, within 3 dB and 5°). ``tests/test_regulator_measure.py`` checks the
       combination of the two injections against the ideal break of a loaded loop and the margins
       against a closed-form three-pole loop.
   * - R36
     - At ``tt`` on a 1.05 V rail, with ``vx`` held 10 % below ``vref``, ``vref`` oscillated at
       3.9 MHz between 0.49 V and 0.62 V through the amplifier's input devices on ``vref``. It
       also appears in a 20 mV down step. The ``amp`` bench ties ``vx`` to balance and cannot see
       it.
     - high
     - The amplifier's bench holds ``vx`` 100 mV off balance on either side with the reference in
       place, and ``vref`` may move by at most 1 mV.
     - ``amplifier_kickback`` in the ``amp`` bench, with ``vx`` held apart from ``vref`` 100 mV
       below and above balance for 20 µs at -40 °C, 27 °C and 125 °C. On the first cell it gave
       45 mV to 69 mV (schematic, commit f17d3e4): the first stage's common-mode loop rang at
       about 3 MHz through ``xo`` once ``comp`` had fallen. An HV NMOS capacitor on ``xo``, and
       the loop's devices and the sensing pair at a quarter of their area, bring it to 0.62 mV to
       3.50 mV after extraction (commit 1bc7513), and on the cell that the loop keeps, with 16
       second-stage units, to 1.17 mV to 2.28 mV (sign-off run of commit 0809e0b). It is still
       missed at every corner, worst with ``vx`` below balance at 125 °C, and stays listed with the
       three attempts in the amplifier's design notes (section Off balance).
   * - R37
     - In a ±20 mV step of ``vx`` the sink settled in 0.2 µs to 1.9 µs, and the tails doubled only
       10 µs to 21 µs later. The second stage's tail, which slews ``gate``, is never raised.
     - medium
     - The loop's load step bounds what a user sees.
     - ``load_step_settle`` on the ``loop`` bench: a step from 5 µA to 100 µA and back with 1 µs
       edges, and the peak excursion printed without a row. At every corner and load ``vout``
       falls to the bench's start-up aid near 0.8 V, so the bench counts each edge as not settled
       by the loop and the row stays listed for the driver issue's soft start (the loop's design
       notes, section Load step, give the peaks and the aided settling).
   * - R38
     - Without its start-up helper the stand-in loop fell to 0 V and stayed there, and on a 0.6 V
       rail the reference took 69 µs (``tt``) to 391 µs (``sf``, -40 °C) to start.
     - high
     - Soft start acts whenever ``vsense`` or ``vref`` is out of range and holds ``vout`` near
       0.95 V until the loop takes over.
     - The driver issue: the ``startup`` bench drops ``vin_high`` to 0.9 V for 10 µs after the
       regulator has settled, and ``dip_recovery`` needs ``vout`` back within 2 % of 1.05 V
       50 µs after ``vin_high`` returns. Not covered yet; with no start-up path the regulator as
       built stays off after the taps rise (scratch transients on commit 6c1041d, the loop's
       design notes, section The loop bench).
   * - R39
     - 150 new samples gave a ``vref`` sigma of 13.2 mV (11.7 mV over the 300 samples of the
       reference's notes) and an offset sigma of 2.14 mV. At a gain of 1.96 the untrimmed
       ``vout`` sigma is about 26 mV, and the corner spread plus 4 sigma on either side is about
       226 mV, against 195 mV for fifteen steps of 13 mV.
     - high
     - The reference's pairs grow until the ``vref`` sigma is at most 9 mV.
     - The trim budget issue: ``reference_sigma`` over the 40 samples, and a budget script under
       ``benches/studies/`` that fails, naming the term, when the span needs a step over 13 mV or
       the budget does not close. Not covered yet.
   * - R40
     - At its ZTC density the LV NMOS diode needs 0.430 V (``ff``) to 0.515 V (``ss``) at 27 °C
       of the 0.515 V between ``vout`` and ``vx``, and its 85 mV corner spread would add to the
       trim's span.
     - high
     - The upper resistor is a MOS resistor of the same isolated device as R2. The diode stays
       listed as a named part not built, and the placements tried are recorded as attempts.
     - ``cuecells:part:divider_diode`` in ``signoff/pending``, whose reason gives the diode's
       headroom. The divider's notes with the placements tried come with the divider (the plan's
       build step Divider with trim), for which no issue is open yet.
   * - R41
     - In the crossings deck at ``ss``, 0.95 V and -40 °C, ``gate`` returns to 0.92 V (sink about
       22 µA) with ``vx`` 9 mV to 15 mV above ``vref``, where the sink must be off. The pending
       row blamed a droop of the sink below the full-load point instead.
     - medium
     - The kept amplifier's sense figure is judged at the crossings, and its notes and the pending
       row state the cause that the run shows.
     - The amplifier's design notes (section Crossings) and the reason of
       ``cuecells:study:crossings`` in ``signoff/pending`` give the cause, from ``python -m
       cuecells.blocks.amplifier.crossings --jobs 2`` on commit ``dc3ddf3`` and a sweep of its
       ``ss`` deck on 0.95 V at -40 °C. From 9 mV to 15 mV above ``vref``, ``gate`` sits at
       0.88 V to 0.93 V and the sink carries 19.8 µA to 23.4 µA, and below the crossings the sink
       carries 21 µA to 24 µA, so it does not droop. The crossings now pass every run through
       the bench's post step, judge ``sense`` with every other amplifier row, and name each row
       missed with its cases (``tests/test_amplifier_crossings.py``). On the amplifier that the
       loop keeps (16 second-stage units, the off-balance repairs, a 1/7 µm sink), ``python -m
       cuecells.blocks.amplifier.crossings --jobs 5`` on commit 0809e0b gives figures in all 10
       cases and meets ``amplifier_sense`` in each; it misses ``amplifier_boost`` on 0.95 V at
       ``tt``, ``ss``, ``sf`` and ``fs`` and the listed ``amplifier_kickback``.
   * - R42
     - The reworked reference's sizing picks K and K' from a 25-point ngspice grid alone.
       ``cuecells/fit.py`` is imported by its test and nothing else, so sizing from the
       subthreshold relations, the statement of work's first deliverable, is no longer done.
     - high
     - The fitted laws solve K and K' first, the grid is placed around that solution, and the
       report prints the solved and the chosen values with the predicted and simulated TC.
     - ``tests/test_reference_laws.py``, which moves a made-up law's threshold slope both ways and
       checks that ln K moves by the shift over eta k/q, and checks the laws' vref, TC and drift
       against the hand calculation. The reference's sizing report (``make sizing-reference``)
       prints the solved K = 20.0 and K' = 16.7, the chosen K = 18 and K' = 18 from the grid
       around them, and the laws' TC and drift beside the bench's at each corner. A sizing whose
       laws stray more than 2 mV of drift from the bench fails (``tests/test_reference_solve.py``).
       The figures are the reference's design notes', section Sizing, with their run.
   * - R43
     - Mutations that passed the whole suite. The ``amp`` bench's boost picker took the last
       temperature and its current picker kept the first value (four crossings misses vanish).
       The gain formula was halved in the bench, which the hand check cannot see because it
       builds its own copy of the measurement. The settling time was doubled at bench level, and
       the hand check accepts ratios from 0.5 to 2.0. The amplifier sizing's margin, goal and
       width search were changed. A bound spelled ``maximum`` in ``spec.Target`` was judged as a
       minimum.
     - medium
     - Pickers computed in Python from the figures the deck prints and tested on unequal values in
       both orders, hand checks run through the bench with a band that a factor of 2 leaves, a
       made-up-runs fixture for the amplifier sizing, and a garbled bound that raises.
     - The reference's settling: ``tests/test_reference_settle_estimate.py``, where the mended
       estimate (start-up delay from the pull-up chain's fill and the kick, tail from the slowest
       pole of the linearized circuit) reads the bench's 7.46 µs at ``tt`` as 8.73 µs, a ratio of
       1.17 inside the band of 0.7 to 1.4, and the bench's figure doubled or halved fails. The
       bound: ``tests/test_spec.py``, where a bound that is neither ``min`` nor ``max`` raises
       (``maximum``, ``Max``, empty, none). The amplifier's parts: the ``amp`` bench's post step
       (``cuecells.blocks.amplifier.measure``) picks the least gain and boost and the largest
       current and kickback from the figures the deck prints per current, temperature and side,
       and fails when the deck's own pick differs by more than 1e-5 of it.
       ``tests/test_amplifier_measure.py`` puts the extreme at every place among unequal values
       and in both orders, a deck pick just inside and just past the agreement, missing, doubled
       and garbled figures and sweeps, and each threshold of the sense figure's sink check just
       crossed. ``tests/test_amplifier_gain_hand.py`` runs ``benches/amp.sp`` itself at ``tt`` and
       reads the operating point at the bench's own 2 µA point, with a band of 1.25 that a factor
       of 2 leaves. ``tests/test_amplifier_solve.py`` runs the sizing on made-up runs: the margin
       and goal, the first width that meets every target, the least corner, the widest when none
       does, and a listed row that does not steer the search.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R44
     - An NMOS segment of the upper resistor between 0.535 V and 1.05 V needs its gate about
       0.42 V above its source, up to 1.45 V, and only ``vin_high`` is higher.
     - high
     - Each part of the divider gets a device whose gate drive lies between 0 V and ``vout``, and
       the ratio's drift is recorded at codes 0, 8 and 15.
     - The divider, with ``divider_drift``, for which no issue is open yet. The regulator holds a
       stand-in divider of kit ``rhigh`` resistors until then.
   * - R45
     - A 95 µA step drops ``vout`` by about ΔI / (2π f_c C), 0.73 V at 5 MHz, and a slow loop
       takes about 50 µs to settle.
     - high
     - The step has 1 µs edges, and its row judges recovery within 2 % in 50 µs; the peak is
       printed for the datasheet.
     - The ``loop`` bench's step and ``load_step_settle``, listed: ``vout`` falls to the start-up
       aid at every corner and load (R37), and without the aid it collapses and stays off. Peaks
       of 234 mV to 626 mV (sign-off run of commit 16b274e) are in the loop's design notes.
   * - R46
     - During a dip of ``vin_high`` the amplifier saturates with the sink on, and on the tap's
       return the pass device carries 25 times that current instead of soft start's.
     - high
     - Soft start holds the sink off and resets ``comp`` while it acts, regulates a little below
       the target and hands over by ramping down with hysteresis.
     - The driver issue, with ``startup_peak`` over the whole run and ``dip_recovery``. Not
       covered yet.
   * - R47
     - The over-voltage path must stay off at 1.081 V and act by 1.12 V, a 39 mV window, while LV
       thresholds move by about 160 mV over temperature.
     - high
     - The path compares a divider tap with ``vref``, and before ``vref`` is valid soft start
       alone sets the level.
     - The driver issue, with ``driver_overshoot`` and the delay figure. Not covered yet.
   * - R48
     - The loop closes on a stand-in divider, then later steps change the reference and the
       divider while the regulator's rows stay listed until its layout exists.
     - medium
     - Every step that changes a block of the loop runs ``loop`` and ``startup`` on the schematic
       again and keeps every figure that was met.
     - ``loop`` runs in every sign-off, on the schematic while the regulator has no layout; the
       reasons of ``phase_margin`` and ``loop_gain_margin`` in ``signoff/pending`` give the
       figures met (73.6° and 11.5 dB at worst). ``startup`` comes with the driver issue.

Findings after the reviews
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - ``sf``, 125 °C, 1.7 V, 100 µA sink: -1.3°, -0.2 dB, extracted cells.
     - high
     - Miller resistor 650 kΩ to 1.3 MΩ.
     - Row ``loop_stability``; ``loop_grid.py``, 120 points, all stable (the loop's design notes,
       Beyond the corners).
   * - S2
     - ``sf``, 125 °C, 100 µA sink, no aid: a few-µA step up to 100 µA collapses ``vout`` (1.5 V,
       1.7 V); margins read with ``rshunt``.
     - high
     - None yet; the driver's soft start.
     - ``load_step_settle``; the loop's design notes, Beyond the corners.

CI time
-------

``.ci/run`` was timed on two clean clones of commit ``912d19c`` with an empty HOME, run at the same
time on one machine: one held to six cores with ``taskset -c 2-7`` and ``JOBS=6``, one to the other
two with ``taskset -c 0,1`` and ``JOBS=2``. Both passed. The steps' times come from the sign-off's
own report and pytest; the build is the rest.

=================================================================  ==========  ==========
step                                                               6 cores     2 cores
=================================================================  ==========  ==========
venv, sizing (reference: survey, laws, grid, ripple, 100 samples;  169 s       376 s
amplifier: three booster widths at five processes), netlist and
layout
unit tests                                                         46 s        50 s
sign-off: DRC, LVS, extraction of the reference and the amplifier  4 s         9 s
sign-off: ``reftemp``, ``refripple`` and ``amp`` at five corners,  136 s       384 s
40 samples
sign-off: the ``k_equals_one`` fault (netlist and layout)          14 s        14 s
total                                                              369 s       833 s
=================================================================  ==========  ==========

The 60-minute limit on two cores leaves about 46 minutes for the blocks to come. The ``amp``
bench's 45 runs and the sizing's grid are the largest parts.

The ``amp`` bench's off-balance case adds six 20 µs transients to each of its runs. With it, the
sign-off's spec step took 928 s on two cores (``signoff run signoff/regulator.toml --only
drc,lvs,pex,spec -j 2`` on commit 1bc7513), against the 384 s above.

With the regulator's ``loop`` bench (20 runs, 10 of them with the load step) and the amplifier of
16 second-stage units, ``.ci/run`` on a clean clone of commit 778d173 with an empty HOME, held to
two cores with ``taskset -c 0,1`` and ``JOBS=2`` while another run used the other six, passed in
2034 s (SIGNOFF OPEN), of which the sign-off's spec step took 1255 s and the unit tests 110 s.
That leaves about 26 minutes of the limit for the blocks to come.
