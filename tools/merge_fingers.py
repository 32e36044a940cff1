#!/usr/bin/env python3
import re
import sys

PARAMETER = re.compile(r"^(\w+)=(\S+)$")


def parse_transistor(line):
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx" or "fet" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        match = PARAMETER.match(word)
        if not match:
            raise ValueError(f"unreadable parameter {word!r} in: {line.strip()}")
        parameters[match.group(1).lower()] = match.group(2)
    if "nf" in parameters or "m" in parameters:
        raise ValueError(f"transistor already carries nf or m: {line.strip()}")
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise ValueError(f"transistor without {key}: {line.strip()}")
    drain, gate, source, bulk, model = words[1:6]
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "parameters": parameters}


def merge(lines):
    """Return the netlist lines with parallel fingers merged; raises ValueError on a line it cannot read."""
    output = []
    groups = {}
    order = []
    for line in lines:
        if line.startswith("+"):
            raise ValueError("continuation lines are not expected in Magic's extraction")
        device = parse_transistor(line)
        if device is None:
            output.append(("line", line))
            continue
        parameters = device["parameters"]
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (ends, device["gate"], device["bulk"], device["model"], float(parameters["l"]), float(parameters["w"]))
        if key not in groups:
            groups[key] = {"first": device, "count": 0, "area": {}, "perimeter": {}}
            order.append(key)
            output.append(("group", key))
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((device["drain"], "ad", "pd"), (device["source"], "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + float(parameters[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + float(parameters[perimeter])

    merged = []
    for kind, item in output:
        if kind == "line":
            merged.append(item)
            continue
        group = groups[item]
        first = group["first"]
        drain, source = first["drain"], first["source"]
        count = group["count"]
        width = float(first["parameters"]["w"]) * count
        # a finger whose two ends are one net puts both areas on that net
        if drain == source:
            area_drain = area_source = group["area"][drain] / 2
            perimeter_drain = perimeter_source = group["perimeter"][drain] / 2
        else:
            area_drain, area_source = group["area"][drain], group["area"][source]
            perimeter_drain, perimeter_source = group["perimeter"][drain], group["perimeter"][source]
        merged.append(f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']} "
                      f"w={width:.6g} l={first['parameters']['l']} nf={count} "
                      f"ad={area_drain:.6g} as={area_source:.6g} pd={perimeter_drain:.6g} ps={perimeter_source:.6g}\n")
    return merged


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"{argv[1]}: no subcircuit", file=sys.stderr)
        return 1
    try:
        merged = merge(lines)
    except ValueError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if parse_transistor(line))
    after = sum(1 for line in merged if parse_transistor_merged(line))
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with its fingers merged by tools/merge_fingers.py ({before} fingers, {after} transistors)\n")
        handle.writelines(merged)
    print(f"{argv[2]}: {before} fingers into {after} transistors")
    return 0


def parse_transistor_merged(line):
    words = line.split()
    return len(words) >= 6 and words[0][:1] in "Xx" and "fet" in words[5]


if __name__ == "__main__":
    sys.exit(main(sys.argv))
