import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_vce_probes_are_current():
    made = subprocess.run([sys.executable, "-m", "sorrel.netlist", "benches/lock.sp"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout
    assert made == (ROOT / "benches" / "vce_probes.inc").read_text(), "benches/vce_probes.inc is stale: run make probes"
