"""First topology runs of the amplifier: how its outputs find their common-mode level.

    python benches/studies/amplifier_topology.py [--cases tt:27,ss:-40,ff:125] [--variants NAME,...]

Each variant is the inverter-input core (PMOS tail from pbias, inverters on vref and vx) with one
way of setting the outputs' common mode. The committed reference supplies vref, pbias and nbias on
a 1.05 V rail, and a 1/1 um LV NMOS on gate, its drain at 0.5 V, stands in for the driver's sink.
vx is swept by +-10 mV about vref in build/studies/amplifier_topology/, for each variant at each
case (process and temperature). The table gives, at balance, both outputs, the tail nodes, the
gain from vx to gate and the amplifier's own supply current. A run that fails or a missing column
is an error.
"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cuecells import blocks, kit  # noqa: E402
from cuecells.spice import LOG_NAME, SpiceError, read_deck_value, run_deck  # noqa: E402

FOLDER = Path("build/studies/amplifier_topology")
LV_N, LV_P, HV_N, HV_P = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"
SWEEP = "sweep.dat"
COLUMNS = ("gate", "comp", "sp", "sn", "isupply")


def device(name, d, g, s, b, model, w, l):
    return f"x{name} {d} {g} {s} {b} {model} w={w:g}u l={l:g}u"


def load(width, length, ratio):
    """Outer diode inverters and inner cross-coupled ones, the inner at ratio of the outer's strength."""
    lines = []
    for node, other in (("comp", "gate"), ("gate", "comp")):
        lines += [device(f"mlpo_{node}", node, node, "vdd", "vdd", LV_P, width, length),
                  device(f"mlno_{node}", node, node, "vss", "vss", LV_N, width, length),
                  device(f"mlpi_{node}", node, other, "vdd", "vdd", LV_P, width, length / ratio),
                  device(f"mlni_{node}", node, other, "vss", "vss", LV_N, width, length / ratio)]
    return lines


def loop(units, half_width, reference_width):
    """The common-mode loop with its tail, mirror and NMOS tail scaled to units of the unit current."""
    lines = [device("mca", "cd", "comp", "cs", "vss", LV_N, half_width, 8),
             device("mcb", "cd", "gate", "cs", "vss", LV_N, half_width, 8),
             device("mcr1", "vdd", "vref", "cs", "vss", LV_N, reference_width, 8),
             device("mcr2", "vdd", "vref", "cs", "vss", LV_N, reference_width, 8),
             device("mcp", "cd", "cd", "vdd", "vdd", LV_P, 1, 4),
             device("mcq", "cn", "cd", "vdd", "vdd", LV_P, 1, 4)]
    for index in range(units):
        lines += [device(f"mct{index}", "cs", "nbias", "vss", "vss", LV_N, 0.3, 20),
                  device(f"mcn{index}", "cn", "cn", "vss", "vss", HV_N, 4, 4),
                  device(f"mtn{index}", "sn", "cn", "vss", "vss", HV_N, 4, 4),
                  device(f"mtp{index}", "sp", "pbias", "vdd", "vdd", HV_P, 6, 1.5)]
    return lines


def self_cascode_core(n_size, ratio, p_size):
    """NMOS inputs as a lower device and an upper one ratio times wider on the same gate."""
    (nw, nl), (pw, pl) = n_size, p_size
    return [device("mpa", "comp", "vref", "sp", "sp", LV_P, pw, pl),
            device("mna", "xa", "vref", "sn", "vss", LV_N, nw, nl),
            device("mnau", "comp", "vref", "xa", "vss", LV_N, nw * ratio, nl),
            device("mpb", "gate", "vx", "sp", "sp", LV_P, pw, pl),
            device("mnb", "xb", "vx", "sn", "vss", LV_N, nw, nl),
            device("mnbu", "gate", "vx", "xb", "vss", LV_N, nw * ratio, nl)]


def core(n_size, p_size):
    (nw, nl), (pw, pl) = n_size, p_size
    return [device("mpa", "comp", "vref", "sp", "sp", LV_P, pw, pl),
            device("mna", "comp", "vref", "sn", "vss", LV_N, nw, nl),
            device("mpb", "gate", "vx", "sp", "sp", LV_P, pw, pl),
            device("mnb", "gate", "vx", "sn", "vss", LV_N, nw, nl)]


