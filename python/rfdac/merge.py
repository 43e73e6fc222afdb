"""Parallel devices of a flat extracted netlist merged into one instance each.

Magic extracts every finger and every mim unit as its own device, which
costs ngspice more than the circuit needs. Fingers with the same nodes and
size become one instance with m and mult equal to their count, so the kit
still scales mismatch by the number of devices. Junction areas and
perimeters are averaged, which keeps their totals. Devices with every
terminal on one net (the drawn dummies) are left out, and every other line,
the wiring capacitance included, is kept as it is.
"""

import argparse
import re
import sys

JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    fields = line.split()
    params = {}
    words = []
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key.lower()] = value
        else:
            words.append(field)
    if len(words) < 2:
        raise ValueError(f"device line without nodes and model: {line}")
    return fields[0], words[:-1], words[-1], params


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(text):
    lines = logical_lines(text)
    groups = {}
    order = []
    kept = []
    body = False
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            body = True
            kept.append(("line", line))
            continue
        if not body or not lowered.startswith("x"):
            kept.append(("line", line))
            continue

        name, nodes, model, params = parse_device(line)
        if len(set(nodes)) == 1:
            continue
        if "fet" in model and len(nodes) == 4:
            drain, gate, source, bulk = nodes
            if source < drain:
                nodes = [source, gate, drain, bulk]
                params = {SWAPPED.get(k, k): v for k, v in params.items()}
        count = number(params.pop("m", "1")) * 1.0
        params.pop("mult", None)
        size = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
        key = (model, tuple(nodes), size)
        if key not in groups:
            groups[key] = {"name": name, "count": 0.0, "junction": {}}
            order.append(key)
            kept.append(("group", key))
        group = groups[key]
        group["count"] += count
        for k in JUNCTION:
            if k in params:
                group["junction"][k] = group["junction"].get(k, 0.0) + number(params[k]) * count

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        model, nodes, size = item
        group = groups[item]
        count = group["count"]
        fields = [group["name"], *nodes, model]
        fields += [f"{k}={v}" for k, v in size]
        fields += [f"{k}={v / count:.6g}" for k, v in sorted(group["junction"].items())]
        if count != 1:
            fields += [f"m={count:g}", f"mult={count:g}"]
        out.append(" ".join(fields))
    return "\n".join(out) + "\n", len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    with open(args.source) as handle:
        text = handle.read()
    merged, devices = merge(text)
    with open(args.target, "w") as handle:
        handle.write(f"* merged from {args.source} by python/rfdac/merge.py\n")
        handle.write(merged)
    print(f"{args.target}: {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
