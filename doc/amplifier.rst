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

``benches/studies/amplifier_topology.py`` runs eight variants, six ways of setting the common mode and two
with self-cascoded NMOS inputs. Each has the
committed reference supplying ``vref``, ``pbias`` and ``nbias``, and a 1/1 µm LV NMOS on
``gate`` (drain at 0.5 V). The figures below are its output on the commit that last changed it and this page.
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
``feedback_halves``       0.572     0.864     0.325     37.7    33          common mode held, gain
                                                                            31.5 dB
``feedback_halves_load``  0.386     0.902     0.318     7.5     164         the load undoes the
                                                                            feedback's level
``common_mode_loop``      0.626     0.877     0.319     55.7    48          common mode held near
                                                                            ``vref``, gain 34.9 dB
``self_cascode``          0.557     1.035     0.216     177.5   121         gain 45.0 dB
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

``self_cascode`` runs the loop at four unit currents (four units of the PMOS tail, the loop's tail,
mirror and NMOS tail each) and makes each NMOS input a self-cascode: a lower device of 0.15/32 µm
and an upper one ten times wider on the same gate, so that the lower one works as a degeneration
and the upper one as a cascode without a bias of its own. Its PMOS inputs are 0.15/16 µm.
``self_cascode_long`` has NMOS inputs of 0.15/64 µm with the upper device forty times wider.

The four variants that hold their common mode, at the corners (``--cases`` with every process at
-40 °C and 125 °C). The last two columns are gm/gds of the NMOS and the PMOS input device at
balance:

==================  ========  =====  =====  =====  =====  ========  ========
variant             case      sp V   sn V   gain   dB     gm/gds N  gm/gds P
==================  ========  =====  =====  =====  =====  ========  ========
feedback_halves     tt 27     0.864  0.325  37.7   31.5   41        901
feedback_halves     ss -40    0.962  0.242  43.7   32.8   48        1303
feedback_halves     ss 125    0.804  0.390  27.2   28.7   30        354
feedback_halves     ff -40    0.864  0.298  47.0   33.4   55        584
feedback_halves     ff 125    0.744  0.448  0.9    -0.8   34        1
feedback_halves     sf -40    0.880  0.251  48.7   33.8   54        763
feedback_halves     sf 125    0.743  0.410  1.1    0.9    34        1
feedback_halves     fs -40    0.945  0.288  43.3   32.7   48        1089
feedback_halves     fs 125    0.794  0.431  25.2   28.0   29        256
common_mode_loop    tt 27     0.877  0.319  55.7   34.9   62        675
common_mode_loop    ss -40    0.976  0.224  70.5   37.0   89        573
common_mode_loop    ss 125    0.824  0.371  35.6   31.0   47        147
common_mode_loop    ff -40    0.866  0.306  62.5   35.9   71        624
common_mode_loop    ff 125    0.719  0.458  12.4   21.9   23        25
common_mode_loop    sf -40    0.885  0.240  66.2   36.4   76        729
common_mode_loop    sf 125    0.730  0.397  15.6   23.8   44        23
common_mode_loop    fs -40    0.958  0.289  65.8   36.4   75        708
common_mode_loop    fs 125    0.810  0.433  36.1   31.2   45        157
self_cascode        tt 27     1.035  0.216  177.5  45.0   2         1411
self_cascode        ss -40    1.047  0.198  517.5  54.3   8         2253
self_cascode        ss 125    1.028  0.246  204.9  46.2   4         1231
self_cascode        ff -40    1.025  0.180  147.4  43.4   1         1036
self_cascode        ff 125    0.953  0.276  84.5   38.5   1         198
self_cascode        sf -40    1.031  0.129  279.6  48.9   4         1230
self_cascode        sf 125    0.958  0.228  130.3  42.3   3         309
self_cascode        fs -40    1.046  0.247  165.4  44.4   1         1857
self_cascode        fs 125    1.025  0.298  96.9   39.7   2         1089
self_cascode_long   tt 27     1.035  0.178  565.5  55.0   12        1391
self_cascode_long   ss -40    1.047  0.180  947.9  59.5   98        2238
self_cascode_long   ss 125    1.028  0.204  389.9  51.8   35        1219
self_cascode_long   ff -40    1.025  0.138  369.7  51.4   5         1021
self_cascode_long   ff 125    0.953  0.222  130.3  42.3   4         173
self_cascode_long   sf -40    1.031  0.088  921.5  59.3   31        1220
self_cascode_long   sf 125    0.958  0.175  256.9  48.2   17        287
self_cascode_long   fs -40    1.046  0.227  543.2  54.7   7         1837
self_cascode_long   fs 125    1.025  0.255  105.5  40.5   6         1083
==================  ========  =====  =====  =====  =====  ========  ========

