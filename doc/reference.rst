Reference
=========

The reference makes ``vref`` for the error amplifier and the bias currents of its tails. It runs
on ``vout``, which is its port ``vdd`` (1.05 V nominal), and is a subthreshold MOS circuit with
the parts of the paper's Section 3: a self-biased current source with start-up, a CTAT pair, a
PTAT pair and MOS averaging capacitors. Every device is an LV or HV MOS transistor of the kit,
and the cell has no ideal element.

Ports
-----

===========  =========  ===================================================================
port         direction  notes
===========  =========  ===================================================================
``vdd``      supply     ``vout`` in the regulator, 1.05 V; the rows hold from 0.95 V to 1.15 V
``vref``     output     about 537 mV, labelled in the top cell
``pbias``    output     gate of the HV PMOS mirror (6/1.5 µm units, sources on the filtered rail)
``nbias``    output     gate of an LV NMOS diode (0.3/20 µm) that carries one unit current
``vss``      ground     substrate
===========  =========  ===================================================================

Circuit
-------

A self-biased source sets one unit current I, 11 nA to 14 nA at 27 °C over the processes (the
laws' table in `Sizing`_), and HV PMOS mirrors copy it
into every branch. A 0.3/20 µm LV NMOS tail on ``nbias`` with its drain at 0.5 V carries 15 nA to
18 nA over the five processes at 27 °C (an operating point of the schematic, a scratch run on
commit dc3ddf3 that was not kept). The CTAT node ``b`` and ``vref`` then follow from four
gate-source voltages::

    b = |V_GS(mh)| - |V_GS(ml)|,   vref = b + |V_GS(mf)| - |V_GS(mr)|

``mh`` is an ``sg13_hv_pmos`` with its gate and drain on ``vss`` and its source on node ``a``,
``ml`` an ``sg13_lv_pmos`` from ``a`` down to ``b``. The HV threshold falls by about 0.54 mV/K
more than the LV one (the survey in `Sizing`_), so ``b`` falls with temperature. ``mf`` is a
follower from ``b`` up to node ``c``, and K units ``mr`` lead from ``c`` down to ``vref``. All
four have their n-wells on their sources. ``mf`` runs at K = 18 times the current density of
``mr`` and ``mh`` at K' = 18 times that of ``ml``, and the PTAT term n U_T ln K cancels the CTAT
slope. The sizing chooses K and K' (below).

``ml`` and ``mr`` are the sparse devices of their pairs. As plain diodes they would have only
their own V_GS across them, which falls under 4 U_T at 125 °C in the fast PMOS corners. Each
therefore feeds an HV NMOS sink, and an LV PMOS follower (``mxl``, ``mxr``) from that sink node
drives its gate. The loop holds the device at the sink's current with its drain well below its
gate, so every pair device keeps at least 1.3 times 4 U_T at every corner (``least_vds_margin``
in ``sizes.toml``).

The bias source is a pair of HV NMOS (``mb3`` and four units ``mb4``) over the resistor ``mres``,
four LV NMOS of 0.15/21 µm in series with their gates on ``c``. ``mb4``'s source sits U_T ln 4 above
ground, and the resistor sets the current. The HV NMOS ``mb5``, gated from ``c``, cascodes ``mb4``
against the rail, whose swing would otherwise reach the loop through ``pbias``. The source has a
zero-current state. The HV PMOS chain ``msp`` (four of 0.3/20 µm, gate on ``vss``) pulls node ``q``
up, and the HV NMOS ``msk`` then pulls ``pbias`` down. Four detector units ``msd``, mirrors of the
loop's diode ``mb3``, hold ``q`` low once the source runs, so ``msk`` sits at a V_GS of 3 mV to 22
mV and carries at most 6 pA over the five processes from -40 °C to 125 °C (operating points of the
schematic, a scratch run on commit dc3ddf3, not kept). No node is biased by leakage.

The sinks are HV NMOS (4/4 µm) because the LV NMOS leaks and its current moves strongly with V_DS in
weak inversion. A 4/4 µm LV NMOS mirrored from a diode at 20 nA gains 58 % to 64 % of its current
per volt from 0.3 V to 1.05 V at 27 °C over the five processes (a scratch run on commit dc3ddf3, not
kept). The mirrors are HV PMOS for the same reason. The whole cell runs from ``vf``, behind an RC
filter of an LV PMOS in triode (0.5/2 µm, gate on ``vss``) and three HV NMOS capacitors of 6/6 µm.
Without it, the rail's ripple reaches the start-up node ``q`` and the loop node ``nl`` through drain
capacitances and is rectified there. Exploration runs before the sizing code showed shifts of the
mean of ``vref`` over the row's 0.3 mV; their scripts were not kept, so no figure is given. With the
filter, ``refripple`` gives under 1 µV (results below).

The averaging capacitors ``mab`` (two units, ``vref`` to ``b``) and ``mac`` (one unit, ``vref`` to
``c``) are LV PMOS of 2/2 µm in the ratio that puts the capacitive average of ``b`` and ``c`` at
the DC value of ``vref``. They set only the response to fast steps. The DC level comes from the
pairs.

Sizing
------

``python -m cuecells.sizing reference`` writes ``cells/reference/sizes.toml``, from which
``python -m cuecells.netlist reference`` writes the schematic and
``klayout -zz -rd cell=reference -r cuecells/layout/build_cell.py`` the layout. The design code
is in ``cuecells/blocks/reference/``: ``circuit.py`` (device list), ``simulation.py`` (runs of
the sign-off's benches), ``laws.py`` (the pair devices' laws and their solve of K and K'),
``solve.py`` (survey, grid, choice and checks), ``measure.py`` (the ``reftemp`` post step) and
``crossings.py``.

#. A survey measures each of the four flavours as a diode of W/L = 1 at 30 nA over -40 °C to
   125 °C at the five corners, and takes the pair whose level moves least over the corners among
   those that fall by at least 0.25 mV/K at every corner. The table below is the ``[design]``
   table of the committed ``sizes.toml``, which ``make sizing-reference`` wrote on commit
   ``e13b6ce``. The two NMOS flavours differ by too little, and each NMOS-PMOS pair moves by about
   100 mV over the corners, so the survey takes HV PMOS against LV PMOS, which is the pair the
   circuit is built on. The sizing fails when the two disagree.

   =========================  ==========  ===========  ===========  ============
   pair                       level mV    spread mV    slope µV/K   spread µV/K
   =========================  ==========  ===========  ===========  ============
   HV PMOS - LV PMOS          299.5       7.9          -538         54
   HV NMOS - LV NMOS          365.0       4.2          -99          51
   HV PMOS - LV NMOS          430.3       102.6        -417         52
   HV NMOS - LV PMOS          234.2       97.0         -220         33
   =========================  ==========  ===========  ===========  ============

#. The subthreshold laws solve K and K' (``laws.py``). ``cuecells/fit.py`` fits its charge-based
   law to ngspice gate sweeps of ``mh`` (HV PMOS 1/10 µm) and of the LV PMOS 2/1 µm unit that
   ``ml``, ``mf`` and ``mr`` share, at each process over -40 °C to 125 °C. Bench runs of the base
   sizing (eight ``mr`` units) with 0 V sources in the pair devices' drains give each device's
   current and V_SD over temperature. They are made at five lengths of ``mh`` (3 µm to 20 µm),
   because the resistor of the bias source takes its gate from ``c``, so the unit current follows
   K'. The law of each device then gives its V_GS at its current less the leakage floor of its
   sweeps, which counts for the sparse ``mr`` units at 125 °C, with V_SD held inside the fitted
   0.08 V to 0.5 V. ``mh`` follows its length as W/L. K and K' are solved for
   the least drift at the worst corner, on a grid of half units and half micrometres and then a
   finer one.
#. The sign-off's own bench ``benches/reftemp.sp`` runs over a grid around that solution, K in
   steps of two (``mr`` units two either side) and ``mh`` 2 µm shorter to 2 µm longer in steps of
   1 µm, at the five corners, each at its own temperature. Among the sizings that keep every pair
   device at 4 U_T, the one with the smallest drift at its worst corner is kept, then the smaller
   mean drift, then the earlier sizing. A sizing whose bench run fails is passed over and named in
   the report.
#. The chosen sizing is run again through ``benches/refripple.sp`` at the five corners and over
   100 Monte Carlo samples of the typical corner (schematic, seeds 1 to 100).
#. Every target of the plan is judged on these runs: the rows ``reference_tc``,
   ``reference_drift``, ``reference_settle``, ``reference_rail``, ``reference_ripple`` and
   ``reference_bias_cold`` at every corner, ``vref`` between 0.35 V and 0.6 V, the supply under
   1 µA at 125 °C, 4 U_T on every pair device, the Monte Carlo TC's mean plus 4 sigma under
   150 ppm/°C, and every sample within ``reference_tc_mc``, ``reference_drift_mc`` and
   ``reference_settle_mc``. A miss fails the sizing, naming the target, unless the sign-off row
   behind it is listed in ``signoff/pending``. ``sizes.toml`` is written only when nothing fails.
#. The code recomputes the paper's figure, 0.34 mV over -40 °C to 130 °C on 50 mV, as
   40 ppm/°C.

The laws solve K = 20.0 and K' = 16.7 (10.0 ``mr`` units, ``mh`` 1/8.35 µm) with a worst drift
of 6.76 mV, so the grid spans 8 to 12 units and ``mh`` 6 µm to 10 µm. The table gives the laws'
figures at the chosen sizing beside the bench's, from ``make sizing-reference`` on commit
``7837d01``. The laws read the drift 0.6 mV to 0.9 mV high and the TC 0.1 ppm/°C to 3.2 ppm/°C
high and ``vref`` about 1.4 mV high, and they rank the corners as the bench does. The unit
current is the drain current of ``mh`` in the bias runs at the chosen length.

=================  ===============  ===============  ==================  =============
corner             TC ppm/°C        drift mV         vref at 27 °C mV    unit current
                   laws / bench     laws / bench     laws / bench        at 27 °C nA
=================  ===============  ===============  ==================  =============
``tt``             33.9 / 32.8      5.16 / 4.23      538.42 / 536.98     12.85
``ss_low_hot``     46.4 / 43.2      7.25 / 6.62      541.48 / 540.07     12.29
``ff_high_cold``   62.0 / 61.1      6.28 / 5.59      535.57 / 534.22     12.94
``sf_low_cold``    38.1 / 38.0      6.53 / 5.81      533.79 / 532.47     11.05
``fs_high_hot``    25.0 / 22.3      4.07 / 3.49      541.93 / 540.48     14.07
=================  ===============  ===============  ==================  =============

In the same run the grid sizing of nine units and ``mh`` 1/7 µm (K' = 14) is passed over: at
``sf_low_cold`` ngspice stopped the start-up transient at 2.61 µs with a time step too small at
``vf``, so its settling could not be read. We have not looked into it further, since the sizing is
not chosen; the bench of the chosen sizing runs at every corner.

The chosen sizing is K = 18 (nine ``mr`` units) and K' = 18 (``mh`` 1/9 µm). Its schematic figures
are in the ``[design]`` table of the same ``sizes.toml``. At the corners they agree with the
extracted figures of `Results`_ except settling, which the layout's capacitance lengthens by 24 % to
33 %. Over the sizing's 100 schematic samples the TC has a mean of 37.9 ppm/°C and a sigma of 20.1
ppm/°C (worst 99.8, mean plus 4 sigma 118.4), and ``vref`` a sigma of 11.7 mV. Over the corners
``vref`` spreads by 8.0 mV. The samples follow the order of the devices in the netlist. The same
seeds gave a sigma of 20.6 ppm/°C before the mirror's units were regrouped for the layout
(``sizes.toml`` as ``make sizing-reference`` wrote it on commit ``716616f``).

Benches
-------

Both benches put the cell on a 1.05 V source ``vrail`` (0.95 V and 1.15 V in the crossings), not
on ``{vdd}``, and the sign-off runs them at each corner's own temperature.

==================  ==============================================================================
bench               what it runs
==================  ==============================================================================
``reftemp``         a 1 µs ramp of the rail from zero and 40 µs of transient (``settle_us``, found
                    by ``python3 -m cuecells.blocks.reference.measure reftemp`` against the DC
                    value at the run's temperature); a temperature sweep from 125 °C to -40 °C
                    (TC, drift, cold bias into a 0.3/20 µm LV NMOS tail on ``nbias``, supply
                    current, and the DC value for the settling); rail sweeps from 1.15 V to
                    0.95 V at -40 °C, 27 °C and 125 °C (rail sensitivity)
``refripple``       10 mV amplitude at 960 MHz on the rail for 3 µs at a 50 ps step; the shift of the
                    mean over the last microsecond from the DC value, printed only when it moved
                    by less than 0.03 mV from the microsecond before
==================  ==============================================================================

The DC value for the settling comes from the temperature sweep, which follows its solution down
from 125 °C. A plain operating point from scratch failed to converge at ``tt``, -40 °C and 0.95 V
once the netlist's device order changed, and a DC ramp of the rail from zero failed at two grid
sizings at ``ff_high_cold``.

Results
-------

``signoff run signoff/regulator.toml`` on commit ``e13b6ce`` ran ``reftemp`` and ``refripple`` on
the extracted layout at each corner at its own temperature. Every row of the reference passes
except ``reference_drift`` and ``reference_drift_mc``, which are listed in ``signoff/pending``.

=================  ========  ==========  ========  =========  =========  =========  ============
corner             vref      TC ppm/°C   drift mV  settle µs  rail mV/V  ripple µV  bias -40 °C
=================  ========  ==========  ========  =========  =========  =========  ============
``tt``             537.0 mV  32.8        4.23      9.74       3.25       0.8        23.2 nA
``ss_low_hot``     540.1 mV  43.2        6.62      15.41      6.49       0.1        20.6 nA
``ff_high_cold``   534.2 mV  60.8        5.58      7.01       2.45       0.7        25.3 nA
``sf_low_cold``    532.5 mV  37.8        5.81      7.81       2.43       0.7        20.8 nA
``fs_high_hot``    540.5 mV  22.3        3.50      14.33      4.92       0.1        24.8 nA
limit                        150         3.2       20         10         300        2
=================  ========  ==========  ========  =========  =========  =========  ============

In that run the supply current is 142 nA to 172 nA at 27 °C and 87 nA to 117 nA at 125 °C, so the
stretch row ``reference_current`` (100 nA) is missed. The K = 1 fault was caught by
``spec:reference_tc`` at 868.7 ppm/°C (``ss_low_hot``) in the same run. The 40 samples of that run
gave TC 96.8 ppm/°C at worst, settling 11.2 µs at worst, and 36 of them miss ``reference_drift_mc``
(worst 9.18 mV).

300 samples, ``signoff sim signoff/regulator.toml reftemp --samples 300`` on commit ``e13b6ce``
(extracted, ``tt``), read by ``benches/studies/reference_results.py``:

=======================  ==========  ===============  ==========================
row                      limit       samples over it  worst
=======================  ==========  ===============  ==========================
``reference_tc_mc``      150 ppm/°C  0                105.4 ppm/°C (sample 229)
``reference_settle_mc``  20 µs       0                12.4 µs (sample 229)
``reference_drift_mc``   3.2 mV      246              10.31 mV (sample 229)
=======================  ==========  ===============  ==========================

Over the 300 samples the TC has a mean of 38.8 ppm/°C and a sigma of 19.8 ppm/°C, so the mean
plus 4 sigma is 118.0 ppm/°C, and ``vref`` has a mean of 536.3 mV and a sigma of 11.7 mV.

Checks of the figures against a second calculation:

- Ripple step. ``benches/studies/reference_ripple_step.py --signoff-run`` ran the sign-off's own
  ``refripple`` deck and extracted netlist of ``tt`` from a sign-off run on commit ``9c23df7``
  (the same deck, netlist and layout as the run above) at the bench's 50 ps step and at 12.5 ps:
  0.8 µV and 0.5 µV. On an earlier layout of the same sizing
  (commit ``6a5cac9``) the figure at ``ff_high_cold`` was 24.7 µV at 50 ps and 6.0 µV at
  12.5 ps, so the bench's step can overstate the shift by a factor of 4, and no understatement
  was seen. Both stay under 10 % of the 0.3 mV row.
- Settling. ``python3 benches/studies/reference_settle_estimate.py`` on commit ``ef9f5f3``
  estimates the settling of the schematic at ``tt`` from its operating point as 8.73 µs, against
  the schematic bench's 7.46 µs (ratio 1.17). The start-up delay has two terms. After the rail's
  ramp the pull-up chain must fill the channels of its three upper units before its lowest unit
  conducts, which takes their Elmore delay (each unit's 1/gds into its node's capacitance,
  0.74 µs). The pull-up's 10.0 nA then charges ``q`` (12.6 fF, the detector's channel left out)
  to the kick device's threshold of 0.63 V in 0.79 µs. The kick leaves the bias current far above
  its final value, and we take the slowest mode of the circuit linearized at its operating point
  (2.19 µs) to start there with an excess equal to the current itself. In that mode ``vref``
  moves 26.8 mV per unit relative change of the current, so the tail takes
  2.19 µs × ln(26.8 mV / 1 mV) = 7.20 µs. The script fails when the ratio leaves 0.7 to 1.4, so a
  bench figure doubled (ratio 0.58) or halved (2.34) is caught.
- Drift. The post script recomputes the drift from the swept data, and at every corner it agreed
  with the deck's figure to 0.0001 mV (``drift_recomputed_mv`` in each corner's ``post.log``).

Layout
------

``klayout -zz -rd cell=reference -r cuecells/layout/build_cell.py`` draws the cell from
``sizes.toml`` with the existing library (``LAYOUT`` in ``circuit.py``: rows of 36 µm, a 2 µm
channel, substrate tie strips, gates over 12 µm upright). It is clean in the sign-off's DRC, LVS
and extraction (run above) and takes 4270 µm², against the aim of 1500 µm². The device cells
alone take 1533 µm² and the taps 249 µm², so the aim cannot be met at these device sizes; the
HV PMOS mirror units (6/1.5 µm), the HV NMOS sinks and loop pair (4/4 µm) and the three 6/6 µm
filter capacitors take most of it. The device and tap areas are the bounding boxes of the top
cell's instances, summed over the layout built on commit dc3ddf3 (a KLayout scratch script, not
kept).

Each group of the circuit stands in its own rows, and every device of a group has one
orientation, so units of one mirror (same model, size and gate) never differ in orientation
(``tests/test_reference_layout.py``). The eight 6/1.5 µm units of the ``pbias`` mirror, ``mb1``,
``mb2``, ``mpa``, ``mpc`` and ``mpn``, stand as two rows of four, one above the other; a row of
36 µm takes no more than seven of them within reach of its n-taps, and a run too long for a row is
cut into near-equal pieces. The ten PTAT units (``mf`` and nine ``mr``) stand in two rows of five.
The units are placed in netlist order; common-centroid placement waits for the array primitive
(``cuecells:fault:centroid_swap`` is pending).

Drift
-----

The ``reference_drift`` row asks for the largest deviation of ``vref`` from its 27 °C value, times
1.05 V / ``vref``, to stay within 3.2 mV. That is 1.64 mV on 537 mV over 98 K, about
17 µV/K at the worst corner. The row is not met and stays in ``signoff/pending`` with its best
figure. The CTAT pair's slope itself moves by 54 µV/K over the five corners at a fixed current
(the survey), so with one K and one K' for all corners about ±27 µV/K of slope is left at the
outer corners, which is about 2.6 mV of ``vref`` over 98 K and 5.1 mV at ``vout``. The choice
centres the corners and leaves 3.5 mV to 6.6 mV. The other pairs of the survey move by 33 µV/K
to 52 µV/K, and the one that moves least (HV NMOS against LV PMOS) spreads its level by 97 mV,
which would take ``vref`` under 0.35 V at ``fs_high_hot``.

The attempts at the row, each with what changed and what it gave (worst corner, at ``vout``). The
first is the design review's figure for the first design (`First design`_). The last three are
``python benches/studies/reference_drift_attempts.py``, which runs the sizing's grid and choice for
each variant, schematic, on commit ``6a5cac9``:

===================  ===============================================  ================================
attempt              change                                           worst drift at ``vout``
===================  ===============================================  ================================
first design         NMOS pair on ``vin_low``, leakage bias           11 mV at ``fs_high_hot``
                                                                      (design review)
rework (committed)   PMOS pair of the survey, self-biased source,     6.62 mV at ``ss_low_hot``
                     drift as the grid's objective; K = 18, K' = 18
larger mirrors       mirror units 8/2 µm instead of 6/1.5 µm          6.81 mV at ``sf_low_cold``
finer grid           K 12 to 24, K' 16 to 24 in finer steps (63       6.36 mV at ``ss_low_hot``
                     sizings); chooses K = 14, K' = 23
