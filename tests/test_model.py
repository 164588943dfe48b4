import math
import shutil
import subprocess

import numpy
import pytest

from sorrel import model, waves

UA = 1e-6
# fixed halves of 150 uA and binary bits of 1 to 32 uA, so that codes give round currents
CURRENTS = model.DacCurrents(150 * UA, 150 * UA, tuple(2 ** bit * UA for bit in range(6)))
FREQUENCY = 5.5e9


def walk_points(currents):
    points = {}
    for code in (0, 1, 2, 4, 8, 16, 32):
        points[code] = currents.sides(code)
    return points


def test_fraction_of_a_known_code_both_ways_round():
    # code 1: 151 uA on side a, 150 + 62 on side b; code 62 the other way round
    assert CURRENTS.sides(1) == pytest.approx((151 * UA, 212 * UA))
    assert CURRENTS.fraction(1) == pytest.approx((151 - 212) / 363)
    assert CURRENTS.sides(62) == pytest.approx((212 * UA, 151 * UA))
    assert CURRENTS.fraction(62) == pytest.approx((212 - 151) / 363)
    assert CURRENTS.fraction(0) == pytest.approx(-63 / 363)
    assert CURRENTS.fraction(63) == pytest.approx(63 / 363)


def test_unequal_fixed_halves_shift_the_fraction():
    currents = model.DacCurrents(160 * UA, 140 * UA, CURRENTS.bits)
    assert currents.fraction(32) == pytest.approx((192 - 171) / 363)


def test_currents_from_the_seven_points():
    currents = model.currents_from_points(walk_points(model.DacCurrents(152 * UA, 148 * UA, CURRENTS.bits)))
    assert currents.fixed_a == pytest.approx(152 * UA)
    assert currents.fixed_b == pytest.approx(148 * UA)
    assert currents.bits == pytest.approx(CURRENTS.bits)


def test_a_missing_operating_point_fails():
    points = walk_points(CURRENTS)
    del points[8]
    with pytest.raises(model.ModelError, match="code 8"):
        model.currents_from_points(points)
    points = walk_points(CURRENTS)
    points[4] = (math.nan, math.nan)
    with pytest.raises(model.ModelError):
        model.currents_from_points(points)


def test_a_bit_that_steers_the_wrong_way_fails():
    points = walk_points(CURRENTS)
    points[2] = points[0]
    with pytest.raises(model.ModelError, match="not positive"):
        model.currents_from_points(points)


def write_walk(path, currents, count=None):
    positions = numpy.arange(0, 6 + 1e-9, model.WALK_STEP)[:count]
    lines = [" v-sweep i(vsense_a) i(vsense_b)"]
    for position in positions:
        nearest = round(position)
        code = 0 if nearest == 0 else 1 << (nearest - 1)
        current_a, current_b = currents.sides(code)
        lines.append(f" {position:.8e} {current_a:.8e} {current_b:.8e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_walk_table_gives_the_seven_points(tmp_path):
    points = model.read_walk(write_walk(tmp_path / "walk.txt", CURRENTS))
    assert sorted(points) == [0, 1, 2, 4, 8, 16, 32]
    assert points[16] == pytest.approx(CURRENTS.sides(16))


def test_a_walk_that_stopped_fails(tmp_path):
    with pytest.raises(model.ModelError, match="stopped"):
        model.read_walk(write_walk(tmp_path / "walk.txt", CURRENTS, count=150))


def test_a_garbled_walk_fails(tmp_path):
    path = write_walk(tmp_path / "walk.txt", CURRENTS)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0] + " 1.5e-4 nonsense"
    path.write_text("\n".join(lines))
    with pytest.raises(model.ModelError, match="three numbers"):
        model.read_walk(path)
    with pytest.raises(model.ModelError, match="no DAC walk"):
        model.read_walk(tmp_path / "absent.txt")


