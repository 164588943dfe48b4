"""Run a bench deck by hand at one of the locked corners, outside sign-off.

The deck's own kit .lib lines are replaced by the corner's, $ROOT becomes the project root, and the
corner's vdd, temperature and parameters follow the deck's defaults, as sign-off does.
"""

import argparse
import os
import re
import sys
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder (default build/run/DECK_CORNER)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    corners = kit.corners()
    if args.corner not in corners:
        raise SystemExit(f"no corner {args.corner}; there are {', '.join(corners)}")
    deck = Path(args.deck)
    overrides = [tuple(item.split("=", 1)) for item in args.param]
    folder = Path(args.out or f"build/run/{deck.stem}_{args.corner}")
    text = prepare(deck.read_text(), corners[args.corner], overrides, deck.parent)
    try:
        log = kit.run(text, folder)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    print(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
