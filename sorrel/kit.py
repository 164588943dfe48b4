"""Corners of the locked limits file and the kit's model cards for stand-alone ngspice runs."""

import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sorrel_quad.limits.toml"
MOS_SECTION = {"tt": "tt", "ss": "ss", "ff": "ff"}


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "ihp-sg13g2").is_dir():
        raise SystemExit(f"the IHP SG13G2 kit is not under PDK_ROOT ({root})")
    return root


def corners():
    """{name: dict} of the locked corners."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def model_lines(corner):
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
        "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write the start-up file that loads the kit's compiled device models."""
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(deck, folder, timeout=3600):
    """Run a deck in batch mode in its folder and return the log. Any ngspice error raises."""
    folder = spiceinit(folder)
    path = folder / "run.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or [f'exit code {done.returncode}'])[0]}")
    return log
