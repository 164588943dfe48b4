"""Parallel devices of an extracted netlist merged into one instance with m, for simulation.

The drawn trim DAC holds every unit as its own transistor, with a ring of dummies, so its extracted
netlist has some 700 MOS against 90 in the schematic, and a whole-circuit transient spends most of its
time in their model equations. Units that share all four nets and their size are exactly one device
with m equal to their count, and a dummy with every terminal on one net carries no current and no
charge. Capacitances and every other line are kept as extracted.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"}
AREA_KEYS = ("as", "ad", "ps", "pd")


def parse_value(text):
    """SPICE number with a scale suffix, in SI units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def mos_line(line):
    """(name, nets, model, params) of a MOS instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"unparsed MOS line: {line.strip()}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l", *AREA_KEYS):
        if key not in params:
            raise ValueError(f"MOS line without {key}: {line.strip()}")
    if "m" in params or "ng" in params:
        raise ValueError(f"MOS line already multiplied: {line.strip()}")
    return words[0], words[1:5], words[5], params


def reduce(lines):
    """The netlist's lines with parallel MOS merged and shorted dummies left out, and a count of each."""
    kept, groups, order = [], {}, []
    dropped = 0
    for line in lines:
        if line.startswith("+"):
            raise ValueError("continuation lines are not read")
        device = mos_line(line)
        if device is None:
            kept.append(("line", line))
            continue
        name, (drain, gate, source, bulk), model, params = device
        if drain == gate == source == bulk:
            dropped += 1
            continue
        ends = tuple(sorted((drain, source)))
        key = (model, ends, gate, bulk, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "params": [], "extra": {}}
            order.append(key)
            kept.append(("group", key))
        if drain != groups[key]["drain"]:
            params = {**params, "as": params["ad"], "ad": params["as"], "ps": params["pd"], "pd": params["ps"]}
        groups[key]["params"].append(params)

    merged = []
    for kind, item in kept:
        if kind == "line":
            merged.append(item)
            continue
        group = groups[item]
        model, _, gate, bulk, width, length = item
        count = len(group["params"])
        areas = []
        for key in AREA_KEYS:
            mean = sum(parse_value(p[key]) for p in group["params"]) / count
            areas.append(f"{key}={mean:.6g}")
        text = (f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                f"w={width} l={length} {' '.join(areas)}")
        if count > 1:
            text += f" m={count}"
        merged.append(text + "\n")
    devices = sum(len(g["params"]) for g in groups.values())
    return merged, devices, len(groups), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path, help="folder of extracted netlists (CELL.spice)")
    parser.add_argument("out", type=Path, help="folder for the merged netlists")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        source = args.source / f"{cell}.spice"
        lines = source.read_text().splitlines(keepends=True)
        merged, devices, instances, dropped = reduce(lines)
        if not any(line.lower().startswith(".subckt") for line in merged):
            sys.exit(f"reduce: no subcircuit in {source}")
        header = f"* {cell}, merged from {source} by layout/reduce.py: {devices} MOS as {instances} instances, {dropped} shorted dummies left out\n"
        (args.out / f"{cell}.spice").write_text(header + "".join(merged))
        print(f"{cell}: {devices} MOS as {instances} instances, {dropped} shorted dummies left out")


if __name__ == "__main__":
    main()
