import math

import numpy
import pytest

from sorrel import figures
from sorrel.figures import FigureError


def test_lag_and_imbalance_of_known_pair(sine):
    time, i_signal, q_signal, frequency = sine
    assert figures.lag_deg(time, i_signal, q_signal, frequency, 10e-9, 50e-9) == pytest.approx(93.0, abs=0.02)
    assert figures.lag_deg(time, q_signal, i_signal, frequency, 10e-9, 50e-9) == pytest.approx(-93.0, abs=0.02)
    assert figures.imbalance_db(time, i_signal, q_signal, frequency, 10e-9, 50e-9) == pytest.approx(20 * math.log10(0.8), abs=0.01)


def test_phasor_ignores_harmonics_and_offset(sine):
    time, i_signal, _, frequency = sine
    distorted = i_signal + 0.1 * numpy.cos(2 * math.pi * 3 * frequency * time) + 1.7
    value = figures.phasor(time, distorted, frequency, 5e-9, 45e-9)
    assert abs(value) == pytest.approx(0.3, rel=2e-3)
    assert numpy.angle(value) == pytest.approx(0.4, abs=2e-3)


def test_image_rejection_known_values():
    assert figures.image_rejection_db(2.0, 1.0) == pytest.approx(35.16, abs=0.02)
    assert figures.image_rejection_db(-2.0, 1.0) == pytest.approx(35.16, abs=0.02)
    assert figures.image_rejection_db(0.0, 10 ** (0.2 / 20)) == pytest.approx(38.77, abs=0.02)
    assert figures.image_rejection_db(4.0, 1.0) < figures.image_rejection_db(2.0, 1.0) - 5.9
    with pytest.raises(FigureError):
        figures.image_rejection_db(1.0, 0.0)


def test_quadrature_of_known_pair(sine):
    time, i_signal, q_signal, frequency = sine
    lag, ratio, rejection = figures.quadrature(time, i_signal, q_signal, frequency, 10e-9, 50e-9)
    assert lag == pytest.approx(93.0, abs=0.02)
    assert rejection == pytest.approx(figures.image_rejection_db(3.0, 0.8), abs=0.05)


def test_wrap():
    assert figures.wrap_deg(270.0) == -90.0
    assert figures.wrap_deg(-180.0) == 180.0
    assert figures.wrap_deg(-90.5) == -90.5


def test_drift_of_locked_and_walking_tones():
    time = numpy.linspace(0, 100e-9, 200001)
    frequency = 5.5e9
    locked = numpy.cos(2 * math.pi * frequency * time + 1.0)
    walking = numpy.cos(2 * math.pi * (frequency + 1e6) * time + 1.0)
    assert figures.drift_deg(time, locked, frequency, 20e-9) < 0.01
    block = 8 / frequency
    spread = (math.floor(20e-9 / block) - 1) * block
    assert figures.drift_deg(time, walking, frequency, 20e-9) == pytest.approx(360 * 1e6 * spread, rel=0.02)


def test_lock_time_finds_the_settling_edge():
    time = numpy.linspace(0, 100e-9, 200001)
    frequency = 5.5e9
    phase = numpy.where(time < 30e-9, math.radians(40) * (1 - time / 30e-9), 0.0)
    signal = numpy.cos(2 * math.pi * frequency * time + phase)
    settled = figures.lock_time(time, signal, frequency, 80e-9, 100e-9, tolerance_deg=2.0)
    assert settled == pytest.approx(28.5e-9, abs=0.6e-9)
    never = numpy.cos(2 * math.pi * (frequency + 20e6) * time)
    assert math.isnan(figures.lock_time(time, never, frequency, 80e-9, 100e-9))


def test_worst_swing_in_both_orders():
    time = numpy.linspace(0, 10e-9, 1001)
    small = 0.2 * numpy.sin(2 * math.pi * 1e9 * time)
    large = 0.5 * numpy.sin(2 * math.pi * 1e9 * time)
    assert figures.worst_swing(time, [small, large], 1e-9, 9e-9) == (pytest.approx(0.4, rel=1e-3), 0)
    assert figures.worst_swing(time, [large, small], 1e-9, 9e-9) == (pytest.approx(0.4, rel=1e-3), 1)


