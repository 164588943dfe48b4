"""Phase model of the trim: bit currents, the LO path's phase at a schedule of codes, the fit, and the
Verilog-A model run against the transistors.

Run as the command bench `model`: python3 -m sorrel.model. It works in $SIGNOFF_DIR, simulates the blocks
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, prints 'name = value' lines and exits non-zero when a
simulation fails or a figure is missing.
"""

import argparse
import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import figures, kit, waves
from .figures import FigureError
from .waves import WaveError

DECKS = kit.ROOT / "benches" / "model"
OSDI = kit.ROOT / "build" / "model" / "sorrel_phase.osdi"
BITS = 6
FIT_CODES = (4, 16, 48, 60)
REFERENCE_CODES = (0, 32, 63)
ALL_CODES = tuple(range(2 ** BITS))
# Power-up and lock at code 4, then one window a code. Code 0 is not the first, because the phase still
# crept by 0.03 degrees within a window at 77 to 82 ns when code 0 was held from power-up, while from code 4
# it settles within 6 ns. The fit codes lie near both ends, where the curve is steepest.
ORDER = (4, 0, 16, 32, 48, 60, 63)
FIRST_WINDOW_END = 82e-9
DWELL = 12e-9
WINDOW = 5e-9
# tanh edge of 80 ps from 10 to 90 %
EDGE_TAU = 80e-12 / (2 * math.atanh(0.8))
WALK_STEP = 0.025
TERMS = ("offset", "linear", "cubic")
COMPILED_TOLERANCE = 1e-4


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class DacCurrents:
    """Currents in A at the divider's tail mirrors: fixed halves of each side and the six bits."""
    fixed_a: float
    fixed_b: float
    bits: tuple

    def sides(self, code):
        """(I_a, I_b) at a code: a set bit sends its current to side a, a clear one to side b."""
        check_code(code)
        steered = sum(current for bit, current in enumerate(self.bits) if code >> bit & 1)
        return self.fixed_a + steered, self.fixed_b + sum(self.bits) - steered

    def fraction(self, code):
        current_a, current_b = self.sides(code)
        return (current_a - current_b) / (current_a + current_b)


@dataclass(frozen=True)
class Curve:
    """offset + linear x + cubic x^3, in degrees or dB."""
    offset: float
    linear: float
    cubic: float

    def at(self, fraction):
        return self.offset + self.linear * fraction + self.cubic * fraction ** 3


def check_code(code):
    if not (isinstance(code, (int, numpy.integer)) and 0 <= code < 2 ** BITS):
        raise ModelError(f"code {code!r} is not a 6-bit code")


# DAC currents

def currents_from_points(points):
    """DacCurrents from {code: (I_a, I_b)} at code 0 and each one-hot code.

    A bit's current is the mean of what it adds to side a and takes from side b.
    """
    needed = [0, *(1 << bit for bit in range(BITS))]
    missing = [code for code in needed if code not in points]
    if missing:
        raise ModelError(f"no DAC operating point at code{'s' if len(missing) > 1 else ''} {', '.join(map(str, missing))}")
    values = [value for code in needed for value in points[code]]
    if not all(math.isfinite(value) for value in values):
        raise ModelError("a DAC current is not a number")
    zero_a, zero_b = points[0]
    bits = []
    for bit in range(BITS):
        current_a, current_b = points[1 << bit]
        bits.append(((current_a - zero_a) + (zero_b - current_b)) / 2)
    if any(current <= 0 for current in bits):
        raise ModelError(f"a bit current is not positive: {', '.join(f'{value:.4g}' for value in bits)} A")
    return DacCurrents(zero_a, zero_b - sum(bits), tuple(bits))


