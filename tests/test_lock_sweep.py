import pytest

from sorrel import lock_sweep


class Threshold(lock_sweep.Search):
    """Locks below a known input frequency, with no simulation."""

    def __init__(self, edge):
        super().__init__("deck.sp", None, (), "unused", 2.0)
        self.true_edge = edge

    def locked(self, fin):
        state = fin <= self.true_edge
        self.points.append((fin, 0.0 if state else 100.0, state))
        return state


def test_upper_edge_found_within_the_bisection_step():
    search = Threshold(13.9e9)
    found = search.edge(11e9, 16e9, 8)
    assert found <= 13.9e9
    assert 13.9e9 - found < 5e9 / 2 ** 8


def test_lower_edge_found_from_above():
    search = Threshold(-1)
    search.locked = lambda fin: fin >= 7.3e9
    found = search.edge(11e9, 6e9, 8)
    assert found >= 7.3e9
    assert found - 7.3e9 < 5e9 / 2 ** 8


def test_outer_end_locked_gives_no_edge():
    assert Threshold(20e9).edge(11e9, 16e9, 5) is None


def test_figures_read_from_the_log():
    log = "drift_deg = 1.250000e+00\nq_lag_deg = 9.1e+01\nnote = text\n"
    assert lock_sweep.figures(log) == {"drift_deg": pytest.approx(1.25), "q_lag_deg": pytest.approx(91.0)}
    assert lock_sweep.figures("garbled output") == {}


def test_a_point_without_drift_counts_as_a_failure(monkeypatch):
    monkeypatch.setattr(lock_sweep, "simulate", lambda *arguments: {"q_lag_deg": 90.0})
    search = lock_sweep.Search("deck.sp", None, (), "unused", 2.0)
    assert search.locked(11e9) is False
    assert search.failures == 1


def test_drawn_cells_point_at_their_extractions(monkeypatch, tmp_path):
    monkeypatch.setattr(lock_sweep.kit, "ROOT", tmp_path)
    (tmp_path / "build/reduced").mkdir(parents=True)
    for cell in ("divider", "trim_dac"):
        (tmp_path / f"build/reduced/{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    deck = ".include $ROOT/cells/lo_buffer.spice\n.include $ROOT/cells/divider.spice\n.include $ROOT/cells/trim_dac.spice\n"
    lines = lock_sweep.drawn_cells(deck).splitlines()
    assert lines[0] == ".include $ROOT/cells/lo_buffer.spice"
    assert lines[1] == f".include {tmp_path}/build/reduced/divider.spice"
    assert lines[2] == f".include {tmp_path}/build/reduced/trim_dac.spice"


def test_drawn_cells_without_extraction_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(lock_sweep.kit, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="make extracted"):
        lock_sweep.drawn_cells(".include $ROOT/cells/divider.spice\n")


def test_deck_without_drawn_cells_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(lock_sweep.kit, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="none of the drawn cells"):
        lock_sweep.drawn_cells(".include $ROOT/cells/lo_buffer.spice\n")
