Loop
====

The regulator is closed here at schematic level, before the driver is laid out. The reference and
the amplifier sit on ``vsense`` and drive an LV NMOS sink on ``gate``. The sink's current comes
from ``vin_high`` through an HV NMOS cascode and a diode-connected HV PMOS, and the pass device is
25 more units of that HV PMOS, so it carries 25 times the sink current into ``vout``. A stand-in
divider of kit ``rhigh`` resistors puts ``vx`` at ``vref`` with ``vout`` at 1.05 V. ``vout`` and
``vsense`` are two ports, joined at the load, so that one probe in that joint breaks the main loop
and the loops through the supplies of the reference and the amplifier at once.

The loop holds 45° of phase margin and 10 dB of gain margin at every corner, at 5 µA and 100 µA,
resistive and into a current sink, with the reference and the amplifier as schematics and as
extracted layouts (`Results`_). Over every process of the corner libraries at -40 °C and 125 °C
on the 1.3 V, 1.5 V and 1.7 V taps both margins stay positive (`Beyond the corners`_). It does so
with a dominant pole at the amplifier, near 2 Hz, set by a Miller network from ``gate`` to
``comp`` and a matching network from ``xo`` to ground. The series resistors of the networks add
zeros near 8 Hz and 21 Hz, so that above them the loop falls on the output pole alone, and the amplifier's other signal nodes and the pass gate lie
above the unity-gain frequency. A minimum load of about 8 µA and HV NMOS capacitance on ``vout``
place that output pole, 21 kHz to 42 kHz at ``tt`` (`Nodes at tt`_). The capacitors take about
36,000 µm², against the 30,000 µm² of the feasibility run and the regulator's 5,000 µm² stretch
row. The amplifier kept for the loop is the signed-off two-stage one with 16 second-stage units
instead of 2 and ``xo`` as a port (the amplifier's design notes).

Ports
-----

============  =========  ====================================================================
port          direction  notes
============  =========  ====================================================================
``vin_high``  supply     the pass device, its diode and the cascode's gate; HV devices only
``vin_low``   supply     not connected yet; soft start comes with the driver. With no start-up
                         path the regulator stays off after the taps rise
``vout``      output     the pass device's drain, the minimum load and the output capacitance
``vsense``    input      the divider, the supplies of the reference and the amplifier; joined
                         to ``vout`` at the load in every bench but ``loop``
``trim0`` to  input      not connected yet; the trim comes with the divider
``trim3``
``vref``      output     the reference's output, for benches
``vss``       ground     substrate
============  =========  ====================================================================

Circuit and sizing
------------------

``python -m cuecells.sizing regulator`` writes ``cells/regulator/sizes.toml``, and
``python -m cuecells.netlist regulator`` the netlist. The sizes are the defaults of
``RegulatorSizing`` in ``cuecells/blocks/regulator/circuit.py``, chosen in the study below. The
sizing runs two things. A run at ``tt`` reads the resistance of two ``rhigh`` lengths, and the
divider's lengths follow from a straight line through them, 2 MΩ in all in the ratio of the
reference's typical ``vref`` (0.53698 V) to 1.05 V. A run at each corner holds ``vout`` and
``vsense`` at 1.05 V, puts the reference and the amplifier on ``vsense`` with ``vx`` 50 mV under
``vref``, and reads the pass current with the sink's gate where the amplifier leaves it. It must
cover 100 µA, the divider's 0.5 µA and the minimum load's current, 108.6 µA in all; ``make
sizing-regulator`` on commit 0809e0b reads 141.3 µA at ``ss_low_hot``, the least of the five corners.

===========================  ===============================  ===================================
part                         devices                          notes
===========================  ===============================  ===================================
sink                         LV NMOS 1 / 7 µm                 on ``gate``; also the ``amp``
                                                              bench's load
cascode                      HV NMOS 8 / 0.5 µm               gate on ``vin_high``
diode and pass device        HV PMOS 4 / 0.45 µm, 1 and 25
stand-in divider             ``rhigh`` 0.5 µm wide,           about 1 MΩ each
                             301.675 µm over 315.77 µm
Miller network               16 ``cap_cmim`` of 25 × 25 µm    15 pF, ``gate`` to ``comp``
                             and ``rhigh`` 0.5 / 400 µm       (about 1.3 MΩ)
``xo`` network               16 ``cap_cmim`` of 25 × 25 µm    15 pF, ``xo`` to ground
                             and ``rhigh`` 0.5 / 154 µm       (about 500 kΩ)
minimum load                 ``rhigh`` 0.5 / 40 µm            about 130 kΩ, 8 µA at 1.05 V
output capacitance           160 HV NMOS of 10 / 10 µm        gates on ``vout``
===========================  ===============================  ===================================

============================  ============
capacitor                     area (µm²)
============================  ============
Miller network                10,000
``xo`` network                10,000
output capacitance            16,000
total                         36,000
============================  ============

The Miller network's resistor is 1.3 MΩ. At ``sf`` and 125 °C with 100 µA into a sink the sink
needs its gate near the top of the amplifier's range, where the second stage's gain falls. With
650 kΩ the loop on the extracted cells had -1.3° and -0.2 dB there on the 1.7 V tap, and with
1.3 MΩ it has 42.6° and 9.6 dB, read with ngspice's ``rshunt`` of 100 GΩ on every node, which at
this point raises both margins; without it both are lower, still positive. A longer resistor
raises that point further and lowers the gain margin at -40 °C with 100 µA into a sink, which
1.3 MΩ keeps above 10 dB at ``ss``. Lengthening the ``xo`` network's resistor as well cost that
cold margin and gained nothing at 125 °C, so it keeps 500 kΩ.
(``benches/studies/loop_grid.py --set miller_resistor_l_um=L`` on the extracted cells; the commit
that set 400 µm lists the variants.)

The cascode's gate is on ``vin_high``. With it on ``vsense`` the sink's drain sat only about
0.15 V above ground at ``ss_low_hot`` with 100 µA, the sink fell into triode, and the cascode's
gate then set the sink current. That made a second path from ``vsense`` to the pass current, of
the other sign, and the loop gain measured at the sink's gate came out inverted (scratch runs of
the loop bench on commit 712b635, with a 4/4 µm sink over 10 µm of ``rhigh``, not kept). On
``vin_high`` the sink's drain sits one HV V_GS below the high tap.

