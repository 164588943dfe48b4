import csv
import math

import pytest

from sorrel import kit, run


@pytest.fixture
def pdk(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"


def test_crossing_lines(pdk):
    lines = kit.model_lines(kit.named_corner("ss_cold_bcs")).splitlines()
    assert lines == [
        f".lib {pdk}/cornerMOSlv.lib mos_ss",
        f".lib {pdk}/cornerMOShv.lib mos_ss",
        f".lib {pdk}/cornerRES.lib res_bcs",
        f".lib {pdk}/cornerCAP.lib cap_bcs",
        f".lib {pdk}/cornerHBT.lib hbt_wcs",
        f".lib {pdk}/cornerDIO.lib dio_ss",
        ".temp -40",
        ".param vdd=2.375",
        ".param vdd_logic=1.08",
    ]


def test_every_crossing_as_specified():
    table = {
        "ss_cold_bcs": ("ss", "wcs", "bcs", -40, 2.375, 1.08),
        "ff_hot_low": ("ff", "bcs", "bcs", 85, 2.375, 1.08),
        "ff_wcs": ("ff", "bcs", "wcs", 85, 2.625, 1.32),
        "ss_bcs_hot": ("ss", "wcs", "bcs", 85, 2.625, 1.32),
    }
    assert set(kit.CROSSINGS) == set(table)
    locked = kit.corners().values()
    for name, (process, hbt, res_cap, temp, vdd, logic) in table.items():
        corner = kit.named_corner(name)
        found = (corner["process"], corner["hbt"], corner["res"], corner["cap"], corner["temp"], corner["vdd"],
                 corner["params"]["vdd_logic"])
        assert found == (process, hbt, res_cap, res_cap, temp, vdd, logic)
        assert corner["name"] == name
        assert all(found != (other["process"], other.get("hbt"), other.get("res"), other.get("cap"), other["temp"],
                             other["vdd"], other["params"]["vdd_logic"]) for other in locked)


def test_locked_corner_unchanged_and_single_change_on_top():
    assert kit.named_corner("slow") == kit.corners()["slow"]
    corner = kit.named_corner("fast", kit.parse_changes(["res=wcs", "temp=-40"]))
    assert (corner["res"], corner["cap"], corner["temp"], corner["vdd"]) == ("wcs", "bcs", -40.0, 2.625)
    assert corner["name"] == "fast_res-wcs_temp--40"
    assert kit.corners()["fast"]["res"] == "bcs"


@pytest.mark.parametrize("name, changes", [
    ("nokit", {}),
    ("tt", {"corner": "ss"}),
    ("tt", {"res": "nokit"}),
    ("tt", {"process": "typ"}),
    ("slow", {"temp": "cold"}),
])
def test_unknown_crossing_variable_or_value_fails(name, changes):
    with pytest.raises(SystemExit):
        kit.named_corner(name, changes)


@pytest.mark.parametrize("item", ["res", "=bcs", "res="])
def test_garbled_change_fails(item):
    with pytest.raises(SystemExit):
        kit.parse_changes([item])


def test_prepare_replaces_the_deck_lines(pdk):
    deck = ("title\n.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ\n"
            ".temp 27\nr1 a 0 1k\n.end\n")
    text = run.prepare(deck, kit.named_corner("ff_wcs"), [("code", "63")])
    assert "res_typ" not in text and ".temp 27" not in text
    assert f".lib {pdk}/cornerRES.lib res_wcs" in text
    assert text.endswith(".temp 85\n.param vdd=2.625\n.param vdd_logic=1.32\n.param code=63\n.end\n")


def test_figures_from_a_log():
    log = ("Doing analysis at TEMP = 85.000000\nq_lag_deg = 9.1e+01\n"
           "inj_mvpp            =  6.6e+02 from=  5.0e-08 to=  6.0e-08\nskew_deg = 1.5e\n")
    found = run.figures(log)
    assert found["q_lag_deg"] == 91.0
    assert found["inj_mvpp"] == 660.0
    assert math.isnan(found["skew_deg"])
    assert "Doing" not in found


LOW = run.Limit("swing_*", 0.3, None, "V", "")
HIGH = run.Limit("vce_*", None, 1.5, "V", "")
BAND = run.Limit("skew_deg", -0.3, 0.3, "deg", "")


@pytest.mark.parametrize("values", [(0.52, 0.28), (0.28, 0.52)])
def test_lowest_judged_against_a_lower_limit(values):
    found = {"swing_a": values[0], "swing_b": values[1]}
    judgement = run.judge(found, LOW)
    assert (judgement.value, judgement.status) == (0.28, "missed")
    assert judgement.figure == ("swing_b" if values[1] == 0.28 else "swing_a")


@pytest.mark.parametrize("values", [(1.6, 1.2), (1.2, 1.6)])
def test_highest_judged_against_an_upper_limit(values):
    judgement = run.judge({"vce_a": values[0], "vce_b": values[1]}, HIGH)
    assert (judgement.value, judgement.status) == (1.6, "missed")


@pytest.mark.parametrize("value, status", [(0.15, "met"), (-0.15, "met"), (0.6, "missed"), (-0.6, "missed")])
def test_band_holds_both_signs(value, status):
    assert run.judge({"skew_deg": value}, BAND).status == status


def test_met_and_missed_at_the_edge():
    assert run.judge({"vce_a": 0.75}, HIGH).status == "met"
    assert run.judge({"vce_a": 3.0}, HIGH).status == "missed"
    assert run.judge({"swing_a": 0.15}, LOW).status == "missed"
    assert run.judge({"swing_a": 0.6}, LOW).status == "met"


def test_missing_or_garbled_figure_fails():
    assert run.judge({"other": 1.0}, HIGH).status == "failed"
    assert run.judge({"vce_a": 1.0, "vce_b": math.nan}, HIGH).status == "failed"


def test_failed_run_is_a_row_and_the_exit_code(tmp_path, monkeypatch):
    block = run.Block("bias", "bias_dc", (HIGH,))
    monkeypatch.setattr(run, "CROSSED_BLOCKS", (block,))
    monkeypatch.setattr(run, "CROSSED_CORNERS", ("tt", "ff_wcs"))
    calls = []

    def fake(text, folder, timeout):
        calls.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        log = "vce_max = 1.2\n" if "res_wcs" not in text else "Error: no convergence\n"
        (folder / "run.log").write_text(log)
        if "res_wcs" in text:
            raise RuntimeError("ngspice failed: Error: no convergence")
        return log

    monkeypatch.setattr(kit, "run", fake)
    monkeypatch.setattr(kit, "pdk_root", lambda: tmp_path)
    table, summary = tmp_path / "table.csv", tmp_path / "summary.md"
    assert run.crossed(tmp_path / "runs", table, summary, jobs=2) == 1

    lines = table.read_text().splitlines()
    assert lines[0].startswith("# generated by make crossed-corners")
    rows = {row["corner"]: row for row in csv.DictReader(lines[1:])}
    assert rows["tt"]["status"] == "met" and rows["tt"]["value"] == "1.2"
    assert rows["ff_wcs"]["status"] == "failed" and "no convergence" in rows["ff_wcs"]["note"]
    assert "failed" in summary.read_text()

    # a passed run of an identical deck is reused, a failed one runs again
    calls.clear()
    assert run.crossed(tmp_path / "runs", table, summary, jobs=1) == 1
    assert [folder.name for folder in calls] == ["bias_dc_ff_wcs"]
    assert "reused" in table.read_text()


def test_sources_changed_during_the_runs_are_named(tmp_path, monkeypatch):
    block = run.Block("bias", "bias_dc", (HIGH,))
    monkeypatch.setattr(run, "CROSSED_BLOCKS", (block,))
    monkeypatch.setattr(run, "CROSSED_CORNERS", ("tt",))
    monkeypatch.setattr(run, "crossed_run", lambda *arguments: run.Outcome(
        block, "tt", [run.Judgement("vce_max", 1.2, "met")], False, 1.0))
    snapshots = iter([{"cells/divider.spice": b"old", "cells/bias.spice": b"same"},
                      {"cells/divider.spice": b"new", "cells/bias.spice": b"same"}])
    monkeypatch.setattr(run, "sources", lambda: next(snapshots))
    summary = tmp_path / "summary.md"
    assert run.crossed(tmp_path / "runs", tmp_path / "table.csv", summary) == 0
    text = summary.read_text()
    assert "changed while the runs were going: cells/divider.spice." in text
    assert "bias.spice" not in text.split("changed while")[1].split("\n")[0]


def test_hand_runner_refuses_signoff_benches():
    assert run.signoff_bench(kit.ROOT / "benches" / "lock.sp") == ("signoff/sorrel_quad.toml", "lock")
    assert run.signoff_bench(kit.ROOT / "benches" / "blocks" / "divider_lock.sp") is None
    with pytest.raises(SystemExit):
        run.main([str(kit.ROOT / "benches" / "trim.sp")])
