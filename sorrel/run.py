"""Run a bench deck by hand at a locked corner or a crossing of the specified ranges, outside sign-off.

The deck's own kit .lib lines are replaced by the corner's, $ROOT becomes the project root, and the
corner's vdd, temperature and parameters follow the deck's defaults, as sign-off does. With --crossed,
the block testbenches of the crossed-corner record run at every locked corner and crossing and are judged.
"""

import argparse
import csv
import fnmatch
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit

KIT_LIB = re.compile(r"(?im)^\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT|DIO)\.lib\s+\S+\s*$")


INCLUDE = re.compile(r"(?im)^\.inc(?:lude)?\s+['\"]?([^'\"\s]+)['\"]?\s*$")


def expand(text, folder, seen=()):
    """The deck with $ROOT and environment variables filled in and the project's own includes read in."""
    text = text.replace("${ROOT}", str(kit.ROOT)).replace("$ROOT", str(kit.ROOT))

    def inline(match):
        name = os.path.expandvars(match[1])
        path = Path(name) if Path(name).is_absolute() else Path(folder) / name
        if "/libs.tech/" in name or "/libs.ref/" in name or path.resolve() in seen:
            return f".include {name}"
        if not path.is_file():
            raise SystemExit(f"no such include: {name}")
        return expand(path.read_text(), path.parent, (*seen, path.resolve()))

    text = re.sub(r"(?im)^(\.lib\s+)(\S+)", lambda match: match[1] + os.path.expandvars(match[2]), text)
    return INCLUDE.sub(inline, text)


def prepare(text, corner, overrides=(), folder="."):
    text = expand(text, folder)
    text = KIT_LIB.sub("", text)
    text = re.sub(r"(?im)^\.temp\b.*$", "", text)
    lines = text.rstrip().split("\n")
    if lines[-1].strip().lower() == ".end":
        lines.pop()
    lines.append(kit.model_lines(corner).rstrip())
    lines += [f".param {name}={value}" for name, value in overrides]
    return "\n".join(lines) + "\n.end\n"


FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)")


def figures(log):
    """{name: value} of every 'name = value' line, the last one of a name winning. An unreadable
    value is kept as nan, so that judging it fails."""
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = math.nan
    return found


@dataclass(frozen=True)
class Limit:
    figure: str
    low: float | None
    high: float | None
    unit: str
    basis: str

    def margin(self, value):
        """Distance inside the limit, negative outside it."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is None:
            return f"at most {self.high:g}{unit}"
        if self.high is None:
            return f"at least {self.low:g}{unit}"
        return f"{self.low:g} to {self.high:g}{unit}"


@dataclass(frozen=True)
class Judgement:
    figure: str
    value: float | None
    status: str
    note: str = ""


def judge(found, limit):
    """The worst of the figures that the limit's name or pattern covers, against the limit."""
    names = sorted(name for name in found if fnmatch.fnmatchcase(name, limit.figure))
    if not names:
        return Judgement(limit.figure, None, "failed", "the run printed no such figure")
    unreadable = [name for name in names if not math.isfinite(found[name])]
    if unreadable:
        return Judgement(unreadable[0], None, "failed", "the figure is not a finite number")
    worst = min(names, key=lambda name: limit.margin(found[name]))
    value = found[worst]
    return Judgement(worst, value, "met" if limit.margin(value) >= 0 else "missed")


@dataclass(frozen=True)
class Block:
    name: str
    bench: str
    limits: tuple


VCE = "the specification: no npn13G2 above 1.5 V collector to emitter"

# longest runs first, so that the two workers finish together
CROSSED_BLOCKS = (
    Block("divider", "divider_lock", (
        Limit("q_lag_deg", 0, 180, "deg", "the specification: the divider locks with Q lagging I"),
        Limit("drift_deg", None, 2, "deg", "the specification's lock row, phase drift of I over the last 20 ns"),
        Limit("lock_time_ns", None, 50, "ns", "the specification's startup row"),
        Limit("vce_max_v", None, 1.5, "V", VCE),
    )),
    Block("lo_buffer", "lo_buffer_swing", (
        Limit("inj_mvpp", 600, None, "mVpp", "architecture, Blocks and budgets: 600 mVpp at the tail bases"),
        Limit("vce_*_v", None, 1.5, "V", VCE),
    )),
    Block("sumdiff_detector", "sumdiff_detector_phase", (
        Limit("skew_deg", -0.3, 0.3, "deg", "architecture, Blocks and budgets: I-Q skew at most 0.3 degrees"),
        Limit("wrong_calls", None, 0, "", "every comparator call of the testbench right"),
        Limit("settle_ns", None, 5, "ns", "the 4 degree step settles before the next comparator edge"),
        Limit("pd_current_ua", None, 1, "uA", "the specification's powerdown row"),
        Limit("vce_max", None, 1.5, "V", VCE),
    )),
    Block("iq_buffer", "iq_buffer_swing", (
        Limit("swing_[iq]_*", 0.3, None, "V",
              "the specification's swing row, 300 mVpp into the quad load, held here at every corner"),
        Limit("vce_max_*", None, 1.5, "V", VCE),
    )),
    Block("strongarm", "strongarm_decision", (
        Limit("wrong_decisions", None, 0, "", "every decision right when read 4 ns after the clock edge"),
        Limit("t_*_ns", None, 4, "ns", "decided before the testbench reads it, 4 ns after the clock edge"),
        Limit("idle_off_na", None, 1000, "nA", "the specification's powerdown row, 1 uA"),
    )),
    Block("trim_dac", "trim_dac_dc", (
        Limit("steer_min_pct", 99, None, "%",
              "architecture, Blocks and budgets: every bit steers at least 99 % of its unit at 1.08 V logic"),
    )),
    Block("bias", "bias_dc", (
        Limit("i_err_max_pct", None, 3, "%", "outputs within 3 % of 50 uA, the testbenches' 97 % band"),
        Limit("i_err_min_pct", -3, None, "%", "outputs within 3 % of 50 uA, the testbenches' 97 % band"),
        Limit("vcc_knee", None, 2.375, "V", "97 % of the output current from the lowest specified supply"),
        Limit("vce_max", None, 1.5, "V", VCE),
    )),
)

