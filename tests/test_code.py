from collections import Counter

import numpy as np
import pytest

from radix_sar.code import (LOWER_W3, NOMINAL_UNITS, NOMINAL_WEIGHTS, Setting, accumulate,
                            fine_code, output_code, residue)
from radix_sar.arrays import BALANCED_TRIM
from radix_sar.model import Core

RAMP_STEPS = 64


def code_widths(core, table, low=-2, high=1030):
    """Width of every code in units over a fine ramp of the input."""
    xs = np.arange(low, high, 1 / RAMP_STEPS) + 1 / (2 * RAMP_STEPS)
    counts = Counter(core.code(x * core.vref / core.ct_units, table, BALANCED_TRIM) for x in xs)
    return counts


def test_ideal_ramp_hits_every_code_once_with_unit_width():
    core = Core(ct_units=1024)
    counts = code_widths(core, NOMINAL_WEIGHTS)
    assert sorted(counts) == list(range(1024))
    inner = [counts[code] / RAMP_STEPS for code in range(1, 1023)]
    assert min(inner) == max(inner) == 1.0


def test_fractional_weight_keeps_whole_codes():
    # one trimmed weight 1/8 unit below its whole value moves the grid of every
    # path through it; the fine step at step 6 puts later decisions back on it
    units = list(NOMINAL_UNITS)
    units[0] = 279.875
    core = Core(down=tuple(units), up=tuple(units), ct_units=1024)
    table = list(NOMINAL_WEIGHTS)
    table[0] = 2239
    counts = code_widths(core, tuple(table), 500, 610)
    widths = [counts[code] / RAMP_STEPS for code in range(505, 605)]
    assert max(widths) - 1 <= 1 / RAMP_STEPS
    assert 1 - min(widths) <= 1 / RAMP_STEPS


def test_mid_scale_and_signs():
    high_then_low = [1] + [0] * 10
    assert accumulate(high_then_low, NOMINAL_WEIGHTS) == 8 * (553 + 280 - 322 - 1)
    low_then_high = [0] + [1] * 10
    assert accumulate(low_then_high, NOMINAL_WEIGHTS) == 8 * (553 - 280 + 322)
    assert output_code([1] * 11, NOMINAL_WEIGHTS) == 1023
    assert output_code([0] * 11, NOMINAL_WEIGHTS) == 0


def test_fine_code_takes_the_fraction_out():
    table = list(NOMINAL_WEIGHTS)
    table[4] += 3
    decisions = [1] * 11
    assert fine_code(decisions, tuple(table)) == 3
    assert accumulate(decisions, tuple(table)) % 8 == 0


def test_test_mode_skips_and_forces():
    test = Setting(bit=3, force=1, dither=5)
    decisions = [1, 0, 1] + [1] * 8
    expected = 43 + 23 + 12 + 7 + 4 + 2 + 1
    assert accumulate(decisions, NOMINAL_WEIGHTS, test) == 8 * expected - 5
    assert residue(decisions, NOMINAL_WEIGHTS, test) == expected - 5 / 8 + 0.5
    assert output_code(decisions, NOMINAL_WEIGHTS, test) == 512 + expected - 1


@pytest.mark.parametrize("decisions", [[1] * 10, [1] * 12, [1] * 10 + [2]])
def test_bad_decisions_fail(decisions):
    with pytest.raises(ValueError):
        accumulate(decisions, NOMINAL_WEIGHTS)


def test_bad_setting_fails():
    with pytest.raises(ValueError):
        Setting(bit=11)
    with pytest.raises(ValueError):
        Setting(dither=8)


# a whole unit, because the fine sub-DAC takes a fraction out of the sum
@pytest.mark.parametrize("first, third, change", [(0, 1, 8), (0, 0, -8), (1, 1, 0), (1, 0, 0)])
def test_lowered_step3_weight_only_after_step1_low(first, third, change):
    table = list(NOMINAL_WEIGHTS)
    table[LOWER_W3] += 8
    decisions = [first, 1, third, 0, 1, 1, 0, 1, 0, 0, 1]
    assert accumulate(decisions, tuple(table)) - accumulate(decisions, NOMINAL_WEIGHTS) == change


@pytest.mark.parametrize("setting, change", [
    (Setting(1, 0, 3), 5), (Setting(1, 1, 3), 0), (Setting(2, 1, 3, lower=1), 5),
    (Setting(2, 1, 3), 0), (Setting(3, 1, 3, lower=1), 0)])
def test_lowered_step3_weight_in_test_mode(setting, change):
    table = list(NOMINAL_WEIGHTS)
    table[LOWER_W3] += 5
    decisions = [0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1]
    assert accumulate(decisions, tuple(table), setting) - accumulate(decisions, NOMINAL_WEIGHTS, setting) == change