def test_fit_recovers_known_coefficients():
    curve = model.Curve(-0.25, 7.4, 50.5)
    fractions = [CURRENTS.fraction(code) for code in (4, 16, 48, 60)]
    found = model.fit_curve(fractions, [curve.at(x) for x in fractions])
    assert (found.offset, found.linear, found.cubic) == pytest.approx((-0.25, 7.4, 50.5), abs=1e-9)


def test_fit_needs_enough_distinct_points():
    with pytest.raises(model.ModelError):
        model.fit_curve([0.1, 0.2], [1.0, 2.0])
    with pytest.raises(model.ModelError):
        model.fit_curve([0.1, 0.1, 0.2, 0.2], [1.0, 1.0, 2.0, 2.0])
    with pytest.raises(model.ModelError):
        model.fit_curve([0.1, 0.2, 0.3], [1.0, math.nan, 2.0])


def test_a_doubled_bit_current_moves_the_phase_the_right_way():
    curve = model.Curve(0.0, 7.4, 50.5)
    bits = list(CURRENTS.bits)
    bits[5] *= 2
    doubled = model.DacCurrents(CURRENTS.fixed_a, CURRENTS.fixed_b, tuple(bits))
    # bit 5 set sends the larger current to side a, which raises the lag; clear, it lowers it
    assert curve.at(doubled.fraction(32)) > curve.at(CURRENTS.fraction(32)) + 0.5
    assert curve.at(doubled.fraction(31)) < curve.at(CURRENTS.fraction(31)) - 0.5


def test_schedule_and_code_edges():
    rows = model.schedule((0, 4, 63), first_end=80e-9, dwell=10e-9, window=5e-9)
    assert [row[0] for row in rows] == [0, 4, 63]
    assert [row[1:] for row in rows] == [pytest.approx(times) for times in
                                         ((0.0, 75e-9, 80e-9), (80e-9, 85e-9, 90e-9), (90e-9, 95e-9, 100e-9))]
    lines = model.code_sources(rows).splitlines()
    expressions = [line.split("v = ", 1)[1].replace("{vdd_logic}", "1") for line in lines if line.startswith("bbit")]
    assert len(expressions) == 6

    def code_at(time):
        levels = [eval(text, {"tanh": math.tanh, "time": time}) for text in expressions]
        return sum(round(level) << bit for bit, level in enumerate(levels))

    assert [code_at(time) for time in (70e-9, 80.5e-9, 89e-9, 90.5e-9, 99e-9)] == [0, 4, 4, 63, 63]
    # 80 ps from 10 to 90 %
    bit2 = expressions[2]
    level = lambda time: eval(bit2, {"tanh": math.tanh, "time": time})
    assert level(80e-9 - 40e-12) == pytest.approx(0.1, abs=1e-3)
    assert level(80e-9 + 40e-12) == pytest.approx(0.9, abs=1e-3)


def lo_waves(steps, drift_deg=0.0):
    """Quad-base waveforms whose Q lags I by 90 + the error of each (start, stop, error) step."""
    time = numpy.linspace(0, 40e-9, 160001)
    error = numpy.zeros_like(time)
    for start, stop, value in steps:
        error[(time >= start) & (time < stop)] = value
    error = error + drift_deg * time / 40e-9
    angle = 2 * math.pi * FREQUENCY * time
    columns = {
        "time": time,
        "i_p": 0.2 * numpy.cos(angle), "i_n": -0.2 * numpy.cos(angle),
        "q_p": 0.1 * numpy.cos(angle - numpy.radians(90 + error)), "q_n": -0.1 * numpy.cos(angle - numpy.radians(90 + error)),
    }
    return waves.Waves(list(columns), numpy.column_stack(list(columns.values())))


