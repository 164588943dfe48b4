import math

import numpy
import pytest

from sorrel import kit, trim_sweep, waves

FREQUENCY = 5.5e9


def run_waves(quad_lag, ring_lag, ring_ratio=1.0, drift_deg=0.0):
    time = numpy.linspace(0, 60e-9, 240001)
    angle = 2 * math.pi * FREQUENCY * time
    lag = numpy.radians(quad_lag + drift_deg * time / 60e-9)
    columns = {
        "time": time,
        "i_p": 0.15 * numpy.cos(angle), "i_n": -0.15 * numpy.cos(angle),
        "q_p": 0.15 * numpy.cos(angle - lag), "q_n": -0.15 * numpy.cos(angle - lag),
        "xdut.ri_p": 0.3 * numpy.cos(angle + 1.0), "xdut.ri_n": 0 * time,
        "xdut.rq_p": 0.3 * ring_ratio * numpy.cos(angle + 1.0 - math.radians(ring_lag)), "xdut.rq_n": 0 * time,
    }
    return waves.Waves(list(columns), numpy.column_stack(list(columns.values())))


def test_phases_of_a_known_run():
    found = trim_sweep.phases(run_waves(96.5, 87.2, ring_ratio=2.0), FREQUENCY, 60e-9)
    assert found["quad_error_deg"] == pytest.approx(6.5, abs=0.01)
    assert found["ring_error_deg"] == pytest.approx(-2.8, abs=0.01)
    assert found["ring_q_over_i_db"] == pytest.approx(6.02, abs=0.01)
    assert found["quad_q_over_i_db"] == pytest.approx(0.0, abs=0.01)
    assert abs(found["quad_settling_deg"]) < 0.001


def test_settling_follows_a_drifting_phase():
    # 6 degrees over 60 ns moves the lag 1 degree from one 10 ns window to the next
    found = trim_sweep.phases(run_waves(90.0, 90.0, drift_deg=6.0), FREQUENCY, 60e-9)
    assert found["quad_settling_deg"] == pytest.approx(1.0, abs=0.02)
    found = trim_sweep.phases(run_waves(90.0, 90.0, drift_deg=-6.0), FREQUENCY, 60e-9)
    assert found["quad_settling_deg"] == pytest.approx(-1.0, abs=0.02)


def test_a_run_without_ring_outputs_fails():
    data = run_waves(90.0, 90.0)
    names = [name for name in data.names if not name.startswith("xdut.rq")]
    reduced = waves.Waves(names, data.data[:, [data.names.index(name) for name in names]])
    with pytest.raises(waves.WaveError):
        trim_sweep.phases(reduced, FREQUENCY, 60e-9)


def test_codes_are_read_or_refused():
    assert trim_sweep.parse_codes("all") == list(range(64))
    assert trim_sweep.parse_codes("0,32,63") == [0, 32, 63]
    with pytest.raises(SystemExit):
        trim_sweep.parse_codes("0,64")
    with pytest.raises(ValueError):
        trim_sweep.parse_codes("zero")


def test_corner_variant_changes_one_variable():
    corner = kit.corner_variant(kit.corners()["tt"], {"hbt": "wcs", "temp": "-40"})
    lines = kit.model_lines(corner)
    assert "cornerHBT.lib hbt_wcs" in lines and "cornerRES.lib res_typ" in lines
    assert ".temp -40.0" in lines
    with pytest.raises(SystemExit):
        kit.corner_variant(kit.corners()["tt"], {"nokit": "x"})
