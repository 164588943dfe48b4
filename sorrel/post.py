"""Figures of the lock, trim, ripple, cal and powerup benches, from the waveforms that a run wrote.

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
BEFORE_SPAN = 10e-9
LOCK_TOLERANCE_DEG = 2.0
RIPPLE_HZ = 100e6
# 40 ns holds whole periods of the ripple and of the LO at both band edges (5.15 and 5.825 GHz)
RIPPLE_PERIODS = 4
TRIM_CODES = (0, 1, 31, 32, 62, 63)
# major carries of the DAC, and the measured codes whose phase slope each one is read against
CARRIES = ((15, (1, 31)), (31, (31, 32)), (47, (32, 62)))
RING_PREFIX = "xdut."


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


def vce_columns(data, deck, scale):
    """(bipolars, [(collector, emitter)] waveforms) of every npn13G2 in the deck's xdut."""
    pairs = netlist.bipolar_terminals([deck])
    missing = [node for _, collector, emitter in pairs for node in (collector, emitter) if node != "0" and node not in data]
    if missing:
        raise PostError(f"the run saved no vector {missing[0]}: regenerate benches/vce_probes.inc with make probes")
    zero = numpy.zeros_like(scale)
    columns = [(zero if collector == "0" else data[collector], zero if emitter == "0" else data[emitter])
               for _, collector, emitter in pairs]
    return pairs, columns


def vce_max(data, deck):
    pairs, columns = vce_columns(data, deck, data.time)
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
    start = stop - RIPPLE_PERIODS / RIPPLE_HZ
    half = fin / 2
    spurs = [figures.sideband_whole_dbc(data.time, differential(data, f"{name}_p", f"{name}_n"), half, RIPPLE_HZ, start, stop)
             for name in ("i", "q")]
    found = {"spur_dbc": max(spurs)}
    for label, (emitter, common) in tail_nodes.items():
        drop = data[emitter] - data[common]
        level = figures.mean_in(data.time, drop, start, stop)
        found[f"tail_ripple_{label}_pct"] = figures.smoothed_peak_to_peak(data.time, drop, 1 / half, start, stop) / level * 100
    return found


def trim_figures(data, schedule, sweep):
    """Phase error at each code of the schedule, at the quad bases and at the ring, and the step figure.

    schedule holds (code, window start, window stop); sweep holds the tail-current difference of every
    code from the DC sweep, in any unit proportional to current. The settling figure is the largest change
    of the quad-base error between the two halves of any window, so that a step figure taken from
    phases that were still moving shows.
    """
    if len(sweep) != 64:
        raise PostError(f"the DC sweep holds {len(sweep)} codes, not 64")
    if not numpy.all(numpy.isfinite(numpy.asarray(sweep, float))):
        raise PostError("the DC sweep holds a value that is not a number")
    i_signal = differential(data, "i_p", "i_n")
    q_signal = differential(data, "q_p", "q_n")
    ring_i = differential(data, RING_PREFIX + "ri_p", RING_PREFIX + "ri_n")
    ring_q = differential(data, RING_PREFIX + "rq_p", RING_PREFIX + "rq_n")
    frequency = data_frequency(data)
    high = max(float(data[f"code{bit}"].max()) for bit in range(6))
    error, ratio, ring_error, settling = {}, {}, {}, []
    for code, start, stop in schedule:
        seen = sum((1 << bit) * (figures.mean_in(data.time, data[f"code{bit}"], start, stop) > high / 2) for bit in range(6))
        if seen != code:
            raise PostError(f"the DAC's inputs held code {seen} from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, not {code}")
        lag, ratio_db, _ = figures.quadrature(data.time, i_signal, q_signal, frequency, start, stop)
        error[code] = lag - 90.0
        ratio[code] = ratio_db
        ring_error[code] = figures.lag_deg(data.time, ring_i, ring_q, frequency, start, stop) - 90.0
        middle = (start + stop) / 2
        halves = [figures.lag_deg(data.time, i_signal, q_signal, frequency, *window)
                  for window in ((start, middle), (middle, stop))]
        settling.append(abs(figures.wrap_deg(halves[1] - halves[0])))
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
        "settling_deg": max(settling),
        "ring_span_low_deg": ring_error[32] - ring_error[0],
        "ring_span_high_deg": ring_error[63] - ring_error[32],
    }
    for code in codes:
        found[f"error_code{code}_deg"] = error[code]
    for code in codes:
        found[f"ring_error_code{code}_deg"] = ring_error[code]
    for low, high in zip(codes, codes[1:]):
        found[f"per_code_{low}_{high}_deg"] = (error[high] - error[low]) / (high - low)
    found.update(carry_figures(sweep, error))
    return found


