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


VARIABLES = ("process", "res", "cap", "hbt", "temp", "vdd", "vdd_logic")


def corner_variant(base, changes):
    """A corner dict: the locked corner base with single model sections, temperature or supply changed."""
    corner = dict(base)
    corner["params"] = dict(base.get("params", {}))
    for key, value in changes.items():
        if key not in VARIABLES:
            raise SystemExit(f"unknown corner variable {key}; use one of {', '.join(VARIABLES)}")
        if key in ("temp", "vdd"):
            corner[key] = float(value)
        elif key == "vdd_logic":
            corner["params"]["vdd_logic"] = float(value)
        else:
            corner[key] = value
    return corner


SECTIONS = {
    "process": ("tt", "ss", "ff", "sf", "fs"),
    "res": ("typ", "bcs", "wcs"),
    "cap": ("typ", "bcs", "wcs"),
    "hbt": ("typ", "bcs", "wcs"),
}

# crossings of the specified ranges that no locked corner visits, as changes to a locked corner
CROSSINGS = {
    "ss_cold_bcs": ("slow", {"res": "bcs", "cap": "bcs"}),
    "ff_hot_low": ("fast", {"vdd": 2.375, "vdd_logic": 1.08}),
    "ff_wcs": ("fast", {"res": "wcs", "cap": "wcs"}),
    "ss_bcs_hot": ("slow", {"res": "bcs", "cap": "bcs", "temp": 85, "vdd": 2.625, "vdd_logic": 1.32}),
}


def parse_changes(items):
    """{variable: value} from NAME=VALUE strings, as given to --set."""
    changes = {}
    for item in items:
        key, equals, value = item.partition("=")
        key, value = key.strip(), value.strip()
        if not equals or not key or not value:
            raise SystemExit(f"corner change {item!r} is not NAME=VALUE")
        changes[key] = value
    return changes


def named_corner(name, changes=None):
    """A locked corner or a crossing by name, with single variables changed on top of it."""
    locked = corners()
    if name in locked:
        base = locked[name]
    elif name in CROSSINGS:
        base_name, crossing = CROSSINGS[name]
        base = corner_variant(locked[base_name], crossing)
    else:
        known = ", ".join([*locked, *CROSSINGS])
        raise SystemExit(f"no corner or crossing {name}; there are {known}")

    changes = dict(changes or {})
    for key, value in changes.items():
        if key in SECTIONS and value not in SECTIONS[key]:
            raise SystemExit(f"{key}={value} is no section of the kit; use one of {', '.join(SECTIONS[key])}")
        if key in ("temp", "vdd", "vdd_logic"):
            try:
                float(value)
            except ValueError:
                raise SystemExit(f"{key}={value} is not a number") from None
    corner = corner_variant(base, changes)
    corner["name"] = "_".join([name, *(f"{key}-{value}" for key, value in changes.items())])
    return corner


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


def provenance(folders, what="cells and block testbenches"):
    """Commit of the tree, and which of the given folders differ from it, as a sentence for a record."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *folders], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "The commit of the cells is not known."
    files = [line[3:] for line in changed if line.strip()]
    if not files:
        return f"The {what} are those of commit {commit}."
    return f"The {what} are those of commit {commit}, with uncommitted changes in {', '.join(files)}."
