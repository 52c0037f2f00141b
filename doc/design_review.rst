Design review
=============

The design review of the regulator plan raised the findings below before any design work. Each
has a row with its failing case, severity, fix, and the test or run that covers it. Where the block
is not built yet, the row names the block that will cover it, and its specification rows stay
in ``signoff/pending``.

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
     - The DC level of ``vref`` comes from the pairs; the MOS capacitors ``ma1``, ``ma2`` set
       only the high-frequency response.
     - ``reftemp`` at every corner and 40 samples (``reference_tc``, ``reference_tc_mc``), and
       the project row ``reference_startup`` (``vref_dc_tran_mv`` at most 1 mV after a 2 s
       start-up transient from zero).
   * - R2
     - A diode-connected long LV device at a few nanoamperes falls below 4 U_T of V_DS when hot.
     - high
     - Every pair device keeps 4 U_T of V_DS; ``mct`` holds ``mc``'s drain, and ``mr`` sits at
       ``vref`` (about 160 mV).
     - The sizing reports V_DS / 4 U_T per pair device and corner over -40 °C to 125 °C and
       fails below 1; ``reftemp`` at ``ff_high_cold`` and ``fs_high_hot``.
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
     - Regulator issue (``phase_margin`` pending).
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
     - The CTAT pair is the LV-over-HV cell; the PTAT pair is a follower over a diode in a branch
       of its own, so no pair stands on another.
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
     - K and K' solved for the smallest TC at the worst of the five corners; ``vref``'s spread
       reported.
     - The sizing's report and ``sizes.toml``; ``reference_tc`` at every corner and
       ``reference_tc_mc``.
   * - R17
     - The bare LV-over-HV cell moves ``vref`` by 30 to 68 mV/V of ``vin_low``.
     - high
     - Self-cascode ``mct`` on the CTAT leaker.
     - ``reftemp.vref_line_mv_per_v`` at every corner. The 3 mV/V design target is not met yet
       (about 10 mV/V at tt); see the reference's results. ``line_regulation`` is pending with
       the regulator.
   * - R18
     - A source-follower level shift overshoots the inverter trip point.
     - medium
     - No followers; the trip point is matched by sizing.
     - Amplifier issue (DC sweep at ``ss`` and ``sf``, -40 °C, 0.45 V).
   * - R19
     - The over-voltage path must be fast.
     - medium
     - Sized for the time it has; the start-up bench runs both tap orders. The second review
       (case 5 below) corrects the time to about 3 ns.
     - Driver and regulator issues (``startup_peak`` pending).

Cases from the second review of the plan
----------------------------------------

A second review read the plan and the specification and raised six cases. Cases 5 and 6 were
checked here by a hand calculation and a one-block simulation; the others concern blocks that
are not built, were checked by reading the plan, and held. Each rule below is carried in the
reason of the pending row that the block will close.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - rule for the block
     - state
   * - 1
     - With the over-voltage path active, the pass gate sits at ``vin_high``, so the LV sink's
       drain, which is the same node, sees 1.7 V and 1.9 V at ripple peaks, above its 1.65 V
       limit. No row checks device stress.
     - An HV NMOS cascode between the LV sink and the pass gate keeps the sink's drain under
       1.65 V; the driver bench reports that drain with the over-voltage path on at 1.9 V.
     - Driver not built; in ``cuecells:cell:driver``.
   * - 2
     - Settling is judged against ``vout``'s own final value, so a regulator stuck at 0 V or
       0.4 V passes ``startup_settle`` and ``startup_peak``.
     - The start-up bench prints ``settle_us`` only when ``vout`` ends between 1.029 V and
       1.071 V in both tap orders at the trimmed code, and fails otherwise.
     - Regulator not built; in ``regulator:spec:startup_settle``.
   * - 3
     - ``vout`` is trimmed and judged at 50 µA only; at 5 µA and 125 °C the amplifier output must
       move about 85 mV and ``vout`` about 17 mV, outside the ±2 mV budget term.
     - The ``dc`` bench holds the trimmed code and includes 5 µA and 100 µA loads at every
       temperature in ``vout_min_v`` and ``vout_max_v``; ``ignd_ua`` stays at 50 µA.
     - Regulator not built; in ``regulator:spec:vout_low`` and ``vout_high``.
   * - 4
     - A probe in series with the one ``vout`` port of the extracted regulator measures an
       impedance ratio, not loop gain, because divider and compensation join inside the cell.
     - The regulator cell gets a sense port carrying the divider, the compensation capacitor and
       every feedback connection, joined to ``vout`` outside the cell with the probe in that joint.
     - Regulator not built; in ``regulator:spec:phase_margin``.
   * - 5
     - 125 µA into 4 pF is 31 V/µs, not 1.7 V/µs, so ``vout`` passes from 1.12 V to 1.2 V in
       2.6 ns (hand calculation: 0.08 V × 4 pF / 125 µA), not 47 ns.
     - Soft start limits the slew of ``vout`` so that the over-voltage path's real delay fits in
       80 mV in both tap orders; the start-up bench runs at 5 µA and 100 µA.
     - Held; regulator not built; in ``regulator:spec:startup_peak``. R19's 47 ns is wrong.
   * - 6
     - R2's gate voltage (about 0.42 V at its ZTC point) cannot come from a branch on
       ``vin_low``: it leaves 30 mV for the current source. In a one-block run (tt, 27 °C, an LV
       PMOS source at V_SG = 0.3 V into a 0.3/20 µm LV NMOS diode at 0.424 V, deck
       ``benches/studies/r2_gate_from_vin_low.sp``), the diode moved
       from 0.411 V to 0.485 V as ``vin_low`` went from 0.433 V to 0.567 V, 0.55 V/V.
     - R2's control branch runs from ``vout`` with a start-up path from ``vin_low`` that turns
       R2 on before ``vout`` is up. The reference cell does not hold it, since its ``vref`` is
       about 160 mV; it belongs to the divider.
     - Held; decided with the reference; divider not built; in ``cuecells:cell:divider``.

CI time
-------

``.ci/run`` was timed on a clean clone of main with an empty HOME, once on all eight cores of
the development machine and once held to two of them with ``taskset -c 0,1``. The steps' times
come from the sign-off's own report and pytest; the build is the rest.

=========================================================  ==========  ==========
step                                                       8 cores     2 cores
=========================================================  ==========  ==========
venv, sizing (fits and the 650-run grid), netlist, layout  about 180 s about 270 s
unit tests                                                 83 s        80 s
sign-off: DRC, LVS, extraction of the reference            9 s         19 s
sign-off: ``reftemp`` at five corners and 40 samples       9 s         36 s
sign-off: the ``k_equals_one`` fault (sizing again)        170 s       300 s
total                                                      453 s       716 s
=========================================================  ==========  ==========

The 60-minute limit on two cores leaves 48 minutes for the blocks to come; with 25 % margin
the total may grow to 45 minutes. The sizing is the largest part, twice over, because the fault
repeats it.
