Amplifier
=========

The amplifier compares ``vref`` with the divider tap ``vx`` and drives the gate of the driver's LV
NMOS sink. It runs on ``vout`` (1.05 V) and takes every bias from the reference's ``pbias`` and
``nbias``. It has two stages:

- **First stage**, the inverter-input core of the paper's Section 4. An LV PMOS and an LV NMOS on
  ``vref`` drive ``comp``, and a matched pair on ``vx`` drives ``xo``. They sit between a PMOS tail
  (``sp``) and an NMOS tail (``sn``). ``comp`` carries the compensation, and an HV NMOS gate
  (``mxc``) gives ``xo`` a capacitance of its own (`Off balance`_).
- **Common-mode loop.** Nothing in the core sets the level of the two outputs, so a loop does. Two
  halves gated by ``comp`` and ``xo``, against two devices gated by ``vref``, share a loop current
  on ``cs``. The halves' share is mirrored (``cd`` to ``cn``) into the HV NMOS mirror that forms the
  whole NMOS tail, so the outputs settle a few millivolts above ``vref``. At the 2 µA point their
  mean lay 5.6 mV to 8.7 mV above ``vref`` over the five processes at -40 °C, 27 °C and 125 °C
  with the first cell's halves of 1/8 µm (operating points of the schematic in the ``amp`` bench,
  a scratch run on commit dc3ddf3, not kept). The halves and the devices on ``vref`` are now
  0.25/2 µm, and that run was not repeated.
- **Second stage.** A PMOS pair on ``comp`` and ``xo``, with a tail of 16 ``pbias`` units and an
  HV NMOS mirror load. Its output is ``gate``, which falls when ``vx`` rises. The first cell had 2
  tail units; the regulator's loop needs 16 (the loop's design notes, section Attempts).
- **Adaptive bias.** A sensing pair of its own on ``vref`` and ``vx`` gives branch currents ``qa``
  and ``qb``. Each branch, less 4/3 of the other, flows into a rectifying diode (``r1``, ``r2``)
  wherever that difference is positive. Boosters mirror the rectified current into the PMOS tail's
  diode ``pt`` (one unit) and into the loop's tail ``cs`` (two units). At the sign-off corners a
  50 mV step at the input raises both tails about twelve times or more (``boost`` in `Results`_).
  A balanced input leaves them alone, since the 4/3 ratio is a dead zone for the pair's mismatch.

The paper's winner-take-all circuits pass the larger of the two inputs in voltage. Across the
corners and -40 °C to 125 °C the threshold voltages move by more than the 1.05 V rail allows for
such a stage, so the adaptive bias here compares currents instead. Only the larger branch's excess
passes, through one rectifier or the other.

The paper's load of diode and cross-coupled inverters is not used. It cannot set the outputs'
common mode against the tail mismatch and still give gain (`Single-stage attempts`_).

Ports
-----

