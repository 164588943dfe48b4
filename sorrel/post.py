"""Figures of the lock, trim, ripple and cal benches, from the waveforms that a run wrote.

Run as the post script of a bench: python3 -m sorrel.post BENCH. It reads $SIGNOFF_DIR/waves.raw and the
deck $SIGNOFF_DIR/run.sp, takes the input frequency from $SIGNOFF_FIN where the bench sweeps it, and prints
'name = value' lines. Any missing or unreadable input ends it with a message and exit code 1.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

from . import figures, netlist, waves
from .figures import FigureError
from .netlist import NetlistError
from .waves import WaveError

SETTLED_SPAN = 20e-9
LOCK_TOLERANCE_DEG = 2.0
RIPPLE_HZ = 100e6
TRIM_CODES = (0, 1, 31, 32, 62, 63)


class PostError(Exception):
    pass


def differential(data, positive, negative):
    return data[positive] - data[negative]


def supplies_up(data, node="vcc", fraction=0.9):
    supply = data[node]
    time = figures.crossing(data.time, supply, fraction * supply.max())
    if math.isnan(time):
        raise PostError(f"{node} never reaches {fraction:.0%} of its final value")
    return time


def vce_max(data, deck):
    pairs = netlist.bipolar_terminals([deck])
    missing = [node for _, collector, emitter in pairs for node in (collector, emitter) if node != "0" and node not in data]
    if missing:
        raise PostError(f"the run saved no vector {missing[0]}: regenerate benches/vce_probes.inc with make probes")
    zero = numpy.zeros_like(data.time)
    columns = [(zero if collector == "0" else data[collector], zero if emitter == "0" else data[emitter])
               for _, collector, emitter in pairs]
    value, index = figures.largest_difference(data.time, columns)
    return value, pairs[index][0]


def lock_figures(data, deck, fin):
    stop = float(data["supplies_down"][0]) if "supplies_down" in data else data.time[-1]
    start = stop - SETTLED_SPAN
    half = fin / 2
    i_signal = differential(data, "i_p", "i_n")
    q_signal = differential(data, "q_p", "q_n")
    supplies = supplies_up(data)
    settled = figures.lock_time(data.time, i_signal, half, start, stop, LOCK_TOLERANCE_DEG)
    swing, _ = figures.worst_swing(data.time, [i_signal, q_signal], start, stop)
    vce, _ = vce_max(data, deck)
    return {
        "drift_deg": figures.drift_deg(data.time, i_signal, half, SETTLED_SPAN, stop),
        "q_lag_deg": figures.lag_deg(data.time, i_signal, q_signal, half, start, stop),
        "swing_mvpp": swing * 1e3,
        "vce_max_v": vce,
        # locked before the supplies reach 90 % counts as no time at all
        "lock_time_ns": max(settled - supplies, 0.0) * 1e9,
    }


def ripple_figures(data, fin, tail_nodes):
    """tail_nodes: {label: (emitter, common node)}; the drop between them is proportional to that tail's current."""
    stop = data.time[-1]
    start = stop - 8 / RIPPLE_HZ
    half = fin / 2
    spurs = [figures.sideband_dbc(data.time, differential(data, f"{name}_p", f"{name}_n"), half, RIPPLE_HZ, start, stop)
             for name in ("i", "q")]
    found = {"spur_dbc": max(spurs)}
    for label, (emitter, common) in tail_nodes.items():
        drop = data[emitter] - data[common]
        level = figures.mean_in(data.time, drop, start, stop)
        found[f"tail_ripple_{label}_pct"] = figures.smoothed_peak_to_peak(data.time, drop, 1 / half, start, stop) / level * 100
    return found


def trim_figures(data, schedule, sweep):
    """Phase error at each code of the schedule, and the step figure of the trim.

    schedule holds (code, window start, window stop); sweep holds the tail-current difference of every
    code from the DC sweep, in any unit proportional to current.
    """
    if len(sweep) != 64:
        raise PostError(f"the DC sweep holds {len(sweep)} codes, not 64")
    i_signal = differential(data, "i_p", "i_n")
    q_signal = differential(data, "q_p", "q_n")
    frequency = data_frequency(data)
    error, ratio = {}, {}
    for code, start, stop in schedule:
        lag, ratio_db, _ = figures.quadrature(data.time, i_signal, q_signal, frequency, start, stop)
        error[code] = lag - 90.0
        ratio[code] = ratio_db
    sweep = numpy.asarray(sweep, float)
    steps = numpy.abs(numpy.diff(sweep))
    codes = sorted(error)
    slopes = []
    for low, high in zip(codes, codes[1:]):
        span = sweep[high] - sweep[low]
        if span == 0:
            raise PostError(f"the DC sweep gives the same current at codes {low} and {high}")
        slopes.append(abs((error[high] - error[low]) / span))
    measured = [abs(error[high] - error[low]) for low, high in ((0, 1), (31, 32), (62, 63))]
    found = {
        "span_low_deg": error[32] - error[0],
        "span_high_deg": error[63] - error[32],
        "step_max_deg": max(*measured, float(steps.max()) * max(slopes)),
        "amp_imbalance_db": max(abs(ratio[0]), abs(ratio[63])),
        "dac_step_ratio": float(steps.max() / steps.mean()),
    }
    for code in codes:
        found[f"error_code{code}_deg"] = error[code]
    for low, high in zip(codes, codes[1:]):
        found[f"per_code_{low}_{high}_deg"] = (error[high] - error[low]) / (high - low)
    return found


