Reference
=========

The reference makes ``vref`` for the error amplifier from the 0.5 V rectifier tap ``vin_low``.
It is an all-MOS subthreshold circuit in three parts: a CTAT pair, a PTAT pair that adds its
slope in a branch of its own, and a bias source for the amplifier's tail currents. Every device
is an LV or HV MOS transistor of the kit, and the cell has no ideal element.

Ports
-----

==========  =========  ============================================================
port        direction  notes
==========  =========  ============================================================
``vin_low`` supply     0.45 V to 0.55 V, 0.433 V to 0.567 V in the line bench
``vref``    output     about 160 mV, labelled in the top cell
``pbias``   output     gate of the bias source's PMOS diode, for PMOS tail sources
``nbias``   output     gate of the bias source's NMOS diode, for NMOS tail sinks
``vss``     ground     substrate
==========  =========  ============================================================

Circuit
-------

The CTAT pair is the cell that measured best in the plan: an ``sg13_lv_nmos`` at V_GS = 0
(``mc``) feeds a diode-connected ``sg13_hv_nmos`` (``mh``). The leakage of ``mc`` biases
``mh``, so node ``a`` carries the threshold difference of the two devices. With both bodies on
the substrate and ``mc``'s source at ``a``, the weak-inversion laws give approximately

    a = (Vth_HV - Vth_LV) / n - U_T ln(S_HV / S_LV)

so K' = S_LV / S_HV sets the slope of ``a``. We size it with a clear negative slope: ``a``
falls from about 330 mV at -40 °C to about 270 mV at 125 °C. Four parallel units of
(``mct``, ``mc``, ``mh``) carry the branch, because a single unit put so little current into
``a`` at -40 °C that the gate tunnelling of the devices on that node set part of its level, and
its mismatch spread the TC of the 40 Monte Carlo samples up to 284 ppm/°C.

The PTAT pair is the follower ``mf`` (K units, gate on ``a``, source on ``vref``) over the
diode ``mr`` (two units). Both are LV NMOS of one unit size, so their thresholds cancel, and

    vref (1 + 1/n) = a / n + U_T ln K,   that is   vref = (a + n U_T ln K) / (n + 1)

The pair adds the positive slope that cancels the CTAT slope, so the TC depends on K, and
K = 1 leaves ``vref`` with about a third of ``a``'s slope. Because the pair sits in a branch of
its own and not under ``mh``'s source, ``a`` may stay CTAT and low, which leaves ``mc`` its
V_DS at 0.45 V and 125 °C. The units are 64 µm long: longer units lowered the worst-corner TC
in every grid we ran (16 µm: 97 ppm/°C, 32 µm: 97, 64 µm: 76, all with four CTAT units) and
cut the branch current.

The bias source is a five-transistor loop on ``vin_low``: the PMOS mirror ``mb1``/``mb2``,
the NMOS diode ``mb3`` and its 4x wider partner ``mb4``, and ``mb5``, whose gate is on ``vref``.
The loop settles where ``mb4``'s source sits U_T ln 4 above ground, and ``mb5`` then sets the
current, about 0.2 of the PTAT branch current. The loop also has a zero-current state, so the
HV NMOS ``ms1`` (0.3/4 µm) injects current into ``nbias`` while ``pbias`` sits near
``vin_low``, and is off with V_GS near zero once the loop runs. The paper's bias source has seven
devices; ours has five and the start-up device.

The averaging capacitors ``ma1`` (``a`` to ``vref``) and ``ma2`` (``vref`` to ``vss``) are LV
NMOS capacitors in the ratio of ``vref`` to ``a``. They set only the high-frequency response and
hold ``vref`` through the 960 MHz troughs of ``vin_low``. The DC level comes from the pairs.

Supply-insensitive drain
------------------------

The bare LV-over-HV cell moves ``a`` by 30 to 68 mV/V of ``vin_low``. We keep the reference on
``vin_low`` and give ``mc`` a self-cascode: ``mct`` has the same gate as ``mc`` and 200 times
its width over length, so it holds ``mc``'s drain about U_T ln 201 above ``a`` at every
temperature. The alternative, supplying the reference from ``vout`` with a start-up path from
``vin_low``, would leave the reference's bench and its rows without a supply of their own until
the loop is built, and would tie the reference's start-up to the regulator's. A cascode on the
PTAT follower ``mf`` as well was tried: it brings ``vref``'s line sensitivity from 10.3 to
6.3 mV/V, but ``a`` itself still moves about 11 mV/V, so the cascode was left out until ``a`` is
fixed.

The design target for the line sensitivity of ``vref`` is 3 mV/V of ``vin_low``. It is not met:
see the results below. The remaining sensitivity comes through the DIBL of ``mc`` (3 µm long),
whose drain ``mct`` holds only to first order.

Sizing
------

``python -m cuecells.sizing reference`` writes ``cells/reference/sizes.toml``, from which
``cells/reference/netlist.py`` writes the schematic and ``cells/reference/layout.py`` the layout.

#. ngspice runs the whole cell over a grid of K (3 to 12 units of ``mf`` over two of ``mr``)
   and K' (``mh`` 0.30 µm to 0.60 µm wide in 25 nm steps, 0.45 µm long) at all five corners,
   each swept from 125 °C down to -40 °C.
#. Sizings that leave a pair device under 4 U_T of V_DS at its temperature at any corner are
   dropped, and the one with the smallest box TC at its worst corner is kept.
#. The laws of every device of the core, fitted from ngspice sweeps of the kit's models at the
   drawn sizes (slope factor, threshold and its temperature terms, current prefactor, body and
   DIBL terms), predict ``vref(T)`` for the same K at three HV widths and at the chosen one. The
   report gives the model's TC beside the simulated one. The choice rests on the simulation,
   because a 1 mV error in ``vref`` is already 40 ppm/°C here and the laws miss the gate current
   that flows into ``a`` at -40 °C.
#. The code recomputes the paper's figure, 0.34 mV over -40 °C to 130 °C on 50 mV, as
   40 ppm/°C.

The sizing fails when the chosen sizing leaves a pair device under 4 U_T.
