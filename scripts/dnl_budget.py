#!/usr/bin/env python3
"""Where the model's DNL comes from at one corner, from the block runs of a model bench run.

    python3 scripts/dnl_budget.py RUN_FOLDER CORNER [--seeds N] [--first-seed S]

RUN_FOLDER holds one corner's block logs (spec/model/<corner> of a signoff
run or sim). Every figure is the model's, with the comparator's noise and
kT/C removed unless a line says otherwise.
"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from radix_sar import model  # noqa: E402
from radix_sar.bench import ZERO_LIFT_UNITS  # noqa: E402
from radix_sar.blocks import blocks_from_run  # noqa: E402
from radix_sar.code import EIGHTHS, FINE_STEP, NOMINAL_UNITS, NOMINAL_WEIGHTS, STEPS  # noqa: E402
from radix_sar.measure import ramp_dnl  # noqa: E402

RAMP_POINTS = 65536


def largest_dnl(core):
    table, offset, _ = model.trim(core, NOMINAL_WEIGHTS, ZERO_LIFT_UNITS)
    codes = core.codes(np.linspace(0.0, core.vref, RAMP_POINTS), table, offset)
    return float(np.max(np.abs(ramp_dnl(codes)[1])))


def quiet(core):
    return replace(core, noise_mv=0.0, sampled_noise_mv=0.0)


def whole_untrimmed(core):
    """Steps after the fine sub-DAC at exactly their whole units, down and up alike."""
    whole = tuple(NOMINAL_UNITS[FINE_STEP:])
    return replace(core, down=core.down[:FINE_STEP] + whole, up=core.up[:FINE_STEP] + whole)


def exact_fine(core):
    return replace(core, fine=1.0 / EIGHTHS)


def no_memory(core):
    return replace(core, memory=())


def flat_threshold(core):
    return replace(core, thresholds=())


TERMS = (
    ("the floating plates' memory", no_memory),
    ("the fine half step", exact_fine),
    ("the untrimmed steps' weights", whole_untrimmed),
    ("the comparator's threshold against common mode", flat_threshold),
)


def systematic(core):
    """Largest |DNL| without mismatch, then with each systematic term removed alone and all together."""
    rows = [("as extracted, no mismatch", largest_dnl(core))]
    for name, remove in TERMS:
        rows.append((f"without {name}", largest_dnl(remove(core))))
    every = core
    for _, remove in TERMS:
        every = remove(every)
    rows.append(("without all four", largest_dnl(every)))
    return rows


def nominal_groups(core, nominal, steps):
    """The down and up groups of these steps as in the core without mismatch."""
    down, up = list(core.down), list(core.up)
    for step in steps:
        down[step - 1], up[step - 1] = nominal.down[step - 1], nominal.up[step - 1]
    return replace(core, down=tuple(down), up=tuple(up))


def statistics(values):
    values = np.asarray(values, dtype=float)
    mean, sigma = values.mean(), values.std()
    return mean, sigma, mean + 3 * sigma, values.max()


def mismatch(blocks, seeds):
    """Largest |DNL| over MIM mismatch seeds, as drawn and with groups held at their nominal draw."""
    nominal = quiet(model.core_from_blocks(blocks))
    cases = {
        "MIM mismatch, noise removed": lambda core: quiet(core),
        "noise and kT/C as estimated": lambda core: core,
        "steps 1 to 5 without mismatch": lambda core: nominal_groups(quiet(core), nominal, range(1, FINE_STEP)),
        f"steps {FINE_STEP} to {STEPS} without mismatch":
            lambda core: nominal_groups(quiet(core), nominal, range(FINE_STEP, STEPS + 1)),
        "noise and the memory removed": lambda core: no_memory(quiet(core)),
        "noise, the memory and the threshold's curve removed":
            lambda core: flat_threshold(no_memory(quiet(core))),
    }
    rows = []
    for name, change in cases.items():
        values = [largest_dnl(change(model.core_from_blocks(blocks, seed=seed, noise_seed=seed)))
                  for seed in seeds]
        rows.append((name, *statistics(values)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("corner")
    parser.add_argument("--seeds", type=int, default=60)
    parser.add_argument("--first-seed", type=int, default=1000)
    args = parser.parse_args()

    blocks = blocks_from_run(args.folder, args.corner)
    print(f"model at {args.corner}, block runs in {args.folder}")
    print("\n| without mismatch, noise removed | largest DNL (LSB) |\n|---|---|")
    for name, value in systematic(quiet(model.core_from_blocks(blocks))):
        print(f"| {name} | {value:.3f} |")

    seeds = range(args.first_seed, args.first_seed + args.seeds)
    print(f"\n| {args.seeds} MIM seeds from {args.first_seed}, comparator as sampled nominal "
          "| mean | sigma | mean + 3 sigma | worst |\n|---|---|---|---|---|")
    for name, mean, sigma, high, worst in mismatch(blocks, seeds):
        print(f"| {name} | {mean:.3f} | {sigma:.3f} | {high:.3f} | {worst:.3f} |")


if __name__ == "__main__":
    main()
