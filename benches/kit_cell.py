# ==============================================================================
# kit_cell.py  capacitance-only view of an ASAP7 kit cell
# ==============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"

UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class KitCellError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise KitCellError(f"unreadable value {text!r}")
    number = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix[:1] in UNITS and not suffix.startswith("meg"):
        number *= UNITS[suffix[0]]
    elif suffix.startswith("meg"):
        number *= 1e6
    return number


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Continued lines joined, comments dropped, lower case (SPICE ignores case)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise KitCellError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    subcircuits = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            body = []
            subcircuits[name] = (words[2:], body)
        elif keyword == ".ends":
            name = None
        elif name is not None:
            body.append(line)
    return subcircuits


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[b] = a


def flatten(subcircuits, cell):
    """Devices, resistors and capacitors of a cell, with parasitic nets flattened."""
    if cell.lower() not in subcircuits:
        raise KitCellError(f"cell {cell} is not in the kit netlist")
    ports, body = subcircuits[cell.lower()]
    devices, resistors, capacitors = [], [], []

    def walk(lines, mapping, prefix):
        for line in lines:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "m":
                nodes = [mapping(n) for n in words[1:5]]
                params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
                devices.append((words[0], nodes, words[5], params))
            elif kind == "r":
                resistors.append((mapping(words[1]), mapping(words[2]), value(words[3])))
            elif kind == "c":
                capacitors.append((mapping(words[1]), mapping(words[2]), value(words[3])))
            elif kind == "x":
                child = words[-1]
                if child not in subcircuits:
                    raise KitCellError(f"unknown subcircuit {child} in {cell}")
                child_ports, child_body = subcircuits[child]
                actual = [mapping(n) for n in words[1:-1]]
                if len(actual) != len(child_ports):
                    raise KitCellError(f"port count of {words[0]} does not match {child}")
                table = dict(zip(child_ports, actual))
                inner = f"{prefix}{words[0]}."
                walk(child_body, lambda n, t=table, p=inner: t.get(n, p + n), inner)
            else:
                raise KitCellError(f"unexpected element {words[0]} in {cell}")

    walk(body, lambda n: n, "")
    return ports, devices, resistors, capacitors


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def reduce_cell(text, cell):
    """The cell with every parasitic resistor shorted and its capacitance kept.

    The kit's wire resistors are a few ohms against femtofarads, so their time
    constants are far below a picosecond, while they make up most of the
    matrix of a slice that holds 84 of these flops.
    """
    ports, devices, resistors, capacitors = flatten(read_subcircuits(text), cell)
    if not devices:
        raise KitCellError(f"cell {cell} has no transistors")
    nets = Nets()
    for port in ports:
        nets.find(port)
    for a, b, _ in resistors:
        nets.join(a, b)
    for i, first in enumerate(ports):
        for second in ports[i + 1:]:
            if nets.find(first) == nets.find(second):
                raise KitCellError(f"ports {first} and {second} of {cell} are shorted")

    names = {nets.find(p): p for p in ports}

    def net(node):
        root = nets.find(node)
        if root not in names:
            names[root] = f"n{len(names) - len(ports) + 1}"
        return names[root]

    lines = [f"* {cell}, kit layout extraction with parasitic resistors shorted",
             f".subckt {cell} {' '.join(ports)}"]
    for name, nodes, model, params in devices:
        fins = params.get("nfin")
        length = params.get("l")
        if fins is None or length is None:
            raise KitCellError(f"device {name} of {cell} has no nfin or L")
        lines.append(f"N{name} {' '.join(net(n) for n in nodes)} {model} l={length} nfin={fins}")

    total = {}
    for a, b, farads in capacitors:
        pair = tuple(sorted((net(a), net(b))))
        if pair[0] == pair[1]:
            continue
        total[pair] = total.get(pair, 0.0) + farads
    for index, ((a, b), farads) in enumerate(sorted(total.items()), 1):
        lines.append(f"C{index} {a} {b} {farads:.6e}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", sum(total.values()) + sum(
        c for a, b, c in capacitors if net(a) == net(b)), len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("output", type=Path)
    parser.add_argument("--kit", type=Path, default=KIT_NETLIST)
    args = parser.parse_args(argv)
    if not args.kit.is_file():
        print(f"kit netlist {args.kit} is missing", file=sys.stderr)
        return 1
    try:
        text, _, _ = reduce_cell(args.kit.read_text(), args.cell)
    except KitCellError as error:
        print(f"kit cell {args.cell}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
