Reference
=========

The reference makes ``vref`` for the error amplifier from the 0.5 V rectifier tap ``vin_low``.
It is an all-MOS subthreshold circuit in three parts: a CTAT pair, a PTAT pair that adds its
slope in a branch of its own, and a bias source for the amplifier's tail currents. Every device
is an LV or HV MOS transistor of the kit, and the cell has no ideal element.

Ports
-----

===========  =========  ============================================================
port         direction  notes
===========  =========  ============================================================
``vin_low``  supply     0.45 V to 0.55 V, 0.433 V to 0.567 V in the line bench
``vref``     output     about 160 mV, labelled in the top cell
``pbias``    output     gate of the bias source's PMOS diode, for PMOS tail sources
``nbias``    output     gate of the bias source's NMOS diode, for NMOS tail sinks
``vss``      ground     substrate
===========  =========  ============================================================

Circuit
-------

The CTAT pair is the cell that measured best in the plan: an ``sg13_lv_nmos`` at V_GS = 0
(``mc``) feeds a diode-connected ``sg13_hv_nmos`` (``mh``). The leakage of ``mc`` biases
``mh``, so node ``a`` carries the threshold difference of the two devices. With both bodies on
the substrate and ``mc``'s source at ``a``, the weak-inversion laws give approximately

    a = (Vth_HV - Vth_LV) / n - U_T ln(S_HV / S_LV)

so K' = S_LV / S_HV sets the slope of ``a``. We size it with a clear negative slope: at ``tt``
``a`` falls from 314 mV at -40 °C to 273 mV at 125 °C (the sizing's own run of the chosen sizing,
``build/sizing/reference/grid/s039_tt/nodes.dat`` after ``make sizing``). Four parallel units of
(``mct``, ``mc``, ``mh``) carry the branch. A single unit puts so little current into ``a`` at
-40 °C that the gate tunnelling of the devices on that node sets part of its level and its
mismatch spreads the TC. That was seen in exploration runs before the sizing code; their scripts
were not kept, so we give no figure for it.

The PTAT pair is the follower ``mf`` (K units, gate on ``a``, source on ``vref``) over the
diode ``mr`` (two units). Both are LV NMOS of one unit size, so their thresholds cancel, and

    vref (1 + 1/n) = a / n + U_T ln K,   that is   vref = (a + n U_T ln K) / (n + 1)

The pair adds the positive slope that cancels the CTAT slope, so the TC depends on K, and
K = 1 leaves ``vref`` with about a third of ``a``'s slope. Because the pair sits in a branch of
its own and not under ``mh``'s source, ``a`` may stay CTAT and low, which leaves ``mc`` its
V_DS at 0.45 V and 125 °C. The units are 64 µm long, which cuts the branch current and the DIBL
of ``mf``. Shorter units (16 µm and 32 µm) were tried in exploration grids before the sizing code
and gave a worse worst-corner TC; those scripts were not kept, so their figures are not given.

The bias source is a five-transistor loop on ``vin_low``: the PMOS mirror ``mb1``/``mb2``,
the NMOS diode ``mb3`` and its 4x wider partner ``mb4``, and ``mb5``, whose gate is on ``vref``.
The loop settles where ``mb4``'s source sits U_T ln 4 above ground, and ``mb5`` then sets the
current. The loop also has a zero-current state, so the
HV NMOS ``ms1`` (0.3/4 µm) injects current into ``nbias`` while ``pbias`` sits near
``vin_low``, and is off with V_GS near zero once the loop runs. The paper's bias source has seven
devices; ours has five and the start-up device.

The averaging capacitors ``ma1`` (``a`` to ``vref``) and ``ma2`` (``vref`` to ``vss``) are LV
NMOS capacitors in the ratio of ``vref`` to ``a``. They set only the high-frequency response and
hold ``vref`` through the 960 MHz troughs of ``vin_low``. The DC level comes from the pairs.

Supply-insensitive drain
------------------------

