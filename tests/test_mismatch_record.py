import importlib.util
import math
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("mismatch", Path(__file__).resolve().parents[1] / "records/mismatch.py")
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)


def good_seed(**changes):
    entry = {
        "corner": "tt", "seed": 10001, "notes": [], "raw_error_deg": 1.2, "error_code0_deg": -5.1,
        "error_code63_deg": 7.6, "span_low_deg": 6.3, "span_high_deg": 6.4, "step_max_deg": 0.2,
        "carry_15_16_lsb": 1.05, "carry_31_32_lsb": 0.93, "carry_47_48_lsb": 1.1, "carry_15_16_deg": 0.2,
        "carry_31_32_deg": 0.05, "carry_47_48_deg": 0.21, "detector_skew_deg": 0.1,
    }
    entry.update(changes)
    return entry


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_values_by_row_and_seed(tmp_path):
    write_values(tmp_path, ["raw_error,slow sample 30001,-2.5,deg,configured",
                            "raw_error,slow sample 30002,1.25,deg,configured"])
    found = mismatch.values(tmp_path)
    assert found == {("raw_error", 30001): -2.5, ("raw_error", 30002): 1.25}


def test_unreadable_values_fail(tmp_path):
    with pytest.raises(mismatch.RecordError):
        mismatch.values(tmp_path)
    write_values(tmp_path, ["raw_error,slow,-2.5,deg,configured"])
    with pytest.raises(mismatch.RecordError):
        mismatch.values(tmp_path)


def test_a_seed_within_every_limit_has_no_miss():
    entry = good_seed()
    assert mismatch.judge(entry) == []
    assert entry["room_low_deg"] == pytest.approx(5.1)
    assert entry["room_high_deg"] == pytest.approx(7.6)


@pytest.mark.parametrize("carry", [1.3, 0.7])
def test_a_carry_off_by_more_than_a_quarter_lsb_misses(carry):
    misses = mismatch.judge(good_seed(carry_31_32_lsb=carry))
    assert misses == ["carry_31_32 more than 0.25 LSB from one LSB"]


def test_room_is_read_with_its_sign():
    # code 0 that does not reach below zero leaves no room at all
    assert mismatch.judge(good_seed(error_code0_deg=0.5))[0].startswith("trim range")
    assert mismatch.judge(good_seed(error_code0_deg=-0.5))[0].startswith("trim range")
    assert mismatch.judge(good_seed(error_code0_deg=-1.5)) == []


def test_a_loop_under_32_db_misses_only_where_it_ran():
    assert mismatch.judge(good_seed(irr_after_db=30.0)) == []
    assert mismatch.judge(good_seed(irr_after_db=30.0, loop_run="chosen")) == ["loop under 32 dB"]
    assert mismatch.judge(good_seed(irr_after_db=math.nan, loop_run="chosen")) == []


def test_the_largest_raw_errors_are_chosen_in_either_order():
    table = {("fast", seed): {"raw_error_deg": error} for seed, error in
             ((10001, 0.5), (10002, -3.0), (20001, 2.0), (20002, math.nan), (30001, 1.0))}
    assert mismatch.chosen_seeds(table, "fast") == [10002, 20001, 30001]
    table[("fast", 10001)]["raw_error_deg"], table[("fast", 30001)]["raw_error_deg"] = 1.0, 0.5
    assert mismatch.chosen_seeds(table, "fast") == [10002, 20001, 10001]


def test_a_sample_without_figures_is_a_failed_run():
    log = "row raw_error, not measured: 1 of 2 runs gave no value: at tt sample 20002, ngspice: timestep too small; see x"
    table = {}
    found = {(row, 20001): 1.0 for row in mismatch.TRIM_ROWS}
    mismatch.collect("sampled_trim", "tt", 2, found, log, table)
    assert table["tt", 20001]["notes"] == []
    assert table["tt", 20002]["notes"] == ["sampled_trim run failed (ngspice: timestep too small)"]
    assert math.isnan(table["tt", 20002]["raw_error_deg"])


@pytest.mark.parametrize("loop", [True, False])
def test_summary_says_whether_the_loop_ran(tmp_path, loop):
    entry = good_seed(status="met", note="")
    path = tmp_path / "summary.md"
    mismatch.write_summary({("tt", 10001): entry}, {("sampled_trim", "tt", 1): False}, path, loop)
    text = path.read_text()
    assert ("was left out of this record" in text) is not loop
    assert "| tt | 10001 |" in text and "not run" in text


def test_seed_sentence_names_a_partial_record():
    assert "ten seeds" in mismatch.seed_sentence(mismatch.PAIRS)
    partial = mismatch.seed_sentence((2, 1))
    assert "4 seeds" in partial and "`--seed 1`, `--seed 2`" in partial
    assert "6 seeds of the record's ten were left out" in partial
