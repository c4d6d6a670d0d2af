"""Simulation netlist of the drawn core: merge_parallel.py EXTRACTED SCHEMATIC TARGET.

The flat extraction of readout_core gets the schematic's name and port order, and the
parallel unit devices of each array become one device with M units.
"""

import re
import sys
from collections import OrderedDict

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
AREAS = ("ad", "as", "pd", "ps")
CELL = "readout_core"


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def is_mos(words):
    return len(words) > 5 and words[0][0] in "Xx" and re.fullmatch(r"sg13_(hv|lv)_[np]mos", words[5])


def subckt_header(lines, name=None):
    """Index of the .subckt line, index after its continuation lines, and its ports."""
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and name in (None, words[1]):
            ports = words[2:]
            following = index + 1
            while following < len(lines) and lines[following].startswith("+"):
                ports += lines[following][1:].split()
                following += 1
            return index, following, ports
    raise ValueError(f"no .subckt {name or ''}")


def merge(lines):
    """Parallel MOS devices of equal size become one device of M units."""
    groups = OrderedDict()
    kept = []
    for line in lines:
        words = line.split()
        if not is_mos(words):
            kept.append(line)
            continue
        drain, gate, source, bulk = words[1:5]
        params = dict(word.split("=", 1) for word in words[6:])
        if params.get("M", params.get("m", "1")) != "1" or params.get("ng", "1") != "1":
            raise ValueError(f"device already merged: {line}")

        # a unit drawn the other way round is still parallel, with drain and source swapped
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (words[5], drain, gate, source, bulk, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": words[0], "count": 0, **{area: 0.0 for area in AREAS}}
            kept.append(key)
        group = groups[key]
        group["count"] += 1
        for area in AREAS:
            group[area] += value(params[area])

    # M units with the units' mean junctions. The kit scales the threshold mismatch by
    # 1/sqrt(M), and shares one width draw, which overstates that small part. One device of
    # M fingers instead stopped a slow_cold mismatch sample of wake on a time step too small.
    merged = []
    for item in kept:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, width, length = item
        group = groups[item]
        count = group["count"]
        areas = " ".join(f"{area}={group[area] / count:.6g}" for area in AREAS)
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {areas} "
                      f"w={width} l={length} m={count} pre_layout=0")
    return merged


def in_order(lines):
    """Devices and capacitors sorted by their nets and sizes, and numbered in that order.

    Magic writes the same extraction in a different order from run to run, and ngspice's
    time steps follow the order of the matrix, so a wake-up that stops on a time step too
    small in one order runs through in another. A fixed order makes every run the same.
    """
    elements = {"X": [], "C": []}
    others = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in elements and not line.startswith("."):
            # a capacitor's two nets come in either order
            if words[0][0] == "C":
                words[1:3] = sorted(words[1:3])
            elements[words[0][0]].append(" ".join(words[1:]))
        else:
            others.append(line)
    ends = next(index for index, line in enumerate(others) if line.startswith(".ends"))
    numbered = [f"{kind}{number} {body}" for kind in elements
                for number, body in enumerate(sorted(elements[kind]), 1)]
    return others[:ends] + numbered + others[ends:]


def main(extracted, schematic, target):
    lines = open(extracted).read().splitlines()
    start, end, ports = subckt_header(lines)
    _, _, wanted = subckt_header(open(schematic).read().splitlines(), CELL)
    if sorted(ports) != sorted(wanted):
        raise SystemExit(f"ports differ: extracted {sorted(ports)}, schematic {sorted(wanted)}")
    lines[start:end] = [f".subckt {CELL} " + " ".join(wanted)]
    lines = [f".ends {CELL}" if line.lower().startswith(".ends") else line for line in lines]

    merged = in_order(merge(lines))
    before = sum(1 for line in lines if is_mos(line.split()))
    after = sum(1 for line in merged if is_mos(line.split()))
    with open(target, "w") as output:
        output.write(f"* {CELL} extracted by Magic, parallel units merged by layout/merge_parallel.py\n")
        output.write("\n".join(merged) + "\n")
    print(f"merge_parallel: {before} MOS devices into {after}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: merge_parallel.py EXTRACTED SCHEMATIC TARGET")
    main(*sys.argv[1:])
