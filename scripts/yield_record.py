#!/usr/bin/env python3
"""Writes doc/yield.md from the model bench runs that `make yield` leaves in build/yield/."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from radix_sar.yield_stats import (CORNERS, YieldError, read_corner, read_limits,  # noqa: E402
                                   record, tree_state)

LIMITS = ROOT / "signoff" / "adc.limits.toml"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder with one signoff sim --out folder a corner")
    parser.add_argument("out", help="the record, doc/yield.md")
    parser.add_argument("--seed", type=int, required=True, help="the runs' --seed")
    parser.add_argument("--samples", type=int, required=True, help="the runs' --samples")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--label", help="what made the runs, the make command by default")
    arguments = parser.parse_args(argv)
    try:
        limits = read_limits(LIMITS)
        corners = {corner: read_corner(arguments.runs, corner, arguments.seed, arguments.samples)
                   for corner in arguments.corners}
        commit, dirty = tree_state(ROOT, arguments.out)
        text = record(corners, limits, arguments.seed, arguments.samples, commit, dirty,
                      arguments.label)
    except YieldError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
