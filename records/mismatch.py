"""Mismatch record of sorrel-quad: trim and detector figures on fixed seeds at every corner, then the
whole transistor loop on the seeds with the largest raw phase error (make mismatch-record).

signoff sim draws samples SEED * 10000 + 1 and + 2 for --seed SEED --samples 2, and takes no fewer than
two samples, so the record's ten seeds at each corner are the pairs of --seed 1 to 5, and a chosen seed's
loop runs with the other seed of its pair.
"""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sorrel import kit  # noqa: E402

CONFIG = "records/mismatch.toml"
CORNERS = ("tt", "slow", "fast")
PAIRS = (1, 2, 3, 4, 5)
LOOP_SEEDS = 3
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")

# rows of the configuration and the record's column for each
TRIM_ROWS = {
    "raw_error": "raw_error_deg", "error_code0": "error_code0_deg", "error_code63": "error_code63_deg",
    "span_low": "span_low_deg", "span_high": "span_high_deg", "step": "step_max_deg",
    "carry_15_16": "carry_15_16_lsb", "carry_31_32": "carry_31_32_lsb", "carry_47_48": "carry_47_48_lsb",
    "carry_15_16_phase": "carry_15_16_deg", "carry_31_32_phase": "carry_31_32_deg",
    "carry_47_48_phase": "carry_47_48_deg",
}
DETECTOR_ROWS = {"detector_skew": "detector_skew_deg"}
LOOP_ROWS = {"loop_irr": "irr_after_db", "loop_code": "code_after", "loop_irr_before": "irr_before_db",
             "loop_phase_after": "phase_after_deg", "loop_power": "power_mw"}
BENCHES = {"sampled_trim": TRIM_ROWS, "sampled_detector": DETECTOR_ROWS, "sampled_cal": LOOP_ROWS}

# what each seed is held to; the trim range must also leave room beyond the raw error on both sides
ROOM_DEG = 1.0
CARRY_TOLERANCE_LSB = 0.25
STEP_LIMIT_DEG = 0.25
SPAN_DEG = 6.0
LOOP_IRR_DB = 32.0
SKEW_LIMIT_DEG = 0.3

COLUMNS = ("corner", "seed", *TRIM_ROWS.values(), "room_low_deg", "room_high_deg", "detector_skew_deg",
           "loop_run", *LOOP_ROWS.values(), "status", "note")


class RecordError(Exception):
    pass


def fingerprint(bench):
    """Hash of the circuit and benches that a run of the bench simulates, so that a finished call is reused only
    while they are unchanged. The post scripts are left out: a reused call keeps the figures they printed."""
    paths = [ROOT / CONFIG, ROOT / "signoff/sorrel_quad.limits.toml", *sorted((ROOT / "cells").glob("*.spice"))]
    paths += [*sorted((ROOT / "benches").glob("*.sp")), *sorted((ROOT / "benches").glob("*.spice")),
              ROOT / "benches/vce_probes.inc", ROOT / "benches/blocks/sumdiff_detector_phase.sp",
              ROOT / "layout/core.py", ROOT / "layout/reduce.py"]
    if bench == "sampled_cal":
        paths += [ROOT / "rtl/sorrel_cal.sv", ROOT / "benches/sorrel_cal_cosim.sv"]
    digest = hashlib.sha256()
    for path in paths:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def command(bench, corner, pair, folder):
    return ["signoff", "sim", CONFIG, bench, "--samples", "2", "--seed", str(pair), "--corner", corner,
            "-j", "1", "--out", str(folder)]


