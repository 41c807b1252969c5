from collections import Counter

import numpy as np
import pytest

from radix_sar.code import NOMINAL_UNITS, NOMINAL_WEIGHTS, Setting, output_code
from radix_sar.extract import (Record, RecordError, extract_weights, format_record,
                               offset_code, parse_records, weight_sequence)
from radix_sar.arrays import BALANCED_TRIM
from radix_sar.model import Core

DITHERS = (0, 2, 4, 6)


def run_core(core, sequence, offset):
    lines = []
    for number, test in enumerate(sequence):
        decisions = core.decisions(0.0, NOMINAL_WEIGHTS, offset, test)
        lines.append(format_record(number, test, decisions,
                                   output_code(decisions, NOMINAL_WEIGHTS, test)))
    return "\n".join(lines)


def unequal_core(scale):
    """Steps with known, unequal weights: the down and up groups differ."""
    down = [units * (1 + scale * sign) for units, sign in zip(NOMINAL_UNITS, (1, -1, 1, -1, 1, 0, 0, 0, 0, 0))]
    up = [units * (1 - scale * sign / 2) for units, sign in zip(NOMINAL_UNITS, (1, 1, -1, -1, 1, 0, 0, 0, 0, 0))]
    return Core(down=tuple(down), up=tuple(up), offset_mv=-9.0)


def true_weights(core):
    return [(down + up) / 2 for down, up in zip(core.down[:5], core.up[:5])]


def trimmed(core):
    offset = offset_code(parse_records(run_core(core, [Setting()] * 2, 32)),
                         NOMINAL_WEIGHTS)
    records = parse_records(run_core(core, weight_sequence(dithers=DITHERS), offset))
    return offset, records


def test_known_answer_array():
    core = Core(down=(281.0, 149.5, 80.25, 43.0, 22.75) + NOMINAL_UNITS[5:],
                up=(281.0, 149.5, 80.25, 43.0, 22.75) + NOMINAL_UNITS[5:])
    offset, records = trimmed(core)
    # this array's test-mode residue is half a unit at the balanced code, and
    # half a unit rounds to the even code
    assert offset in (BALANCED_TRIM - 1, BALANCED_TRIM)
    table = extract_weights(records, NOMINAL_WEIGHTS)
    assert [weight / 8 for weight in table[:5]] == [281.0, 149.5, 80.25, 43.0, 22.75]
    assert table[5:] == NOMINAL_WEIGHTS[5:]


@pytest.mark.parametrize("scale", [0.004, -0.004])
def test_unequal_weights_in_both_orders(scale):
    core = unequal_core(scale)
    offset, records = trimmed(core)
    truth = true_weights(core)
    forward = extract_weights(records, NOMINAL_WEIGHTS)
    backward = extract_weights(list(reversed(records)), NOMINAL_WEIGHTS)
    assert forward == backward
    # a lower weight's error comes back into every weight above it, through
    # paths that flip, so the top weight carries the most
    errors = [weight / 8 - expected for weight, expected in zip(forward, truth)]
    assert max(abs(error) for error in errors[2:]) <= 0.25
    assert max(abs(error) for error in errors) <= 0.6


@pytest.mark.parametrize("scale", [0.004, -0.004])
def test_extracted_table_keeps_codes_even(scale):
    core = unequal_core(scale)
    offset, records = trimmed(core)
    table = extract_weights(records, NOMINAL_WEIGHTS)
    steps = 16
    counts = Counter(core.code((x + 0.5 / steps) * core.vref / core.ct_units, table, offset)
                     for x in np.arange(380, 720, 1 / steps))
    widths = [counts[code] / steps for code in range(385, 715)]
    assert max(widths) - 1 <= 0.25
    assert 1 - min(widths) <= 0.25


def test_offset_sign():
    core = Core(offset_mv=11.7)
    records = parse_records(run_core(core, [Setting()] * 2, 32))
    # positive comparator offset reads as a positive residue and raises the code
    assert offset_code(records, NOMINAL_WEIGHTS) == BALANCED_TRIM + round(11.7 / core.unit_mv)
    records = parse_records(run_core(Core(offset_mv=-11.7), [Setting()] * 2, 32))
    assert offset_code(records, NOMINAL_WEIGHTS) == BALANCED_TRIM - round(11.7 / core.unit_mv)


def test_offset_lift_lowers_the_shift():
    records = parse_records(run_core(Core(offset_mv=11.7), [Setting()] * 2, 32))
    plain = offset_code(records, NOMINAL_WEIGHTS)
    assert offset_code(records, NOMINAL_WEIGHTS, lift=4) == plain - 4
    assert offset_code(records, NOMINAL_WEIGHTS, lift=-3) == plain + 3


def test_offset_lift_raises_the_code_at_zero():
    core = Core(offset_mv=5.0)
    records = parse_records(run_core(core, [Setting()] * 2, 32))
    plain = offset_code(records, NOMINAL_WEIGHTS)
    lifted = offset_code(records, NOMINAL_WEIGHTS, lift=4)
    # every code near 0 V rises by the lift
    near_zero = 0.01
    assert (core.code(near_zero, NOMINAL_WEIGHTS, lifted)
            - core.code(near_zero, NOMINAL_WEIGHTS, plain)) == 4
    # without the lift 0 V reads on the clamp, with it above
    assert core.code(0.0, NOMINAL_WEIGHTS, plain) == 0
    assert core.code(0.0, NOMINAL_WEIGHTS, lifted) >= 3


def test_truncated_record_fails():
    core = unequal_core(0.004)
    text = run_core(core, weight_sequence(dithers=DITHERS), 32)
    lines = text.splitlines()
    with pytest.raises(RecordError):
        parse_records("\n".join(lines[:-1]), expected=len(lines))
    with pytest.raises(RecordError):
        parse_records("\n".join(lines[:-1] + [lines[-1][:-12]]))
    records = parse_records("\n".join(lines[:-3]))
    with pytest.raises(RecordError):
        extract_weights(records, NOMINAL_WEIGHTS)


@pytest.mark.parametrize("line", [
    "conversion 0 test 1 bit 5 force 1 dither 0 raw 0101010101 code 3",
    "conversion 0 test 1 bit 5 force 2 dither 0 raw 01010101010 code 3",
    "conversion 0 test 0 bit 5 force 1 dither 0 raw 01010101010 code 3",
    "conversion 0 test 1 bit 5 force 1 dither 0 raw 01010101x10 code 3",
    "",
])
def test_garbled_record_fails(line):
    with pytest.raises(RecordError):
        parse_records(line)


def test_gap_in_numbering_fails():
    line = "conversion {} test 1 bit 0 force 0 dither 0 raw 01010101010 code 512"
    with pytest.raises(RecordError):
        parse_records("\n".join([line.format(0), line.format(2)]))


def test_normal_records_only_when_asked():
    line = "conversion 0 test 0 bit 0 force 0 dither 0 raw 00110110110 code 240"
    with pytest.raises(RecordError):
        parse_records(line)
    record, = parse_records(line, test_only=False)
    assert record.test is None and record.code == 240