def test_window_figures_of_known_waves():
    rows = [(0, 0.0, 5e-9, 10e-9), (63, 10e-9, 25e-9, 30e-9)]
    data = lo_waves([(0, 15e-9, -6.0), (15e-9, 40e-9, 5.5)])
    found = model.window_figures(data, rows, FREQUENCY)
    assert found[0].error_deg == pytest.approx(-6.0, abs=0.01)
    assert found[63].error_deg == pytest.approx(5.5, abs=0.01)
    assert found[63].ratio_db == pytest.approx(-6.02, abs=0.01)
    assert abs(found[0].settling_deg) < 0.001


def test_settling_shows_a_drifting_window():
    # 4 degrees over 40 ns is 0.25 degrees between the centres of two 2.5 ns halves
    found = model.window_figures(lo_waves([], drift_deg=4.0), [(32, 0.0, 30e-9, 35e-9)], FREQUENCY)
    assert found[32].settling_deg == pytest.approx(0.25, abs=0.01)
    found = model.window_figures(lo_waves([], drift_deg=-4.0), [(32, 0.0, 30e-9, 35e-9)], FREQUENCY)
    assert found[32].settling_deg == pytest.approx(-0.25, abs=0.01)


def windows_of(errors):
    return {code: model.Window(code, value, 0.0, 0.0) for code, value in errors.items()}


def test_agreement_takes_the_worst_code_in_either_order():
    transistor = windows_of({0: -6.0, 32: -0.3, 63: 5.5})
    assert model.agreement({0: -6.1, 32: -0.3, 63: 5.9}, transistor) == pytest.approx((0.4, 63))
    assert model.agreement({0: -6.4, 32: -0.3, 63: 5.6}, transistor) == pytest.approx((0.4, 0))
    with pytest.raises(model.ModelError, match="32"):
        model.agreement({0: -6.0, 63: 5.5}, transistor)


def test_fit_from_windows_and_a_missing_fit_code():
    curve = model.Curve(-0.2, 7.0, 60.0)
    windows = windows_of({code: curve.at(CURRENTS.fraction(code)) for code in model.FIT_CODES})
    phase, _, residual = model.fit(CURRENTS, windows)
    assert (phase.offset, phase.linear, phase.cubic) == pytest.approx((-0.2, 7.0, 60.0), abs=1e-9)
    assert residual < 1e-9
    del windows[16]
    with pytest.raises(model.ModelError, match="16"):
        model.fit(CURRENTS, windows)


