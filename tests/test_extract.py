from collections import Counter

import numpy as np
import pytest

from radix_sar.code import (LOWER_W3, NOMINAL_UNITS, NOMINAL_WEIGHTS, OFFSET_BITS_MAX,
                            OFFSET_CODE_MAX, Setting, offset_pins, output_code)
from radix_sar.extract import (Record, RecordError, extract_weights, format_record,
                               mean_residue, offset_code, parse_records, weight_sequence)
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
    return [(down + up) / 2 for down, up in zip(core.down[:6], core.up[:6])]


def trimmed(core):
    offset = offset_code(parse_records(run_core(core, [Setting()] * 2, 32)),
                         NOMINAL_WEIGHTS)
    records = parse_records(run_core(core, weight_sequence(dithers=DITHERS), offset))
    return offset, records


def test_known_answer_array():
    core = Core(down=(281.0, 149.5, 80.25, 43.0, 22.75, 12.125) + NOMINAL_UNITS[6:],
                up=(281.0, 149.5, 80.25, 43.0, 22.75, 12.125) + NOMINAL_UNITS[6:])
    offset, records = trimmed(core)
    # this array's test-mode residue is half a unit at the balanced code, and
    # half a unit rounds to the even code
    assert offset in (BALANCED_TRIM - 1, BALANCED_TRIM)
    table = extract_weights(records, NOMINAL_WEIGHTS)
    assert [weight / 8 for weight in table[:6]] == [281.0, 149.5, 80.25, 43.0, 22.75, 12.125]
    assert table[6:LOWER_W3] == NOMINAL_WEIGHTS[6:LOWER_W3]
    # a threshold flat in common mode leaves the lowered step 3 as it is
    assert table[LOWER_W3] == table[2]


# a listed miss: with the arrays' 916 units the climb leaves W3 0.26 unit off
# at -0.4 %, past the 0.25 that this case holds it to (design notes, Weight
# extraction); the case stays as it was
CLIMB_MISS = pytest.mark.xfail(reason="climb of lower weights' errors, W3 0.26 unit off", strict=True)


@pytest.mark.parametrize("scale", [0.004, pytest.param(-0.004, marks=CLIMB_MISS)])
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
    core = Core(offset_mv=7.6)
    records = parse_records(run_core(core, [Setting()] * 2, 32))
    # positive comparator offset reads as a positive residue and raises the code
    assert offset_code(records, NOMINAL_WEIGHTS) == BALANCED_TRIM + round(7.6 / core.unit_mv)
    records = parse_records(run_core(Core(offset_mv=-7.6), [Setting()] * 2, 32))
    assert offset_code(records, NOMINAL_WEIGHTS) == BALANCED_TRIM - round(7.6 / core.unit_mv)


def test_offset_beyond_the_trim_range_fails():
    # the balanced code leaves OFFSET_CODE_MAX - BALANCED_TRIM units above it,
    # so 35 mV cannot be trimmed without the lift
    records = parse_records(run_core(Core(offset_mv=35.0), [Setting()] * 2, 32))
    with pytest.raises(RecordError):
        offset_code(records, NOMINAL_WEIGHTS)
    assert offset_code(records, NOMINAL_WEIGHTS, lift=8) == BALANCED_TRIM + round(35.0 / Core().unit_mv) - 8
    records = parse_records(run_core(Core(offset_mv=-70.0), [Setting()] * 2, 32))
    with pytest.raises(RecordError):
        offset_code(records, NOMINAL_WEIGHTS)


# the comparator's offset sigma on the schematic (comparator_offset row)
OFFSET_SIGMA_MV = 4.18