def read_walk(path):
    """{code: (I_a, I_b)} from the DC walk's table (walk, I_a, I_b); walk k is code 2^(k-1), walk 0 code 0.

    Every point of the walk must be there, because a sweep that stopped leaves a short table.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no DAC walk")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not _is_number(fields[0]):
            continue
        if len(fields) != 3 or not all(_is_number(field) for field in fields):
            raise ModelError(f"{path}:{number}: not three numbers: {line.strip()!r}")
        rows.append([float(field) for field in fields])
    expected = round(BITS / WALK_STEP) + 1
    if len(rows) != expected:
        raise ModelError(f"{path}: {len(rows)} points of the walk, not {expected}; the DC sweep stopped")
    table = numpy.array(rows)
    points = {}
    for position in range(BITS + 1):
        index = int(numpy.argmin(numpy.abs(table[:, 0] - position)))
        if abs(table[index, 0] - position) > 1e-6:
            raise ModelError(f"{path}: no point at walk {position}")
        code = 0 if position == 0 else 1 << (position - 1)
        points[code] = (float(table[index, 1]), float(table[index, 2]))
    return points


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# LO path

def schedule(order=ORDER, first_end=FIRST_WINDOW_END, dwell=DWELL, window=WINDOW):
    """[(code, code set at, window start, window stop)]: the first code from power-up, then one a dwell."""
    rows = []
    for index, code in enumerate(order):
        check_code(code)
        stop = first_end + index * dwell
        rows.append((code, 0.0 if index == 0 else stop - dwell, stop - window, stop))
    return rows


def edge_terms(rows, bit, tau=EDGE_TAU):
    """One bit's level through a schedule of codes: its first level and a tanh step of time at each change."""
    level = rows[0][0] >> bit & 1
    terms = [f"{level}"]
    for code, start, _, _ in rows[1:]:
        new = code >> bit & 1
        if new != level:
            terms.append(f"{new - level:+d}*0.5*(1 + tanh((time - {start:.6g})/{tau:.6g}))")
        level = new
    return terms


def code_sources(rows, tau=EDGE_TAU):
    """Netlist lines that drive the code pins through standard cells, every bit edge a tanh of time."""
    lines = []
    for bit in range(BITS):
        terms = edge_terms(rows, bit, tau)
        lines.append(f"bbit{bit} bit{bit} 0 v = {{vdd_logic}}*({' '.join(terms)})")
        lines.append(f"xbit{bit} code{bit} bit{bit} drive 0 sg13g2_buf_1")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Window:
    code: int
    error_deg: float
    ratio_db: float
    settling_deg: float


def window_figures(data, rows, frequency):
    """{code: Window} from the quad bases over each window; settling is the change of the phase error
    between the window's two halves."""
    i_signal = data["i_p"] - data["i_n"]
    q_signal = data["q_p"] - data["q_n"]
    found = {}
    for code, _, start, stop in rows:
        lag, ratio_db, _ = figures.quadrature(data.time, i_signal, q_signal, frequency, start, stop)
        middle = (start + stop) / 2
        halves = [figures.lag_deg(data.time, i_signal, q_signal, frequency, *span)
                  for span in ((start, middle), (middle, stop))]
        found[code] = Window(code, lag - 90.0, ratio_db, figures.wrap_deg(halves[1] - halves[0]))
    return found


# fit

def fit_curve(fractions, values):
    """Curve by least squares through (x, value) pairs; needs more points than terms."""
    fractions = numpy.asarray(fractions, float)
    values = numpy.asarray(values, float)
    if fractions.shape != values.shape or fractions.size < len(TERMS):
        raise ModelError(f"{fractions.size} points cannot fit {len(TERMS)} terms")
    if not (numpy.all(numpy.isfinite(fractions)) and numpy.all(numpy.isfinite(values))):
        raise ModelError("a fit point is not a number")
    if numpy.unique(numpy.round(fractions, 12)).size < len(TERMS):
        raise ModelError("the fit points have too few distinct steered fractions")
    matrix = numpy.column_stack([numpy.ones_like(fractions), fractions, fractions ** 3])
    coefficients, *_ = numpy.linalg.lstsq(matrix, values, rcond=None)
    return Curve(*(float(value) for value in coefficients))


def fit(currents, windows, codes=FIT_CODES):
    """(phase curve, amplitude curve, rms residual of the phase in degrees) from the windows at codes."""
    missing = [code for code in codes if code not in windows]
    if missing:
        raise ModelError(f"no settled window at fit code{'s' if len(missing) > 1 else ''} {', '.join(map(str, missing))}")
    fractions = [currents.fraction(code) for code in codes]
    phase = fit_curve(fractions, [windows[code].error_deg for code in codes])
    amplitude = fit_curve(fractions, [windows[code].ratio_db for code in codes])
    residual = [phase.at(x) - windows[code].error_deg for x, code in zip(fractions, codes)]
    return phase, amplitude, float(numpy.sqrt(numpy.mean(numpy.square(residual))))


# Verilog-A model

def model_parameters(currents, phase, amplitude, temperature, supply):
    """The model card's parameters; the temperature and supply terms stay zero, because a single corner
    holds no information on them."""
    found = {"i_fixed_a": currents.fixed_a, "i_fixed_b": currents.fixed_b}
    found.update({f"i_bit{bit}": value for bit, value in enumerate(currents.bits)})
    found.update({"t_fit": temperature, "v_fit": supply})
    for name, curve in (("phase", phase), ("amp", amplitude)):
        for term in TERMS:
            found[f"{name}_{term}"] = getattr(curve, term)
    return found


