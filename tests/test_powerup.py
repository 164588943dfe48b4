import numpy
import pytest

from conftest import NPN_DECK, write_raw
from sorrel import post

DECK = NPN_DECK
SUPPLY = 2.5


def sweep(points=1001):
    scale = numpy.linspace(0, 2 * SUPPLY, points)
    return scale, SUPPLY - numpy.abs(scale - SUPPLY)


def folder_with(tmp_path, scale, vcc, emitter, node, scale_name="v-sweep"):
    (tmp_path / "run.sp").write_text(DECK)
    names = [scale_name, "vcc", "supply", "xdut.e1", "node"]
    write_raw(tmp_path / "waves.raw", names, [scale, vcc, vcc * 0 + SUPPLY, emitter, node])
    return tmp_path


def printed(tmp_path, capsys, *columns):
    folder = folder_with(tmp_path, *columns)
    assert post.main(["powerup", "--dir", str(folder)]) == 0
    output = capsys.readouterr()
    return {name: float(value) for name, value in (line.split(" = ") for line in output.out.strip().split("\n"))}, output.err


def test_peak_on_the_way_up(tmp_path, capsys):
    scale, vcc = sweep()
    emitter = numpy.maximum(vcc - 1.0, 0.0)
    emitter[numpy.argmin(numpy.abs(vcc - 1.5))] -= 0.62
    found, log = printed(tmp_path, capsys, scale, vcc, emitter, 0.5 * vcc)
    assert found["vce_max_v"] == pytest.approx(1.62, abs=1e-9)
    assert found["vce_max_vcc_v"] == pytest.approx(1.5, abs=1e-9)
    assert found["vce_max_rising_v"] == pytest.approx(1.62, abs=1e-9)
    assert found["vce_max_falling_v"] == pytest.approx(1.25, abs=1e-9)
    assert "rising, largest vce 1.6200 V in xdut.xq1 at vcc 1.500 V" in log
    assert "falling, largest vce 1.2500 V in xdut.xq2 at vcc 2.500 V" in log


def test_peak_on_the_way_down(tmp_path, capsys):
    scale, vcc = sweep()
    node = 0.5 * vcc
    falling = numpy.nonzero(scale > SUPPLY)[0]
    node[falling[numpy.argmin(numpy.abs(vcc[falling] - 2.0))]] += 0.7
    found, log = printed(tmp_path, capsys, scale, vcc, numpy.maximum(vcc - 1.0, 0.0), node)
    assert found["vce_max_v"] == pytest.approx(1.7, abs=1e-9)
    assert found["vce_max_vcc_v"] == pytest.approx(2.0, abs=1e-9)
    assert found["vce_max_rising_v"] == pytest.approx(1.25, abs=1e-9)
    assert found["vce_max_falling_v"] == pytest.approx(1.7, abs=1e-9)
    assert "falling, largest vce 1.7000 V in xdut.xq2 at vcc 2.000 V" in log


def test_transient_is_refused(tmp_path):
    scale, vcc = sweep()
    folder = folder_with(tmp_path, scale * 1e-9, vcc, vcc * 0, vcc * 0, scale_name="time")
    assert post.main(["powerup", "--dir", str(folder)]) == 1


def test_sweep_that_stops_at_the_top_fails(tmp_path):
    scale, vcc = sweep()
    half = scale <= SUPPLY
    folder = folder_with(tmp_path, scale[half], vcc[half], vcc[half] * 0, vcc[half] * 0)
    assert post.main(["powerup", "--dir", str(folder)]) == 1


@pytest.mark.parametrize("absent", ["xdut.e1", "supply", "vcc"])
def test_missing_vector_fails(tmp_path, absent):
    scale, vcc = sweep()
    columns = {"vcc": vcc, "supply": vcc * 0 + SUPPLY, "xdut.e1": vcc * 0, "node": vcc * 0}
    del columns[absent]
    (tmp_path / "run.sp").write_text(DECK)
    write_raw(tmp_path / "waves.raw", ["v-sweep", *columns], [scale, *columns.values()])
    assert post.main(["powerup", "--dir", str(tmp_path)]) == 1


def test_garbled_sweep_fails(tmp_path):
    scale, vcc = sweep()
    scale[500] = scale[499]
    folder = folder_with(tmp_path, scale, vcc, vcc * 0, vcc * 0)
    assert post.main(["powerup", "--dir", str(folder)]) == 1
    (folder / "waves.raw").write_bytes((folder / "waves.raw").read_bytes()[:-100])
    assert post.main(["powerup", "--dir", str(folder)]) == 1
