# ==============================================================================
# generate_ladder.py  writes circuits/ladder.sp and circuits/ladder_string.sp
# ==============================================================================

import sys
from pathlib import Path

TAPS = 256
BITS = 8
FINE_BITS = 4
GROUPS = TAPS >> FINE_BITS
UNIT_OHMS = 20
BOTTOM_UNITS = 416        # 416 / (416 + 255) puts tap 0 at 0.62 VDD
FOOTER_FINS = 20
SWITCH_FINS = 4

# switch and footer devices, reasons in the netlist
SWITCH_NMOS = "nmos_slvt"
SWITCH_PMOS = "pmos_sram"
FOOTER_NMOS = "nmos_rvt"

RULE = "* " + "=" * 78
SECTION = "* " + "-" * 78


def device(name, drain, gate, source, bulk, kind, nfin):
    area = f"{nfin * 2.9e-16:.3g}"
    perimeter = f"{nfin * 1e-7:.3g}"
    return (f"{name:<17} {drain:<17} {gate:<14} {source:<17} {bulk:<4} {kind} l=20n nfin={nfin} "
            f"asej={area} adej={area} psej={perimeter} pdej={perimeter}")


def inverter(name, out, inp):
    return [device(f"N{name}p", out, inp, "vdd", "vdd", "pmos_slvt", 1),
            device(f"N{name}n", out, inp, "vss", "vss", "nmos_slvt", 1)]


def nand(name, out, a, b):
    return [device(f"N{name}_pa", out, a, "vdd", "vdd", "pmos_slvt", 1),
            device(f"N{name}_pb", out, b, "vdd", "vdd", "pmos_slvt", 1),
            device(f"N{name}_na", out, a, f"{name}_mid", "vss", "nmos_slvt", 1),
            device(f"N{name}_nb", f"{name}_mid", b, "vss", "vss", "nmos_slvt", 1)]


def switch(name, a, b, on, off):
    """Transmission gate between a and b, closed while on is high and off is low."""
    return [device(f"N{name}n", a, on, b, "vss", SWITCH_NMOS, SWITCH_FINS),
            device(f"N{name}p", a, off, b, "vdd", SWITCH_PMOS, SWITCH_FINS)]


def tap(index):
    """String node of a tap. Tap 255 is VDD itself."""
    return "vdd" if index == TAPS - 1 else f"t{index}"


def decoder(level, bits):
    """One-hot lines level<k> (high) and level<k>_b (low) from four select bits."""
    lines, nets = [], []
    pairs = {"low": bits[:2], "high": bits[2:]}
    for half, (first, second) in pairs.items():
        for value in range(4):
            a = f"s{first}" if value & 1 else f"sb{first}"
            b = f"s{second}" if value & 2 else f"sb{second}"
            name = f"{level}_{half}{value}"
            lines += nand(name, f"{name}_b", a, b) + inverter(f"{name}_", name, f"{name}_b")
            nets += [f"{name}_b", name, f"{name}_mid"]
    for code in range(1 << len(bits)):
        name = f"{level}{code}"
        lines += (nand(name, f"{name}_b", f"{level}_low{code & 3}", f"{level}_high{code >> 2}")
                  + inverter(f"{name}_", name, f"{name}_b"))
        nets += [f"{name}_b", name, f"{name}_mid"]
    return lines, nets


