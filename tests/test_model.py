import math

import numpy as np
import pytest

from radix_sar.arrays import BALANCED_TRIM
from radix_sar.bench import model_error
from radix_sar.blocks import blocks_from_run, offsets, pedestal
from radix_sar.code import NOMINAL_WEIGHTS
from radix_sar.measure import MeasureError, missing_codes, ramp_dnl, sine_figures
from radix_sar.model import Core
from radix_sar.simulate import BenchError

SAMPLES = 4096
CYCLES = 41


def ideal_core():
    return Core(ct_units=1024)


def ramp(core, hits=64):
    return core.codes(np.linspace(0.0, core.vref, hits * 1024), NOMINAL_WEIGHTS, BALANCED_TRIM)


def sine(core, table=NOMINAL_WEIGHTS, dbfs=-1.0):
    amplitude = core.vref / 2 * 10 ** (dbfs / 20)
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    return core.codes(core.vref / 2 + amplitude * np.sin(phase), table, BALANCED_TRIM)


def test_ideal_array_gives_no_dnl_and_no_missing_code():
    codes = ramp(ideal_core())
    _, dnl = ramp_dnl(codes)
    assert np.max(np.abs(dnl)) < 0.02
    assert missing_codes(codes) == 0


def test_ideal_array_gives_the_sndr_of_one_unit_quantization():
    sndr, _ = sine_figures(sine(ideal_core()), CYCLES)
    assert abs(sndr - (6.02 * 10 + 1.76 - 1.0)) <= 0.2


def test_sine_of_known_amplitude_and_spur():
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    codes = 512 + 400 * np.sin(phase) + 4 * np.sin(3 * phase)
    sndr, sfdr = sine_figures(codes, CYCLES)
    assert sndr == pytest.approx(40.0, abs=0.01)
    assert sfdr == pytest.approx(40.0, abs=0.01)
    # the larger of two spurs sets the SFDR, whichever harmonic it is
    for second, third in ((0.4, 4.0), (4.0, 0.4)):
        codes = 512 + 400 * np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase)
        _, sfdr = sine_figures(codes, CYCLES)
        assert sfdr == pytest.approx(40.0, abs=0.01)


def test_ramp_dnl_known_answer_in_both_orders():
    widths = [16] * 20
    widths[5], widths[12] = 24, 12
    codes = np.repeat(np.arange(20), widths)
    first, dnl = ramp_dnl(codes)
    assert first == 1
    mean = np.mean(widths[1:-1])
    assert dnl[4] == pytest.approx(24 / mean - 1)
    assert dnl[11] == pytest.approx(12 / mean - 1)
    widths[5], widths[12] = 12, 24
    _, dnl = ramp_dnl(np.repeat(np.arange(20), widths))
    assert dnl[11] == pytest.approx(24 / mean - 1)


def test_missing_code_is_counted():
    widths = [16] * 20
    widths[7] = 0
    assert missing_codes(np.repeat(np.arange(20), widths)) == 1


def test_swapped_bit_order_is_caught():
    table = list(NOMINAL_WEIGHTS)
    table[0], table[1] = table[1], table[0]
    codes = ideal_core().codes(np.linspace(0.0, 1.2, 64 * 1024), tuple(table), BALANCED_TRIM)
    _, dnl = ramp_dnl(codes)
    assert np.max(np.abs(dnl)) > 0.5 or missing_codes(codes) > 0


def test_weight_twice_too_large_is_caught():
    table = list(NOMINAL_WEIGHTS)
    table[4] *= 2
    codes = ideal_core().codes(np.linspace(0.0, 1.2, 64 * 1024), tuple(table), BALANCED_TRIM)
    _, dnl = ramp_dnl(codes)
    assert np.max(np.abs(dnl)) > 0.5
    sndr, _ = sine_figures(sine(ideal_core(), tuple(table)), CYCLES)
    assert sndr < 57


@pytest.mark.parametrize("codes", [[], [3, 3, 3], np.repeat(np.arange(20), 4)])
def test_short_ramp_fails(codes):
    with pytest.raises(MeasureError):
        ramp_dnl(np.asarray(codes, dtype=int))


@pytest.mark.parametrize("count, cycles", [(4000, 41), (4096, 64), (4096, 0), (4096, 2048)])
def test_incoherent_sine_fails(count, cycles):
    phase = 2 * np.pi * cycles * np.arange(count) / count
    with pytest.raises(MeasureError):
        sine_figures(512 + 400 * np.sin(phase), cycles)


def test_sine_with_a_gap_fails():
    codes = 512 + 400 * np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES)
    codes[100] = math.nan
    with pytest.raises(MeasureError):
        sine_figures(codes, CYCLES)


