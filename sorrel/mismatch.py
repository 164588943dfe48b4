"""Mismatch bench: one sample's bit currents, LO path and fit, the controller's calibration on that sample's
model, and the image rejection on transistors at the code reached, all in one ngspice session.

Run as the command bench `mismatch`: python3 -m sorrel.mismatch. It works in $SIGNOFF_DIR, simulates through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, prints 'name = value' lines and exits non-zero when a simulation stops
or a figure is missing. ngspice calls `python3 -m sorrel.mismatch reach` itself, in the paused transient.
"""

import argparse
import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy

from . import figures, kit, model, waves
from .figures import FigureError
from .model import ModelError
from .waves import WaveError

DECKS = kit.ROOT / "benches" / "mismatch"
FREQUENCY = 11e9
# Power-up and lock at code 4, then one window a fit code. The power-up window ends 19.5 ns after the supply
# ramp, although the phase can still creep there (by 0.25 deg over the next 20 ns in the model bench's tt run),
# because a later first window does not fit the budget of time points. Code 48 comes last, so that the step to
# the code reached, near mid-scale, stays short: a step of 37 codes still moved 0.04 deg/ns 6 ns on. The long
# step to code 60 gets the longer settling time.
ORDER = (4, 16, 60, 48)
SETTLE = (5e-9, 6.5e-9, 5e-9)
FIRST_WINDOW_END = 59.5e-9
WINDOW = 2.5e-9
# the transient pauses at the end of the last fit window, and the code reached is set 0.5 ns later
REACH_DELAY = 0.5e-9
REACH_SETTLE = 6.5e-9
CARRIES = (16, 32, 48)
# The DC walk runs up from code 0 on tanh steps of the bits, as in the model bench, and if it stops, down from
# code 32 with each bit switching between two points of the sweep, 0.01 past the half step. Each form
# stopped on some mismatch samples where the other ran (doc/notes/mismatch_bench.rst).
WALK_WIDTH = 0.05
WALK_EDGE = 0.51
# name, style source, start, stop, step sign, options
WALKS = (("up", 0, 0, model.BITS, 1, "option gminfactor=3"), ("down", 1, model.BITS, 0, -1, ""))
REACH_TABLE = "reach.raw"
TRANSIENT_STEP = 4e-12
TIME_POINT_BUDGET = 25000


class MismatchError(Exception):
    pass


def fit_rows():
    """[(code, code set at, window start, window stop)] of the fit codes."""
    rows = [(ORDER[0], 0.0, FIRST_WINDOW_END - WINDOW, FIRST_WINDOW_END)]
    for code, settle in zip(ORDER[1:], SETTLE, strict=True):
        model.check_code(code)
        start = rows[-1][3]
        rows.append((code, start, start + settle, start + settle + WINDOW))
    return rows


def hold_time(rows):
    return rows[-1][3]


def reach_row(code, rows):
    """(code, set at, window start, window stop) of the code reached, after the last fit window."""
    model.check_code(code)
    start = hold_time(rows) + REACH_DELAY
    stop = start + REACH_SETTLE + WINDOW
    return code, start, stop - WINDOW, stop


def stop_time(rows):
    return reach_row(0, rows)[3]


# netlists