==========  =========  ==========================================================================
port        direction  notes
==========  =========  ==========================================================================
``vdd``     supply     ``vout`` in the regulator, 1.05 V
``vref``    input      from the reference, 532 mV to 541 mV over the corners (the
                       reference's results)
``vx``      input      the divider tap; ``gate`` falls when ``vx`` rises above ``vref``
``pbias``   input      the reference's HV PMOS mirror gate; the second stage's tail
``nbias``   input      the reference's LV NMOS diode gate; the PMOS tail's diode feed, the loop's
                       tail and the sensing pair's tail
``gate``    output     to the driver's LV NMOS sink
``comp``    internal   the ``vref`` inverter's output; the regulator's Miller network (15 pF in
                       series with about 1.3 MΩ) runs from ``gate`` to it
``xo``      internal   the ``vx`` inverter's output; the regulator's matching network (15 pF in
                       series with about 500 kΩ) runs from it to ground
``vss``     ground     substrate
==========  =========  ==========================================================================

Sizing
------

``python -m cuecells.sizing amplifier`` writes ``cells/amplifier/sizes.toml``. The sizes are the
defaults of ``AmplifierSizing`` in ``cuecells/blocks/amplifier/circuit.py``, found in the
exploration below. The exception is the boosters' width, which the sizing finds by ngspice runs.
It tries widths from 6 µm up, each with the whole ``amp`` bench at the five processes, and keeps
the first that meets every row, with the boost held to 11.5 (the row's 10 with a 15 % margin). A
row that ``signoff/pending`` lists neither steers that search nor keeps ``sizes.toml`` from being
written, and the report names its misses. On the committed sizing (``make sizing-amplifier`` on
commit afb3763, written in commit 3a5f7b3), 6 µm gave a least boost of 7.63, 8 µm gave 9.73, and
10 µm gave 11.82, so 10 µm is kept: a booster ratio of 80 over the rectifying diodes. The same run
reports the listed ``amplifier_kickback`` as missed at ``ss`` (1.234 mV) and ``sf`` (1.235 mV).

A subthreshold estimate from the sensing pair's imbalance at 50 mV and 125 °C asked for about a
third of that width, so the width comes from the runs and not from the fitted device laws. The
sizing uses no law fitted for the reference.

=================================  ===========================  ==============================
devices                            size (µm)                    units
=================================  ===========================  ==============================
PMOS tail ``mtd``, ``mtp``         HV PMOS 6 / 1.5              diode and 2 (the reference's
                                                                mirror unit)
NMOS tail ``mcn``, ``mtn``         HV NMOS 4 / 4                diode and 2
inputs ``mpa``, ``mpb``            LV PMOS 2 / 2, body on sp
inputs ``mna``, ``mnb``            LV NMOS 1 / 2
``xo`` capacitor ``mxc``           HV NMOS 10 / 10              gate on ``xo``, the rest on
                                                                ``vss``
nbias units                        LV NMOS 0.3 / 20             PMOS tail feed 1, loop 2,
                                                                sensing 1
loop halves and ``vref`` devices   LV NMOS 0.25 / 2             2 and 2
loop mirror ``mcp``, ``mcq``       LV PMOS 1 / 4
second stage ``m2a``, ``m2b``      LV PMOS 1 / 4                tail 16 units on pbias
second stage load                  HV NMOS 1 / 4
sensing pair ``mqa``, ``mqb``      LV NMOS 1 / 2
copies ``mqc`` to ``mqh``          LV PMOS 1 / 4
copy diodes and sinks              HV NMOS 3 / 4 and 4 / 4      the 4/3 dead zone
rectifying diodes                  HV NMOS 0.5 / 4
boosters                           HV NMOS 10 / 1               1 each into pt, 2 each into cs
=================================  ===========================  ==============================

Every device that must stay off at ``ff`` and 125 °C is HV (the rectifiers and boosters, the second
stage's load), since an LV NMOS of 0.3/20 µm leaks about 2 nA at V_GS = 0 there (2.0 nA with its
drain at 0.5 V, 2.2 nA at 1.05 V, from an operating point of the lone device at ``mos_ff`` and
125 °C, a scratch run on commit dc3ddf3 that was not kept).

An LV NMOS mirror load in the second stage was tried first and dropped after scratch sweeps that
were not kept. A scratch run on commit dc3ddf3 (not kept) repeats the comparison. It is the deck
that ``cuecells.blocks.amplifier.simulation`` writes for ``ff`` on the schematic, with ``m2c`` and
``m2d`` made LV NMOS of the same 1/4 µm. The offset drift came out at 9.5 mV against the 1 mV row,
and the least gain at 36.5 dB.

Bench
-----

``benches/amp.sp`` holds the reference and the amplifier, each on its own 1.05 V source, with
the load that the driver will present. That load is the LV NMOS sink of 1/7 µm with its drain at
0.5 V. The regulator puts 3 µm of ``rhigh`` (about 10 kΩ) under the sink, which the bench leaves
out: it lifts ``gate`` by about 2 mV at 0.2 µA and 40 mV at 4 µA. With 16 second-stage units the
sink's length sets the least gain. A 1/4 µm sink left ``gate`` so low at 0.2 µA that the second
stage's mirror gave 42.8 dB at ``ff`` and 125 °C (a scratch run of this bench on commit 712b635,
before the off-balance repairs, not kept), and a 1/8 µm one so high at 4 µA that the second
stage's PMOS gave 48.3 dB at ``sf`` and 125 °C (the amplifier's sizing run on commit 8468f4f). A longer sink also leaks less at 125 °C. The first choice of 2/1 µm leaks about 55 nA at
``ff`` and 125 °C with its gate at 0 V and its drain at 0.5 V (the same scratch run as the 2 nA
above), which pushed the 0.2 µA point down to a gate voltage at which the second stage's load left
saturation. The sink currents for 5 µA, 50 µA and 100 µA of load are 0.2 µA, 2 µA and 4 µA,
at the mirror ratio of 25.

The amplifier runs open loop. In the sweeps ``vx`` is ``vref`` plus the source ``vd``, through a
unity-gain controlled source that follows ``vref``. Three sweeps of ``vx`` about ``vref`` find
each sink current, in steps of 1 mV, 20 µV and 1 µV. The finest gives the input offset and the
gain -d(gate)/d(vx) at that point. A crossing that is not found is a failed measure, which voids
the run. The boost's two sweeps start at the 2 µA point and walk out to 50 mV above and below it
in 5 mV steps. A single sweep that began 50 mV below the point found an unboosted solution there
at ``ss`` and -40 °C for some of the candidate sizings of `Off balance`_, among them two that
differ from a good one only in a capacitor (boost 0.8 to 1.2, scratch runs not kept). A walk that
ends exactly at 50 mV stops a step short by rounding in ngspice, so each walk ends half a step
past it.