CROSSED_CORNERS = ("tt", "slow", "fast", *kit.CROSSINGS)

PROVENANCE = "figures from the schematic netlists of cells/, simulated with ngspice"


@dataclass
class Outcome:
    block: Block
    corner: str
    judgements: list
    reused: bool
    seconds: float


def crossed_run(block, corner_name, folder, fresh=False):
    """Run one block testbench at one corner, or reuse the passed run of an identical deck, and judge it."""
    started = time.monotonic()

    def failed(reason):
        judgements = [Judgement(limit.figure, None, "failed", reason) for limit in block.limits]
        return Outcome(block, corner_name, judgements, False, time.monotonic() - started)

    deck = kit.ROOT / "benches" / "blocks" / f"{block.bench}.sp"
    try:
        text = prepare(deck.read_text(), kit.named_corner(corner_name), (), deck.parent)
    except (OSError, SystemExit) as error:
        return failed(f"the deck could not be prepared: {error}")
    folder = Path(folder)
    passed = folder / "passed"

    # the deck inlines the project's cells, so an unchanged deck means unchanged circuits
    reused = not fresh and passed.is_file() and (folder / "run.sp").is_file() and (folder / "run.sp").read_text() == text
    if reused:
        log = (folder / "run.log").read_text()
    else:
        passed.unlink(missing_ok=True)
        try:
            log = kit.run(text, folder, timeout=None)
        except (RuntimeError, OSError) as error:
            return failed(str(error))
        passed.write_text("")

    found = figures(log)
    judgements = [judge(found, limit) for limit in block.limits]
    return Outcome(block, corner_name, judgements, reused, time.monotonic() - started)


def sources():
    """{path: contents} of the project's cells and benches."""
    files = [path for folder in ("cells", "benches") for path in sorted((kit.ROOT / folder).rglob("*")) if path.is_file()]
    return {str(path.relative_to(kit.ROOT)): path.read_bytes() for path in files}


def value_text(judgement):
    if judgement.status == "failed":
        return "failed"
    text = f"{judgement.value:.5g}"
    return f"{text} (missed)" if judgement.status == "missed" else text


def write_table(outcomes, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by make crossed-corners (python3 -m sorrel.run --crossed), {PROVENANCE}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["block", "testbench", "corner", "figure", "value", "unit", "limit", "status", "run", "note"])
        for outcome in outcomes:
            for limit, judgement in zip(outcome.block.limits, outcome.judgements):
                value = "" if judgement.value is None else f"{judgement.value:.6g}"
                run = "reused" if outcome.reused else "simulated"
                writer.writerow([outcome.block.name, outcome.block.bench, outcome.corner, judgement.figure, value,
                                 limit.unit, limit.text(), judgement.status, run, judgement.note])


