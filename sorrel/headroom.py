"""Largest collector-emitter voltage of every npn13G2, by block and mode, from cal bench runs.

python3 -m sorrel.headroom RUN_FOLDER [RUN_FOLDER ...] prints an RST table. Each folder is a run of the cal
bench (run.sp and waves.raw). The modes are power-up (from the supply ramp until start), calibration (start
to done) and power-down of the detector and comparator (from 10 ns after done to the end).
"""

import argparse
import math
import sys
from pathlib import Path

import numpy

from . import figures, netlist, waves
from .post import PostError, _cal_windows


def device_table(folder):
    folder = Path(folder)
    data = waves.read(folder / "waves.raw")
    windows = _cal_windows(data)
    start = figures.crossing(data.time, data["start"], float(data["vdd_logic"].max()) / 2)
    modes = {"ramp": (0.0, start), "calibration": (start, windows["idle"][0] - 10e-9), "power-down": windows["idle"]}
    zero = numpy.zeros_like(data.time)
    rows = []
    for path, collector, emitter in netlist.bipolar_terminals([folder / "run.sp"]):
        high = zero if collector == "0" else data[collector]
        low = zero if emitter == "0" else data[emitter]
        found = {}
        for mode, (start, stop) in modes.items():
            inside = (data.time >= start) & (data.time <= stop)
            if not inside.any():
                raise PostError(f"no samples in the {mode} window")
            found[mode] = float(numpy.max(high[inside] - low[inside]))
        rows.append((path, found))
    return rows


def by_block(rows):
    """{block: {mode: (largest vce, device)}}, the block being the instance under the top level."""
    blocks = {}
    for path, found in rows:
        parts = path.split(".")
        block = parts[1] if len(parts) > 2 else "top"
        entry = blocks.setdefault(block, {})
        for mode, value in found.items():
            if mode not in entry or value > entry[mode][0]:
                entry[mode] = (value, ".".join(parts[2:]) or parts[-1])
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)
    try:
        for folder in args.folders:
            blocks = by_block(device_table(folder))
            print(f"\n{Path(folder).name}\n")
            rule = "=================  ===================  ===================  ==================="
            print(rule)
            print("Block              Power-up (V)         Calibration (V)      Power-down (V)")
            print(rule)
            for block in sorted(blocks):
                cells = [f"{blocks[block][mode][0]:.3f} {blocks[block][mode][1]}" for mode in ("ramp", "calibration", "power-down")]
                print(f"{block:<17}  {cells[0]:<19}  {cells[1]:<19}  {cells[2]:<19}")
            print(rule)
            worst = max(value for entry in blocks.values() for value, _ in entry.values())
            if not math.isfinite(worst):
                raise PostError("a Vce is not finite")
    except (PostError, waves.WaveError, netlist.NetlistError, figures.FigureError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