For the self-cascodes the NMOS column is the lower device's, which works in triode by design.

Two limits show. The LV NMOS input has a gm/gds of only 23 to 89 at these currents, lengths of 8 µm
included, while the LV PMOS reaches several hundred, so the NMOS input's output conductance sets
the gain near 35 dB wherever both inputs are saturated. And at 125 °C in the fast corners the two
inputs' gate-source voltages add up to under 0.3 V (``sp`` minus ``sn``), which leaves too little
for both to keep 4 U_T of drain-source voltage, so the PMOS input leaves saturation and the gain
falls to 12 to 16. The self-cascode removes most of the first limit and narrower inputs ease the
second. ``self_cascode_long`` reaches 51 dB to 60 dB at every cold corner and at ``ss`` and
125 °C, but gives 42.3 dB at ``ff``, 48.2 dB at ``sf`` and 40.5 dB at ``fs``, each at 125 °C,
against 50 dB. There the lower NMOS takes most of the drain-source voltage, and the upper one, whose
body is on ground, leaves saturation first (an operating point run by hand at ``fs`` and 125 °C,
not kept). Its PMOS tail has only 3 mV to 25 mV across it at the cold corners, so there
the loop's NMOS tail alone sets the current. A search over input lengths, self-cascode ratios, tail currents
and the loop's level was run by hand and not kept as a script. None of its sizings gained more
than about 1 dB over ``self_cascode_long`` at the worst corner, and raising the outputs' level by
narrower or longer halves made ``ff`` and ``sf`` at 125 °C worse.

Bench
-----

``benches/amp.sp`` is drafted for the rows of the amplifier and is not in the sign-off yet. It
holds the reference and the amplifier on 1.05 V rails of their own, the sink with its drain at
0.5 V, and a servo that sets ``vx`` for each sink current (0.2 µA, 2 µA and 4 µA). The gain comes
from the servoed points at 0.99 and 1.01 times each current at -40 °C, 27 °C and 125 °C, and the
offset drift from a temperature sweep at 2 µA. ``sense``, ``boost``, the rail sensitivity of the
offset and the open-loop response with 1 pF on ``comp`` are taken with the servo opened. A figure
whose servo missed its current, or whose analysis failed, is not printed. It has been run only on
the first stand-in core and on behavioural stand-ins in a scratch folder, not on a design of this
page, so no figure of it is given. ``boost`` reads the NMOS input devices by their schematic
names and will not find them in an extracted netlist.

Next step
---------

The single inverter stage does not reach 50 dB at 125 °C in the corners with a fast device, on a
1.05 V rail with its inputs at ``vref``. The candidates for the next attempt are these:

- a second gain stage inside the cell;
- an inner cross-coupled pair on the tail nodes that cancels part of the remaining output
  conductance. By a hand estimate from the gains above it must carry under 1 % of the input
  current, which a minimum-width device gated near ``vref`` cannot do, so it needs a current of
  its own;
- an upper NMOS that does not lose its saturation when hot, and a look at why the PMOS tail has
  so little voltage across it at the cold corners.

The sink's size must then put its gate near the outputs' level (0.51 V to 0.64 V in
``self_cascode_long``) at 2 µA. The adaptive bias is not built in any variant yet.