In the off-balance case the controlled source's gain is set to 0, so ``vx`` is held 100 mV below
and then 100 mV above the 2 µA point apart from ``vref``, each for 20 µs of a transient (5 ns
steps, 10 ns edge) from the balanced operating point, at -40 °C, 27 °C and 125 °C. In the
regulator ``vx`` comes from the divider and does not follow ``vref``. With ``vx`` following
``vref`` the case hides most of the ringing of `Off balance`_ (1.7 mV at ``tt`` and 27 °C
instead of 58 mV, a scratch run on commit f138fdd, not kept). The excursion is taken from
``vref``'s value in the balanced DC sweep. The transient's own operating point is not used,
because at ``ss`` and -40 °C on the extracted cells ngspice found it only by its transient
fallback, 1.1 mV away (sign-off run on commit 3a5f7b3). The deck prints:

==========================  ======================================================================
figure                      what
==========================  ======================================================================
``gain_db``                 least gain at the three currents and at -40 °C, 27 °C and 125 °C
``sense``                   1 when, at 2 µA and 27 °C, a rise of 10 µV on ``vx`` lowers ``gate``
                            and one on the amplifier's ``vref`` pin alone raises it, and when at
                            -40 °C, 27 °C and 125 °C the sink carries at least 4 µA everywhere
                            more than 3 mV below the 4 µA point and at most 0.2 µA everywhere
                            more than 3 mV above the 0.2 µA point, over ±60 mV
``offset_drift_mv``         spread of the 2 µA offset at -40, 0, 27, 75 and 125 °C
``current_ua``              largest supply current at the 2 µA point, at -40 °C, 27 °C and 125 °C
``boost``                   least ratio of the PMOS tail current, with ``vx`` 50 mV above or below
                            the 2 µA point, to its value there, at -40 °C, 27 °C and 125 °C
``offset_mv``               the 2 µA offset at 27 °C (its Monte Carlo sigma is below)
``offset_rail_mv_per_v``    change of the 2 µA offset with both rails from 0.95 V to 1.15 V
``ugf_hz``, ``phase_deg``   unity-gain frequency and phase of -gate/vx with 1 pF on ``comp``
``kickback_mv``             largest excursion of ``vref`` from its balanced value over the last
                            10 µs of each off-balance case
==========================  ======================================================================

Beside each of ``gain_db``, ``boost``, ``current_ua`` and ``kickback_mv`` the deck prints the
figures it is picked from (``gain_db_<light|middle|full>_<cold|room|hot>``, ``boost_<temp>``,
``current_ua_<temp>``, ``kickback_mv_<below|above>_<temp>``), and ``vx_falls`` and
``vref_raises`` of ``sense``. It writes its swept sink current at the three temperatures to
``amp_sink_<temp>.dat``. The bench's post step, ``python3 -m cuecells.blocks.amplifier.measure
amp``, picks the least gain and boost and the largest current and kickback again, and decides the
sink part of ``sense`` again from the sweeps. It exits non-zero with a message when a pick differs
from the deck's by more than 1e-5 of its value (the deck carries its picks as six significant
digits), when its ``sense`` differs, or when a figure or a sweep is missing or garbled. The sizing
and the crossings pass every run through the same step.

The sink figures in ``sense`` were added after the sign-off run (``signoff run
signoff/regulator.toml``) of commit 0a4312c, an earlier circuit in which the boosters fed the loop's
mirror ``cd`` and not its tail ``cs``. In 7 of its 40 extracted samples the offset drift came out
at 17 mV to 28 mV. There, boosted tails that differed by more than the loop's range drove both
outputs to one rail, and ``gate`` turned back. In a sweep of sample 20's extracted deck at -40 °C
(a scratch run, not kept), ``gate`` fell to 0.28 V with ``vx`` 20 mV to 44 mV below ``vref``. In
the regulator that would hold the pass device off while ``vout`` is low. The present bench on that
sample's extracted netlist gives ``sense`` = 0 and an offset drift of 39.1 mV (a scratch run, not
kept). Both can be repeated from the decks and extracted netlists that the sign-off run of commit
0a4312c leaves. Feeding the boost into ``cs`` keeps the halves near half the loop current however
far the tails are boosted.

The tail current is read on a kit replica of one PMOS tail unit, whose gate and drain follow the
cell's ``pt`` and ``sp`` through unity voltage sources. Devices are renumbered in an extracted
netlist, but these two nets keep their names. Because ``boost`` is a ratio, the replica's own
mismatch cancels out of it.

