"""Figures of the sorrel-quad benches, computed from sampled waveforms."""

import math

import numpy


class FigureError(Exception):
    """A figure that can't be computed from the waveforms given."""


def _window(time, values, start, stop):
    time, values = numpy.asarray(time, float), numpy.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1:
        raise FigureError("time and values differ in shape")
    if not start < stop:
        raise FigureError(f"empty window {start:g} to {stop:g} s")
    if time.size < 2 or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise FigureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return time, values


def phasor(time, values, frequency, start, stop, points_per_period=64):
    """Complex amplitude of the component at frequency, over the whole periods that fit in the window.

    The signal is resampled on a uniform grid, because ngspice's time step varies.
    """
    time, values = _window(time, values, start, stop)
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise FigureError(f"the window holds no whole period of {frequency:g} Hz")
    count = periods * points_per_period
    grid = start + numpy.arange(count) / (points_per_period * frequency)
    sampled = numpy.interp(grid, time, values)
    return 2 * numpy.mean(sampled * numpy.exp(-2j * math.pi * frequency * grid))


def wrap_deg(angle):
    """An angle in degrees, folded into (-180, 180]."""
    folded = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if folded == -180.0 else folded


def lag_deg(time, first, second, frequency, start, stop):
    """How far second lags first, in degrees, at frequency."""
    reference = phasor(time, first, frequency, start, stop)
    other = phasor(time, second, frequency, start, stop)
    if abs(reference) == 0 or abs(other) == 0:
        raise FigureError("a signal has no component at the frequency")
    return wrap_deg(math.degrees(numpy.angle(reference) - numpy.angle(other)))


def imbalance_db(time, first, second, frequency, start, stop):
    """Amplitude of second over first at frequency, in dB."""
    reference = abs(phasor(time, first, frequency, start, stop))
    other = abs(phasor(time, second, frequency, start, stop))
    if reference == 0 or other == 0:
        raise FigureError("a signal has no component at the frequency")
    return 20 * math.log10(other / reference)


def image_rejection_db(phase_error_deg, gain_ratio):
    """Image rejection of a Hartley receiver whose LO has this phase error and I/Q amplitude ratio."""
    if gain_ratio <= 0:
        raise FigureError("the amplitude ratio must be positive")
    cosine = math.cos(math.radians(phase_error_deg))
    wanted = 1 + 2 * gain_ratio * cosine + gain_ratio ** 2
    image = 1 - 2 * gain_ratio * cosine + gain_ratio ** 2
    if image <= 0:
        return math.inf
    return 10 * math.log10(wanted / image)


def quadrature(time, i_signal, q_signal, frequency, start, stop):
    """(lag of Q behind I, Q over I in dB, image rejection in dB) at frequency."""
    lag = lag_deg(time, i_signal, q_signal, frequency, start, stop)
    ratio_db = imbalance_db(time, i_signal, q_signal, frequency, start, stop)
    rejection = image_rejection_db(lag - 90.0, 10 ** (ratio_db / 20))
    return lag, ratio_db, rejection


def phase_track(time, values, frequency, start, stop, periods=1):
    """(centre times, unwrapped phase in degrees) of successive blocks of whole periods."""
    length = periods / frequency
    count = math.floor((stop - start) / length + 1e-9)
    if count < 2:
        raise FigureError("the window holds fewer than two blocks of periods")
    centres, phases = [], []
    for index in range(count):
        begin = start + index * length
        centres.append(begin + length / 2)
        phases.append(numpy.angle(phasor(time, values, frequency, begin, begin + length)))
    return numpy.array(centres), numpy.degrees(numpy.unwrap(numpy.array(phases)))


def drift_deg(time, values, frequency, span, stop=None, periods=8):
    """Largest change of the phase against a tone at frequency over the last span seconds."""
    stop = numpy.asarray(time)[-1] if stop is None else stop
    _, phases = phase_track(time, values, frequency, stop - span, stop, periods)
    return float(phases.max() - phases.min())