PMOS_TAIL = [device("mtp", "sp", "pbias", "vdd", "vdd", HV_P, 6, 1.5)]
NMOS_TAIL = [device("mtn", "sn", "nbias", "vss", "vss", LV_N, 0.3, 20)]
FEEDBACK = [device("mcfa", "sp", "comp", "vdd", "vdd", LV_P, 0.15, 20),
            device("mcfb", "sp", "gate", "vdd", "vdd", LV_P, 0.15, 20)]

# The outputs' halves against two units on vref steer a unit current into an HV NMOS mirror that
# is the whole NMOS tail, so the outputs settle where the halves carry a share set by the ratios.
# The mirror is HV because an LV NMOS of 0.3/20 um leaks about 2.4 nA at V_GS = 0 at ff, 125 C.
LOOP = [device("mca", "cd", "comp", "cs", "vss", LV_N, 1, 8),
        device("mcb", "cd", "gate", "cs", "vss", LV_N, 1, 8),
        device("mcr1", "vdd", "vref", "cs", "vss", LV_N, 1, 8),
        device("mcr2", "vdd", "vref", "cs", "vss", LV_N, 1, 8),
        device("mct", "cs", "nbias", "vss", "vss", LV_N, 0.3, 20),
        device("mcp", "cd", "cd", "vdd", "vdd", LV_P, 1, 4),
        device("mcq", "cn", "cd", "vdd", "vdd", LV_P, 1, 4),
        device("mcn", "cn", "cn", "vss", "vss", HV_N, 4, 4),
        device("mtn", "sn", "cn", "vss", "vss", HV_N, 4, 4)]

# name: (how the common mode is set, devices)
VARIANTS = {
    "paper_load": ("both tails fixed; load 0.3/8 NMOS, 0.6/8 PMOS, inner at 0.9",
                   PMOS_TAIL + NMOS_TAIL + core((4, 2), (8, 2)) + load(0.3, 8, 0.9)),
    "tail_on_outputs": ("two PMOS tail units; NMOS tail halves 1/4 gated by the outputs, no load",
                        PMOS_TAIL + [PMOS_TAIL[0].replace("xmtp", "xmtp2")]
                        + [device("mtna", "sn", "comp", "vss", "vss", LV_N, 1, 4),
                           device("mtnb", "sn", "gate", "vss", "vss", LV_N, 1, 4)] + core((4, 4), (8, 4))),
    "weak_load": ("both tails fixed; load 0.15/40, inner at 0.97",
                  PMOS_TAIL + NMOS_TAIL + core((1, 8), (2, 8)) + load(0.15, 40, 0.97)),
    "feedback_halves": ("both tails fixed, NMOS tail doubled; PMOS halves 0.15/20 gated by the outputs, no load",
                        PMOS_TAIL + NMOS_TAIL + [NMOS_TAIL[0].replace("xmtn", "xmtn2")] + FEEDBACK
                        + core((1, 8), (2, 8))),
    "feedback_halves_load": ("as above, with the weak load",
                             PMOS_TAIL + NMOS_TAIL + [NMOS_TAIL[0].replace("xmtn", "xmtn2")] + FEEDBACK
                             + core((1, 8), (2, 8)) + load(0.15, 40, 0.97)),
    "common_mode_loop": ("PMOS tail fixed; NMOS tail set by a loop that holds the outputs near vref, no load",
                         PMOS_TAIL + LOOP + core((0.3, 8), (0.6, 8))),
    "self_cascode": ("the loop at four unit currents; NMOS inputs self-cascoded, upper ten times wider",
                     loop(4, 1, 2) + self_cascode_core((0.15, 32), 10, (0.15, 16))),
    "self_cascode_long": ("as above, NMOS inputs 0.15/64 um with the upper forty times wider",
                          loop(4, 1, 2) + self_cascode_core((0.15, 64), 40, (0.15, 16))),
}


def cases(text):
    """Process and temperature pairs from 'tt:27,ss:-40'."""
    found = []
    for item in text.split(","):
        process, _, temp = item.partition(":")
        try:
            kit.section(process)
            found.append((process, float(temp)))
        except ValueError:
            raise ValueError(f"not a case of process:temperature: {item!r}") from None
    return found