The deck sets ``rshunt`` to 1e11 Ω on every node. Without it, some sweeps at -40 °C found no
operating point: some Monte Carlo samples, and ``ss`` on a 0.95 V rail, where ngspice named the
reference's ``vf``. By a hand estimate the shunt is about 600 times the first stage's output
resistance. The crossings deck of ``ss`` on 0.95 V gives a least gain of 77.09 dB with the shunt
(`Crossings`_). Scratch runs of that deck on commit dc3ddf3 (not kept), with the shunt's line
changed, gave 77.31 dB with 1e13 Ω, with no shunt, with ``itl2`` of 200 and with ``itl1`` and
``itl2`` of 500, and in each of them the operating point at -40 °C failed, which voids the run.
The shunt thus lowers the least gain by 0.2 dB. Iteration limits of 500 made the failing Monte
Carlo samples converge, at three times the run time. That run was not kept, and ``signoff sim
signoff/regulator.toml amp --samples 40`` with the shunt's line replaced by those limits would
repeat it.

Hand check of the gain. ``tests/test_amplifier_gain_hand.py`` runs ``benches/amp.sp`` itself on
the committed cell at ``tt``, as the sizing does, with a readout after the control block's last
line: the operating point at the bench's own 2 µA point at 27 °C with both rails at 1.05 V. From
its g_m and g_ds it forms A1 = (g_m,mna + g_m,mpa) / (g_ds,mna + g_ds,mpa) for the first stage,
from ``vx`` to ``comp - xo``, and A2 = g_m,m2a / (g_ds,m2a + g_ds,m2d) for the second stage, a pair
with a mirror load. The sink's g_ds does not load ``gate``, because its drain is held at 0.5 V.
The test compares the product with the bench's ``gain_db_middle_room`` and fails outside a factor
of 1.25, which a gain halved or doubled leaves. On commit 1bc7513 A1 is 51.4 and A2 is 308, and
the product, 15 820, is 6.1 % above the bench's 14 913 (83.47 dB). The test prints none of these
figures. They come from the test's deck run with the products printed (a scratch run, not kept).

Results
-------

Sign-off run ``signoff run signoff/regulator.toml`` on commit 0809e0b, on the extracted cell
with 16 second-stage units and the 1/7 µm sink, and the extracted reference. Every amplifier row
passes but ``amplifier_kickback``, which stays listed in ``signoff/pending`` (`Off balance`_).
Gain in dB at each sink current (light 0.2 µA, middle 2 µA, full 4 µA):

=============  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
corner         light -40   middle -40  full -40    light 27    middle 27   full 27     light 125   middle 125  full 125
=============  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
tt             77.0        78.9        78.9        74.7        77.3        77.0        62.8        69.1        65.2
ss_low_hot     79.3        80.7        80.6        76.7        78.6        78.1        71.0        74.5        70.0
ff_high_cold   75.3        77.7        77.9        73.0        76.5        76.2        50.4        61.6        57.5
sf_low_cold    77.5        79.0        78.8        75.7        77.5        76.7        65.9        69.6        57.8
fs_high_hot    76.9        79.0        79.3        74.2        77.3        77.2        57.7        66.9        64.9
=============  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========

The least gain, 50.4 dB at ``ff`` and 125 °C at the light point, leaves 0.4 dB to the row. The
earlier figures of the cell with 2 second-stage units (sign-off run on commit 1bc7513, 52.6 dB at
worst) are in the history of this file.

The other figures, with the row limits:

=============  =====  ==========  ============  =====  ==========  ==========  ==========  =======  =======
corner         sense  drift (mV)  current (µA)  boost  kickback    offset      rail        UGF      phase
                                                       (mV)        (µV)        (µV/V)      (MHz)    (°)
=============  =====  ==========  ============  =====  ==========  ==========  ==========  =======  =======
limit          ≥ 1    ≤ 1         ≤ 1           ≥ 10   ≤ 1
tt             1      0.030       0.526         12.22  1.31        16.9        46.4        0.78     -181.3
ss_low_hot     1      0.026       0.381         11.84  2.28        11.9        74.5        0.70     -181.5
ff_high_cold   1      0.034       0.598         12.36  1.17        18.3        15.2        0.81     -181.4
sf_low_cold    1      0.039       0.487         11.87  2.08        15.6        20.5        0.72     -181.1
fs_high_hot    1      0.023       0.503         12.38  1.21        15.9        71.0        0.80     -181.5
=============  =====  ==========  ============  =====  ==========  ==========  ==========  =======  =======

The current is largest at -40 °C, where the 16 second-stage units carry most of it; at 125 °C it
is 0.21 µA to 0.31 µA. The boost is least at
125 °C, where the sensing pair splits its current only 3 to 1 for 50 mV (by hand, exp(50 mV /
n U_T) with n about 1.3 and U_T = 34 mV), and at -40 °C it is 12.2 to 26.3. The kickback is
largest at 125 °C at every corner, below balance at ``ss`` and ``sf``. On the cell with 2
second-stage units it was 2.3 to 4.3 times the schematic's after extraction
(``signoff sim signoff/regulator.toml amp --schematic -j 2 --samples 0`` on commit 1bc7513 gave
0.431, 1.234, 0.266, 1.236 and 0.145 mV in the order of the table). The phase is that of the
amplifier alone with 1 pF from ``comp`` and from ``xo`` to ground. No phase figure of the amplifier
is a row; the loop's compensation is in the loop's design notes.

