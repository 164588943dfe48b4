"""Parallel units of an extracted netlist merged for simulation (layout/reduce.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("reduce", ROOT / "layout/reduce.py")
reduce = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reduce)

CASE = ROOT / "tests/cases/extracted_units.spice"


def merged_lines():
    merged, devices, instances, dropped = reduce.reduce(CASE.read_text().splitlines(keepends=True))
    return [line.split() for line in merged], devices, instances, dropped


def test_units_on_the_same_nets_become_one_instance_with_m():
    lines, devices, instances, dropped = merged_lines()
    units = [words for words in lines if words[0] == "X0"]
    assert len(units) == 1
    params = dict(word.split("=") for word in units[0][6:])
    assert params["m"] == "3" and params["w"] == "2u" and params["l"] == "3u"
    assert float(params["ad"]) == pytest.approx((0.51e-12 + 0.41e-12 + 0.71e-12) / 3)
    assert float(params["as"]) == pytest.approx((0.51e-12 + 0.61e-12 + 0.31e-12) / 3)
    assert (devices, instances, dropped) == (5, 3, 1)


def test_another_length_or_net_stays_its_own_device():
    lines, *_ = merged_lines()
    names = [words[0] for words in lines if words[0].startswith("X")]
    assert names == ["X0", "X4", "X5", "X6"]
    switch = next(words for words in lines if words[0] == "X4")
    assert not any(word.startswith("m=") for word in switch)


def test_shorted_dummy_is_left_out_and_other_lines_kept():
    lines, *_ = merged_lines()
    assert not any(words[0] == "X3" for words in lines if words)
    assert ["Cw0", "c0", "vcc", "1.2e-15"] in lines
    assert ["X6", "c0", "vss", "rppd", "l=7.42u", "w=1u", "b=0"] in lines


def test_garbled_or_unread_lines_fail():
    with pytest.raises(ValueError):
        reduce.reduce(["X0 c0 vp vcc vcc sg13_hv_pmos w=2u l=3u ad=0.5p pd=3u as=0.5p\n"])
    with pytest.raises(ValueError):
        reduce.reduce(["X0 c0 vp vcc vcc sg13_hv_pmos w=2u l=3u ad=0.5p pd=3u as=0.5p ps=3u m=2\n"])
    with pytest.raises(ValueError):
        reduce.reduce(["X0 c0 vp vcc vcc sg13_hv_pmos w=2u l=3u ad=0.5q pd=3u as=0.5p ps=3u\n",
                       "X1 c0 vp vcc vcc sg13_hv_pmos w=2u l=3u ad=0.5p pd=3u as=0.5p ps=3u\n"])
    with pytest.raises(ValueError):
        reduce.reduce(["+ w=2u\n"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        reduce.main([str(tmp_path), str(tmp_path / "out"), "trim_dac"])