def values(folder):
    """{(row, seed): value} from a call's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no values")
    found = {}
    with path.open() as stream:
        for entry in csv.DictReader(stream):
            match = SAMPLE.match(entry.get("where", "").strip())
            if not match:
                raise RecordError(f"{path}: unreadable place {entry.get('where')!r}")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                value = math.nan
            found[entry["row"], int(match[2])] = value
    return found


def run_call(bench, corner, pair, folder, fresh):
    """Run one signoff sim call of two samples, or reuse a finished one. Returns (values, reused, log)."""
    folder = ROOT / folder
    stamp = folder / "record.json"
    wanted = {"command": command(bench, corner, pair, folder.relative_to(ROOT)), "inputs": fingerprint(bench)}
    if not fresh and stamp.is_file() and json.loads(stamp.read_text()) == wanted:
        return values(folder), True, (folder / "record.log").read_text()
    done = subprocess.run(wanted["command"], cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    log = done.stdout + done.stderr
    (folder / "record.log").write_text(log)
    try:
        found = values(folder)
    except RecordError:
        found = {}
    if "SIGNOFF ERROR" in log:
        raise RecordError(f"signoff refused {' '.join(wanted['command'])}: {log.strip().splitlines()[-1]}")
    stamp.write_text(json.dumps(wanted))
    return found, False, log


def failure_note(log, seed):
    """signoff's reason for a run of this seed that gave no value, from its printed rows."""
    for line in log.splitlines():
        if f"sample {seed}," in line and ("failed" in line or "gave no value" in line):
            reason = line.split(f"sample {seed},", 1)[1].split(";")[0].strip()
            return reason
    return "the run gave no value"


def seeds_of(pair):
    return (pair * 10000 + 1, pair * 10000 + 2)


def collect(bench, corner, pair, found, log, table):
    """Add one call's figures to table[(corner, seed)], with a note for each sample that gave none."""
    for seed in seeds_of(pair):
        entry = table.setdefault((corner, seed), {"corner": corner, "seed": seed, "notes": []})
        missing = []
        for row, column in BENCHES[bench].items():
            value = found.get((row, seed), math.nan)
            entry[column] = value
            if not math.isfinite(value):
                missing.append(column)
        if bench == "sampled_cal":
            entry["loop_run"] = "chosen" if seed in entry.get("chosen", ()) else "pair of a chosen seed"
        if missing:
            entry["notes"].append(f"{bench} run failed ({failure_note(log, seed)})")


def judge(entry):
    """The record's misses for one seed, from the figures that the runs printed."""
    misses = []

    def number(column):
        value = entry.get(column, math.nan)
        return value if isinstance(value, float) else math.nan

    low, high = number("error_code0_deg"), number("error_code63_deg")
    entry["room_low_deg"] = -low if math.isfinite(low) else math.nan
    entry["room_high_deg"] = high if math.isfinite(high) else math.nan
    if math.isfinite(low) and math.isfinite(high):
        if entry["room_low_deg"] < ROOM_DEG or entry["room_high_deg"] < ROOM_DEG:
            misses.append(f"trim range leaves less than {ROOM_DEG:g} deg beyond the raw error")
    for column, limit in (("span_low_deg", SPAN_DEG), ("span_high_deg", SPAN_DEG)):
        if number(column) < limit:
            misses.append(f"{column.removesuffix('_deg')} under {limit:g} deg")
    for column in ("carry_15_16_lsb", "carry_31_32_lsb", "carry_47_48_lsb"):
        if abs(number(column) - 1) > CARRY_TOLERANCE_LSB:
            misses.append(f"{column.removesuffix('_lsb')} more than {CARRY_TOLERANCE_LSB:g} LSB from one LSB")
    if number("step_max_deg") > STEP_LIMIT_DEG:
        misses.append(f"largest phase step over {STEP_LIMIT_DEG:g} deg")
    for column in ("carry_15_16_deg", "carry_31_32_deg", "carry_47_48_deg"):
        if number(column) > STEP_LIMIT_DEG:
            misses.append(f"{column.removesuffix('_deg')} phase step over {STEP_LIMIT_DEG:g} deg")
    if abs(number("detector_skew_deg")) > SKEW_LIMIT_DEG:
        misses.append(f"detector skew beyond {SKEW_LIMIT_DEG:g} deg")
    if "loop_run" in entry and number("irr_after_db") < LOOP_IRR_DB:
        misses.append(f"loop under {LOOP_IRR_DB:g} dB")
    return misses


def text(value, digits=4):
    if isinstance(value, float):
        return "" if math.isnan(value) else f"{value:.{digits}g}"
    return "" if value is None else str(value)