``amplifier_offset_drift_mc``, over 40 extracted samples of the same run: worst 0.517 mV
(sample 10), least 0.016 mV. With 2 second-stage units it was 0.877 mV at worst (sample 33,
commit 1bc7513), and on the first cell 0.468 mV (sample 29, commit 2af39cd).

Monte Carlo
-----------

``signoff sim signoff/regulator.toml amp --samples 300`` on commit 2380c02 (the present cell: 16
second-stage units, the off-balance repairs, the 1/7 µm sink) ran 300 mismatch samples of the
extracted cell and the extracted reference at the typical process, on the bench's 1.05 V rail.
Every sample gave every figure.

=======================  ===========  ===========  ===========  ===========  ==========
figure                   least        greatest     mean         sigma        limit
=======================  ===========  ===========  ===========  ===========  ==========
``gain_db``              57.8         67.3         62.8         1.3          ≥ 50
``sense``                1            1            1            0            ≥ 1
``offset_drift_mv``      0.006        0.625        0.168        0.124        ≤ 1
``current_ua``           0.324        1.317        0.567        0.129        ≤ 1
``boost``                2.55         13.81        10.56        1.94         ≥ 10
``kickback_mv``          1.01         2.39         1.48         0.30         ≤ 1
``offset_mv``            -5.97        9.74         0.05         2.12
``ugf_hz`` (MHz)         0.59         1.40         0.81         0.10
=======================  ===========  ===========  ===========  ===========  ==========

Only the offset drift is a Monte Carlo row, and it holds in every sample. Three figures that are
rows at the corners miss in some samples, and none of these misses is mended. The supply current
exceeds 1 µA in 6 of the 300 samples, at -40 °C, where the 16 second-stage units carry most of
it; we did not look further into those samples. The boost is under 10 in 86 samples, at worst
2.55, wider than on the first cell below, whose misses came from the sensing pair's mismatch
shifting the dead zone; the pair is now a quarter of its former area. The kickback is over 1 mV in every sample, as at every corner. The
offset sigma of 2.12 mV at the input is trimmed out with the reference's spread.

The rest of this section describes the first cell, whose 300-sample run was on commit 2af39cd. Its sensing pair and the loop's devices now have a
quarter of their former gate area, so the boost's spread over the samples, which the sensing
pair's mismatch sets, is likely wider than below. The sign-off's 40 samples of the offset drift
are in `Results`_.

``signoff sim signoff/regulator.toml amp --samples 300`` on commit 2af39cd ran 300 mismatch
samples of the extracted cell and the extracted reference, with the typical process's models, on
the bench's 1.05 V rail. The bench sets its own temperatures, so each sample ran through the same
ones as a corner. Its gain, current and boost are the worst of -40 °C, 27 °C and 125 °C, its
offset drift spans the five temperatures from -40 °C to 125 °C, and its offset, rail sensitivity
and UGF are taken at 27 °C. The least gains, 63.1 dB to 70.6 dB, lie near the corners' 125 °C
gains and far under their -40 °C and 27 °C gains, so the samples did run hot. Every sample gave
every figure.

====================  ===========  ===========  ===========  ===========  ==========
figure                least        greatest     mean         sigma        limit
====================  ===========  ===========  ===========  ===========  ==========
``gain_db``           63.1         70.6         67.8         1.2          ≥ 50
``sense``             1            1            1            0            ≥ 1
``offset_drift_mv``   0.011        0.729        0.181        0.131        ≤ 1
``current_ua``        0.154        0.569        0.282        0.054        ≤ 1
``boost``             6.11         14.98        11.20        1.30         ≥ 10
``offset_mv``         -6.24        6.21         0.14         2.16
``ugf_hz`` (MHz)      1.06         1.89         1.47         0.14
====================  ===========  ===========  ===========  ===========  ==========

The drift row holds in every sample: mean plus 4 sigma is 0.70 mV. The boost misses its limit in
56 of the 300 samples, at worst 6.11. Its row is judged at the corners only, where it holds from
11.93. The sensing pair's mismatch shifts the 4/3 dead zone, and the pair splits its current only
3 to 1 for 50 mV at 125 °C. A wider booster or a narrower dead zone would raise it, at the cost of
a larger boosted current at -40 °C. This miss is listed here and was not mended. The offset sigma
of 2.16 mV at the input is trimmed out with the reference's spread.

Crossings
---------