===================  ===============================================  ================================

The finer grid gains 0.26 mV and still misses the row by a factor of 2. It is not adopted: its
ripple and Monte Carlo runs were not made, and it would take the sizing in CI from 25 to 63
sizings. None of the attempts comes near 3.2 mV, as the analysis above predicts for a pair whose
slope moves by 54 µV/K.

Crossings
---------

``make crossings`` on commit ``e13b6ce`` ran the committed sizing through ``reftemp`` at every
process with the rail at 0.95 V and 1.15 V and the run at -40 °C and 125 °C (20 cases,
schematic). Every case keeps 4 U_T (least margin 1.30), TC 20.0 to 62.1 ppm/°C, settling 4.9 µs
to 14.1 µs (worst ``sf`` at 0.95 V, hot), rail sensitivity 2.4 to 6.5 mV/V and cold bias 20.5 nA
to 25.4 nA. Only the listed ``reference_drift`` row is missed (3.2 mV to 6.7 mV), and the command
exits 0. The TC, drift, rail and bias figures of a case do not depend on its run temperature,
since the bench sweeps temperature and the rail itself.

First design
------------

The first reference ran from ``vin_low`` and biased its CTAT branch with the leakage of an
``sg13_lv_nmos`` at V_GS = 0 feeding a diode-connected ``sg13_hv_nmos``. It passed
``reference_tc`` after extraction (48 to 91 ppm/°C in ``signoff run signoff/regulator.toml`` on
commit ``8316170``, the first design's last commit), but simulated alone at each corner's own
temperature it could not serve the regulator. The figures that follow are the design review's
(Review of the first reference), from its own runs, which are not kept in this repository. The
leakage fell to 0.39 pA at ``sf_low_cold``, so ``vref`` needed 2.2 ms at ``tt`` and 0.26 s at
``sf_low_cold`` to settle to 1 mV after its rail ramped up. On ``vin_low`` it moved by up to
53 mV/V of the rail at -40 °C and its mean shifted by up to 10 mV under the rail's ripple. It
drifted 11 mV at ``vout`` from its 27 °C value at ``fs_high_hot``, and 300 samples of the extracted
cell reached 167 ppm/°C (``signoff sim signoff/regulator.toml reftemp --samples 300`` on commit
``8316170`` would repeat that draw). The rework keeps its parts and replaces the leakage bias by
the self-biased source, the rail by ``vout`` and the NMOS pair by the PMOS pair of the survey.