def model_deck(parameters, codes, temperature, supply, logic):
    template = (DECKS / "model.sp").read_text()
    card = "\n+ ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    instances, readout = [], []
    for code in codes:
        check_code(code)
        pins = " ".join("high" if code >> bit & 1 else "0" for bit in range(BITS))
        instances.append(f"nmodel{code} {pins} vcc 0 phase{code} amp{code} phase_model")
        readout.append(f'echo "{code} $&v(phase{code}) $&v(amp{code})" >> model.txt')
    return (template.replace("@temp@", f"{temperature:g}").replace("@vdd@", f"{supply:g}")
            .replace("@vdd_logic@", f"{logic:g}").replace("@parameters@", "\n+ " + card)
            .replace("@instances@", "\n".join(instances)).replace("@readout@", "\n".join(readout)))


def read_model(path, codes):
    """{code: (phase error in deg, Q over I in dB)} from the model run's table."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no model table")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or not all(_is_number(field) for field in fields):
            raise ModelError(f"{path}:{number}: not a code and two numbers: {line.strip()!r}")
        values = (float(fields[1]), float(fields[2]))
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: the model gives no number")
        found[int(float(fields[0]))] = values
    missing = [code for code in codes if code not in found]
    if missing:
        raise ModelError(f"{path}: no model figure at code{'s' if len(missing) > 1 else ''} {', '.join(map(str, missing))}")
    return found


def agreement(model, windows, codes=REFERENCE_CODES):
    """Largest |model - transistor| phase error over codes, and the code where it is."""
    missing = [code for code in codes if code not in windows or code not in model]
    if missing:
        raise ModelError(f"no figure at reference code{'s' if len(missing) > 1 else ''} {', '.join(map(str, missing))}")
    differences = {code: abs(model[code] - windows[code].error_deg) for code in codes}
    worst = max(codes, key=lambda code: differences[code])
    return differences[worst], worst


def smallest_step(errors):
    """(smallest rise of the phase error from one code to the next, the lower code), over codes 0 to 63.

    A negative step is a code where the curve turns back, which the controller's search cannot resolve.
    """
    if len(errors) != 2 ** BITS:
        raise ModelError(f"{len(errors)} codes, not {2 ** BITS}")
    steps = numpy.diff(numpy.asarray(errors, float))
    if not numpy.all(numpy.isfinite(steps)):
        raise ModelError("the model gives no number at some code")
    lowest = int(numpy.argmin(steps))
    return float(steps[lowest]), lowest


# calibration on the model

def search(error_at, skew_deg, offset_deg, second):
    """One pass of the controller's search, bits 5 to 0, as in benches/logic/sorrel_cal_tb.sv.

    The comparator sees -(error + skew) + offset in the first pass and error + skew + offset in the second,
    with Q inverted at the detector; the first pass keeps a bit while its decision is positive, the second,
    inverted by the controller, while it is not.
    """
    trial = 0
    for position in range(BITS - 1, -1, -1):
        trial |= 1 << position
        error = error_at(trial) + skew_deg
        decision = error + offset_deg if second else -error + offset_deg
        if (decision > 0) if second else not decision > 0:
            trial &= ~(1 << position)
    return trial


def calibrate(error_at, skew_deg=0.0, offset_deg=0.0):
    """(first result, second result, code reached): the controller's two searches and their rounded mean."""
    first = search(error_at, skew_deg, offset_deg, second=False)
    second = search(error_at, skew_deg, offset_deg, second=True)
    return first, second, (first + second + 1) // 2


def model_error(currents, phase):
    """The model's phase error in degrees as a function of the code."""
    return lambda code: phase.at(currents.fraction(code))


# runs

def spiceinit(folder, osdi=()):
    folder = kit.spiceinit(folder)
    path = folder / ".spiceinit"
    path.write_text(path.read_text() + "".join(f"osdi {item}\n" for item in osdi))
    return folder


