# ==============================================================================
# generate_ladder.py  writes circuits/ladder.sp
# ==============================================================================

import sys
from pathlib import Path

TAPS = 256
BITS = 8
UNIT_OHMS = 40
BOTTOM_UNITS = 416        # 416 / (416 + 255) puts tap 0 at 0.62 VDD
SWITCH_FINS = 1
STACK = 1
BUFFER_FINS = {7: 4, 6: 4, 5: 2, 4: 2, 3: 1, 2: 1, 1: 1, 0: 1}

RULE = "* " + "=" * 78
SECTION = "* " + "-" * 78


def device(name, drain, gate, source, bulk, kind, nfin):
    area = f"{nfin * 2.9e-16:.3g}"
    perimeter = f"{nfin * 1e-7:.3g}"
    return (f"{name:<10} {drain:<9} {gate:<7} {source:<9} {bulk:<4} {kind} l=20n nfin={nfin} "
            f"asej={area} adej={area} psej={perimeter} pdej={perimeter}")


def switch(name, a, b, on, off):
    """Stacked transmission gate between a and b, on when net on is high."""
    nodes = [a] + [f"{name}_{index}" for index in range(1, STACK)] + [b]
    lines = []
    for index in range(STACK):
        lines += [device(f"N{name}n{index}", nodes[index], on, nodes[index + 1], "vss", "nmos_slvt", SWITCH_FINS),
                  device(f"N{name}p{index}", nodes[index], off, nodes[index + 1], "vdd", "pmos_slvt", SWITCH_FINS)]
    return lines, nodes[1:-1]


def node(bit, index):
    """Output of mux index at the stage of sel<bit>; the stage above bit 7 is the taps."""
    if bit == BITS:
        return "vdd" if index == TAPS - 1 else f"t{index}"
    return f"m{bit}_{index}"


def netlist():
    lines = [RULE,
             "* ladder.sp  256-tap reference ladder with binary tap select",
             RULE,
             "* Written by circuits/generate_ladder.py, edit that and run it.",
             "",
             ".subckt ladder sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en tap vdd vss",
             ""]
    nets = []

    lines += [SECTION, "* Resistor string", SECTION,
              f"* {UNIT_OHMS} ohm a step keeps the string current near 25 uA and the",
              "* middle tap below 7 kohm. Tap 255 is VDD itself. The footer opens the",
              "* string while en is low, so it draws no current in mission mode.",
              f"Rbottom  t0    foot  {{{BOTTOM_UNITS * UNIT_OHMS}*rscale}}",
              device("Nfoot", "foot", "en", "vss", "vss", "nmos_slvt", 8) + "  $ 0.3% of the string at slow"]
    for index in range(TAPS - 1):
        lines.append(f"R{index:<7} {node(BITS, index):<5} {node(BITS, index + 1):<5} {{{UNIT_OHMS}*rscale}}")
    nets += ["foot"] + [node(BITS, index) for index in range(TAPS - 1)]
    lines.append("")

    lines += [SECTION, "* Select buffers", SECTION,
              "* sel7 switches the taps themselves, so it drives 256 gates a side."]
    for bit in range(BITS):
        fins = BUFFER_FINS[bit]
        lines += [device(f"Nib{bit}p", f"sb{bit}", f"sel{bit}", "vdd", "vdd", "pmos_slvt", fins),
                  device(f"Nib{bit}n", f"sb{bit}", f"sel{bit}", "vss", "vss", "nmos_slvt", fins),
                  device(f"Nis{bit}p", f"s{bit}", f"sb{bit}", "vdd", "vdd", "pmos_slvt", fins),
                  device(f"Nis{bit}n", f"s{bit}", f"sb{bit}", "vss", "vss", "nmos_slvt", fins)]
        nets += [f"sb{bit}", f"s{bit}"]
    lines.append("")

    lines += [SECTION, "* Switch tree", SECTION,
              "* The most significant bit switches next to the string. An off switch",
              "* that spans many steps then leaks into a short path, which keeps the",
              "* tap error from leakage at slow small."]
    for bit in range(BITS - 1, -1, -1):
        half = 1 << bit
        lines.append(f"* sel{bit}")
        for index in range(half):
            out = "tap" if bit == 0 else node(bit, index)
            low, high = node(bit + 1, index), node(bit + 1, index + half)
            for side, source, on, off in (("l", low, f"sb{bit}", f"s{bit}"), ("h", high, f"s{bit}", f"sb{bit}")):
                devices, inner = switch(f"s{bit}_{index}{side}", source, out, on, off)
                lines += devices
                nets += inner
            if bit:
                nets.append(out)
    lines.append("")

    lines.append("* wire loads")
    for net in nets:
        lines.append(f"Cw_{net:<8} {net:<8} vss  {{cwire*cscale}}")
    lines += [".ends ladder", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("ladder.sp")
    target.write_text(netlist())