``make crossings`` runs ``python -m cuecells.blocks.amplifier.crossings``, which puts the
committed schematic at every process on a 0.95 V and a 1.15 V rail and writes each case's deck
and log to ``build/crossings/amplifier/``. The bench sweeps -40 °C to 125 °C itself, so every case
also crosses slow and cold with fast and hot. Each run passes through the bench's post step, every
amplifier row is judged in every case, and the report names each row missed with its cases. A case
whose run fails is named and fails the command. The table is ``python -m
cuecells.blocks.amplifier.crossings --jobs 2`` on commit 1bc7513:

=========  =======  =====  ==========  ============  =====  ========
case       gain dB  sense  drift (mV)  current (µA)  boost  kick (mV)
=========  =======  =====  ==========  ============  =====  ========
tt 0.95    67.63    1      0.024       0.196         4.15   0.421
tt 1.15    68.10    1      0.025       0.272         12.30  0.439
ss 0.95    no run
ss 1.15    77.39    1      0.021       0.241         11.93  1.242
ff 0.95    52.35    1      0.042       0.289         11.83  0.306
ff 1.15    52.86    1      0.040       0.297         12.44  0.234
sf 0.95    68.18    1      0.029       0.234         9.56   1.499
sf 1.15    71.12    1      0.027       0.243         11.91  1.254
fs 0.95    no run
fs 1.15    62.24    1      0.025       0.292         12.51  0.148
=========  =======  =====  ==========  ============  =====  ========

The runs of ``ss`` and ``fs`` on 0.95 V give no figures (below). The report reads ``rows missed:
amplifier_boost at tt_95, sf_95; amplifier_kickback at ss_115, sf_95, sf_115``, names the two
runs that failed, and the command exits 1. These misses are not mended, and the crossings row of
``signoff/pending`` names them.

- **No run at ``ss`` and ``fs`` on 0.95 V.** At -40 °C the first sweep of ``vx`` finds no
  operating point part of the way (ngspice names the reference's ``vf``), at 53 mV (``ss``) and
  -54 mV (``fs``), and the run is void. At ``ss`` the written sweep shows the turn-back of the
  first cell, wider: the sink is off from 1 mV to 8 mV above ``vref`` and carries 23.8 µA again
  from 9 mV up to 52 mV, the last point reached. With the first cell's
  loop devices and sensing pair on the same bench (the study's first attempt, a scratch run on
  commit 2ddb599, not kept), ``ss`` on 0.95 V failed the same way, so the void run is not the
  smaller devices' alone. The first cell on the earlier bench ran there (commit dc3ddf3), with
  ``sense`` at 0 and a boost of 1.70.
- **Boost.** It falls at -40 °C (``tt`` 4.15, ``sf`` 9.56), as on the first cell. At 0.95 V and
  cold there is no room for the boosted tails: the PMOS inputs' V_SG and the NMOS inputs' V_GS
  together leave the tails too little voltage. The figures per temperature are the
  ``boost_cold``, ``boost_room`` and ``boost_hot`` lines of each case's log.
- **Kickback.** As at the corners it is largest below balance at 125 °C.

On the first cell the sink came back at 19.8 µA to 23.4 µA only from 9 mV to 15 mV above
``vref`` and was off again from 19 mV up, in that case's deck on commit dc3ddf3 with one DC sweep
of ``vd`` per temperature (a scratch run, not kept). On this commit the case gives no figures, so
its ``sense`` is not judged.

The regulator holds ``vout`` at 1.05 V, and 0.95 V is the edge of the rail range of the reference's
rail row.

On the cell with 16 second-stage units and the 1/7 µm sink the same command (``--jobs 5``, commit
0809e0b) gives figures in all ten cases:

=========  =======  =====  ==========  ============  =====  ========
case       gain dB  sense  drift (mV)  current (µA)  boost  kick (mV)
=========  =======  =====  ==========  ============  =====  ========
tt 0.95    63.25    1      0.021       0.313         5.02   0.789
tt 1.15    62.92    1      0.031       0.567         12.33  0.904
ss 0.95    67.32    1      0.017       0.209         1.69   1.181
ss 1.15    70.96    1      0.032       0.509         11.95  1.091
ff 0.95    50.40    1      0.030       0.468         11.75  0.793
ff 1.15    50.59    1      0.034       0.605         12.47  0.821
sf 0.95    53.09    1      0.032       0.349         9.49   1.382
sf 1.15    61.35    1      0.038       0.497         11.95  1.437
fs 0.95    59.14    1      0.017       0.282         2.52   0.726
fs 1.15    57.69    1      0.027       0.617         12.53  0.791
=========  =======  =====  ==========  ============  =====  ========

``sense`` holds in every case, the ``ss`` case on 0.95 V included. The report reads ``rows
missed: amplifier_boost at tt_95, ss_95, sf_95, fs_95; amplifier_kickback at ss_95, ss_115,
sf_95, sf_115``, and the command exits 1. The boost misses on 0.95 V are those above, wider; they
and the listed kickback are not mended.

Off balance
-----------

With ``vx`` held 100 mV below balance the first cell made ``vref`` ring, as the design review
found in its stand-in loop (3.9 MHz between 0.49 V and 0.62 V at ``tt``). ``signoff sim
signoff/regulator.toml amp --schematic -j 2 --samples 0`` on commit f17d3e4, the new bench on the
first cell, gave a ``kickback_mv`` of 58.3 mV (``tt``), 45.3 mV (``ss``), 69.0 mV (``ff``),
59.8 mV (``sf``) and 53.0 mV (``fs``), each in the case below balance. Above balance it stayed
under 0.7 mV. A scratch deck of the same case at ``tt`` and 27 °C (commit f138fdd, not kept) shows
``vref`` swinging between 0.493 V and 0.595 V at 3.0 MHz.

The cause is the first stage's common-mode loop. Below balance ``comp`` falls onto ``sn`` (``mna``
leaves saturation), so the loop closes through ``xo`` alone: ``xo``, ``mcb``, ``cd``, ``cn``, the
NMOS tail, ``sn``, ``mnb`` and back to ``xo``. ``comp`` carries the bench's 1 pF, while ``xo``
carried only the gates of ``mcb`` and ``m2b``, about 70 fF. Broken at those gates, with 72 fF in
their place and the break closed at DC by an inductor, the loop had 41 dB at DC and crossed unity
at 4 MHz with 5° of margin at ``tt`` and 27 °C. At balance, where both outputs take part, it had
11 dB and 76°. With the amplifier's ``vref`` pin held by a source, ``xo`` still swung from 0.45 V
to 0.80 V, so the ringing is the amplifier's own. ``vref`` follows through the gate capacitance of
the devices on it, chiefly the loop's ``mcr`` pair, whose source ``cs`` swung by 0.2 V. In the
transient, 10 pF on ``xo``, ``sp`` or ``comp`` stopped the ringing and 10 pF on ``cd``, ``cn``,
``sn``, ``s2``, ``d2``, ``gate``, ``pt`` or ``qs`` did not. These are scratch runs on commit
f138fdd, not kept. Above balance ``xo`` falls instead and the loop closes through ``comp`` and its
1 pF, which is why that case stays quiet.