def sensed_top(text):
    """The top cell with the trim DAC's outputs brought out, so that the bench can put a 0 V source in each
    tail line. Instance order stays as in the cell, because the mismatch draws follow it."""
    header = re.search(r"^\.subckt\s+sorrel_quad\s((?:.*\n\+.*)*.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise MismatchError("no .subckt sorrel_quad in the top cell")
    dac = re.compile(r"^(xdac\s.*?\s)itail_a\s+itail_b(\s+trim_dac\s*)$", re.MULTILINE | re.IGNORECASE)
    if len(dac.findall(text)) != 1:
        raise MismatchError("the top cell has no single xdac line driving itail_a and itail_b")
    text = dac.sub(r"\1dac_a dac_b\2", text)
    start, stop = header.span()
    line = text[start:stop].replace(".subckt sorrel_quad ", ".subckt sorrel_quad_sensed ", 1)
    return text[:start] + line + " dac_a dac_b itail_a itail_b" + text[stop:]


def code_sources(rows, reach_at, tau=model.EDGE_TAU):
    """Code pins through standard cells. Each bit is its step of the DC walk while v(edges) is 0 (a tanh step
    with v(style) at 0, a jump between sweep points with v(style) at 1), and
    the schedule of tanh edges in time while it is 1; vreachN holds the bit of the code reached, which the
    transient sets while paused, and starts at the last fit code's bit so that its edge moves nothing."""
    lines = ["vwalk walk 0 dc 0", "vstyle style 0 dc 0", "vedges edges 0 dc 1"]
    last = rows[-1][0]
    for bit in range(model.BITS):
        smooth = (f"0.5*(tanh((v(walk) - {bit + 0.5:g})/{WALK_WIDTH:g}) - tanh((v(walk) - {bit + 1.5:g})/{WALK_WIDTH:g}))")
        stepped = f"(u(v(walk) - {bit + WALK_EDGE:g}) - u(v(walk) - {bit + 1 + WALK_EDGE:g}))"
        walk = f"((1 - v(style))*{smooth} + v(style)*{stepped})"
        terms = model.edge_terms(rows, bit, tau)
        final = last >> bit & 1
        terms.append(f"+(v(reach{bit}) - {final})*0.5*(1 + tanh((time - {reach_at:.6g})/{tau:.6g}))")
        lines.append(f"vreach{bit} reach{bit} 0 dc {final}")
        lines.append(f"bbit{bit} bit{bit} 0 v = {{vdd_logic}}*((1 - v(edges))*{walk} + v(edges)*({' '.join(terms)}))")
        lines.append(f"xbit{bit} code{bit} bit{bit} drive 0 sg13g2_buf_1")
    return "\n".join(lines) + "\n"


def quad_without_self_heating(text):
    """The receiver's quad load model with self-heating off in every npn13G2. In the DC walks the kit's
    thermal node stalled the solver in the quads on some mismatch samples, and the other benches keep the
    model as it is, because with self-heating off the power-up bench's vcc sweep stopped at tt."""
    if not re.search(r"npn13G2 Nx=\d+", text):
        raise MismatchError("the quad load model has no npn13G2")
    return re.sub(r"(npn13G2 Nx=\d+)(?! selft)", r"\1 selft=0", text)


def walk_deck(session, name):
    """The session deck's circuit with the DAC walk of that name as its only analysis."""
    found = [walk for walk in WALKS if walk[0] == name]
    if not found:
        raise MismatchError(f"no DAC walk named {name}")
    _, style, start, stop, sign, options = found[0]
    control = (DECKS / "walk.sp").read_text()
    control = (control.replace("@options@", options).replace("@style@", str(style)).replace("@from@", f"{start:g}")
               .replace("@to@", f"{stop:g}").replace("@walk_step@", f"{sign * model.WALK_STEP:g}"))
    return session[:session.index("\n.control\n") + 1] + control


def session_deck(header, netlist, rows, python=sys.executable):
    text = model.fill((DECKS / "session.sp").read_text(), header, netlist)
    return (text.replace("@walk_step@", f"{model.WALK_STEP:g}").replace("@hold@", f"{hold_time(rows):.6g}")
            .replace("@stop@", f"{stop_time(rows):.6g}").replace("@step@", f"{TRANSIENT_STEP:.6g}")
            .replace("@python@", python))


# reach table, written by the paused session and loaded back into it

def write_reach(path, code):
    model.check_code(code)
    names = ["code", *(f"bit{bit}" for bit in range(model.BITS))]
    values = [code, *(code >> bit & 1 for bit in range(model.BITS))]
    lines = ["Title: code reached", "Date: none", "Plotname: Code reached", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{values[0]}")
    lines += [f"\t{value}" for value in values[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def read_reach(path):
    """The code in a reach table; its bits must agree with it."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no code reached; the calibration in the paused run failed")
    text = path.read_text()
    names = re.findall(r"^\t\d+\t(\w+)\tvoltage$", text, re.MULTILINE)
    body = text.split("Values:\n", 1)
    if len(body) != 2:
        raise MismatchError(f"{path}: no values")
    fields = body[1].split()
    if not fields or fields[0] != "0" or len(fields) != len(names) + 1:
        raise MismatchError(f"{path}: garbled values")
    try:
        values = dict(zip(names, (float(field) for field in fields[1:])))
    except ValueError:
        raise MismatchError(f"{path}: a value is not a number") from None
    if "code" not in values or any(f"bit{bit}" not in values for bit in range(model.BITS)):
        raise MismatchError(f"{path}: the code or a bit is missing")
    code = values["code"]
    if code != int(code) or not 0 <= code < 2 ** model.BITS:
        raise MismatchError(f"{path}: code {code:g} is not a 6-bit code")
    code = int(code)
    if any(values[f"bit{bit}"] != (code >> bit & 1) for bit in range(model.BITS)):
        raise MismatchError(f"{path}: the bits do not spell code {code}")
    return code


# figures

def sample_model(currents, windows):
    """(phase curve, amplitude curve, rms residual) of this sample's fit."""
    return model.fit(currents, windows, ORDER)


def carry_lsb(currents, code):
    """Change of the steered fraction from code - 1 to code, in units of the mean step."""
    mean_step = (currents.fraction(2 ** model.BITS - 1) - currents.fraction(0)) / (2 ** model.BITS - 1)
    return (currents.fraction(code) - currents.fraction(code - 1)) / mean_step


def range_margin(raw_error, span_low, span_high):
    """How far the trim range reaches past quadrature at its nearer end, for phase error rising with code."""
    return min(span_low - raw_error, span_high + raw_error)


def curve_figures(currents, phase):
    error_at = model.model_error(currents, phase)
    found = {"raw_error_deg": error_at(32),
             "span_low_deg": error_at(32) - error_at(0),
             "span_high_deg": error_at(63) - error_at(32)}
    found["range_margin_deg"] = range_margin(found["raw_error_deg"], found["span_low_deg"], found["span_high_deg"])
    for code in CARRIES:
        found[f"carry_{code - 1}_{code}_lsb"] = carry_lsb(currents, code)
        found[f"carry_{code - 1}_{code}_deg"] = error_at(code) - error_at(code - 1)
    return found


def code_seen(data, start, stop):
    """The code at the trim DAC's pins over a window, each bit judged at half the logic level."""
    logic = max(float(numpy.max(data[f"code{bit}"])) for bit in range(model.BITS))
    if not logic > 0:
        raise MismatchError("the code pins never rise")
    inside = (data.time >= start) & (data.time <= stop)
    if not inside.any():
        raise MismatchError(f"no time point from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    code = 0
    for bit in range(model.BITS):
        high = data[f"code{bit}"][inside] > logic / 2
        if high.any() != high.all():
            raise MismatchError(f"code bit {bit} moves within {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        code |= int(high.all()) << bit
    return code


def calibration(currents, phase, skew_deg=0.0, offset_deg=0.0):
    return model.calibrate(model.model_error(currents, phase), skew_deg, offset_deg)


def reach(folder):
    """The step that the paused session runs: this sample's fit and calibration, and the reach table."""
    folder = Path(folder)
    currents = model.currents_from_points(model.read_walk(folder / "dac_walk.txt"))
    rows = fit_rows()
    data = waves.read(folder / "lo_fit.raw")
    if data.time[-1] < hold_time(rows) * (1 - 1e-9):
        raise MismatchError(f"the transient paused at {data.time[-1] * 1e9:.2f} ns, before {hold_time(rows) * 1e9:.2f}")
    windows = model.window_figures(data, rows, FREQUENCY / 2)
    phase, _, _ = sample_model(currents, windows)
    _, _, code = calibration(currents, phase)
    write_reach(folder / REACH_TABLE, code)
    return code


def bench(folder, header, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows = fit_rows()
    reach_at = reach_row(0, rows)[1]
    (folder / "sensed.spice").write_text(sensed_top((kit.ROOT / "cells" / "sorrel_quad.spice").read_text()))
    (folder / "codes.spice").write_text(code_sources(rows, reach_at))
    (folder / "quad_load.spice").write_text(quad_without_self_heating((kit.ROOT / "benches" / "quad_load.spice").read_text()))
    for name in ("dac_walk.txt", "lo_fit.raw", REACH_TABLE, "waves.raw"):
        (folder / name).unlink(missing_ok=True)
    path = os.environ.get("PYTHONPATH")
    os.environ["PYTHONPATH"] = str(kit.ROOT) + (os.pathsep + path if path else "")
    session = session_deck(header, netlist, rows)
    walked, walk_seconds = walk(folder, session)
    _, seconds = model.run_deck(session, folder)
    found = session_figures(folder, seconds + walk_seconds)
    found["walk_down"] = float(walked == "down")
    return found


def walk(folder, session):
    """Run the DAC walks in turn, each as its own deck of the session's circuit (the same deck text draws
    the same mismatch), until one covers every code; its table becomes the session's dac_walk.txt."""
    stopped = []
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, *_ in WALKS:
        place = folder / f"walk_{name}"
        place.mkdir(exist_ok=True)
        (place / "dac_walk.txt").unlink(missing_ok=True)
        text = walk_deck(session, name)
        for local in ("sensed.spice", "codes.spice", "quad_load.spice"):
            text = text.replace(f".include {local}\n", f".include {folder.resolve() / local}\n")
        try:
            model.run_deck(text, place)
            model.read_walk(place / "dac_walk.txt")
        except ModelError as error:
            stopped.append(f"walk {name}: {error}")
            continue
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        shutil.copyfile(place / "dac_walk.txt", folder / "dac_walk.txt")
        for line in stopped:
            print(f"mismatch: {line}", file=sys.stderr)
        print(f"mismatch: DAC walk {name}", file=sys.stderr)
        return name, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    raise MismatchError("every DAC walk stopped: " + "; ".join(stopped))


def session_figures(folder, seconds):
    """The figures of a finished session from its files; the whole session must have run: walk, pause,
    calibration and resume."""
    folder = Path(folder)
    rows = fit_rows()
    currents = model.currents_from_points(model.read_walk(folder / "dac_walk.txt"))
    set_code = read_reach(folder / REACH_TABLE)
    if not (folder / "waves.raw").is_file():
        raise MismatchError("no waves: the transient did not resume")
    data = waves.read(folder / "waves.raw")
    stop = stop_time(rows)
    if data.time[-1] < stop * (1 - 1e-9):
        raise MismatchError(f"the transient stopped at {data.time[-1] * 1e9:.2f} ns of {stop * 1e9:.2f}")

    windows = model.window_figures(data, rows, FREQUENCY / 2)
    phase, amplitude, residual = sample_model(currents, windows)
    first, second, code = calibration(currents, phase)
    if code != set_code:
        raise MismatchError(f"the paused run set code {set_code}, the fit gives {code}")
    row = reach_row(code, rows)
    seen = code_seen(data, row[2], row[3])
    if seen != code:
        raise MismatchError(f"code {seen} at the DAC's pins in the last window, not the code reached {code}")
    last = model.window_figures(data, [row], FREQUENCY / 2)[code]
    irr = figures.image_rejection_db(last.error_deg, 10 ** (last.ratio_db / 20))

    found = {"time_points": data.time.size, "cpu_min": seconds / 60}
    found.update(curve_figures(currents, phase))
    found.update({"detector_skew_deg": 0.0, "detector_offset_deg": 0.0, "detector_simulated": 0,
                  "cal_first": first, "cal_second": second, "code_reached": code,
                  "model_error_reached_deg": model.model_error(currents, phase)(code),
                  "transistor_error_reached_deg": last.error_deg, "q_over_i_reached_db": last.ratio_db,
                  "settling_reached_deg": last.settling_deg})
    for code_fit in ORDER:
        found[f"fit_point_code{code_fit}_deg"] = windows[code_fit].error_deg
        found[f"settling_code{code_fit}_deg"] = windows[code_fit].settling_deg
    found["fit_rms_deg"] = residual
    for name, curve in (("phase", phase), ("amp", amplitude)):
        for term in model.TERMS:
            found[f"{name}_{term}"] = getattr(curve, term)
    found["i_fixed_a_ua"] = currents.fixed_a * 1e6
    found["i_fixed_b_ua"] = currents.fixed_b * 1e6
    for bit, value in enumerate(currents.bits):
        found[f"i_bit{bit}_ua"] = value * 1e6
    found["irr_db"] = irr
    missing = [name for name, value in found.items() if not math.isfinite(value)]
    if missing:
        raise MismatchError(f"no figure for {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", nargs="?", choices=("bench", "reach"), default="bench")
    parser.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR, or . for reach)")
    args = parser.parse_args(argv)
    try:
        if args.step == "reach":
            code = reach(Path(args.dir or "."))
            print(f"mismatch: code reached {code}")
            return 0
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MismatchError("no run folder: set SIGNOFF_DIR or give --dir")
        found = bench(Path(folder), model.environment_path("SIGNOFF_HEADER"), model.environment_path("SIGNOFF_NETLIST"))
    except (MismatchError, ModelError, FigureError, WaveError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print("mismatch: detector skew and offset not simulated, the calibration takes both as 0 deg", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