def carry_figures(sweep, error):
    """Each major carry's step in LSB of the DC sweep, and in degrees.

    The LSB is the sweep's mean step from code 0 to 63, so a step of 1 is an ideal one whatever the sweep's
    unit and sign. The 31 to 32 carry in degrees is measured; the others are their sweep step times the phase
    slope between the two measured codes around them.
    """
    sweep = numpy.asarray(sweep, float)
    lsb = (sweep[63] - sweep[0]) / 63
    if lsb == 0:
        raise PostError("the DC sweep gives the same current at codes 0 and 63")
    found = {}
    for low, (first, last) in CARRIES:
        step = sweep[low + 1] - sweep[low]
        found[f"dac_carry_{low}_{low + 1}_lsb"] = step / lsb
        if (first, last) == (low, low + 1):
            found[f"carry_{low}_{low + 1}_deg"] = error[last] - error[first]
        else:
            found[f"carry_{low}_{low + 1}_deg"] = step * (error[last] - error[first]) / (sweep[last] - sweep[first])
    return found


def sweep_scale(data):
    """The swept variable of a DC sweep, which ngspice writes as the first vector."""
    name = data.names[0]
    if name == "time":
        raise PostError("the waveforms are a transient, not a DC sweep")
    scale = data[name]
    if scale.size < 3 or numpy.any(numpy.diff(scale) <= 0):
        raise PostError(f"the sweep variable {name} does not rise from point to point")
    return scale


def powerup_figures(data, deck, tolerance=1e-3):
    """Largest Vce of any npn13G2 while vcc rises from 0 V to the supply and falls back.

    Returns the figures and, for each way, (way, Vce, device, vcc at the peak).
    """
    scale = sweep_scale(data)
    if "supply" not in data:
        raise PostError("the sweep carries no vector supply")
    supply = float(data["supply"][0])
    if supply <= 0:
        raise PostError(f"the sweep's supply is {supply:g} V")
    vcc = data["vcc"]
    top = int(numpy.argmax(vcc))
    if abs(vcc[0]) > tolerance or abs(vcc[-1]) > tolerance or abs(vcc[top] - supply) > tolerance:
        raise PostError(f"vcc runs {vcc[0]:.3g} V to {vcc[top]:.3g} V to {vcc[-1]:.3g} V, not 0 V to {supply:.3g} V and back")
    pairs, columns = vce_columns(data, deck, scale)
    found, peaks = {}, []
    for way, start, stop in (("rising", 0, top), ("falling", top, scale.size - 1)):
        value, index = figures.largest_difference(scale, columns, scale[start], scale[stop])
        collector, emitter = columns[index]
        peak = start + int(numpy.argmax((collector - emitter)[start:stop + 1]))
        found[f"vce_max_{way}_v"] = value
        peaks.append((way, value, pairs[index][0], float(vcc[peak])))
    worst = max(peaks, key=lambda peak: peak[1])
    found["vce_max_v"] = worst[1]
    found["vce_max_vcc_v"] = worst[3]
    return found, peaks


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
    before_quads, after_quads = (_quads_rejection(data, half, *windows[name]) for name in ("before", "after"))
    supplies = ("vcc", "vcc_cal", "vdd_cal", "vdd_logic")
    power = sum(figures.mean_in(data.time, data[node] * -data[f"i(v{node})"], *windows["after"]) for node in supplies)
    power += figures.mean_in(data.time, data["iref"] * data["i(viref)"], *windows["after"])
    idle = sum(abs(figures.mean_in(data.time, data[f"i(v{node})"], *windows["idle"])) for node in ("vcc_cal", "vdd_cal"))
    vce, _ = vce_max(data, deck)
    code = sum((1 << bit) * (figures.mean_in(data.time, data[f"code{bit}"], *windows["after"]) > logic / 2) for bit in range(6))
    return {
        "cycles": figures.cycles(data.time, data["clk"], data["start"], data["done"], logic / 2),
        "irr_before_db": _lower(before, before_quads),
        "irr_after_db": _lower(after, after_quads),
        "irr_before_lo_db": before,
        "irr_after_lo_db": after,
        "irr_before_quads_db": before_quads,
        "irr_after_quads_db": after_quads,
        "phase_error_after_deg": lag - 90.0,
        "amp_imbalance_db": ratio,
        "power_mw": power * 1e3,
        "pd_current_ua": idle * 1e6,
        "vce_max_v": vce,
        "code_after": code,
    }