``python benches/studies/amplifier_kickback.py --jobs 2`` on commit afb3763 runs the three attempts
through the bench at the five processes, on the schematic, and gave the same figures within 0.001 mV
on commit 1bc7513. Every other amplifier row holds in each of them. The kickback in mV:

==============================================  =====  =====  =====  =====  =====
attempt                                         tt     ss     ff     sf     fs
==============================================  =====  =====  =====  =====  =====
first cell (signoff sim, commit f17d3e4)        58.3   45.3   69.0   59.8   53.0
1. HV NMOS 10/10 µm on ``xo``                   2.37   2.30   0.91   5.30   0.88
2. and the loop's halves and ``vref`` devices   0.45   1.24   0.39   1.69   0.16
   at 0.25/2 µm instead of 1/8 µm
3. and the sensing pair at 1/2 µm instead of    0.43   1.23   0.27   1.24   0.15
   2/4 µm (kept)
==============================================  =====  =====  =====  =====  =====

The capacitor ends the ringing. What remains is largest below balance at 125 °C. There the boost
arrives 4 µs to 5 µs into the case, and only then does ``comp`` fall from about 0.43 V to 0.21 V.
Through ``mna`` and ``mpa`` that puts about 2 fC onto ``vref``, and the reference's output rings. At
``sf`` and 125 °C, with ``vx`` held below, the ``vref`` node has a resonance near 250 kHz with a Q
near 2 (8.4 MΩ at its peak), and the reference's output stage runs on 7.5 nA there. Attempts 2 and 3
reduce the devices' gate area on ``vref``, and with it the charge and the node's capacitance. After
extraction the kept cell gives 1.38 mV (``tt``), 2.88 mV (``ss``), 0.63 mV (``ff``), 3.50 mV
(``sf``) and 0.62 mV (``fs``) in the sign-off run of `Results`_.

Other changes were tried in scratch runs of candidate netlists on commits f138fdd and f17d3e4, not
kept. An LV NMOS capacitor on ``xo`` draws 0.5 nA to 1.9 nA of gate current at 0.54 V at ``ff`` (6/6
µm), which moved the offset drift to 2.9 mV at ``ff``, so the capacitor is HV. A further 1 pF on
``vref`` raised the kickback at ``tt`` and 125 °C from 2.4 mV to 3.2 mV, and capacitance on the
reference's ``dr`` node helped at one corner and hurt at another. Four times the reference's output
current (``mpv`` 16/1 µm) brought ``sf`` from 5.3 mV to 3.8 mV at the cost of about 40 nA at 27 °C.
Two sensing tail units or four rectifier branches raised the boosted transitions and the kickback,
up to 3.9 mV. The row therefore stays in ``signoff/pending`` with its best figure.