The sink is 1/7 µm. A longer sink needs a higher gate for the same current, which keeps the
amplifier's output above the second stage's HV NMOS mirror at the 0.2 µA point: a 1/4 µm sink
left the amplifier with 16 second-stage units at 42.8 dB there at ``ff`` and 125 °C (a scratch
run of the ``amp`` bench on commit 712b635, on the amplifier before its off-balance repairs). A
still longer one leaves too little headroom for 4 µA at the top of the amplifier's range: with
1/8 µm the amplifier's sizing run on commit 8468f4f gave 48.3 dB at ``sf`` and 125 °C.

The loop bench
--------------

``python3 -m cuecells.blocks.regulator.loop`` is the ``loop`` bench of the sign-off, a command
that runs once for each corner and load of the ``phase_margin`` row. It writes two decks. The
first (``benches/loop_open.sp``) forces ``vout`` and ``vsense`` together and sweeps them, in 2 mV
and then 50 µV steps about the crossing, until the pass device carries exactly what they draw,
and every node of the regulator is interpolated at that point. ngspice does not find this
operating point from scratch: the loop's gain of about 90 dB lets Newton settle on no point or
on a state that the start-up aid holds. The second deck (``benches/loop.sp``) closes the loop with
those voltages as a nodeset and checks that the result regulates (``vout`` between 0.9 V and 1.2 V,
``vx`` within 5 mV of ``vref``, no fallback to ngspice's transient operating point). If Newton
strays, the ends of the sweep step around the crossing and two points between are tried as
nodesets in turn.

The probe sits in the joint: a voltage source between ``vsense`` and the joint, a current source
into the joint, and 1 Ω from the joint to ``vout``. Two AC runs, one per injection, give
Middlebrook's voltage and current loop gains, and the loop gain is
T = (Tv Ti − 1) / (Tv + Ti + 2). ``cuecells/blocks/regulator/measure.py`` takes the phase margin as
the least of 180° plus the phase at every unity crossing, and the gain margin as the least of
−|T| in dB wherever the phase crosses −180°, below the unity-gain frequency too. A loop gain
negative at DC, one that does not fall to 1 by 1 GHz, or a phase that never reaches −180° is a
failed run, not a figure.

At 5 µA the same deck steps the load to 100 µA and back, with 1 µs edges 100 µs apart, from the
operating point. The load is the bench's 4 pF and a B-source that is either a resistor for the
load current at 1.05 V or a current sink that runs out of headroom near 0 V. Until the driver's
soft start exists the bench carries a start-up aid from ``vin_high`` that gives current only while
``vout`` is under about 0.8 V. A step in which the aid gave more than 1 µA counts as not settled
by the loop, and the bench prints the whole window as its settling time. Without such a
path the regulator does not start: with both taps ramped from zero in either order, in 1 µs or
100 µs, ``vout`` stays under 2 mV at ``tt`` (scratch transients of the committed netlists on
commit 6c1041d, 4 pF and 5 µA resistive), since the reference and the amplifier run only from
``vout``.

The test ``tests/test_regulator_loop.py`` compares the bench with a break at the sink's gate (the
same probe, inside the regulator) at ``tt`` and 5 µA into a sink: the loop gain at DC within
3 dB and the phase margin within 5°.

