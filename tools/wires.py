"""The top's wire loads for the benches, from the macro's extraction less its blocks' own.

Usage: wires.py MACRO.spice EXTRACTED_DIR OUT.spice
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "hawkecho.spice")

# ports that every bench of the top joins to a node of the same name; the rest are driven by sources
BENCH_PORTS = ("in", "outp", "outn", "ibias", "vq", "trim", "dec")
SUPPLIES = ("vdd", "vss")
HEADER = [
    "* wire loads of the top, lumped to vss, for the benches that read cells/hawkecho.spice",
    "* written by tools/wires.py from the macro's extraction less each drawn block's own; do not edit",
    "* inner nets by their names under the instance xdut, and the ports by the names that every such bench gives them",
]


class WiresError(Exception):
    pass


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def capacitances(path):
    """Total capacitance on each net of the one subcircuit in path, in farads, coupling counted on both nets."""
    if not os.path.isfile(path):
        raise WiresError(f"{path} is missing")
    totals = {}
    with open(path) as handle:
        lines = joined_lines(handle.read())
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise WiresError(f"{path} holds no subcircuit")
    for line in lines:
        if not line[:1] in ("c", "C"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WiresError(f"{path}: unreadable capacitor: {line}")
        try:
            value = float(fields[3])
        except ValueError:
            raise WiresError(f"{path}: unreadable value: {line}") from None
        if fields[1] == fields[2]:
            continue
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def top_instances():
    """Ports, inner nets and, for each drawn block, its instance's nets in the order of its ports."""
    with open(TOP) as handle:
        lines = joined_lines(handle.read())
    header = next(line for line in lines if line.startswith(".subckt hawkecho "))
    ports = header.split()[2:]
    blocks = {}
    nets = set()
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1] in ("x", "X"):
            nets.update(fields[1:-1])
            if fields[-1].startswith("hawkecho_"):
                blocks[fields[-1]] = fields[1:-1]
    return ports, sorted(nets - set(ports)), blocks


def block_ports(path):
    with open(path) as handle:
        for line in joined_lines(handle.read()):
            if line.lower().startswith(".subckt"):
                return line.split()[2:]
    raise WiresError(f"{path} holds no subcircuit")


def wire_loads(macro_path, extracted):
    _, inner, blocks = top_instances()
    macro = capacitances(macro_path)
    own = {}
    for block, nets in blocks.items():
        path = os.path.join(extracted, block + ".spice")
        leaf = capacitances(path)
        for port, net in zip(block_ports(path), nets):
            own[net] = own.get(net, 0.0) + leaf.get(port, 0.0)
    wires = {}
    for net in inner + list(BENCH_PORTS):
        if net not in macro:
            raise WiresError(f"net {net} has no capacitance in {macro_path}")
        wires[net] = macro[net] - own.get(net, 0.0)
        if wires[net] < 0:
            raise WiresError(f"net {net}: the blocks hold {own[net]:.3g} F, more than the macro's {macro[net]:.3g} F")
    return wires


def write(wires, path):
    _, inner, _ = top_instances()
    lines = list(HEADER)
    for net, value in wires.items():
        node = f"xdut.{net}" if net in inner else net
        lines.append(f"cw{re.sub(r'[^a-z0-9]', '', net)} {node} 0 {value * 1e15:.1f}f")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: wires.py MACRO.spice EXTRACTED_DIR OUT.spice")
    try:
        write(wire_loads(sys.argv[1], sys.argv[2]), sys.argv[3])
    except WiresError as error:
        sys.exit(f"wires: {error}")