def lock_time(time, values, frequency, settled_from, stop, tolerance_deg=2.0, periods=2):
    """First time after which the phase against a tone at frequency stays within tolerance of its final value.

    The final value is the mean phase from settled_from to stop. Returns nan when it never settles.
    """
    start = numpy.asarray(time, float)[0]
    centres, phases = phase_track(time, values, frequency, start, stop, periods)
    final = phases[centres >= settled_from]
    if final.size == 0:
        raise FigureError("no block lies in the settled part of the run")
    target = numpy.mean(final)
    outside = numpy.nonzero(numpy.abs(phases - target) > tolerance_deg)[0]
    if outside.size == 0:
        return float(centres[0] - periods / frequency / 2)
    if outside[-1] == len(phases) - 1:
        return math.nan
    return float(centres[outside[-1]] + periods / frequency / 2)


def crossing(time, values, level, after=None, rising=True):
    """First time the signal crosses level in one direction, linearly interpolated; nan if it never does."""
    time, values = numpy.asarray(time, float), numpy.asarray(values, float)
    above = values >= level if rising else values <= level
    candidates = numpy.nonzero(~above[:-1] & above[1:])[0]
    if after is not None:
        candidates = candidates[time[candidates + 1] > after]
    if candidates.size == 0:
        return math.nan
    index = candidates[0]
    span = values[index + 1] - values[index]
    fraction = 0.0 if span == 0 else (level - values[index]) / span
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def peak_to_peak(time, values, start, stop):
    time, values = _window(time, values, start, stop)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise FigureError("the window holds fewer than two samples")
    return float(values[inside].max() - values[inside].min())


def smoothed_peak_to_peak(time, values, period, start, stop, points_per_period=64):
    """Peak-to-peak of the signal averaged over a sliding window of one period, which removes every
    component at that period and its harmonics (the LO in a tail) and keeps slower ones (supply ripple)."""
    time, values = _window(time, values, start, stop)
    count = math.floor((stop - start) / period * points_per_period)
    if count < 2 * points_per_period:
        raise FigureError("the window holds fewer than two periods")
    grid = start + numpy.arange(count) * period / points_per_period
    averaged = numpy.convolve(numpy.interp(grid, time, values), numpy.ones(points_per_period) / points_per_period, mode="valid")
    return float(averaged.max() - averaged.min())


def worst_swing(time, signals, start, stop):
    """The smallest peak-to-peak swing among the signals, with its index."""
    swings = [peak_to_peak(time, values, start, stop) for values in signals]
    index = int(numpy.argmin(swings))
    return swings[index], index


def largest_difference(time, pairs, start=None, stop=None):
    """Largest value of high minus low over every (high, low) pair, with the pair's index."""
    time = numpy.asarray(time, float)
    inside = numpy.ones(time.shape, bool)
    if start is not None:
        inside &= time >= start
    if stop is not None:
        inside &= time <= stop
    if not pairs or inside.sum() == 0:
        raise FigureError("nothing to compare")
    best, where = -math.inf, -1
    for index, (high, low) in enumerate(pairs):
        value = float(numpy.max(numpy.asarray(high, float)[inside] - numpy.asarray(low, float)[inside]))
        if value > best:
            best, where = value, index
    return best, where


def sideband_dbc(time, values, carrier, offset, start, stop):
    """Level of the larger sideband at carrier +- offset, in dB below the carrier.

    A Blackman-Harris window keeps the carrier's leakage near -90 dB at the sidebands, which lie
    eight bins or more away.
    """
    time, values = _window(time, values, start, stop)
    length = stop - start
    if length * offset < 7.99:
        raise FigureError("the window must span at least eight periods of the offset")
    count = max(4096, int(round(length * carrier * 32)))
    grid = start + numpy.arange(count) * length / count
    sampled = numpy.interp(grid, time, values)
    window = _blackman_harris(count)
    levels = []
    for frequency in (carrier - offset, carrier, carrier + offset):
        levels.append(abs(numpy.sum(window * sampled * numpy.exp(-2j * math.pi * frequency * grid))))
    if levels[1] == 0:
        raise FigureError("no carrier")
    worst = max(levels[0], levels[2])
    return 20 * math.log10(max(worst, 1e-300) / levels[1])