Results
-------

The figures below are from ``signoff run signoff/regulator.toml`` on commit 16b274e, on the
regulator's schematic with the reference and the amplifier as their netlists, which is what the
sign-off judges until the regulator is laid out; the last two columns are from
``python benches/studies/loop_grid.py --cells extracted --corners`` on the same commit, with the
reference and the amplifier as their extracted layouts. T0 is the loop gain at DC.

==============  =============  ======  =========  =======  =======  ========  ========
corner          load           T0 dB   UGF (kHz)  PM (°)   GM (dB)  PM, ext.  GM, ext.
==============  =============  ======  =========  =======  =======  ========  ========
limit                                             ≥ 45     ≥ 10     ≥ 45      ≥ 10
tt              5 µA sink      92.2    100        86.4     26.6     82.4      25.6
tt              5 µA res.      89.3    97.3       92.4     26.6     88.8      25.6
tt              100 µA sink    95.0    263        81.6     18.4     73.1      17.0
tt              100 µA res.    80.7    113        140.1    18.7     140.1     17.4
ss_low_hot      5 µA sink      86.8    21.7       90.8     32.3     86.8      29.3
ss_low_hot      5 µA res.      84.0    16.3       98.8     32.3     95.0      29.3
ss_low_hot      100 µA sink    53.9    9.0        99.6     24.8     96.9      17.2
ss_low_hot      100 µA res.    45.3    3.3        95.0     25.8     94.1      22.8
ff_high_cold    5 µA sink      94.4    218        81.2     21.6     76.6      21.5
ff_high_cold    5 µA res.      91.7    216        83.9     21.6     79.6      21.5
ff_high_cold    100 µA sink    99.8    528        73.6     13.7     62.9      13.4
ff_high_cold    100 µA res.    84.6    477        97.1     14.0     90.5      13.7
sf_low_cold     5 µA sink      94.9    228        81.5     19.5     76.1      19.3
sf_low_cold     5 µA res.      92.0    226        84.3     19.6     79.1      19.4
sf_low_cold     100 µA sink    92.9    563        76.0     11.5     58.3      11.1
sf_low_cold     100 µA res.    82.3    496        100.2    11.9     89.2      11.4
fs_high_hot     5 µA sink      79.7    28.0       77.7     32.3     73.6      29.5
fs_high_hot     5 µA res.      76.9    23.3       87.6     32.3     83.6      29.5
fs_high_hot     100 µA sink    80.8    61.5       85.5     24.2     79.2      21.1
fs_high_hot     100 µA res.    64.9    9.4        101.3    24.7     99.1      21.6
==============  =============  ======  =========  =======  =======  ========  ========