def data_frequency(data):
    if "fin" not in data:
        raise PostError("the waveforms carry no vector fin")
    return float(data["fin"][0]) / 2


def cal_figures(data, deck, windows):
    """windows: before (start, stop), after (start, stop) and the idle window for the power-down current."""
    half = data_frequency(data)
    i_signal = differential(data, "i_p", "i_n")
    q_signal = differential(data, "q_p", "q_n")
    logic = float(data["vdd_logic"].max())
    _, _, before = figures.quadrature(data.time, i_signal, q_signal, half, *windows["before"])
    lag, ratio, after = figures.quadrature(data.time, i_signal, q_signal, half, *windows["after"])
    supplies = ("vcc", "vcc_cal", "vdd_cal", "vdd_logic")
    power = sum(figures.mean_in(data.time, data[node] * -data[f"i(v{node})"], *windows["after"]) for node in supplies)
    power += figures.mean_in(data.time, data["iref"] * data["i(viref)"], *windows["after"])
    idle = sum(abs(figures.mean_in(data.time, data[f"i(v{node})"], *windows["idle"])) for node in ("vcc_cal", "vdd_cal"))
    vce, _ = vce_max(data, deck)
    code = sum((1 << bit) * (figures.mean_in(data.time, data[f"code{bit}"], *windows["after"]) > logic / 2) for bit in range(6))
    return {
        "cycles": figures.cycles(data.time, data["clk"], data["start"], data["done"], logic / 2),
        "irr_before_db": before,
        "irr_after_db": after,
        "phase_error_after_deg": lag - 90.0,
        "amp_imbalance_db": ratio,
        "power_mw": power * 1e3,
        "pd_current_ua": idle * 1e6,
        "vce_max_v": vce,
        "code_after": code,
    }


def _environment_number(name):
    value = os.environ.get(name)
    if value is None:
        raise PostError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise PostError(f"{name} = {value!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("lock", "trim", "ripple", "cal"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise PostError("no run folder: set SIGNOFF_DIR or give --dir")
        folder = Path(args.dir)
        deck = folder / "run.sp"
        data = waves.read(folder / "waves.raw")
        if args.bench == "lock":
            found = lock_figures(data, deck, _environment_number("SIGNOFF_FIN"))
        elif args.bench == "ripple":
            found = ripple_figures(data, _environment_number("SIGNOFF_FIN"), _tail_nodes(data))
        elif args.bench == "trim":
            schedule = _schedule(data)
            found = trim_figures(data, schedule, _sweep(folder / "dac_sweep.txt"))
        else:
            found = cal_figures(data, deck, _cal_windows(data))
    except (PostError, FigureError, WaveError, NetlistError, OSError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    # a figure that could not be found is printed as nan, which fails its row, and the others still count
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = nan")
    return 0


TAIL_PREFIX = "xdut.xdiv."


def _tail_nodes(data):
    nodes = {label: (TAIL_PREFIX + emitter, TAIL_PREFIX + "sc") for label, emitter in (("a", "sa"), ("b", "sb"))}
    for node in (node for pair in nodes.values() for node in pair):
        if node not in data:
            raise PostError(f"the waveforms carry no tail node {node}")
    return nodes


def _schedule(data):
    if "dwell" not in data or "first_code_at" not in data:
        raise PostError("the trim waveforms carry no dwell or first_code_at vector")
    dwell, first = float(data["dwell"][0]), float(data["first_code_at"][0])
    window = min(5e-9, dwell / 2)
    return [(code, first + (index + 1) * dwell - window, first + (index + 1) * dwell) for index, code in enumerate(TRIM_CODES)]


def _sweep(path):
    if not path.is_file():
        raise PostError(f"{path}: no DC sweep")
    values = {}
    for line in path.read_text().split("\n"):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            values[int(fields[0])] = float(fields[1])
        except (ValueError, IndexError):
            raise PostError(f"{path}: unreadable line {line!r}") from None
    if sorted(values) != list(range(64)):
        raise PostError(f"{path}: holds codes {sorted(values)[:4]}..., not 0 to 63 once each")
    return [values[code] for code in range(64)]


def _cal_windows(data):
    logic = float(data["vdd_logic"].max())
    start = figures.crossing(data.time, data["start"], logic / 2)
    done = figures.crossing(data.time, data["done"], logic / 2)
    if math.isnan(start) or math.isnan(done):
        raise PostError("start or done never rises")
    stop = data.time[-1]
    if stop - done < 30e-9:
        raise PostError("the run ends less than 30 ns after done")
    return {"before": (start - SETTLED_SPAN, start), "after": (stop - SETTLED_SPAN, stop), "idle": (done + 10e-9, stop)}


if __name__ == "__main__":
    sys.exit(main())