@pytest.mark.parametrize("sigmas", [4.0, -4.0])
def test_trim_covers_four_sigma_of_offset(sigmas):
    core = Core(offset_mv=sigmas * OFFSET_SIGMA_MV)
    records = parse_records(run_core(core, [Setting()] * 2, 32))
    offset = offset_code(records, NOMINAL_WEIGHTS)
    lifted = offset_code(records, NOMINAL_WEIGHTS, lift=4)
    assert abs(offset - BALANCED_TRIM - sigmas * OFFSET_SIGMA_MV / core.unit_mv) <= 1
    assert 0 <= lifted < offset <= OFFSET_CODE_MAX
    # the trimmed residue is within the code's rounding and the dithers'
    # quarter unit at either end, the top end through the p plate's extension
    # group, which would leave 16 units if it were lost
    residues = parse_records(run_core(core, [Setting(dither=dither) for dither in DITHERS], offset))
    assert abs(mean_residue(residues, NOMINAL_WEIGHTS)) <= 0.75
    assert offset_pins(offset)[1] == (offset > OFFSET_BITS_MAX)


def test_extension_continues_the_binary_codes():
    core = Core()
    for code in range(OFFSET_BITS_MAX - 2, OFFSET_CODE_MAX + 1):
        below, above = (sum(core.lifted_shift(value)) for value in (code - 1, code))
        assert above - below == pytest.approx(1.0)
    with pytest.raises(ValueError):
        offset_pins(OFFSET_CODE_MAX + 1)


def test_offset_lift_lowers_the_shift():
    records = parse_records(run_core(Core(offset_mv=7.6), [Setting()] * 2, 32))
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
    "conversion 0 test 1 bit 5 force 1 dither 0 lower 0 raw 0101010101 code 3",
    "conversion 0 test 1 bit 5 force 2 dither 0 lower 0 raw 01010101010 code 3",
    "conversion 0 test 0 bit 5 force 1 dither 0 lower 0 raw 01010101010 code 3",
    "conversion 0 test 1 bit 5 force 1 dither 0 lower 0 raw 01010101x10 code 3",
    "conversion 0 test 1 bit 3 force 1 dither 0 lower 2 raw 01010101010 code 3",
    "conversion 0 test 1 bit 3 force 1 dither 0 raw 01010101010 code 3",
    "",
])
def test_garbled_record_fails(line):
    with pytest.raises(RecordError):
        parse_records(line)


def test_gap_in_numbering_fails():
    line = "conversion {} test 1 bit 0 force 0 dither 0 lower 0 raw 01010101010 code 512"
    with pytest.raises(RecordError):
        parse_records("\n".join([line.format(0), line.format(2)]))


def test_normal_records_only_when_asked():
    line = "conversion 0 test 0 bit 0 force 0 dither 0 lower 0 raw 00110110110 code 240"
    with pytest.raises(RecordError):
        parse_records(line)
    record, = parse_records(line, test_only=False)
    assert record.test is None and record.code == 240


def lower_curved_core():
    """A threshold that falls 12 mV/V below 0.45 V of common mode and is flat above."""
    return Core(thresholds=((0.2, 3.0), (0.45, 0.0), (0.8, 0.0)))


def test_lowered_step3_takes_the_threshold_at_its_common_mode():
    core = lower_curved_core()
    offset, records = trimmed(core)
    table = extract_weights(records, NOMINAL_WEIGHTS)
    # step 3 moves the n plate by 80 units, about 0.1 V, where the threshold
    # changes by 1.2 mV: half of that in units separates the two weights
    assert table[2] == 640
    expected = -1.2 / 2 / core.unit_mv * 8
    assert abs(table[LOWER_W3] - 640 - expected) <= 1.0
    assert table[LOWER_W3] < 640


def test_lowered_step3_keeps_codes_even():
    core = lower_curved_core()
    offset, records = trimmed(core)
    table = extract_weights(records, NOMINAL_WEIGHTS)
    single = table[:LOWER_W3] + (table[2],)
    steps = 16
    inputs = (np.arange(60, 520, 1 / steps) + 0.5 / steps) * core.vref / core.ct_units

    def widths(weights):
        counts = Counter(core.codes(inputs, weights, offset))
        return [counts[code] / steps for code in range(70, 510)]

    assert max(abs(width - 1) for width in widths(table)) <= 0.25
    assert max(abs(width - 1) for width in widths(single)) >= 0.4