def test_largest_difference_in_both_orders():
    time = numpy.linspace(0, 1, 11)
    low = numpy.zeros(11)
    first = numpy.full(11, 1.2)
    second = numpy.full(11, 1.45)
    assert figures.largest_difference(time, [(first, low), (second, low)]) == (pytest.approx(1.45), 1)
    assert figures.largest_difference(time, [(second, low), (first, low)]) == (pytest.approx(1.45), 0)
    assert figures.largest_difference(time, [(low, first)])[0] == pytest.approx(-1.2)


def test_sidebands_of_known_modulation_in_both_orders():
    time = numpy.linspace(0, 100e-9, 400001)
    carrier, offset = 5.5e9, 100e6
    base = numpy.cos(2 * math.pi * carrier * time)
    lower = 0.01 * numpy.cos(2 * math.pi * (carrier - offset) * time)
    upper = 0.003 * numpy.cos(2 * math.pi * (carrier + offset) * time)
    assert figures.sideband_dbc(time, base + lower + upper, carrier, offset, 10e-9, 90e-9) == pytest.approx(-40.0, abs=0.1)
    assert figures.sideband_dbc(time, base + 0.003 * lower / 0.01 + upper / 0.003 * 0.01, carrier, offset, 10e-9, 90e-9) == pytest.approx(-40.0, abs=0.1)
    with pytest.raises(FigureError):
        figures.sideband_dbc(time, base, carrier, offset, 10e-9, 40e-9)


def test_cycles_counts_from_start_edge_to_done():
    time = numpy.linspace(0, 300e-9, 300001)
    clock = numpy.where((time % 10e-9) >= 5e-9, 1.2, 0.0)
    start = numpy.where(time > 51e-9, 1.2, 0.0)
    done = numpy.where(time > 195.1e-9, 1.2, 0.0)
    assert figures.cycles(time, clock, start, done, 0.6) == 14
    late = numpy.where(time > 215.1e-9, 1.2, 0.0)
    assert figures.cycles(time, clock, start, late, 0.6) == 16
    with pytest.raises(FigureError):
        figures.cycles(time, clock, start, numpy.zeros_like(time), 0.6)


def test_window_outside_the_run_fails(sine):
    time, i_signal, _, frequency = sine
    with pytest.raises(FigureError):
        figures.phasor(time, i_signal, frequency, 10e-9, 1e-6)
    with pytest.raises(FigureError):
        figures.phasor(time, i_signal, frequency, 10e-9, 10.1e-9)


def test_mean_of_a_square_wave():
    time = numpy.linspace(0, 10e-9, 100001)
    square = numpy.where((time % 2e-9) < 0.5e-9, 4.0, 0.0)
    assert figures.mean_in(time, square, 0, 10e-9) == pytest.approx(1.0, rel=2e-3)


def test_smoothed_peak_to_peak_keeps_ripple_and_drops_the_carrier():
    time = numpy.linspace(0, 100e-9, 400001)
    ripple = 0.01 * numpy.sign(numpy.sin(2 * math.pi * 100e6 * time))
    carrier = 0.2 * numpy.cos(2 * math.pi * 5.5e9 * time) + 0.1 * numpy.cos(2 * math.pi * 11e9 * time)
    found = figures.smoothed_peak_to_peak(time, ripple + carrier, 1 / 5.5e9, 10e-9, 90e-9)
    assert found == pytest.approx(0.02, rel=0.02)
    assert figures.peak_to_peak(time, ripple + carrier, 10e-9, 90e-9) > 0.4


def test_smoothed_peak_to_peak_needs_two_periods():
    time = numpy.linspace(0, 1e-9, 1001)
    with pytest.raises(figures.FigureError):
        figures.smoothed_peak_to_peak(time, time * 0, 1e-9, 0, 1e-9)


