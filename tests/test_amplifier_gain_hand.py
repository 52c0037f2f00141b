"""The amp bench's gain at tt and 27 C against a hand calculation from the operating point.

First stage: vx = vref + vd moves the two inverters by -vd/2 and +vd/2 about their common mode,
which the tails and the common-mode loop hold; sp and sn stay put, so each side is an inverter
with its source grounded: comp rises by A1 vd/2 and xo falls by as much, and comp - xo = A1 vd with

    A1 = (gm_mna + gm_mpa) / (gds_mna + gds_mpa).

Second stage: a PMOS pair on comp and xo into an NMOS mirror, the five-transistor amplifier. With
s2 held, m2a takes gm_m2a (comp - xo)/2 out of gate, and m2b puts as much into d2, which m2d
mirrors out of gate: gate moves by -gm_m2a (comp - xo) / g_gate, where g_gate is the conductance
at gate, gds_m2a + gds_m2d. The sink's gate is on gate but its drain is held at 0.5 V, so its gds
loads no node that moves and is left out. With the bench's gain taken as -d gate / d vd,

    gain = A1 gm_m2a / (gds_m2a + gds_m2d).
"""

import pytest

from cuecells import blocks
from cuecells.spice import LOG_NAME, read_deck_value, run_deck

SINK_A = 2e-6
TOLERANCE = 1.5

LV_N, LV_P, HV_N = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"
DEVICES = {"mna": LV_N, "mpa": LV_P, "m2a": LV_P, "m2d": HV_N}


def parameter(device, quantity):
    return f"@n.xamp.x{device}.n{DEVICES[device]}[{quantity}]"


def deck() -> str:
    return "\n".join([
        "* amplifier gain by hand, tt at 27 C",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerMOShv.lib mos_tt",
        f".include {blocks.netlist_path('reference')}",
        f".include {blocks.netlist_path('amplifier')}",
        "vrail rail 0 dc 1.05",
        "vamp amp_rail 0 dc 1.05",
        "xref rail vref pbias nbias 0 reference",
        "vd vx vref dc 0",
        "xamp amp_rail vref vx pbias nbias gate comp 0 amplifier",
        "vsink drain 0 dc 0.5",
        "xsink drain gate 0 0 sg13_lv_nmos w=1u l=4u",
        ".control",
        "set num_threads=1",
        "option reltol=1e-4",
        # coarse, medium and fine sweeps about the 2 uA point, as in the bench
        "dc vd -30m 30m 1m",
        f"meas dc coarse when i(vsink)=-{SINK_A:g}",
        "let low = coarse - 1.5m",
        "let high = coarse + 1.5m",
        'set low = "$&low"',
        'set high = "$&high"',
        "dc vd $low $high 20u",
        f"meas dc medium when i(vsink)=-{SINK_A:g}",
        "let low = medium - 40u",
        "let high = medium + 40u",
        'set low = "$&low"',
        'set high = "$&high"',
        "dc vd $low $high 1u",
        "let slope = -deriv(v(gate))",
        f"meas dc balance when i(vsink)=-{SINK_A:g}",
        f"meas dc bench_gain find slope when i(vsink)=-{SINK_A:g}",
        'set balance = "$&balance"',
        "alter vd dc = $balance",
        "op",
        "let sink_current = -i(vsink)",
        "print sink_current",
        *[f"print {parameter(device, quantity)}" for device in DEVICES for quantity in ("gm", "gds")],
        ".endc",
        ".end",
    ]) + "\n"


def test_gain_at_tt_against_the_hand_calculation(tmp_path):
    run_deck(deck(), tmp_path, timeout_s=120)
    log = tmp_path / LOG_NAME

    def value(name):
        number = read_deck_value(log, name)
        assert number > 0, f"{name} is {number}"
        return number

    def small_signal(device, quantity):
        return value(parameter(device, quantity))

    assert value("sink_current") == pytest.approx(SINK_A, rel=0.01)
    gm = {device: small_signal(device, "gm") for device in DEVICES}
    gds = {device: small_signal(device, "gds") for device in DEVICES}

    first = (gm["mna"] + gm["mpa"]) / (gds["mna"] + gds["mpa"])
    second = gm["m2a"] / (gds["m2a"] + gds["m2d"])
    ratio = first * second / value("bench_gain")
    assert 1 / TOLERANCE < ratio < TOLERANCE, f"hand gain {first * second:.4g} over bench gain: {ratio:.3f}"