The tightest point is ``sf_low_cold`` with 100 µA into a sink: 76.0° and 11.5 dB on the
schematic, 58.3° and 11.1 dB with the extracted cells. The least phase margin on the schematic is
73.6°, at ``ff_high_cold``. At ``ss_low_hot`` and 100 µA the driver needs most of its range, the
amplifier sits near the top of its output and the loop gain falls to 45 dB to 54 dB, which still
leaves ``vx`` within 0.4 mV of ``vref``.

``phase_margin`` and ``loop_gain_margin`` stay in ``signoff/pending`` until the regulator is laid
out, with the worst figures above as their reasons. From here on an issue that changes a block of
the loop runs ``loop`` again on the schematic and keeps these figures.

The amplifier in this loop is the cell of the amplifier's design notes: 16 second-stage units, ``xo``
brought out as a port, and the off-balance repairs. Its own rows hold on its extracted layout except
``amplifier_kickback``, which the repairs brought from tens of millivolts down to 1.17 mV to
2.28 mV (extracted, same run) and which stays listed.

Beyond the corners
------------------

``python benches/studies/loop_grid.py --cells extracted`` on commit 16b274e runs the loop bench on
the extracted reference and amplifier with typical passives at every process of the corner
libraries (``tt``, ``ss``, ``ff``, ``sf``, ``fs``), at -40 °C and 125 °C, on the 1.3 V, 1.5 V and
1.7 V taps, at 5 µA and 100 µA, resistive and into a sink: 120 points. Every point has a positive
phase and gain margin. The ``sf`` points at 125 °C are read with ngspice's ``rshunt`` of 100 GΩ
on every node, which at this point raises both margins; without it both are lower, still
positive. The points under either row's limit, and the worst of each process:

=======  =======  ======  ===========  =========  =======  =======
process  temp.    tap     load         UGF (kHz)  PM (°)   GM (dB)
=======  =======  ======  ===========  =========  =======  =======
``sf``   125 °C   1.7 V   100 µA sink  33.3       42.6     9.6
``sf``   125 °C   1.5 V   100 µA sink  28.9       45.9     8.3
``ss``   -40 °C   1.7 V   100 µA sink  540        50.5     10.3
``ff``   -40 °C   1.7 V   100 µA sink  636        50.8     11.1
``fs``   -40 °C   1.7 V   100 µA sink  609        52.4     10.9
``tt``   -40 °C   1.7 V   100 µA sink  609        51.9     10.6
=======  =======  ======  ===========  =========  =======  =======

At the crossings of passives against transistors (``--passives``, same netlists) the loop meets
both rows at ``ss`` with ``bcs`` passives, at -40 °C and 125 °C on every tap and load (49.7° and
12.1 dB at worst), and misses them at ``ff`` with ``wcs`` passives at -40 °C and 100 µA: 41.5° and
9.4 dB at worst (1.7 V into a sink), 46.8° and 9.8 dB on 1.3 V. There ``rhigh`` is highest, and the
Miller resistor's 1.3 MΩ lifts the unity-gain frequency to 0.7 MHz. A resistor of 300 µm or
350 µm meets both rows there (49.6° and 13.7 dB, 45.4° and 11.4 dB on 1.7 V) and leaves ``sf`` at
125 °C further under them (22.0° and 3.8 dB, 32.7° and 6.5 dB on 1.7 V); 400 µm misses least at
either place.

The row ``loop_stability`` of the sign-off configuration holds the ``sf``, 125 °C points on the
1.5 V and 1.7 V taps in every sign-off: its bench ``loop_extracted`` is the loop bench with the
reference and the amplifier taken from ``build/extracted`` (``make extract``), and its figure is 1
when both margins are positive.

In time, from the operating point at ``sf``, 125 °C and 100 µA into a sink (scratch runs of the
loop deck on commit 16b274e, extracted cells), a 0.1 µA step of the sink in 1 µs moves ``vout`` by
2.2 mV peak to peak between 20 µs and 70 µs and by 1 µV or less from 250 µs to 300 µs, on both
taps; after a 2 % step down in 10 ns the same windows hold 30 mV and 5 µV. Without the start-up
aid, a step of a few microamperes up to 100 µA into a sink collapses ``vout`` on the 1.5 V and
1.7 V taps, and it stays off. The amplifier runs from ``vout`` and, with the sink's gate near the
top of its range, loses the sink once ``vout`` has dipped. The driver's DC range is not the cause.

