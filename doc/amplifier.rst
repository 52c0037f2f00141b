Amplifier
=========

The amplifier compares ``vref`` with the divider tap ``vx`` and drives the gate of the driver's
LV NMOS sink. It follows the paper's Section 4: two inverters whose gates are the inputs share a
PMOS and an NMOS tail, winner-take-all circuits raise the tail currents when the inputs differ, and
a load of four inverters (two diode-connected, two cross-coupled) raises the output impedance.
It runs on ``vout`` (1.05 V), and its tails take the reference's ``pbias`` and ``nbias``.

The amplifier is not designed yet. This page holds the topology runs made so far and what they
show, so that the next step starts from them. No cell, sizing, layout or sign-off row of the
amplifier exists, and every ``amplifier_*`` row stays in ``signoff/pending``.

Ports
-----

The planned ports of the subcircuit ``amplifier``:

==========  =========  ==========================================================================
port        direction  notes
==========  =========  ==========================================================================
``vdd``     supply     ``vout`` in the regulator, 1.05 V
``vref``    input      from the reference, 532 mV to 541 mV over the corners
``vx``      input      the divider tap; ``gate`` falls when ``vx`` rises above ``vref``
``pbias``   input      the reference's HV PMOS mirror gate
``nbias``   input      the reference's LV NMOS diode gate
``gate``    output     the output of the ``vx`` inverter, to the sink's gate
``comp``    internal   the output of the ``vref`` inverter, for the compensation capacitor from
                       ``vout`` (it moves against ``gate``, so the capacitor splits the poles)
``vss``     ground     substrate
==========  =========  ==========================================================================

Common mode of the outputs
--------------------------

Both tails are current sources, so nothing in the core sets the level at which the two outputs
sit. In the paper the diode-connected inverters of the load set it. They must then carry at least
the difference between the PMOS and the NMOS tail currents, and that difference is not small,
since the tails are an HV PMOS unit on ``pbias`` and an LV NMOS unit on ``nbias``. The diodes'
conductance enters the differential gain reduced by the cross-coupled inverters, so the gain is
roughly

    A = 1 / (x (1 - r))

where x is the tail mismatch as a fraction of the tail current and r the strength of the inner
inverters over the outer ones. With x = 10 % and r = 0.9 that is 100, against the 316 (50 dB)
of ``amplifier_gain``. An r closer to 1 makes the load bistable once mismatch between inner and
outer devices exceeds 1 - r. Load inverters on the rails also carry a current that no bias sets,
which grows many times over from -40 °C to 125 °C.

``benches/studies/amplifier_topology.py`` runs six ways of setting the common mode. Each has the
committed reference supplying ``vref``, ``pbias`` and ``nbias``, and a 1/1 µm LV NMOS on
``gate`` (drain at 0.5 V). The figures below are its output on the commit that added this page.
At ``tt`` and 27 °C:

========================  ========  ========  ========  ======  ==========  =========================
variant                   gate V    sp V      sn V      gain    supply nA   outcome
========================  ========  ========  ========  ======  ==========  =========================
``paper_load``            0.379     0.755     0.370     0.2     845         load far stronger than
                                                                            the tails
``tail_on_outputs``       0.160     0.796     0.159     0.0     31          NMOS inputs in triode
``weak_load``             0.354     0.837     0.327     1.1     116         outputs pulled down onto
                                                                            ``sn``, NMOS inputs in
                                                                            triode
``feedback_halves``       0.572     0.864     0.325     37.8    33          common mode held, gain
                                                                            31.5 dB
``feedback_halves_load``  0.386     0.902     0.318     7.5     164         the load undoes the
                                                                            feedback's level
``common_mode_loop``      0.626     0.877     0.319     55.1    48          common mode held near
                                                                            ``vref``, gain 34.8 dB
========================  ========  ========  ========  ======  ==========  =========================

