Design review
=============

The regulator plan was reviewed before any design work. Each finding of that review has a row
below with its failing case, severity, fix, and the test or run that covers it. Where the block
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