def _quads_rejection(data, half, start, stop):
    """Image rejection through the receiver's quads, from the IF outputs of the bench's two RF tones."""
    i_signal = differential(data, "if_ip", "if_in")
    q_signal = differential(data, "if_qp", "if_qn")
    wanted = float(data["upper"][0]) - half
    image = half - float(data["lower"][0])
    if not (0 < wanted < half and 0 < image < half):
        raise PostError(f"the tones at {data['upper'][0]:g} and {data['lower'][0]:g} Hz do not straddle the LO")
    try:
        return figures.hartley_rejection_db(data.time, i_signal, q_signal, wanted, image, start, stop)
    except FigureError as error:
        print(f"post cal: no image rejection through the quads from {start * 1e9:.1f} to {stop * 1e9:.1f} ns: {error}", file=sys.stderr)
        return math.nan


def _lower(first, second):
    return math.nan if math.isnan(first) or math.isnan(second) else min(first, second)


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
    parser.add_argument("bench", choices=("lock", "trim", "ripple", "cal", "powerup"))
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
        elif args.bench == "powerup":
            found, peaks = powerup_figures(data, deck)
            for way, value, device, vcc in peaks:
                print(f"post powerup: {way}, largest vce {value:.4f} V in {device} at vcc {vcc:.3f} V", file=sys.stderr)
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
    """Tail difference of every code from the DC sweep's file, one line a code: code, code read back at the
    DAC's inputs, difference."""
    if not path.is_file():
        raise PostError(f"{path}: no DC sweep")
    values = {}
    for line in path.read_text().split("\n"):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            code, seen, value = (float(field) for field in fields)
        except ValueError:
            raise PostError(f"{path}: unreadable line {line!r}") from None
        if code != round(code) or not 0 <= code <= 63:
            raise PostError(f"{path}: {fields[0]} is not a code")
        if seen != code:
            raise PostError(f"{path}: code {code:.0f} reached the DAC as {fields[1]}")
        if not math.isfinite(value):
            raise PostError(f"{path}: code {code:.0f} gives {fields[2]}")
        if int(code) in values:
            raise PostError(f"{path}: code {code:.0f} appears twice")
        values[int(code)] = value
    missing = [code for code in range(64) if code not in values]
    if missing:
        raise PostError(f"{path}: no point at code {', '.join(map(str, missing))}")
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
    return {"before": (start - BEFORE_SPAN, start), "after": (stop - SETTLED_SPAN, stop), "idle": (done + 10e-9, stop)}


if __name__ == "__main__":
    sys.exit(main())