def test_model_error_known_answer_in_both_orders():
    assert model_error([4.5, 144.0, 993.0], [4.5, 144.25, 991.75]) == pytest.approx(1.25)
    assert model_error([4.5, 144.25, 991.75], [4.5, 144.0, 993.0]) == pytest.approx(1.25)
    assert model_error([6.0, 144.0], [4.0, 145.0]) == pytest.approx(2.0)
    with pytest.raises(BenchError):
        model_error([4.5, 144.0], [4.5])
    with pytest.raises(BenchError):
        model_error([], [])


PEDESTAL = "plate_pf = 2.83\nhold_p_pf = 2.84\nhold_n_pf = 2.85\n" + "".join(
    f"input_mv_{index} = {100.0 * index}\nbend_{index} = {-0.1 * index * (12 - index)}\n"
    for index in range(13))


def test_pedestal_known_answer():
    plate_f, hold_p_f, hold_n_f, curve = pedestal(PEDESTAL)
    assert plate_f == pytest.approx(2.83e-12)
    assert (hold_p_f, hold_n_f) == (pytest.approx(2.84e-12), pytest.approx(2.85e-12))
    assert curve[6] == pytest.approx((0.6, -3.6))


@pytest.mark.parametrize("text", [
    PEDESTAL.replace("plate_pf = 2.83\n", ""),
    PEDESTAL.replace("bend_7 = ", "bend_7 = nan?"),
    PEDESTAL.replace("input_mv_3 = 300.0", "input_mv_3 = 900.0"),
    PEDESTAL.replace("plate_pf = 2.83", "plate_pf = 2830"),
    PEDESTAL.replace("hold_n_pf = 2.85\n", ""),
    PEDESTAL.replace("hold_p_pf = 2.84", "hold_p_pf = -2.84"),
])
def test_missing_or_garbled_pedestal_fails(text):
    with pytest.raises(BenchError):
        pedestal(text)


def test_missing_offset_fails():
    text = "".join(f"offset_cm{100 * level}_mv = 0.1\n" for level in range(2, 8))
    assert offsets(text)[0] == (0.2, pytest.approx(0.1))
    with pytest.raises(BenchError):
        offsets(text.replace("offset_cm500_mv = 0.1\n", ""))


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        blocks_from_run(tmp_path, "tt")


def test_model_trim_with_the_lift_is_exact():
    # the lift is applied after the weights are measured, so an ideal array
    # trims to its whole weights, and the code at 0 V rises by the lift
    from radix_sar.bench import ZERO_LIFT_UNITS
    from radix_sar.code import LOWER_W3
    from radix_sar.model import trim
    core = Core()
    table, offset, residue = trim(core, NOMINAL_WEIGHTS, ZERO_LIFT_UNITS)
    assert table == NOMINAL_WEIGHTS
    assert table[LOWER_W3] == table[2]
    assert offset == BALANCED_TRIM - ZERO_LIFT_UNITS
    assert abs(residue) <= 0.5


def blocks_of(hold_p_f, hold_n_f):
    """Blocks of an ideal array, 1 fF a unit, with the plates' hold capacitances given."""
    from radix_sar.arrays import N_GROUPS, P_GROUPS, FINE_GROUPS
    from radix_sar.model import Blocks
    unit_f = 1e-15
    groups = {("cdac_p", "vss" if net == "vss" else f"p{net}"): units * unit_f for net, units in P_GROUPS}
    groups |= {("cdac_p", f"p{net}"): units * unit_f for net, units in FINE_GROUPS}
    groups |= {("cdac_n", "vss" if net == "vss" else f"n{net}"): units * unit_f for net, units in N_GROUPS}
    return Blocks(groups=groups, unit_f=unit_f, plate_f=2.0e-12, hold_f=(hold_p_f, hold_n_f),
                  fine_half_units=4.0, settle_units={1: 0.0, 2: 0.0, 10: 0.0},
                  offsets_mv=((0.2, 0.0), (0.7, 0.0)), plate_thresholds=(), noise_uv=0.0,
                  bend_lsb=((0.0, 0.0), (1.2, 0.0)), temp_c=27.0, vref=1.2)


def test_n_groups_are_referred_through_the_hold_capacitances_in_both_orders():
    from radix_sar.code import NOMINAL_UNITS
    from radix_sar.model import core_from_blocks
    # step 1's N group against its P group: the ratio of the P plate's to the
    # N plate's capacitance while they hold, 2.0 / 2.2 or 2.2 / 2.0
    lower = core_from_blocks(blocks_of(2.0e-12, 2.2e-12))
    higher = core_from_blocks(blocks_of(2.2e-12, 2.0e-12))
    assert lower.up[0] / lower.down[0] == pytest.approx(2.0 / 2.2, rel=1e-9)
    assert higher.up[0] / higher.down[0] == pytest.approx(2.2 / 2.0, rel=1e-9)
    # a P group is as drawn, and the P plate seen from the input sets the scale
    assert higher.up[1] / higher.down[1] == pytest.approx(1.0)
    assert lower.down[0] / lower.down[-1] == pytest.approx(NOMINAL_UNITS[0] / NOMINAL_UNITS[-1])