The capacitor also lowers the open-loop unity-gain frequency with 1 pF on ``comp``. On the schematic
it falls from between 2.1 MHz and 2.5 MHz to between 0.83 MHz and 0.91 MHz (``ugf_hz`` in
``sizes.toml``), and after extraction it is 0.63 MHz to 0.69 MHz (`Results`_). The loop's
compensation must take this into account.

Single-stage attempts
---------------------

Before the second stage, ``benches/studies/amplifier_topology.py`` measured eight single-stage
variants on the committed reference, sweeping ``vx`` by ±10 mV at ``tt`` and 27 °C and at each
process at -40 °C and 125 °C. The figures below are from ``python
benches/studies/amplifier_topology.py --cases
tt:27,tt:-40,tt:125,ss:-40,ss:125,ff:-40,ff:125,sf:-40,sf:125,fs:-40,fs:125`` on commit dc3ddf3,
where the study and the reference are those of the study's last commit, 7773c4b. The attempts, in
order:

#. **The paper's load** (diode and cross-coupled inverters, inner at 0.9 of outer): gain 0.2 at
   ``tt`` and 27 °C. To set the common mode, the diodes must carry the difference between the two
   tail currents, and that conductance takes the gain. Two more variants keep this load, one with
   weaker devices (0.15/40 µm, inner at 0.97) and one beside PMOS feedback halves. They reached at
   most 28.4 dB at -40 °C and under 10 dB at 125 °C.
#. **Common-mode feedback, single stage.** PMOS halves on the outputs gave 31.5 dB. A loop on an
   HV NMOS tail (``common_mode_loop``) held the outputs near ``vref`` but gave 21.9 dB to 37.0 dB.
   The LV NMOS input's g_m/g_ds of 23 to 89 sets the gain near 35 dB.
#. **Self-cascoded NMOS inputs** (0.15/64 µm, upper device 40 times wider): 51 dB to 60 dB at every
   cold corner and at ``ss`` and 125 °C, but 49.2 dB (``tt``), 42.3 dB (``ff``), 48.2 dB (``sf``)
   and 40.5 dB (``fs``) at 125 °C. An operating point of the study's deck at ``fs`` and 125 °C (a
   scratch run on commit dc3ddf3, not kept) puts the upper device out of saturation there, with a
   V_DS of 0.12 V against its V_DS,sat of 0.14 V. A search by hand over lengths, ratios, tail
   currents and the loop's level was not kept, and it did not bring the worst corner to 50 dB.

A single inverter stage does not reach 50 dB at 125 °C in the fast corners on a 1.05 V rail. So
the design was given a second stage. A first trial with a common-source second stage needed the
first stage's output level at that stage's V_GS. For an LV NMOS stage that level lay below what
the NMOS inputs need, and a PMOS stage left the PMOS tail in triode at -40 °C (scratch sweeps, not
kept). The differential second stage takes the first stage at whatever level the loop holds.

The adaptive bias was first a follower on the lower of the two first-stage outputs. In scratch
sweeps (not kept) it latched at -40 °C with both outputs low and the booster on, so it was replaced
by the sensing pair.

Layout
------

``klayout -zz -rd cell=amplifier -r cuecells/layout/build_cell.py`` builds the cell from
``sizes.toml`` with the library's row placer. The devices of one group of ``circuit.GROUPS``
stand side by side in one row, in the netlist's order, so each matched pair (``mpa`` and ``mpb``,
``mna`` and ``mnb``, ``mqa`` and ``mqb``, ``m2a`` and ``m2b``) is adjacent. The placer turns a whole
group upright when its gates are longer than 12 µm, and mirrors no device. PMOS rows share one
n-well for each well net, with its taps. The input PMOS have theirs on ``sp``. NMOS rows lie
between substrate tie strips, and the pins are on metal. ``make layout-amplifier`` on commit
1673e47 built the present cell, with ``xo`` as a pin. Its area is 4798.6 µm² (the sign-off's
``amplifier.area_um2``; 3815.5 µm² with 2 second-stage units, 3627 µm² for the first cell). DRC, LVS and extraction pass in the sign-off run of
`Results`_.

What is not done
----------------

- No Monte Carlo run was made at the other processes.
- Apart from the off-balance case, the transient behaviour (slewing, settling after a step) is not
  run by our benches. The boost is a DC figure.
- ``amplifier_kickback`` is missed below balance at 125 °C at ``ss`` and ``sf`` and stays listed in
  ``signoff/pending`` (`Off balance`_).
- The loop around this amplifier closes with the regulator's compensation (the loop's design
  notes). Its load step still falls to the bench's start-up aid, because the second stage's tail,
  which slews ``gate`` through the Miller network, is not raised by the adaptive bias.