def run_deck(text, folder, osdi=()):
    """Run one deck in its own folder; any ngspice error raises. Returns the log and the CPU seconds."""
    folder = spiceinit(folder, osdi)
    (folder / "run.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise ModelError(f"ngspice failed in {folder}: {(bad or [f'exit code {done.returncode}'])[0].strip()}")
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def fill(template, header, netlist):
    return (template.replace("@header@", str(header)).replace("@netlist@", str(netlist))
            .replace("@root@", str(kit.ROOT)).replace("@pdk@", str(kit.pdk_root())))


def environment_number(name):
    value = os.environ.get(name)
    if value is None:
        raise ModelError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise ModelError(f"{name} = {value!r} is not a number") from None


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise ModelError(f"{name} names no file ({value!r})")
    return Path(value)


def bench(folder, header, netlist, temperature, supply, logic, frequency=11e9):
    """Every simulation of the bench in its own subfolder; returns the figures to print."""
    found = {}
    dac_deck = fill((DECKS / "dac.sp").read_text(), header, netlist).replace("@walk_step@", f"{WALK_STEP:g}")
    (folder / "dac" / "dac_walk.txt").unlink(missing_ok=True)
    _, seconds = run_deck(dac_deck, folder / "dac")
    currents = currents_from_points(read_walk(folder / "dac" / "dac_walk.txt"))
    found["dac_cpu_s"] = seconds

    rows = schedule()
    lo_folder = folder / "lo_path"
    lo_folder.mkdir(parents=True, exist_ok=True)
    (lo_folder / "schedule.spice").write_text(code_sources(rows))
    (lo_folder / "waves.raw").unlink(missing_ok=True)
    stop = rows[-1][3]
    _, seconds = run_deck(fill((DECKS / "lo_path.sp").read_text(), header, netlist).replace("@stop@", f"{stop:.6g}"),
                          lo_folder)
    data = waves.read(lo_folder / "waves.raw")
    if data.time[-1] < stop * (1 - 1e-9):
        raise ModelError(f"the LO-path transient stopped at {data.time[-1] * 1e9:.2f} ns of {stop * 1e9:.2f}")
    windows = window_figures(data, rows, frequency / 2)
    found["lo_time_points"] = data.time.size
    found["lo_cpu_min"] = seconds / 60

    phase, amplitude, residual = fit(currents, windows)
    parameters = model_parameters(currents, phase, amplitude, temperature, supply)
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing: run make model")
    model_folder = folder / "model"
    model_folder.mkdir(parents=True, exist_ok=True)
    (model_folder / "model.txt").unlink(missing_ok=True)
    run_deck(model_deck(parameters, ALL_CODES, temperature, supply, logic), model_folder, [OSDI])
    model = read_model(model_folder / "model.txt", ALL_CODES)

    # the compiled model must say what the fitted equations say
    for code in ALL_CODES:
        x = currents.fraction(code)
        if abs(model[code][0] - phase.at(x)) > COMPILED_TOLERANCE or abs(model[code][1] - amplitude.at(x)) > COMPILED_TOLERANCE:
            raise ModelError(f"the compiled model gives {model[code][0]:.6f} deg at code {code}, the fit {phase.at(x):.6f}")

    found["agree_deg"], worst = agreement({code: values[0] for code, values in model.items()}, windows)
    found["min_step_deg"], found["min_step_code"] = smallest_step([model[code][0] for code in ALL_CODES])
    found["agree_worst_code"] = worst
    for code in REFERENCE_CODES:
        found[f"model_error_code{code}_deg"] = model[code][0]
        found[f"transistor_error_code{code}_deg"] = windows[code].error_deg
        found[f"model_q_over_i_code{code}_db"] = model[code][1]
        found[f"transistor_q_over_i_code{code}_db"] = windows[code].ratio_db
    for code in FIT_CODES:
        found[f"fit_point_code{code}_deg"] = windows[code].error_deg
    found["fit_rms_deg"] = residual
    for name, curve in (("phase", phase), ("amp", amplitude)):
        for term in TERMS:
            found[f"{name}_{term}"] = getattr(curve, term)
    found["i_fixed_a_ua"] = currents.fixed_a * 1e6
    found["i_fixed_b_ua"] = currents.fixed_b * 1e6
    for bit, value in enumerate(currents.bits):
        found[f"i_bit{bit}_ua"] = value * 1e6
    for code in ORDER:
        found[f"settling_code{code}_deg"] = windows[code].settling_deg
    found["settling_deg"] = max(abs(window.settling_deg) for window in windows.values())

    # the controller's searches on the model, with no detector skew or offset
    error_at = model_error(currents, phase)
    _, _, reached = calibrate(error_at)
    found["model_cal_code"] = reached
    found["model_cal_error_deg"] = error_at(reached)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise ModelError("no run folder: set SIGNOFF_DIR or give --dir")
        found = bench(Path(args.dir), environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"),
                      environment_number("SIGNOFF_TEMP"), environment_number("SIGNOFF_VDD"),
                      environment_number("SIGNOFF_VDD_LOGIC"))
    except (ModelError, FigureError, WaveError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
