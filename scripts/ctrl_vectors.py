"""Write the test vectors of the controller's logic bench from the code arithmetic."""

import argparse
import random
import sys

from radix_sar import code

SEED = 20260
CASES_PER_TABLE = 70
ALTERNATE_LOW_WEIGHTS = (101, 53, 30, 15, 9)

TRIMMED = (0, 1, 2, 3, 4, code.LOWER_W3)
NOMINAL_TRIM = (tuple(code.NOMINAL_WEIGHTS[index] for index in TRIMMED), code.OFFSET_MID)


def trim_tables(rng):
    """Trimmed weights W1..W5 and W3 lowered, with an offset code."""
    tables = [NOMINAL_TRIM]
    for _ in range(2):
        weights = tuple(weight + rng.randint(-61, 61) for weight in NOMINAL_TRIM[0])
        tables.append((weights, rng.randint(0, 63)))
    tables.append(((4095,) * 6, 63))
    tables.append(((0,) * 6, 0))
    tables.append(((4095, 0, 4095, 0, 4095, 0), 21))
    return tables


def table(trimmed, low):
    """The controller's table: W1..W5 trimmed, W6..W10 fixed, then W3 lowered."""
    return tuple(trimmed[:5]) + tuple(low) + (trimmed[5],)


def pack(levels):
    return sum(level << index for index, level in enumerate(levels))


def dac_levels(decisions, test):
    """Levels of dp and up after each falling edge, as the analog part sees them."""
    dp = [1] * code.STEPS
    up = [0] * code.STEPS
    if test:
        dp[:4] = [0] * 4
    sampling = pack(dp)
    if test:
        dp[:4] = [1] * 4
    if test and test.lower:
        dp[0] = 0
        up[0] = 1
    shifted = (pack(dp), pack(up))

    steps = []
    for step in range(1, code.STEPS + 1):
        if test is None or step >= test.bit:
            forced = test is not None and step == test.bit
            high = test.force if forced else decisions[step - 1]
            if high:
                dp[step - 1] = 0
            else:
                up[step - 1] = 1
        steps.append((pack(dp), pack(up)))
    return sampling, shifted, steps


def line(decisions, trim, test):
    weights, offset = trim
    full = table(weights, code.NOMINAL_WEIGHTS[5:code.STEPS])
    alternate = table(weights, ALTERNATE_LOW_WEIGHTS)
    sampling, shifted, steps = dac_levels(decisions, test)
    fields = [
        int(test is not None),
        test.bit if test else 0,
        test.force if test else 0,
        test.dither if test else 0,
        test.lower if test else 0,
        *weights,
        offset,
        f"{pack(decisions):03x}",
        code.output_code(decisions, full, test),
        code.fine_code(decisions, full, test),
        code.output_code(decisions, alternate, test),
        code.fine_code(decisions, alternate, test),
        f"{sampling:03x}",
        f"{shifted[0]:03x}",
        f"{shifted[1]:03x}",
        *(f"{dp:03x}" for dp, _ in steps),
        *(f"{up:03x}" for _, up in steps),
    ]
    return " ".join(str(field) for field in fields)


def cases(rng):
    patterns = [
        [0] * code.DECISIONS,
        [1] * code.DECISIONS,
        [index % 2 for index in range(code.DECISIONS)],
        [1 - index % 2 for index in range(code.DECISIONS)],
    ]
    for trim in trim_tables(rng):
        for decisions in patterns:
            yield decisions, trim, None
        for _ in range(CASES_PER_TABLE):
            decisions = [rng.randint(0, 1) for _ in range(code.DECISIONS)]
            yield decisions, trim, None
        for bit in range(code.STEPS + 1):
            for force in (0, 1):
                decisions = [rng.randint(0, 1) for _ in range(code.DECISIONS)]
                yield decisions, trim, code.Setting(bit, force, rng.randint(0, 7))
        for _ in range(CASES_PER_TABLE // 2):
            decisions = [rng.randint(0, 1) for _ in range(code.DECISIONS)]
            setting = code.Setting(rng.randint(0, 5), rng.randint(0, 1), rng.randint(0, 7))
            yield decisions, trim, setting
        for bit in range(code.STEPS + 1):
            decisions = [rng.randint(0, 1) for _ in range(code.DECISIONS)]
            yield decisions, trim, code.Setting(bit, rng.randint(0, 1), rng.randint(0, 7), lower=1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="vector file to write")
    args = parser.parse_args()

    rng = random.Random(SEED)
    lines = [
        "# test_en test_bit test_force test_dither test_lower trim_weight1..5 trim_weight3_lower"
        " trim_offset raw code fine code_alt fine_alt dp_sample dp_shift up_shift dp_step1..10"
        " up_step1..10",
        "# code_alt and fine_alt are for W6..W10 = " + " ".join(map(str, ALTERNATE_LOW_WEIGHTS)),
    ]
    lines += [line(*case) for case in cases(rng)]
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{len(lines) - 2} cases written to {args.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