``paper_load`` has both tails fixed and a load of 0.3/8 µm NMOS and 0.6/8 µm PMOS with the inner
inverters at 0.9 of the outer ones. ``tail_on_outputs`` gates two NMOS tail halves by the
outputs, which sets the common mode at the tail's own gate voltage, below where the NMOS inputs
can stay saturated with ``vref`` at 537 mV. ``weak_load`` has a load of 0.15/40 µm with the inner
inverters at 0.97. ``feedback_halves`` doubles the NMOS tail and adds two LV PMOS halves of
0.15/20 µm beside the PMOS tail, gated by the two outputs. They supply whatever the NMOS tail
needs beyond the PMOS tail, so the outputs settle where the halves carry that current.
``common_mode_loop`` keeps the PMOS tail and makes the whole NMOS tail an HV NMOS mirror driven by
a small pair, the two outputs' halves against two units on ``vref``, so the outputs settle a few
tens of millivolts from ``vref`` at every corner. The mirror is HV because the LV NMOS tail units
of an earlier try leaked as much as the PMOS tail carried at ``ff`` and 125 °C.

The two variants that hold their common mode, at the corners (``--cases`` with every process at
-40 °C and 125 °C). The last two columns are gm/gds of the NMOS and the PMOS input device at
balance:

==================  ========  =====  =====  =====  =====  ========  ========
variant             case      sp V   sn V   gain   dB     gm/gds N  gm/gds P
==================  ========  =====  =====  =====  =====  ========  ========
feedback_halves     tt 27     0.864  0.325  37.8   31.5   41        901
feedback_halves     ss -40    0.962  0.242  43.8   32.8   48        1303
feedback_halves     ss 125    0.804  0.390  27.1   28.7   30        354
feedback_halves     ff -40    0.864  0.298  47.0   33.4   55        584
feedback_halves     ff 125    0.744  0.448  0.9    -0.8   34        1
feedback_halves     sf -40    0.880  0.251  48.3   33.7   54        763
feedback_halves     sf 125    0.743  0.410  1.1    0.9    34        1
feedback_halves     fs -40    0.945  0.288  43.4   32.7   48        1089
feedback_halves     fs 125    0.794  0.431  25.0   28.0   29        256
common_mode_loop    tt 27     0.877  0.319  55.1   34.8   62        675
common_mode_loop    ss -40    0.976  0.224  69.4   36.8   89        573
common_mode_loop    ss 125    0.824  0.371  35.8   31.1   47        147
common_mode_loop    ff -40    0.866  0.306  61.2   35.7   71        624
common_mode_loop    ff 125    0.719  0.458  12.3   21.8   23        25
common_mode_loop    sf -40    0.885  0.240  65.3   36.3   76        729
common_mode_loop    sf 125    0.730  0.397  15.7   23.9   44        23
common_mode_loop    fs -40    0.958  0.289  64.5   36.2   75        708
common_mode_loop    fs 125    0.810  0.433  35.9   31.1   45        157
==================  ========  =====  =====  =====  =====  ========  ========

Two limits show. The LV NMOS input has a gm/gds of only 23 to 89 at these currents, lengths of 8 µm
included, while the LV PMOS reaches several hundred, so the NMOS input's output conductance sets
the gain near 35 dB wherever both inputs are saturated. And at 125 °C in the fast corners the two
inputs' gate-source voltages add up to under 0.3 V (``sp`` minus ``sn``), which leaves too little
for both to keep 4 U_T of drain-source voltage, so the PMOS input leaves saturation and the gain
falls to 12 to 16.

Next step
---------

The common-mode loop on the NMOS tail is the base to build on. It holds the outputs near ``vref``
at every corner, so the load inverters, if they stand on the tail nodes, would see the inputs' own
bias and carry a share set by their sizes. The gain must rise by about 15 dB. The candidates are an
inner cross-coupled pair that cancels part of the NMOS input's output conductance (its share
follows the tail current, so its cancellation holds over the corners if the outputs stay near
``vref``), and narrower input devices, whose larger gate-source voltages widen the room between
``sp`` and ``sn`` when hot. The sink's size must then put its gate near the outputs' level (about
0.6 V) at 2 µA. The adaptive bias is not built in any variant yet.