Load step
---------

At 5 µA the bench steps the load to 100 µA and back. With 4 pF and the output capacitance, 95 µA
drops ``vout`` far faster than the amplifier, whose Miller node runs on tens of nanoamperes, can
turn the pass device on. At every corner and load ``vout`` fell to the start-up aid's level near
0.8 V and the aid gave 74 µA to 103 µA, so the bench gives each edge its whole window of 100 µs and
``load_step_settle`` stays listed for the driver's issue, whose soft start must hold ``vout``. The
figures below, from the same run, say what the loop does with the aid's help; they are printed for
the notes and judged by no row. Without the aid ``vout`` collapses at the step to 100 µA and
stays off, at every corner and load (a scratch run of the loop deck with the aid's current set to
zero, commit 6c1041d).

==============  ======  ==========  ================  ================
corner          load    peak (mV)   rise, aided (µs)  fall, aided (µs)
==============  ======  ==========  ================  ================
tt              sink    434         35.2              11.2
tt              res.    433         22.8              19.1
ss_low_hot      sink    238         over 100          72.5
ss_low_hot      res.    234         81.5              66.0
ff_high_cold    sink    626         14.5              5.6
ff_high_cold    res.    614         13.9              7.3
sf_low_cold     sink    252         24.0              27.5
sf_low_cold     res.    251         21.3              27.2
fs_high_hot     sink    623         61.8              54.4
fs_high_hot     res.    620         62.7              53.1
==============  ======  ==========  ================  ================

The peak is the largest excursion of ``vout`` from its value before the step, over both edges.
The slow recoveries at the hot corners come from the Miller network, which a first stage of a
few tens of nanoamperes charges slowly once it has been driven to a rail, and from the second
stage's tail, which the adaptive bias does not raise. Soft start and a reset of ``comp`` while it
acts come with the driver.

Nodes at tt
-----------

``python benches/studies/loop_poles.py --corner tt --iload 5u --sink 1 --ugf loop`` (and
``--iload 100u``) on commit 16b274e gives each node's resistance and capacitance to AC ground at the
operating point, with the loop broken at ``vsense`` (held there by a source, ``vout`` free), from an
AC current into that node alone. The nodes at or below the unity-gain frequency, and the pass gate:

=====================  =========  =========  ==========  =========  =========  ==========
node                   R, 5 µA    C, 5 µA    pole        R, 100 µA  C, 100 µA  pole
=====================  =========  =========  ==========  =========  =========  ==========
``gate``               68 MΩ      1.37 nF    1.7 Hz      66 MΩ      1.38 nF    1.7 Hz
``miller_rc``          27 MΩ      3.47 nF    1.7 Hz      28 MΩ      3.30 nF    1.7 Hz
``comp``               26 MΩ      3.64 nF    1.7 Hz      26 MΩ      3.46 nF    1.7 Hz
``xo``                 27 MΩ      2.87 nF    2.1 Hz      26 MΩ      2.88 nF    2.1 Hz
amplifier ``d2``       532 kΩ     38 nF      7.8 Hz      455 kΩ     12 nF      30 Hz
amplifier ``cs``       1.75 MΩ    8.7 pF     10.4 kHz    1.75 MΩ    8.8 pF     10.4 kHz
``vout``               107 kΩ     71 pF      21 kHz      53 kΩ      71 pF      42 kHz
``pbias``              7.3 MΩ     0.55 pF    40 kHz      7.3 MΩ     0.55 pF    40 kHz
reference ``nl``       5.2 MΩ     0.44 pF    69 kHz      5.2 MΩ     0.44 pF    69 kHz
``pg`` (pass gate)     94 kΩ      0.14 pF    12 MHz      23 kΩ      0.17 pF    40 MHz
=====================  =========  =========  ==========  =========  =========  ==========

