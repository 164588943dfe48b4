import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


# a cell of two npn13G2 for the Vce tests; xq1's emitter e1 is internal
NPN_DECK = """* vce test
.subckt cell vcc vss a
xq1 vcc a e1 vss npn13G2 Nx=1
xq2 a a vss vss npn13G2 Nx=1
.ends cell
xdut vcc 0 node cell
.end
"""


def write_raw(path, names, columns, binary=True):
    """A raw file in ngspice's layout, for tests."""
    rows = len(columns[0])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {rows}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        body = numpy.column_stack([numpy.asarray(column, "<f8") for column in columns]).tobytes()
        Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)
    else:
        values = [f"{row}\t" + "\n\t".join(f"{column[row]:.17g}" for column in columns) for row in range(rows)]
        Path(path).write_text("\n".join(lines) + "\nValues:\n" + "\n".join(values) + "\n")
    return Path(path)


@pytest.fixture
def sine():
    """A 5.5 GHz sine pair on a non-uniform time grid: Q lags I by 93 degrees, Q is 0.8 of I."""
    generator = numpy.random.default_rng(7)
    steps = generator.uniform(0.5e-12, 2.5e-12, 40000)
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    frequency = 5.5e9
    i_signal = 0.3 * numpy.cos(2 * math.pi * frequency * time + 0.4)
    q_signal = 0.24 * numpy.cos(2 * math.pi * frequency * time + 0.4 - math.radians(93))
    return time, i_signal, q_signal, frequency