The bare LV-over-HV cell moves ``a`` by 29 to 68 mV/V of ``vin_low`` over the corners (design
review, R17). We keep the reference on ``vin_low`` and give ``mc`` a self-cascode: ``mct`` has the
same gate as ``mc`` and 200 times its width over length, so it holds ``mc``'s drain about U_T ln
201 above ``a`` at every temperature. The alternative, supplying the reference from ``vout`` with
a start-up path from ``vin_low``, would leave the reference's bench and its rows without a supply
of their own until the loop is built, and would tie the reference's start-up to the regulator's. A
cascode on the PTAT follower ``mf`` as well was tried once and left out, because ``a`` itself
still moved with ``vin_low``; that run's script was not kept, so its figures are not given.

The design target for the line sensitivity of ``vref`` is 3 mV/V of ``vin_low``. It is not met:
see the results below. The remaining sensitivity comes through the DIBL of ``mc`` (3 µm long),
whose drain ``mct`` holds only to first order.

Sizing
------

``python -m cuecells.sizing reference`` writes ``cells/reference/sizes.toml``, from which
``python -m cuecells.netlist reference`` writes the schematic ``cells/reference/reference.spice``
and ``klayout -zz -rd cell=reference -r cuecells/layout/build_cell.py`` the layout. The design
code is in ``cuecells/blocks/reference/``: ``circuit.py`` (device list), ``simulation.py``
(ngspice runs over temperature), ``model.py`` (fitted laws and the core's operating point) and
``solve.py`` (the grid, the choice and the checks).

#. ngspice runs the whole cell over a grid of K (3 to 12 units of ``mf`` over two of ``mr``)
   and K' (``mh`` 0.30 µm to 0.60 µm wide in 25 nm steps, 0.45 µm long) at all five corners,
   each swept from 125 °C down to -40 °C.
#. Sizings that leave a pair device under 4 U_T of V_DS at its temperature at any corner are
   dropped, and the one with the smallest box TC at its worst corner is kept (a tie goes to the
   smaller mean TC, then to the earlier sizing). ``make crossings`` uses the same choice.
#. The laws of every device of the core, fitted from ngspice sweeps of the kit's models at the
   drawn sizes (slope factor, threshold and its temperature terms, current prefactor, body and
   DIBL terms), predict ``vref(T)`` for the same K at three HV widths and at the chosen one. The
   report gives the model's TC beside the simulated one. The choice rests on the simulation,
   because a 1 mV error in ``vref`` is already 40 ppm/°C here and the laws miss the gate current
   that flows into ``a`` at -40 °C. At the chosen sizing the model gives 52.5 ppm/°C at ``tt``
   against 45.4 simulated, but 139 against 68.5 at ``ff_high_cold`` (the ``[design]`` table of
   ``sizes.toml``); the second is a listed test miss.
#. The code recomputes the paper's figure, 0.34 mV over -40 °C to 130 °C on 50 mV, as
   40 ppm/°C.

The chosen sizing is then judged on its own runs: every pair device at 4 U_T or more at every
corner, and its worst box TC within the limit of the specification's ``reference_tc`` row.
``sizes.toml`` is written only when both hold. The sizing exits non-zero and writes nothing when
a check fails or when no sizing of the grid keeps 4 U_T. Corners, supplies and limits come from
``signoff/regulator.limits.toml`` and ``signoff/regulator.toml``.

Results
-------

The figures below come from ``signoff run signoff/regulator.toml`` on commit ``fa02156``, on
the extracted layout (Magic, C only), at the sizing that ``make sizing`` wrote to
``cells/reference/sizes.toml``: K = 3 (six ``mf`` units over two ``mr`` units) and ``mh``
0.30/0.45 µm (K' = 0.25). The table and the sample figures were read from that run's ``reftemp``
logs by ``python3 benches/studies/reference_results.py``. The sizing's own schematic figures,
with the model's prediction beside them, are in the ``[design]`` table of ``sizes.toml``.

=================  ==========  ===========  =============  ===========  ============
corner             vref 27 °C  TC (ppm/°C)  line (mV/V)    I at 27 °C   I at 125 °C
=================  ==========  ===========  =============  ===========  ============
``tt``             159.8 mV    48.0         9.5            6.7 nA       30.1 nA
``ss_low_hot``     166.9 mV    49.3         11.5           3.4 nA       19.0 nA
``ff_high_cold``   151.7 mV    91.2         8.1            11.9 nA      52.4 nA
``sf_low_cold``    163.1 mV    51.9         10.4           4.8 nA       23.8 nA
``fs_high_hot``    155.9 mV    59.1         8.7            9.0 nA       38.5 nA
=================  ==========  ===========  =============  ===========  ============

* The specification's limit on the TC is 150 ppm/°C. The 40 Monte Carlo samples at ``tt`` gave
  25.9 to 116.5 ppm/°C (mean 63.2, sigma 23.3), and ``vref`` 157.9 mV with a sigma of 4.10 mV.
* ``vref``'s spread over the five corners at 27 °C is 15.2 mV. With 4 sigma of mismatch, the
  divider's trim must cover about 48 mV of ``vref``, times its error gain at ``vout``.
* ``vref`` at the end of a 2 s start-up transient from zero lies within 0.06 mV of its DC value
  at every corner (worst at ``sf_low_cold``). At -40 °C the CTAT branch charges about 1 pF of
  ``mf`` gate with picoamperes, which is why the transient is 2 s long.
* The box TC recomputed from the bench's swept data by ``cuecells.measure`` agrees with the
  deck's within 0.003 ppm/°C.
* The line sensitivity is 8 to 11 mV/V against the 3 mV/V design target, so that target is
  not met.
* The design target of 50 ppm/°C at ``tt`` is met (48.0). The supply current stays under the
  100 nA target at ``fs_high_hot`` (38.5 nA at 125 °C); the sign-off's ``reference_current``
  row reads the 27 °C value, and the bench prints the 125 °C value as ``iref_hot_na``.
* The layout takes 4431 µm² (the sign-off's ``reference.area_um2``), most of it the 64 µm PTAT
  units.

After extraction the TC at ``ff_high_cold`` rose from 68.5 ppm/°C (schematic) to 91.2 ppm/°C,
and we have not yet found which extracted parameter moves it. One candidate is known: Magic gives
the capacitors ``ma1`` and ``ma2``, whose source and drain share a net, the Metal1 area and
perimeter of that whole net as their source area and perimeter. The layout cannot avoid it,
because a capacitor's source and drain must be one net for LVS. An earlier one-off run that wrote
the drawn values back moved the TC little, but its script was not kept, so the effect is not
measured here and the cause stays open.

Crossings
---------

``make crossings`` (``python -m cuecells.blocks.reference.crossings``) runs the sizing's deck at
every process with ``vin_low`` at both 0.45 V and 0.55 V, the lowest and highest of the
specification's corners, which the corners themselves do not combine. On the schematic:

=======  ==========  ==========  ==========  ==========  ==========
vin_low  ``tt``      ``ss``      ``ff``      ``sf``      ``fs``
=======  ==========  ==========  ==========  ==========  ==========
0.45 V   43.0        58.6        112.0       24.7        75.0
0.55 V   108.5       236.5       68.5        162.3       77.0
=======  ==========  ==========  ==========  ==========  ==========

(box TC in ppm/°C; every pair device keeps 4 U_T in all ten cases). The slow and
slow-fast processes at 0.55 V break the 150 ppm/°C limit. At -40 °C the CTAT branch carries a
few picoamperes at these corners, and gate tunnelling from ``vin_low`` through the drain overlap
of the wide cascode ``mct`` into node ``a`` grows with ``vin_low``. Two attempts to mend it
were run with ``python -m cuecells.blocks.reference.crossings --grid L``, which solves the sizing
grid over the ten crossings alone with the sizing's own choice and exits non-zero when no sizing
keeps 4 U_T:

* with the 1 µm cascode, the best sizing over all ten cases still reaches 174.5 ppm/°C
  (K = 3, ``mh`` 0.325 µm);
* a shorter cascode would leak less for its strength, but at 0.5 µm (``--grid 0.5``) no sizing
  of the grid keeps 4 U_T on ``mc``, because the shorter device's higher threshold weakens the
  cascode.

The case stays listed in ``signoff/pending`` (``cuecells:study:crossings``). Mending it needs a
change at node ``a``: a cascode gate that is not on ``a``, or more CTAT current per unit of
cascode width.
