#!/usr/bin/env python3
import math
import os
import re
import resource
import sys
import time

CELL = "quad_core"
TWINS = (("ip", "qp"), ("in", "qn"))
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)$")


class NetlistError(Exception):
    pass


def value_of(word, line):
    match = VALUE.match(word)
    if not match:
        raise NetlistError(f"unreadable capacitance {word!r} in: {line.strip()}")
    farads = float(match[1]) * SCALE[match[2].lower()]
    if not math.isfinite(farads) or farads < 0:
        raise NetlistError(f"capacitance out of range in: {line.strip()}")
    return farads


def node_loads(lines, cell=CELL):
    """Total capacitance on each node of the cell, in farads."""
    loads = {}
    inside = found = False
    last_was_capacitor = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
            continue
        if first == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if first.startswith("+"):
            if last_was_capacitor:
                raise NetlistError(f"continued capacitor line: {line.strip()}")
            continue
        last_was_capacitor = first.startswith("c")
        if not last_was_capacitor:
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor without two nodes and a value: {line.strip()}")

        # Every capacitor loads both of its nodes at its full value, whether its other end is a
        # supply or another net.
        farads = value_of(words[3], line)
        for node in words[1:3]:
            loads[node.lower()] = loads.get(node.lower(), 0.0) + farads
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    return loads


def twin_differences(loads):
    """I node less its Q twin, in fF, for each pair."""
    differences = {}
    for i_node, q_node in TWINS:
        for node in (i_node, q_node):
            if not loads.get(node):
                raise NetlistError(f"no capacitor on {node}")
        differences[(i_node, q_node)] = (loads[i_node] - loads[q_node]) * 1e15
    return differences


def main(argv):
    start = time.time()
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("core_symmetry: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            lines = handle.readlines()
        loads = node_loads(lines)
        differences = twin_differences(loads)
    except (OSError, NetlistError) as error:
        print(f"core_symmetry: {path}: {error}", file=sys.stderr)
        return 1

    # FIGURES
    for i_node, q_node in TWINS:
        print(f"{i_node}_ff = {loads[i_node] * 1e15:.3f}")
        print(f"{q_node}_ff = {loads[q_node] * 1e15:.3f}")
    for (i_node, q_node), difference in differences.items():
        print(f"{i_node}_{q_node}_difference_ff = {difference:.3f}")
    print(f"iq_difference_ff = {max(abs(value) for value in differences.values()):.3f}")
    cpu = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - start) / 60:.3g}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