def test_model_table(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("0 -6.2 0.05\n32 -0.27 0.0\n")
    with pytest.raises(model.ModelError, match="63"):
        model.read_model(path, (0, 32, 63))
    path.write_text("0 -6.2 0.05\n32 nan 0.0\n63 5.5 -0.05\n")
    with pytest.raises(model.ModelError):
        model.read_model(path, (0, 32, 63))
    path.write_text("0 -6.2 0.05\n32 error\n63 5.5 -0.05\n")
    with pytest.raises(model.ModelError):
        model.read_model(path, (0, 32, 63))
    path.write_text("0 -6.2 0.05\n32 -0.27 0.0\n63 5.5 -0.05\n")
    assert model.read_model(path, (0, 32, 63))[63] == (5.5, -0.05)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to check the compiled model")
    folder = tmp_path_factory.mktemp("osdi")
    target = folder / "sorrel_phase.osdi"
    subprocess.run(["openvaf", "--target_cpu", "generic", "-o", str(target), str(model.kit.ROOT / "model" / "sorrel_phase.va")],
                   check=True, capture_output=True)
    return target


def test_compiled_model_follows_the_equations(compiled, tmp_path):
    phase = model.Curve(-0.25, 7.4, 50.5)
    amplitude = model.Curve(0.01, -0.15, 0.3)
    bits = list(CURRENTS.bits)
    bits[4] *= 1.5
    currents = model.DacCurrents(152 * UA, 149 * UA, tuple(bits))
    parameters = model.model_parameters(currents, phase, amplitude, 27.0, 2.5)
    codes = (0, 17, 32, 63)
    model.run_deck(model.model_deck(parameters, codes, 27.0, 2.5, 1.2), tmp_path, [compiled])
    found = model.read_model(tmp_path / "model.txt", codes)
    for code in codes:
        assert found[code][0] == pytest.approx(phase.at(currents.fraction(code)), abs=1e-4)
        assert found[code][1] == pytest.approx(amplitude.at(currents.fraction(code)), abs=1e-4)


def test_compiled_model_temperature_and_supply_terms(compiled, tmp_path):
    parameters = model.model_parameters(CURRENTS, model.Curve(1.0, 0.0, 0.0), model.Curve(0.0, 0.0, 0.0), 27.0, 2.5)
    parameters.update(phase_offset_temp=0.01, phase_offset_supply=-2.0)
    model.run_deck(model.model_deck(parameters, (32,), 77.0, 2.6, 1.2), tmp_path, [compiled])
    # 50 K hotter adds 0.5 degrees, 0.1 V more supply takes 0.2
    assert model.read_model(tmp_path / "model.txt", (32,))[32][0] == pytest.approx(1.3, abs=1e-4)


def straight(error_at_mid, step=0.2):
    return lambda code: error_at_mid + (code - 32) * step


def test_calibration_on_a_straight_curve():
    # zero crossing at code 37.5: both searches end at 37
    assert model.calibrate(straight(-1.1)) == (37, 37, 37)
    # an offset of 1 degree parts the two searches by 10 codes either side and cancels in the mean
    assert model.calibrate(straight(-1.1), offset_deg=1.0) == (42, 32, 37)
    assert model.calibrate(straight(-1.1), offset_deg=-1.0) == (32, 42, 37)
    # skew is not inverted, so it moves the code: 0.4 degrees is two codes down
    assert model.calibrate(straight(-1.1), skew_deg=0.4) == (35, 35, 35)
    assert model.calibrate(straight(-1.1), skew_deg=-0.4) == (39, 39, 39)


def test_calibration_ends_at_the_rails():
    assert model.calibrate(straight(20.0)) == (0, 0, 0)
    assert model.calibrate(straight(-20.0)) == (63, 63, 63)


def test_calibration_residual_on_a_curve_with_steep_ends():
    # the measured shape, steep ends and a flat middle: an offset no longer cancels
    currents = model.DacCurrents(152.2 * UA, 152.2 * UA, tuple(3.134 * 2 ** bit * UA for bit in range(6)))
    error_at = model.model_error(currents, model.Curve(-0.25, 7.4, 50.5))
    assert model.calibrate(error_at) == (34, 34, 34)
    first, second, reached = model.calibrate(error_at, offset_deg=3.5)
    assert error_at(first) < 3.5 <= error_at(first + 1)
    assert error_at(second) <= -3.5 < error_at(second + 1)
    assert (first, second, reached) == (56, 8, 32)


def test_smallest_step_finds_a_turn_back_at_the_carry():
    rising = [0.2 * code + 0.001 * code ** 2 for code in range(64)]
    assert model.smallest_step(rising) == (pytest.approx(0.201), 0)
    dented = list(rising)
    dented[32] = dented[31] - 0.5
    step, code = model.smallest_step(dented)
    assert step == pytest.approx(-0.5) and code == 31


def test_smallest_step_takes_the_lower_of_two_dents_in_either_order():
    first = [0.2 * code for code in range(64)]
    first[16] -= 0.3
    first[48] -= 0.6
    second = [0.2 * code for code in range(64)]
    second[16] -= 0.6
    second[48] -= 0.3
    assert model.smallest_step(first) == (pytest.approx(-0.4), 47)
    assert model.smallest_step(second) == (pytest.approx(-0.4), 15)


def test_smallest_step_needs_every_code():
    with pytest.raises(model.ModelError, match="63 codes"):
        model.smallest_step([0.1 * code for code in range(63)])
    broken = [0.1 * code for code in range(64)]
    broken[10] = math.nan
    with pytest.raises(model.ModelError, match="no number"):
        model.smallest_step(broken)
