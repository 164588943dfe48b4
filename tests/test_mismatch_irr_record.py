import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mismatch_irr", ROOT / "records" / "mismatch_irr.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def sample(irr=36.0, code=30, ratio=0.1, **changes):
    values = {name: 0.5 for name in record.FIGURES}
    values.update(irr_db=irr, code_reached=code, q_over_i_reached_db=ratio, **changes)
    return values


def write_run(tmp_path, samples, count=2):
    for corner in record.CORNERS:
        for number in range(1, count + 1):
            folder = tmp_path / "spec" / "mismatch" / f"{corner}_sample_{number}"
            folder.mkdir(parents=True)
            values = samples.get((corner, number), sample())
            text = "".join(f"{name} = {value}\n" for name, value in values.items())
            (folder / "command.log").write_text("mismatch: detector skew and offset not simulated\n" + text)


def test_causes_of_a_miss():
    assert record.cause(sample(irr=33.0)) == ""
    assert record.cause(sample(irr=30.0, code=63)) == "range"
    assert record.cause(sample(irr=30.0, code=0)) == "range"
    # 0.5 dB of imbalance alone leaves about 30.8 dB
    assert record.cause(sample(irr=30.0, ratio=0.5)) == "amplitude"
    assert record.cause(sample(irr=30.0, ratio=-0.5)) == "amplitude"
    assert record.cause(sample(irr=30.0, ratio=0.1)) == "curve"


def test_run_of_known_samples(tmp_path):
    write_run(tmp_path, {("fast", 2): sample(irr=31.0, code=44, ratio=0.05), ("tt", 1): sample(irr=40.0)})
    rows = record.read_run(tmp_path, 2)
    assert [(row["corner"], row["sample"]) for row in rows] == [(corner, number) for corner in record.CORNERS for number in (1, 2)]
    missed = [row for row in rows if row["status"] == "missed"]
    assert [(row["corner"], row["sample"], row["cause"]) for row in missed] == [("fast", 2, "curve")]
    text = record.summary(rows, "signoff sim x", "test")
    assert "| fast | 2 | 1 | 31.00 | 33.50 |" in text
    assert "| tt | 2 | 2 | 36.00 | 38.00 |" in text
    assert "fast sample 2: 31.00 dB at code 44" in text


def test_a_missing_sample_or_figure_fails(tmp_path):
    write_run(tmp_path, {}, count=2)
    with pytest.raises(record.RecordError, match="2 samples, not 3"):
        record.read_run(tmp_path, 3)
    log = tmp_path / "spec" / "mismatch" / "slow_sample_2" / "command.log"
    log.write_text(log.read_text().replace("irr_db = 36.0\n", ""))
    with pytest.raises(record.RecordError, match="no figure irr_db"):
        record.read_run(tmp_path, 2)


def test_a_garbled_figure_fails(tmp_path):
    write_run(tmp_path, {("tt", 2): sample(irr="nan")})
    with pytest.raises(record.RecordError, match="irr_db is not a number"):
        record.read_run(tmp_path, 2)
    write_run(tmp_path / "other", {("tt", 2): sample(irr="x")})
    with pytest.raises(record.RecordError, match="not a number"):
        record.read_run(tmp_path / "other", 2)


def test_a_stopped_session_is_recorded_and_fails_the_sample(tmp_path):
    write_run(tmp_path, {})
    log = tmp_path / "spec" / "mismatch" / "slow_sample_1" / "command.log"
    log.write_text("mismatch: ngspice failed in somewhere: doAnalyses: TRAN:  Timestep too small; time = 9.3e-08\n")
    rows = record.read_run(tmp_path, 2)
    stopped = [row for row in rows if row["status"] == "stopped"]
    assert [(row["corner"], row["sample"]) for row in stopped] == [("slow", 1)]
    assert "Timestep too small" in stopped[0]["cause"]
    text = record.summary(rows, "signoff sim x", "test")
    assert "| slow | 2 | 1 |" in text
    assert "slow sample 1: ngspice failed" in text


def test_a_log_with_neither_figures_nor_an_error_fails(tmp_path):
    write_run(tmp_path, {})
    log = tmp_path / "spec" / "mismatch" / "tt_sample_2" / "command.log"
    log.write_text("mismatch: detector skew and offset not simulated\n")
    with pytest.raises(record.RecordError, match="no figures"):
        record.read_run(tmp_path, 2)


def test_the_lowest_range_margin_is_found_in_either_order(tmp_path):
    # raw error -2 deg with 1.5 deg above code 32 leaves the range 0.5 deg short of quadrature
    short = sample(raw_error_deg=-2.0, span_low_deg=4.0, span_high_deg=1.5)
    wide = sample(raw_error_deg=1.0, span_low_deg=4.0, span_high_deg=6.0)
    for number, (first, second) in enumerate(((short, wide), (wide, short))):
        write_run(tmp_path / str(number), {("slow", 1): first, ("slow", 2): second})
        rows = record.read_run(tmp_path / str(number), 2)
        margins = {row["sample"]: row["range_margin_deg"] for row in rows if row["corner"] == "slow"}
        assert margins[1 if first is short else 2] == pytest.approx(-0.5)
        assert margins[2 if first is short else 1] == pytest.approx(3.0)
        assert "| slow | 2 | 2 | 36.00 | 36.00 | -2.00 to +1.00 | -0.50 |" in record.summary(rows, "signoff sim x", "test")