def if_pair(phase_error_deg, gain, wanted=200e6, image=300e6, stop=80e-9):
    """I and Q IF signals of a wanted tone above the LO and an image below it, as two quads give them
    when Q's LO lags by 90 degrees plus the phase error and has the gain ratio, on a non-uniform grid."""
    generator = numpy.random.default_rng(3)
    time = numpy.sort(numpy.concatenate([numpy.linspace(0, stop, 40001), generator.uniform(0, stop, 20000)]))
    error = math.radians(phase_error_deg)
    i_signal = 0.02 * numpy.cos(2 * math.pi * wanted * time + 0.3) + 0.007 * numpy.cos(2 * math.pi * image * time - 1.1)
    q_signal = gain * (0.02 * numpy.cos(2 * math.pi * wanted * time + 0.3 + math.pi / 2 - error)
                       + 0.007 * numpy.cos(2 * math.pi * image * time - 1.1 - math.pi / 2 + error))
    # LO feedthrough and an offset, which whole periods reject
    leak = 0.05 * numpy.cos(2 * math.pi * 5.5e9 * time) + 0.4
    return time, i_signal + leak, q_signal - leak


def textbook_db(phase_error_deg, gain):
    cosine = math.cos(math.radians(phase_error_deg))
    return 10 * math.log10((1 + 2 * gain * cosine + gain ** 2) / (1 - 2 * gain * cosine + gain ** 2))


@pytest.mark.parametrize("phase_error_deg, gain", [(2.0, 1.0), (-0.7, 1.0), (0.5, 1.05), (-3.0, 0.9), (10.0, 1.3)])
def test_hartley_rejection_known_answer(phase_error_deg, gain):
    time, i_signal, q_signal = if_pair(phase_error_deg, gain)
    found = figures.hartley_rejection_db(time, i_signal, q_signal, 200e6, 300e6, 40e-9, 60e-9)
    assert found == pytest.approx(textbook_db(phase_error_deg, gain), abs=0.1)


def test_hartley_rejection_sees_gain_and_swapped_tones():
    time, i_signal, q_signal = if_pair(1.0, 1.0)
    balanced = figures.hartley_rejection_db(time, i_signal, q_signal, 200e6, 300e6, 40e-9, 60e-9)
    time, i_signal, q_signal = if_pair(1.0, 2.0)
    doubled = figures.hartley_rejection_db(time, i_signal, q_signal, 200e6, 300e6, 40e-9, 60e-9)
    assert balanced == pytest.approx(41.2, abs=0.1)
    assert doubled == pytest.approx(9.54, abs=0.1)
    swapped = figures.hartley_rejection_db(time, i_signal, q_signal, 300e6, 200e6, 40e-9, 60e-9)
    assert swapped == pytest.approx(-9.54, abs=0.1)


def test_hartley_rejection_needs_whole_periods_and_both_signals():
    time, i_signal, q_signal = if_pair(1.0, 1.0)
    with pytest.raises(FigureError):
        figures.hartley_rejection_db(time, i_signal, q_signal, 200e6, 300e6, 40e-9, 43e-9)
    with pytest.raises(FigureError):
        figures.hartley_rejection_db(time, i_signal, 0 * time + 0.4, 200e6, 300e6, 40e-9, 60e-9)
    leak = 0.05 * numpy.cos(2 * math.pi * 5.5e9 * time) + 1e-8 * numpy.cos(2 * math.pi * 200e6 * time)
    with pytest.raises(FigureError):
        figures.hartley_rejection_db(time, leak, -leak, 200e6, 300e6, 40e-9, 60e-9)
    with pytest.raises(FigureError):
        figures.hartley_rejection_db(time, i_signal, q_signal[:-1], 200e6, 300e6, 40e-9, 60e-9)
    with pytest.raises(FigureError):
        figures.hartley_rejection_db(time, i_signal, q_signal, 200e6, 300e6, 70e-9, 90e-9)