def deck(lines, process, temp_c):
    reference = blocks.netlist_path("reference").resolve()
    return "\n".join([
        f"* amplifier topology run, {process} at {temp_c:g} C",
        kit.library_line(LV_N, kit.section(process)),
        kit.library_line(HV_P, kit.section(process)),
        f".include {reference}",
        f".temp {temp_c}",
        ".subckt amplifier vdd vref vx pbias nbias gate comp vss",
        *lines,
        ".ends",
        "vrail rail 0 dc 1.05",
        "vamp amprail 0 dc 1.05",
        "xref rail vref pbias nbias 0 reference",
        "vd vx vref dc 0",
        "xamp amprail vref vx pbias nbias gate comp 0 amplifier",
        "vsink drain 0 dc 0.5",
        f"xsink drain gate 0 0 {LV_N} w=1u l=1u",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "dc vd -0.01 0.01 0.0001",
        "let isupply = -i(vamp)",
        f"wrdata {SWEEP} v(gate) v(comp) v(xamp.sp) v(xamp.sn) isupply",
        "op",
        *[f"print @n.xamp.{device}.n{model}[{quantity}]"
          for device, model in (("xmna", LV_N), ("xmpa", LV_P)) for quantity in ("gm", "gds")],
        ".endc",
        ".end",
    ]) + "\n"


def intrinsic_gains(log):
    """gm / gds of the NMOS and the PMOS input device at balance, from the deck's op."""
    gains = {}
    for device, model in (("xmna", LV_N), ("xmpa", LV_P)):
        gm, gds = (read_deck_value(log, f"@n.xamp.{device}.n{model}[{quantity}]") for quantity in ("gm", "gds"))
        if not gds > 0 or not math.isfinite(gm):
            raise ValueError(f"{device}: gm {gm}, gds {gds}")
        gains[device] = gm / gds
    return gains


def balance(table):
    """Figures at vx = vref, the gain from the two neighbouring points."""
    if table.ndim != 2 or table.shape[1] != len(COLUMNS) + 1 or len(table) < 3:
        raise ValueError(f"the sweep has {table.shape} values, not rows of vd and {len(COLUMNS)} columns")
    middle = len(table) // 2
    if abs(table[middle, 0]) > 1e-9:
        raise ValueError(f"the sweep's middle point is at {table[middle, 0]} V, not at balance")
    values = dict(zip(COLUMNS, table[middle, 1:]))
    step = table[middle + 1, 0] - table[middle - 1, 0]
    values["gain"] = -(table[middle + 1, 1] - table[middle - 1, 1]) / step
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError(f"a figure at balance is not a number: {values}")
    return values


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python benches/studies/amplifier_topology.py")
    parser.add_argument("--cases", default="tt:27")
    parser.add_argument("--variants", default=",".join(VARIANTS))
    arguments = parser.parse_args(argv)
    try:
        chosen = cases(arguments.cases)
        names = arguments.variants.split(",")
        unknown = [name for name in names if name not in VARIANTS]
        if unknown:
            raise ValueError(f"unknown variant {unknown[0]!r}")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{'variant':<22} {'case':<9} {'gate V':>7} {'comp V':>7} {'sp V':>6} {'sn V':>6} {'gain':>7} "
          f"{'dB':>6} {'I nA':>6} {'gm/gds N':>8} {'gm/gds P':>8}")
    for name in names:
        lines = VARIANTS[name][1]
        for process, temp in chosen:
            folder = FOLDER / f"{name}_{process}_{temp:g}"
            try:
                table = run_deck(deck(lines, process, temp), folder, (SWEEP,))[SWEEP]
                values = balance(table)
                intrinsic = intrinsic_gains(folder / LOG_NAME)
            except (SpiceError, ValueError) as error:
                print(f"error: {name} at {process}, {temp:g} C: {error}", file=sys.stderr)
                return 1
            gain = values["gain"]
            decibels = 20 * math.log10(abs(gain)) if gain else -math.inf
            print(f"{name:<22} {process + ' ' + format(temp, 'g'):<9} {values['gate']:7.3f} {values['comp']:7.3f} "
                  f"{values['sp']:6.3f} {values['sn']:6.3f} {gain:7.1f} {decibels:6.1f} {values['isupply'] * 1e9:6.1f} "
                  f"{intrinsic['xmna']:8.0f} {intrinsic['xmpa']:8.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
