from pathlib import Path

import pytest

from sorrel import netlist
from sorrel.netlist import NetlistError

CASES = Path(__file__).parent / "cases"


def test_bipolar_terminals_follow_ports():
    found = netlist.bipolar_terminals([CASES / "hierarchy.sp"])
    assert found == [
        ("xdut.xa.xq1", "xdut.mid", "xdut.xa.tail"),
        ("xdut.xa.xq2", "in", "0"),
        ("xdut.xb.xq1", "vcc", "xdut.xb.tail"),
        ("xdut.xb.xq2", "xdut.mid", "0"),
    ]


def test_probe_lines_cover_every_terminal():
    lines = netlist.probe_lines([CASES / "hierarchy.sp"])
    assert ".save v(xdut.mid)" in lines and ".save v(in)" in lines and ".save v(vcc)" in lines
    assert all("(0)" not in line for line in lines)


def test_port_count_mismatch_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\n.subckt cell a b\nxq1 a b 0 0 npn13G2\n.ends\nxdut n1 cell\n.end\n")
    with pytest.raises(NetlistError):
        netlist.bipolar_terminals([deck])


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        netlist.bipolar_terminals([tmp_path / "absent.sp"])