The unity-gain frequency is 100 kHz at 5 µA and 263 kHz at 100 µA, and ``pbias`` and
``reference.nl`` lie under it at both loads. ``gate``, ``comp``, ``miller_rc``, ``xo`` and ``d2`` are one pole: each
sees the nanofarads of the Miller networks multiplied by the second stage's gain, so the table
reads the same dominant pole from each of them. ``cs`` is the common-mode loop's tail, which the
differential signal does not pass. ``pbias`` and ``nl`` are the reference's bias, reached from
``vsense`` through the supplies. We read the rest as follows: above the networks' zeros the
Miller resistor sets a flat gain from ``vx`` to ``gate``, so the loop crosses unity on the slope
of the output pole (21 kHz and 42 kHz here), with the pass gate two decades higher.

Attempts
--------

Three designs were tried, and the second is kept.

**1. The paper's amplifier.** ``benches/studies/amplifier_paper.py`` builds the amplifier of the
reference paper's Section 4 as a study: the inverter-input core, the PMOS and NMOS
winner-take-all driving the tail nodes as voltages, and the load of two diode-connected outer
inverters and two cross-coupled inner ones at 0.9 of the outer, with the load's LV PMOS halves on
the rail and its LV NMOS halves on starved tails of their own. As a single stage it cannot pull
``gate`` below 0.19 V to 0.48 V, so the sink never reaches 0.2 µA and the loop has no operating
point at 5 µA. With an output stage (copies of the load's PMOS diodes, one through an HV NMOS
mirror) it meets the ``amp`` bench's gain (51.7 dB at worst, ``ff`` and 125 °C), sense, offset
drift (0.060 mV) and current (0.314 µA) rows on the schematic and misses the boost row at every
corner (0.94 to 1.16 against 10). The winner-take-all can raise an input's current by at most
exp(50 mV / n U_T), about 4.4 at 27 °C, and with the amplifier open loop at DC that current only
drives the output to a rail.

In the loop (``python benches/studies/loop_paper.py margins --compensation NAME``) no
compensation tried gave a positive margin at a light load into a sink:

==========================================================  ==========  =========  =========
compensation                                                area (µm²)  worst PM   worst GM
==========================================================  ==========  =========  =========
none                                                        0           -589°      -86 dB
15 pF of ``cap_cmim`` from ``gate`` to ground               10,000      -76°       -40 dB
30 pF from ``gate`` to ground                               20,000      -69°       -35 dB
40 HV NMOS of 10/10 µm on ``vout``                          4,000       -310°      -92 dB
15 pF on ``gate`` and the 40 HV NMOS on ``vout``            14,000      -88°       -49 dB
15 pF from ``gate`` to ``comp`` and the 40 HV NMOS          14,000      -98°       -43 dB
==========================================================  ==========  =========  =========

Its pole table at ``tt`` (``loop_paper.py poles``) shows why. ``comp`` and ``xo`` carry about 1 pF
from the load's long 0.15 µm devices at 42 MΩ (3.6 kHz), ``gate`` sits at 1.3 GΩ and 21 fF to 40 fF
(2.6 kHz to 5.7 kHz), and ``vout`` at 5 µA into a sink at 3.1 MΩ and 3.8 pF (14 kHz), all under
about 100 dB of loop gain. A dominant pole below the ``comp`` pole would need about 8.8 nF on
``gate``. These runs were made on commits 9e69dea and d0cd047, with the regulator of commit 712b635
(sink 1/4 µm, cascode 8/0.5 µm with its gate on ``vsense``, no compensation of its own), which the
study pins.

