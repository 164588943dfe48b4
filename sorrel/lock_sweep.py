"""Find the lock edges of the divider by bisection on the input frequency.

Each point runs the lock deck at one input frequency and reads its drift_deg figure. A point is locked
when the phase of I against half the input drifts by less than the limit over the deck's last 20 ns.
The search starts from twice the free-running frequency, which the free-running deck gives, and moves
outwards on both sides at once, one simulation a side.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit
from .run import prepare

FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)")


def figures(log):
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


# the drawn cells, as signoff's extraction leaves them with parallel units merged (make extracted)
DRAWN = {"divider": "build/reduced/divider.spice", "trim_dac": "build/reduced/trim_dac.spice"}


def drawn_cells(text):
    """The deck text with the drawn cells' schematic includes pointed at their extracted netlists. A deck that
    includes none of them, or an extraction that is missing, is an error rather than a schematic run."""
    changed = text
    for cell, extracted in DRAWN.items():
        path = kit.ROOT / extracted
        changed = changed.replace(f"$ROOT/cells/{cell}.spice", str(path))
        if str(path) in changed and not path.is_file():
            raise SystemExit(f"no extraction {extracted}; run make extracted")
    if changed == text:
        raise SystemExit("the deck includes none of the drawn cells from $ROOT/cells")
    return changed


def simulate(deck, corner, overrides, folder, extracted=False):
    text = Path(deck).read_text()
    if extracted:
        text = drawn_cells(text)
    text = prepare(text, corner, overrides)
    return figures(kit.run(text, folder))


class Search:
    def __init__(self, deck, corner, overrides, folder, drift_limit, extracted=False):
        self.deck, self.corner, self.overrides = deck, corner, list(overrides)
        self.extracted = extracted
        self.folder, self.drift_limit = Path(folder), drift_limit
        self.points = []
        self.failures = 0

    def locked(self, fin):
        """A point that fails or prints no drift_deg counts as unlocked and as a failure of the sweep."""
        folder = self.folder / f"fin_{fin / 1e9:.4f}"
        try:
            found = simulate(self.deck, self.corner, self.overrides + [("fin", f"{fin:.6g}")], folder, self.extracted)
        except RuntimeError as error:
            print(f"  fin {fin / 1e9:.4f} GHz failed: {error}", flush=True)
            found = {}
        if "drift_deg" not in found:
            self.failures += 1
        drift = found.get("drift_deg", float("inf"))
        state = drift < self.drift_limit
        self.points.append((fin, drift, state))
        print(f"  fin {fin / 1e9:.4f} GHz drift {drift:.3g} deg {'locked' if state else 'unlocked'}", flush=True)
        return state

    def edge(self, inside, outside, steps):
        """Bisect between a locked and an unlocked input frequency and return the last locked one, or None
        when the outer end locks as well."""
        if not self.locked(outside):
            for _ in range(steps):
                middle = (inside + outside) / 2
                if self.locked(middle):
                    inside = middle
                else:
                    outside = middle
            return inside
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="lock deck that prints drift_deg and takes the parameter fin")
    parser.add_argument("--corner", default="tt", help="a locked corner or a crossing")
    parser.add_argument("--set", action="append", default=[], metavar="VARIABLE=VALUE",
                        help="change one corner variable (process, res, cap, hbt, temp, vdd, vdd_logic)")
    parser.add_argument("--extracted", action="store_true",
                        help="the divider and trim DAC from their extracted netlists in build/reduced")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--freerun", help="free-running deck that prints f_free_ghz")
    parser.add_argument("--f0", type=float, help="free-running frequency in GHz, instead of --freerun")
    parser.add_argument("--span", type=float, default=0.45, help="outer bracket, fraction of f0 each side")
    parser.add_argument("--steps", type=int, default=5)
    parser.add_argument("--drift", type=float, default=2.0, help="lock limit on drift_deg")
    parser.add_argument("--side", choices=("both", "low", "high"), default="both")
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)

    corner = kit.named_corner(args.corner, kit.parse_changes(args.set))
    overrides = [tuple(item.split("=", 1)) for item in args.param]
    folder = Path(args.out)
    if args.f0:
        f0 = args.f0 * 1e9
    elif args.freerun:
        found = simulate(args.freerun, corner, overrides, folder / "freerun", args.extracted)
        f0 = found["f_free_ghz"] * 1e9
    else:
        parser.error("give --f0 or --freerun")

    sides = {"low": -1, "high": 1}
    if args.side != "both":
        sides = {args.side: sides[args.side]}
    searches = {name: Search(args.deck, corner, overrides, folder / name, args.drift, args.extracted)
                for name in sides}
    with ThreadPoolExecutor(2) as pool:
        found = {name: pool.submit(searches[name].edge, 2 * f0, 2 * f0 * (1 + sign * args.span), args.steps)
                 for name, sign in sides.items()}
        edges = {name: future.result() for name, future in found.items()}

    print(f"f_free_ghz = {f0 / 1e9:.4f}")
    for name, sign in sides.items():
        edge = edges[name]
        if edge is None:
            print(f"range_{name}_min_pct = {100 * args.span:.2f}")
            continue
        print(f"lock_{name}_ghz = {edge / 2e9:.4f}")
        print(f"range_{name}_pct = {100 * sign * (edge / 2 / f0 - 1):.2f}")
    failures = sum(search.failures for search in searches.values())
    if failures:
        print(f"lock_sweep: {failures} simulations failed, so an edge may lie closer than printed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
