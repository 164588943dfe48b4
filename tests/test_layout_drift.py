"""The drift measure of benches/core_lock.sp, run by ngspice on tones of known frequency."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIN = 11e9

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def measure(folder, offset_hz, stop="40n"):
    deck = (ROOT / "benches/core_lock.sp").read_text()
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    fo = FIN / 2
    path = folder / "drift.sp"
    path.write_text(f"""* drift measure on a known tone
vip i_p 0 sin(0 0.25 {fo + offset_hz})
vin i_n 0 sin(0 -0.25 {fo + offset_hz})
vpfo pfo 0 {fo}
.tran {1 / fo / 128} {stop} 0 5p
{control}
.end
""")
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=600)
    found = re.search(r"^drift_deg\s*=\s*(\S+)", run.stdout, re.M)
    if run.returncode or not found:
        raise RuntimeError(f"ngspice gave no drift (exit {run.returncode}): {run.stderr[-400:]}")
    return float(found[1])


def test_locked_tone_has_no_drift(tmp_path):
    assert measure(tmp_path, 0.0) < 0.05


@pytest.mark.parametrize("offset", [5e6, -5e6])
def test_offset_tone_drifts_by_its_phase_slope(tmp_path, offset):
    # eight windows of 13 periods of fin/2 over the last 110 periods, so the end windows' centres lie 91 periods apart
    expected = 360 * abs(offset) * 91 / (FIN / 2)
    assert measure(tmp_path, offset) == pytest.approx(expected, rel=0.05)


def test_run_too_short_for_the_window_fails(tmp_path):
    with pytest.raises(RuntimeError):
        measure(tmp_path, 0.0, stop="10n")