def write_csv(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write("# generated by make mismatch-record (python3 records/mismatch.py), figures from the schematic "
                     "netlists of cells/ simulated by signoff sim with the kit's mismatch models\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for key in sorted(table, key=lambda key: (CORNERS.index(key[0]), key[1])):
            entry = table[key]
            writer.writerow([text(entry.get(column), 6) if column not in ("status", "note") else entry[column]
                             for column in COLUMNS])


ORIGIN_FOLDERS = ("cells", "benches", "rtl", "sorrel")


def seed_sentence(pairs):
    """Which seeds each corner ran, and, when fewer than the record's ten, that the others were left out."""
    pairs = sorted(set(pairs))
    if pairs == list(PAIRS):
        return "Each corner ran the same ten seeds, the two samples of `--seed 1` to `--seed 5`."
    ran = ", ".join(f"`--seed {pair}`" for pair in pairs)
    return (f"Each corner ran the same {2 * len(pairs)} seeds, the two samples of {ran}. The other "
            f"{2 * (len(PAIRS) - len(pairs))} seeds of the record's ten were left out (--pairs), so this is a "
            f"partial record.")


LOOP_LEFT_OUT = ("The whole loop (the cal bench) was left out of this record (--no-loop): each of its nine calls "
                 "simulates two samples of about 10 CPU-minutes each, so the column Loop reads 'not run' for every "
                 "seed.")


def write_summary(table, calls, path, loop=True, pairs=PAIRS):
    entries = [table[key] for key in sorted(table, key=lambda key: (CORNERS.index(key[0]), key[1]))]
    lines = [
        "# Mismatch record",
        "",
        "Generated by `make mismatch-record` (`python3 records/mismatch.py`). The figures come from the schematic "
        "netlists of cells/, except the divider, which is taken from the extraction of its layout, simulated by "
        "`signoff sim records/mismatch.toml` with the kit's mismatch models. "
        f"{kit.provenance(ORIGIN_FOLDERS + ('layout',), 'cells, benches and layout')}",
        "",
        seed_sentence(pairs) + " The trim bench gives the "
        "phase error at the quad bases at codes 0, 32 and 63 and the DAC's carries from its DC sweep. The detector "
        "ran alone in its block testbench, so its mismatch draw is not the one of the detector inside the whole "
        "circuit of the same seed. " + ("The whole loop (the cal bench, unbalance 0) ran on the three seeds with "
                                         "the largest raw error at each corner, together with the other seed of "
                                         "each pair." if loop else LOOP_LEFT_OUT),
        "",
        "## Limits",
        "",
        "| Figure | Held to |",
        "|---|---|",
        f"| carries 15 to 16, 31 to 32, 47 to 48 | within {CARRY_TOLERANCE_LSB:g} LSB of one LSB |",
        f"| spans below and above code 32 | at least {SPAN_DEG:g} deg |",
        f"| room beyond the raw error (minus the error at code 0, the error at code 63) | at least {ROOM_DEG:g} deg |",
        f"| largest phase step, carry phase steps | at most {STEP_LIMIT_DEG:g} deg |",
        f"| detector skew | within {SKEW_LIMIT_DEG:g} deg |",
        f"| loop image rejection after calibration | at least {LOOP_IRR_DB:g} dB |",
        "",
        "## Results",
        "",
        "| Corner | Seed | Raw error (deg) | Span low (deg) | Span high (deg) | Carry 15-16 (LSB) | Carry 31-32 (LSB) "
        "| Carry 47-48 (LSB) | Carry steps (deg) | Step max (deg) | Skew (deg) | Loop (dB) | Code | Status |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        carries = " / ".join(text(entry.get(column), 3) or "-" for column in
                             ("carry_15_16_deg", "carry_31_32_deg", "carry_47_48_deg"))
        loop = text(entry.get("irr_after_db"), 3) if "loop_run" in entry else "not run"
        code = text(entry.get("code_after")) if "loop_run" in entry else ""
        cells = [entry["corner"], str(entry["seed"]), text(entry.get("raw_error_deg"), 3),
                 text(entry.get("span_low_deg"), 3), text(entry.get("span_high_deg"), 3),
                 text(entry.get("carry_15_16_lsb"), 3), text(entry.get("carry_31_32_lsb"), 3),
                 text(entry.get("carry_47_48_lsb"), 3), carries, text(entry.get("step_max_deg"), 3),
                 text(entry.get("detector_skew_deg"), 3), loop, code, entry["status"]]
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## Misses and failed runs", ""]
    flagged = [entry for entry in entries if entry["note"]]
    if flagged:
        lines += [f"- {entry['corner']} seed {entry['seed']}: {entry['note']}" for entry in flagged]
    else:
        lines.append("Every seed met every figure above, and no run failed.")
    simulated = sum(not reused for reused in calls.values())
    lines += ["", f"Of the {len(calls)} calls of signoff sim, two samples each, {simulated} were simulated and "
              f"{len(calls) - simulated} were reused from finished calls with the same inputs.", ""]
    Path(path).write_text("\n".join(lines))


def chosen_seeds(table, corner):
    """The seeds of the corner with the largest raw error, with no figure counted as largest."""
    ranked = [(abs(entry["raw_error_deg"]), seed) for (each, seed), entry in table.items()
              if each == corner and math.isfinite(entry.get("raw_error_deg", math.nan))]
    return [seed for _, seed in sorted(ranked, reverse=True)[:LOOP_SEEDS]]


def record(folder, table_path, summary_path, jobs, fresh, loop=True, pairs=PAIRS):
    table, calls = {}, {}

    def one(task):
        bench, corner, pair = task
        started = time.monotonic()
        found, reused, log = run_call(bench, corner, pair, Path(folder) / f"{bench}_{corner}_{pair}", fresh)
        how = "reused" if reused else f"simulated in {(time.monotonic() - started) / 60:.1f} min"
        print(f"{bench} {corner} seeds {seeds_of(pair)[0]}, {seeds_of(pair)[1]}: {how}", flush=True)
        return task, found, reused, log

    tasks = [(bench, corner, pair) for bench in ("sampled_trim", "sampled_detector") for corner in CORNERS
             for pair in pairs]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(one, tasks))
    for (bench, corner, pair), found, reused, log in outcomes:
        calls[bench, corner, pair] = reused
        collect(bench, corner, pair, found, log, table)

    loops = []
    for corner in CORNERS:
        chosen = chosen_seeds(table, corner)
        for seed in chosen:
            table[corner, seed]["chosen"] = chosen
            pair = seed // 10000
            if ("sampled_cal", corner, pair) not in loops:
                loops.append(("sampled_cal", corner, pair))
        for (each, seed), entry in table.items():
            if each == corner:
                entry["chosen"] = chosen
    if not loop:
        loops = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(one, loops))
    for (bench, corner, pair), found, reused, log in outcomes:
        calls[bench, corner, pair] = reused
        collect(bench, corner, pair, found, log, table)

    for entry in table.values():
        misses = judge(entry)
        entry["status"] = "failed run" if entry["notes"] else ("missed" if misses else "met")
        entry["note"] = "; ".join(entry["notes"] + misses)
    write_csv(table, table_path)
    write_summary(table, calls, summary_path, loop, pairs)
    failed = sum(bool(entry["notes"]) for entry in table.values())
    missed = sum(entry["status"] == "missed" for entry in table.values())
    print(f"{len(table)} seeds, {failed} with a failed run, {missed} with a miss; written {table_path} and {summary_path}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/mismatch", help="folder of the signoff sim calls")
    parser.add_argument("--table", default="doc/records/mismatch.csv")
    parser.add_argument("--summary", default="doc/records/mismatch.md")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--fresh", action="store_true", help="simulate again even where a finished call holds")
    parser.add_argument("--pairs", type=int, nargs="+", default=list(PAIRS), choices=PAIRS,
                        help="the --seed values to run, two samples each (default all five)")
    parser.add_argument("--no-loop", action="store_true",
                        help="leave out the cal bench runs; the summary then says that the loop was not run")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 8:
        parser.error("--jobs must be 1 to 8, one core a call")
    try:
        pairs = tuple(sorted(set(args.pairs)))
        return record(args.out, args.table, args.summary, args.jobs, args.fresh, not args.no_loop, pairs)
    except RecordError as error:
        print(f"mismatch record: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