def netlist():
    lines = [RULE,
             "* ladder.sp  256-tap reference ladder with coarse and fine tap select",
             RULE,
             "* Written by circuits/generate_ladder.py, edit that and run it.",
             "",
             ".subckt ladder sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 en tap vdd vss",
             ""]
    nets = []

    lines += [SECTION, "* Resistor string", SECTION,
              f"* {UNIT_OHMS} ohm a step keeps every tap below 3.7 kohm at slow for about 50 uA,",
              "* so the comparator's 50 fF hold capacitor settles within 9 ns. Tap 255 is",
              "* VDD itself. The footer opens the string while en is low, so it draws no",
              "* current in mission mode. It leaks with the string at VDD there, so it uses",
              "* the regular threshold.",
              f"Rbottom    t0    foot  {{{BOTTOM_UNITS * UNIT_OHMS}*rscale}}",
              device("Nfoot", "foot", "en", "vss", "vss", FOOTER_NMOS, FOOTER_FINS)
              + "  $ 2 to 3% of the string, 7 nA off at slow"]
    for index in range(TAPS - 1):
        lines.append(f"R{index:<9} {tap(index):<5} {tap(index + 1):<5} {{{UNIT_OHMS}*rscale}}")
    nets += ["foot"] + [tap(index) for index in range(TAPS - 1)]
    lines.append("")

    lines += [SECTION, "* Select buffers and decoders", SECTION]
    for bit in range(BITS):
        lines += inverter(f"ib{bit}", f"sb{bit}", f"sel{bit}") + inverter(f"is{bit}", f"s{bit}", f"sb{bit}")
        nets += [f"sb{bit}", f"s{bit}"]
    lines.append("* fine lines, each on 16 switches")
    decoded, decoded_nets = decoder("fine", list(range(FINE_BITS)))
    lines += decoded
    nets += decoded_nets
    lines.append("* coarse lines")
    decoded, decoded_nets = decoder("coarse", list(range(FINE_BITS, BITS)))
    lines += decoded
    nets += decoded_nets
    lines.append("")

    lines += [SECTION, "* Tap select", SECTION,
              "* Fine switches put tap 16 g + f on bus g, and coarse switches put bus g on",
              "* the output. The selected path is two switches, and the only off switches",
              "* on it are 15 fine ones across at most 15 steps and 15 coarse ones.",
              "* Every tap lies above 0.6 VDD, so an off NMOS has its gate 0.4 V below its",
              "* source and does not leak. The off PMOS near VDD does, 22 nA a fin across",
              "* 128 mV at slow in slvt, so the PMOS is the kit's sram device, which leaks",
              "* 100 times less for 1.5 times the resistance. Four fins put each switch",
              "* at 3.3 to 4.5 kohm at slow, near the string's own tap resistance."]
    for group in range(GROUPS):
        lines.append(f"* group {group}")
        for fine in range(1 << FINE_BITS):
            index = (group << FINE_BITS) + fine
            lines += switch(f"f{index}", tap(index), f"bus{group}", f"fine{fine}", f"fine{fine}_b")
        lines += switch(f"c{group}", f"bus{group}", "tap", f"coarse{group}", f"coarse{group}_b")
        nets.append(f"bus{group}")
    lines.append("")

    lines.append("* wire loads")
    for net in nets:
        lines.append(f"Cw_{net:<17} {net:<17} vss  {{cwire*cscale}}")
    lines += [".ends ladder", ""]
    return "\n".join(lines)


def string_netlist():
    """The ladder's string and footer alone, for decks that count in the corner's taps."""
    lines = [RULE,
             "* ladder_string.sp  the trim ladder's resistor string and footer alone",
             RULE,
             "* Written by circuits/generate_ladder.py from the ladder's own numbers, edit",
             "* that and run it. Plain decks that run the swing step count their readings",
             "* in taps of the corner's ladder, as the logic does, and read tap 0 here.",
             "* The 255 steps between tap 0 and tap 255 (VDD) are one resistor, and the",
             "* tap switches are left out: they carry no current at DC.",
             "",
             ".subckt ladder_string bottom en vdd vss",
             f"Rstring    vdd   bottom  {{{(TAPS - 1) * UNIT_OHMS}*rscale}}",
             f"Rbottom    bottom foot   {{{BOTTOM_UNITS * UNIT_OHMS}*rscale}}",
             device("Nfoot", "foot", "en", "vss", "vss", FOOTER_NMOS, FOOTER_FINS),
             ".ends ladder_string", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    (folder / "ladder.sp").write_text(netlist())
    (folder / "ladder_string.sp").write_text(string_netlist())
