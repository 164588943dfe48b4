import math
import os
import subprocess
from pathlib import Path

import numpy
import pytest

from conftest import write_raw
from sorrel import waves
from sorrel.waves import WaveError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("binary", [True, False])
def test_reads_what_it_is_given(tmp_path, binary):
    time = numpy.linspace(0, 1e-9, 7)
    path = write_raw(tmp_path / "w.raw", ["time", "v(out)", "i(vcc)"], [time, time * 2, -time], binary)
    read = waves.read(path)
    assert numpy.allclose(read.time, time)
    assert numpy.allclose(read["v(out)"], time * 2)
    assert numpy.allclose(read["out"], time * 2)
    assert numpy.allclose(read["i(vcc)"], -time)


@pytest.mark.parametrize("name", ["cut_short.raw", "garbled.raw", "not_raw.raw", "absent.raw"])
def test_bad_files_fail(name):
    with pytest.raises(WaveError):
        waves.read(CASES / name)


def test_binary_cut_short_fails(tmp_path):
    time = numpy.linspace(0, 1e-9, 7)
    path = write_raw(tmp_path / "w.raw", ["time", "v(out)"], [time, time])
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(WaveError):
        waves.read(path)


def test_missing_vector_fails(tmp_path):
    time = numpy.linspace(0, 1e-9, 7)
    read = waves.read(write_raw(tmp_path / "w.raw", ["time", "v(out)"], [time, time]))
    with pytest.raises(WaveError):
        read["v(other)"]


def test_reads_an_ngspice_file(tmp_path):
    deck = tmp_path / "sine.sp"
    deck.write_text("* sine\nv1 a 0 sin(0.5 0.25 1e9)\nr1 a 0 1k\n.tran 5p 4n\n.control\nset filetype=binary\nrun\n"
                    "write sine.raw v(a)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True,
                   env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    read = waves.read(tmp_path / "sine.raw")
    expected = 0.5 + 0.25 * numpy.sin(2 * math.pi * 1e9 * read.time)
    assert numpy.max(numpy.abs(read["v(a)"] - expected)) < 2e-3
