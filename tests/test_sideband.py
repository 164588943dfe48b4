import math

import numpy
import pytest

from sorrel import figures
from sorrel.figures import FigureError

CARRIER = 5.15e9
OFFSET = 100e6


def tone(time, lower, upper, carrier=CARRIER):
    return (numpy.sin(2 * math.pi * carrier * time) + lower * numpy.sin(2 * math.pi * (carrier - OFFSET) * time)
            + upper * numpy.cos(2 * math.pi * (carrier + OFFSET) * time) + 0.3)


@pytest.fixture
def time():
    return numpy.linspace(0, 60e-9, 300001)


def test_larger_sideband_either_side(time):
    assert figures.sideband_whole_dbc(time, tone(time, 0.002, 0.01), CARRIER, OFFSET, 20e-9, 60e-9) == pytest.approx(-40, abs=0.01)
    assert figures.sideband_whole_dbc(time, tone(time, 0.01, 0.002), CARRIER, OFFSET, 20e-9, 60e-9) == pytest.approx(-40, abs=0.01)
    assert figures.sideband_whole_dbc(time, tone(time, 0.002, 0.02), CARRIER, OFFSET, 20e-9, 60e-9) == pytest.approx(-33.98, abs=0.01)


def test_agrees_with_the_tapered_window():
    time = numpy.linspace(0, 100e-9, 500001)
    signal = tone(time, 0.003, 0.005)
    tapered = figures.sideband_dbc(time, signal, CARRIER, OFFSET, 20e-9, 100e-9)
    plain = figures.sideband_whole_dbc(time, signal, CARRIER, OFFSET, 60e-9, 100e-9)
    assert plain == pytest.approx(tapered, abs=0.02)
    assert plain == pytest.approx(20 * math.log10(0.005), abs=0.01)


def test_upper_band_edge(time):
    carrier = 5.825e9
    signal = tone(time, 0.01, 0, carrier)
    assert figures.sideband_whole_dbc(time, signal, carrier, OFFSET, 20e-9, 60e-9) == pytest.approx(-40, abs=0.01)


def test_window_of_broken_periods_fails(time):
    with pytest.raises(FigureError, match="offset"):
        figures.sideband_whole_dbc(time, tone(time, 0, 0.01), CARRIER, OFFSET, 25e-9, 60e-9)
    with pytest.raises(FigureError, match="carrier"):
        figures.sideband_whole_dbc(time, tone(time, 0, 0.01), 5.1e9 + 0.25e8 * 0.1, OFFSET, 20e-9, 60e-9)


def test_missing_carrier_or_window_fails(time):
    with pytest.raises(FigureError, match="no carrier"):
        figures.sideband_whole_dbc(time, numpy.zeros_like(time), CARRIER, OFFSET, 20e-9, 60e-9)
    with pytest.raises(FigureError, match="outside"):
        figures.sideband_whole_dbc(time, tone(time, 0, 0.01), CARRIER, OFFSET, 30e-9, 70e-9)