**2. The signed-off amplifier with Miller compensation.** The feasibility run's compensation
(15 pF and 650 kΩ from ``gate`` to ``comp``, the same pair from ``xo`` to ground, 32 second-stage
units and 40 HV NMOS capacitors on ``vout``) was the starting point, and the driver, the output and
the amplifier's second stage were changed until every point held. Each row below is a variant of
``benches/studies/loop_attempts.py``, which takes the kept design and undoes the changes that
followed it, run on commit 0809e0b over the five corners and four loads. Each of them has the
Miller network's earlier 650 kΩ (200 µm), which the kept design has since doubled (`Circuit and
sizing`_); ``miller_200`` is the kept design with that resistor, and its row is the sign-off run
of commit 0809e0b:

=========================  ==============================================  ========  ================  ================
variant                    differs from the kept design in                 points    worst PM          worst GM
                                                                           missed
=========================  ==============================================  ========  ================  ================
``feasibility``            32 units, sink 1/4 µm, cascode's gate on        7 of 20   -32.4° (ss, 100   -1.9 dB (same)
                           ``vsense``, mirror units 2 µm, 40 output                  µA sink)
                           capacitors, no minimum load, no degeneration
``cascode_on_vin_high``    as above with the cascode's gate on             1 of 20   44.2° (fs, 5 µA   10.8 dB (sf,
                           ``vin_high``                                              sink)             100 µA sink)
``twelve_units``           12 second-stage units                           2 of 19   28.2° (fs, 100    7.6 dB (same)
                                                                                     µA sink)
``no_xo_network``          no network on ``xo``                            18 of 20  3.0° (fs, 100     1.0 dB (same)
                                                                                     µA sink)
``miller_200``             a Miller resistor of 200 µm (650 kΩ)            0 of 20   47.3° (fs, 100    16.9 dB (same)
                                                                                     µA sink)
``kept``                   (the sign-off run of `Results`_, commit         0 of 20   73.6° (ff, 100    11.5 dB (sf,
                           16b274e)                                                  µA sink)          100 µA sink)
=========================  ==============================================  ========  ================  ================

``twelve_units`` has a 20th point, ``sf_low_cold`` with 5 µA into a sink, at which the bench's
open-loop sweep found no operating point. The study itself went through these steps in a different
order and on the amplifier as it stood before its off-balance repairs, in scratch runs that were
not kept; the table repeats each step on the kept amplifier. ``cascode_on_vin_high`` comes within
1° of the rows with 24,000 µm² of capacitors, and it is the first place to look for area. It was
not kept because its amplifier, 32 units on a 1/4 µm sink, would miss ``amplifier_gain`` at ``ff``
and 125 °C, where the sink's gate for 0.2 µA leaves the second stage's mirror too little headroom.
With 16 units and a 1/4 µm sink a scratch run of the ``amp`` bench on commit 712b635 gave 42.8 dB there; 32 units
were not run on the bench.

The ``xo`` network matters as much as the Miller network. ``comp`` and ``xo`` are the two outputs
of the first stage and both drive the second stage, so with a pole on ``comp`` alone the signal
through ``xo`` keeps its own pole near 20 kHz (about 30 MΩ and 0.3 pF in the review's stand-in),
under the unity-gain frequency. The
second stage needs its 16 units so that 1/gm of the second stage stays well under the Miller
network's resistor, which keeps the network's zero in the left half plane, and so that ``gate``
stays fast: with 8 or 12 units the light loads at ``fs_high_hot`` lost their margin. More units
cost supply current (0.60 µA at worst with 16, against the 1 µA row) and gain at the 0.2 µA point,
which the 1/7 µm sink restores.

**3. A minimum load with plain Miller compensation.** The pole tables suggested raising the
light-load output pole with a minimum load inside the regulator, so that the amplifier alone
could be dominant without a resistor in the Miller network. With 5 µA of minimum load, no output
capacitance, no series resistors, a 4/4 µm sink over 10 µm of ``rhigh`` and 32 units (variant
``plain_miller`` on commit 0809e0b), it missed both rows at all 20 points, worst -60.2° and
-10.9 dB at ``ff_high_cold`` with 100 µA into a sink, and crossed unity at 0.3 MHz to 4.1 MHz at
the light and sink loads. We did not trace the path that keeps the gain up there. The minimum load
stayed, at 8 µA, in the kept design, where it raises the light-load output pole of attempt 2.

The kept design's capacitors take 36,000 µm², against the 30,000 µm² of the feasibility run, and
hold at least 73.6° and 11.5 dB on the schematic where the feasibility run reached 47.8° and
6.1 dB at three corners. Its area misses the regulator's 5,000 µm² stretch row by about seven times.