def _blackman_harris(count):
    n = numpy.arange(count)
    angle = 2 * math.pi * n / (count - 1)
    return 0.35875 - 0.48829 * numpy.cos(angle) + 0.14128 * numpy.cos(2 * angle) - 0.01168 * numpy.cos(3 * angle)


def rising_edges(time, values, level):
    """Times of every rising crossing of level."""
    time, values = numpy.asarray(time, float), numpy.asarray(values, float)
    index = numpy.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    span = values[index + 1] - values[index]
    return time[index] + (level - values[index]) / span * (time[index + 1] - time[index])


def cycles(time, clock, start, done, level):
    """Clock cycles from the edge that samples start high to the edge that raises done."""
    edges = rising_edges(time, clock, level)
    start_rise = crossing(time, start, level)
    done_rise = crossing(time, done, level)
    if math.isnan(start_rise):
        raise FigureError("start never rises")
    if math.isnan(done_rise) or done_rise < start_rise:
        raise FigureError("done never rises after start")
    after_start = edges[edges > start_rise]
    if after_start.size == 0:
        raise FigureError("no clock edge after start")
    return int(numpy.sum((edges > after_start[0]) & (edges < done_rise)))


def mean_in(time, values, start, stop):
    """Time average over a window, by the trapezoid rule."""
    time, values = _window(time, values, start, stop)
    grid = numpy.linspace(start, stop, 4097)
    return float(numpy.trapezoid(numpy.interp(grid, time, values), grid) / (stop - start))


def hartley_rejection_db(time, i_signal, q_signal, wanted, image, start, stop, resolution=1e-12, floor=1e-6):
    """Image rejection of the Hartley sum of two IF signals, in dB, with wanted and image the two IF
    frequencies.

    The sum is I plus Q delayed by an exact quarter period, which adds the wanted tone and cancels the
    image when Q's LO lags I's by 90 degrees and the wanted RF lies above the LO. Each tone's output is
    normalised to the mean of its own I and Q amplitudes, so the tones' levels and any response that the
    two paths share drop out. A tone that a path lacks (below floor, or below 1 % of the other path) is an
    error.
    """
    gains = []
    for frequency in (wanted, image):
        points = max(64, math.ceil(1 / (frequency * resolution)))
        i_phasor = phasor(time, i_signal, frequency, start, stop, points)
        q_phasor = phasor(time, q_signal, frequency, start, stop, points)
        smaller, larger = sorted((abs(i_phasor), abs(q_phasor)))
        if not smaller > max(0.01 * larger, floor):
            raise FigureError(f"no IF tone at {frequency:g} Hz in both I and Q")
        gains.append(abs(i_phasor - 1j * q_phasor) / ((smaller + larger) / 2))
    if gains[1] == 0:
        return math.inf
    return 20 * math.log10(gains[0] / gains[1])


def sideband_whole_dbc(time, values, carrier, offset, start, stop, tolerance=1e-3):
    """Level of the larger sideband at carrier +- offset, in dB below the carrier, from a plain window
    that holds whole periods of both the carrier and the offset.

    With whole periods the three tones fall on exact bins of the window's own transform, so no taper is
    needed and the window can be as short as one period of the offset.
    """
    time, values = _window(time, values, start, stop)
    length = stop - start
    for name, frequency in (("offset", offset), ("carrier", carrier)):
        periods = length * frequency
        if periods < 1 - tolerance or abs(periods - round(periods)) > tolerance:
            raise FigureError(f"the window holds {periods:.4f} periods of the {name}, not a whole number")
    count = max(4096, int(round(length * carrier * 32)))
    grid = start + numpy.arange(count) * length / count
    sampled = numpy.interp(grid, time, values)
    levels = [abs(numpy.sum(sampled * numpy.exp(-2j * math.pi * frequency * grid)))
              for frequency in (carrier - offset, carrier, carrier + offset)]
    if levels[1] == 0:
        raise FigureError("no carrier")
    return 20 * math.log10(max(levels[0], levels[2], 1e-300) / levels[1])