def write_summary(outcomes, path, origin, changed=()):
    corners = {name: kit.named_corner(name) for name in CROSSED_CORNERS}
    lines = [
        "# Crossed corners of the block testbenches",
        "",
        f"Generated by `make crossed-corners` (`python3 -m sorrel.run --crossed`), {PROVENANCE}. "
        f"{origin} Every block testbench below ran once at each corner, and each figure is the worst that "
        "its bench printed under that name. The design note on crossed corners gives the reasons for the "
        "misses and failures.",
        "",
        "## Corners",
        "",
        "| Corner | MOS | HBT | Resistors | Capacitors | Temperature (C) | vcc (V) | vdd_logic (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, corner in corners.items():
        lines.append(f"| {name} | {corner['process']} | {corner.get('hbt', 'typ')} | {corner.get('res', 'typ')} | "
                     f"{corner.get('cap', 'typ')} | {corner['temp']:g} | {corner['vdd']:g} | "
                     f"{corner['params']['vdd_logic']:g} |")

    if changed:
        lines += ["", f"These files changed while the runs were going: {', '.join(changed)}. The runs that include "
                  "them may have used either version, so the record must be made again before it is used."]

    lines += ["", "## Results", "",
              "| Block | Testbench | Figure | Limit | " + " | ".join(CROSSED_CORNERS) + " |",
              "|---|---|---|---|" + "---|" * len(CROSSED_CORNERS)]
    table = {(outcome.block.name, outcome.corner): outcome for outcome in outcomes}
    for block in CROSSED_BLOCKS:
        for index, limit in enumerate(block.limits):
            cells = []
            for corner in CROSSED_CORNERS:
                outcome = table.get((block.name, corner))
                cells.append("not run" if outcome is None else value_text(outcome.judgements[index]))
            lines.append(f"| {block.name} | {block.bench} | {limit.figure} | {limit.text()} | " + " | ".join(cells) + " |")

    lines += ["", "## Limits", "", "| Block | Figure | Limit | Basis |", "|---|---|---|---|"]
    for block in CROSSED_BLOCKS:
        for limit in block.limits:
            lines.append(f"| {block.name} | {limit.figure} | {limit.text()} | {limit.basis} |")

    failures = {f"- {outcome.block.bench} at {outcome.corner}: {judgement.note}": None for outcome in outcomes
                for judgement in outcome.judgements if judgement.status == "failed"}
    lines += ["", "## Failed runs", ""]
    if failures:
        lines += list(failures)
    else:
        lines.append("No run failed.")
    reused = sum(outcome.reused for outcome in outcomes)
    verb = "was" if reused == 1 else "were"
    lines += ["", f"{reused} of the {len(outcomes)} runs {verb} reused from earlier runs of identical decks, and the "
              "others were simulated.", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def crossed(folder, table, summary, jobs=2, fresh=False):
    """Every block testbench of the record at every corner, at most jobs runs at once. Returns the exit code."""
    folder = Path(folder)
    tasks = [(block, corner) for block in CROSSED_BLOCKS for corner in CROSSED_CORNERS]
    started = time.monotonic()
    origin, before = kit.provenance(("cells", "benches/blocks")), sources()

    def one(task):
        block, corner = task
        outcome = crossed_run(block, corner, folder / f"{block.bench}_{corner}", fresh)
        states = sorted({judgement.status for judgement in outcome.judgements})
        how = "reused" if outcome.reused else f"simulated in {outcome.seconds:.0f} s"
        print(f"{block.bench} at {corner}: {how}, {', '.join(states)}", flush=True)
        return outcome

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(one, tasks))

    after = sources()
    changed = sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))
    if changed:
        print(f"changed during the runs, so make the record again: {', '.join(changed)}")
    write_table(outcomes, table)
    write_summary(outcomes, summary, origin, changed)
    failed = sum(any(judgement.status == "failed" for judgement in outcome.judgements) for outcome in outcomes)
    missed = sum(judgement.status == "missed" for outcome in outcomes for judgement in outcome.judgements)
    print(f"{len(outcomes)} runs in {(time.monotonic() - started) / 60:.1f} minutes, {failed} failed, "
          f"{missed} figures missed their limits; written {table} and {summary}")
    return 1 if failed else 0


def signoff_bench(deck):
    """(configuration, bench) when a sign-off configuration lists the deck, else None."""
    target = Path(deck).resolve()
    for config in sorted((kit.ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            if "deck" in bench and (kit.ROOT / bench["deck"]).resolve() == target:
                return str(config.relative_to(kit.ROOT)), bench["name"]
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", nargs="?")
    parser.add_argument("--corner", default="tt", help="a locked corner or a crossing")
    parser.add_argument("--set", action="append", default=[], metavar="VARIABLE=VALUE",
                        help=f"change one corner variable ({', '.join(kit.VARIABLES)})")
    parser.add_argument("--out", help="run folder (default build/run/DECK_CORNER), or the folder of --crossed runs")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--crossed", action="store_true", help="run and judge the crossed-corner record")
    parser.add_argument("--table", default="doc/records/crossed_corners.csv")
    parser.add_argument("--summary", default="doc/records/crossed_corners.md")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--fresh", action="store_true", help="simulate again even where an identical deck passed")
    args = parser.parse_args(argv)

    if args.crossed:
        if args.deck or args.set or args.param:
            parser.error("--crossed takes no deck, --set or --param")
        if args.jobs < 1:
            parser.error("--jobs must be at least 1")
        return crossed(args.out or "build/crossed", args.table, args.summary, args.jobs, args.fresh)

    if not args.deck:
        parser.error("a deck is needed")
    deck = Path(args.deck)
    listed = signoff_bench(deck)
    if listed:
        parser.error(f"{deck} is the sign-off bench {listed[1]} of {listed[0]}: run it with signoff sim {listed[0]} {listed[1]}")
    corner = kit.named_corner(args.corner, kit.parse_changes(args.set))
    overrides = [tuple(item.split("=", 1)) for item in args.param]
    folder = Path(args.out or f"build/run/{deck.stem}_{corner['name']}")
    text = prepare(deck.read_text(), corner, overrides, deck.parent)
    try:
        log = kit.run(text, folder)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
