"""Behavioural model of the converter.

Every quantity on the top plates is in units: the step that one MIM unit
capacitor makes on the P plate, u = Vref * Cu / Ct_p. Groups on the N plate
are referred to it through Ct_p / Ct_n. The comparator sees diff = p - n and
decides high when

    diff * u + offset + noise > threshold(common mode) + memory(common mode, previous decision)

where threshold is the comparator's own (comparator_offset bench, with the
sample's mismatch) and memory what the floating plates add to it after a high
or a low decision (threshold bench, saved in radix_sar/threshold_curves.py).

The controller's arithmetic is that of radix_sar.code, bit for bit.
"""

from dataclasses import dataclass, field, replace

import numpy as np

from .arrays import (DOWN_N_STEPS, FIXED_N_UNITS, FIXED_P_UNITS, N_GROUPS, P_GROUPS,
                     SHIFT_UNITS, TRIM_UNITS, side_units)
from .code import (DECISIONS, EIGHTHS, FINE_STEP, NOMINAL_UNITS, OFFSET_EXTEND, OFFSET_MID, STEPS,
                   Setting, mid_scale, offset_pins, output_code, step_weight)
from .extract import (Record, extract_weights, lifted_code, mean_residue, offset_code,
                      weight_sequence)

TEST_SHIFT_STEPS = 4
# wiring, comparator gates and switch junctions on a top plate, the plan's count
FIXED_LOAD_UNITS = 35
NOMINAL_CT_UNITS = side_units(P_GROUPS) + FIXED_LOAD_UNITS
BOLTZMANN = 1.380649e-23

# the kit's cap_mim_m3_1 draws its mismatch as 0.01 * 2.8 * C / sqrt(w * l)
# (its czero, under MC_MM_SWITCH): 2.8 % of one 1 x 1 um unit, one sigma
MIM_MISMATCH_UNIT = 0.028


@dataclass
class Core:
    """Analog weights and imperfections of one converter, in units of its P plate."""

    down: tuple = NOMINAL_UNITS
    up: tuple = NOMINAL_UNITS
    shift: float = SHIFT_UNITS
    trim: tuple = TRIM_UNITS
    # the p plate's offset extension, lowered with the shift
    extend: float = OFFSET_EXTEND
    fine: float = 1.0 / EIGHTHS
    ct_units: float = NOMINAL_CT_UNITS
    vref: float = 1.2
    offset_mv: float = 0.0
    noise_mv: float = 0.0
    # (common mode in V, threshold in mV), interpolated, held flat beyond the ends
    thresholds: tuple = ()
    # (common mode in V, threshold after a high decision in mV, after a low
    # one), the floating plates' share; the first decision of a conversion
    # takes the mean of the two
    memory: tuple = ()
    # (input in V, units) that the sampled charge bends from its straight line
    bend: tuple = ()
    # share of each step that the next decision does not see yet
    settle: tuple = (0.0,) * STEPS
    # kT/C of both plates together, once a conversion
    sampled_noise_mv: float = 0.0
    seed: int = 1
    rng: np.random.Generator = field(init=False, repr=False)

    def __post_init__(self):
        self.rng = np.random.default_rng(self.seed)

    @property
    def unit_mv(self):
        return 1000.0 * self.vref / self.ct_units

    def units(self, volts):
        return volts * self.ct_units / self.vref

    def lifted_shift(self, offset_code):
        """What the shift moves at this offset code: the p plate down, the n plate up."""
        bits, extended = offset_pins(offset_code)
        lift = self.shift + sum(weight for bit, weight in enumerate(self.trim) if bits >> bit & 1)
        return self.extend * extended, lift

    def threshold_mv(self, common_mode):
        if not self.thresholds:
            return np.zeros_like(common_mode)
        levels, values = zip(*self.thresholds)
        return np.interp(common_mode, levels, values)

    def memory_mv(self, common_mode, previous):
        if not self.memory:
            return np.zeros_like(common_mode)
        levels, after_high, after_low = zip(*self.memory)
        high = np.interp(common_mode, levels, after_high)
        low = np.interp(common_mode, levels, after_low)
        if previous is None:
            return (high + low) / 2
        return np.where(previous == 1, high, low)

    def bend_units(self, vin):
        if not self.bend:
            return np.zeros_like(vin)
        levels, values = zip(*self.bend)
        return np.interp(vin, levels, values)

    def noise(self, sigma_mv, count):
        if not sigma_mv:
            return np.zeros(count)
        return self.rng.normal(0.0, sigma_mv, count)

    def decide(self, p, n, previous=None):
        common_mode = (p + n) / 2 * self.unit_mv / 1000.0
        overdrive = ((p - n) * self.unit_mv + self.offset_mv + self.noise(self.noise_mv, len(p))
                     - self.threshold_mv(common_mode) - self.memory_mv(common_mode, previous))
        return (overdrive > 0).astype(int)

    def convert(self, vin, table, offset_code, test=None):
        """Eleven decisions of a conversion at each input, one row each.

        In test mode both plates sample ground, and Dp1..Dp4 rise with the
        shift, so vin only sets the number of conversions.
        """
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        count = len(vin)
        lowered = np.full(count, bool(test and test.lower))
        if test:
            first = 1 if test.lower else 0
            p = np.full(count, float(sum(self.down[first:TEST_SHIFT_STEPS])))
        else:
            p = self.units(vin) + self.bend_units(vin)
        p = p + self.noise(self.sampled_noise_mv, count) / self.unit_mv
        extension, lift = self.lifted_shift(offset_code)
        p = p - extension
        n = np.full(count, float(lift))
        if test and test.lower:
            n -= self.up[0]

        decisions = np.zeros((count, DECISIONS), dtype=int)
        running = np.full(count, mid_scale(table))
        unsettled = np.zeros(count)
        for step in range(1, STEPS + 1):
            previous = decisions[:, step - 2] if step > 1 else None
            decisions[:, step - 1] = self.decide(p - unsettled, n, previous)
            if test and step < test.bit:
                continue
            high = np.full(count, test.force) if test and step == test.bit else decisions[:, step - 1]

            # a step down lowers P; a step up raises P, or lowers N at steps 1 and 3
            p_move = np.where(high == 1, -self.down[step - 1],
                              0.0 if step in DOWN_N_STEPS else self.up[step - 1])
            n_move = np.where(high == 1, 0.0, -self.up[step - 1] if step in DOWN_N_STEPS else 0.0)
            p += p_move
            n += n_move
            unsettled = self.settle[step - 1] * (p_move - n_move)
            if step == 1:
                lowered |= high == 0

            if step <= FINE_STEP:
                weight = np.where(lowered, step_weight(table, step, True), step_weight(table, step, False))
                running += np.where(decisions[:, step - 1] == 1, weight, -weight)
            if step == FINE_STEP:
                p += self.fine * (test.dither if test else running % EIGHTHS)
        decisions[:, STEPS] = self.decide(p - unsettled, n, decisions[:, STEPS - 1])
        return decisions

    def decisions(self, vin, table, offset_code, test=None):
        return [int(decision) for decision in self.convert([vin], table, offset_code, test)[0]]

    def code(self, vin, table, offset_code):
        return output_code(self.decisions(vin, table, offset_code), table)

    def codes(self, vin, table, offset_code):
        return np.array([output_code(list(row), table)
                         for row in self.convert(vin, table, offset_code)])

    def with_weights(self, down, up):
        return replace(self, down=tuple(down), up=tuple(up))


# the model's trim is the production test: the transistors' dither codes, each
# repeated 32 times so that the comparator's noise averages out in the weights
# (1792 test conversions, about 1.8 ms at 1 MS/s). with 8 repeats the noise
# left in W1..W6 set the spread of the DNL over mismatch samples
TRIM_DITHERS = (0, 2, 4, 6)
TRIM_REPEATS = 32
OFFSET_REPEATS = 16


def test_records(core, settings, table, offset):
    records = []
    for number, setting in enumerate(settings):
        decisions = tuple(int(value) for value in core.convert([0.0], table, offset, setting)[0])
        records.append(Record(number, setting, decisions, output_code(list(decisions), table, setting)))
    return records


def trim(core, table, lift, present=OFFSET_MID):
    """Offset code, then W1..W6, from the model's own test-mode conversions.

    As on the transistors, the weights are measured at the centred offset
    code, and the code that is returned is lifted.
    """
    settings = [Setting(dither=dither) for dither in TRIM_DITHERS] * (OFFSET_REPEATS // len(TRIM_DITHERS))
    offset = offset_code(test_records(core, settings, table, present), table, present)
    residue = mean_residue(test_records(core, settings, table, offset), table)
    sequence = weight_sequence(dithers=TRIM_DITHERS, repeats=TRIM_REPEATS)
    trimmed = extract_weights(test_records(core, sequence, table, offset), table)
    return trimmed, lifted_code(offset, lift), residue


@dataclass(frozen=True)
class Blocks:
    """What the block runs at one corner and sample give the model."""

    groups: dict          # (cell, net) -> farads between the array's top plate and that net
    unit_f: float         # one 1 x 1 um MIM unit at this corner
    plate_f: float        # P plate's capacitance seen from the input, every load on it
    hold_f: tuple         # P and N plates' capacitances while they hold, 0.2 to 0.6 V
    fine_half_units: float
    settle_units: dict    # step -> error 31 ns after it, in units of the settle bench
    offsets_mv: tuple     # (common mode in V, input-referred offset in mV)
    plate_thresholds: tuple  # (common mode in V, after high, after low in mV), threshold bench
    noise_uv: float       # comparator, .noise estimate
    bend_lsb: tuple       # (input in V, bend in LSB of Vref / 1024)
    temp_c: float
    vref: float


def group(groups, cell, net):
    try:
        return groups[(cell, net)]
    except KeyError:
        raise ValueError(f"the netlist has no group {net} on {cell}") from None


def mismatched(groups, unit_f, seed):
    """Each group with the kit's MIM mismatch, one draw a unit, summed."""
    if seed is None:
        return dict(groups)
    rng = np.random.default_rng(seed)
    counts = {("cdac_p", f"p{net}"): units for net, units in P_GROUPS if net != "vss"}
    counts |= {("cdac_n", f"n{net}"): units for net, units in N_GROUPS if net != "vss"}
    counts[("cdac_p", "vss")] = FIXED_P_UNITS
    counts[("cdac_n", "vss")] = FIXED_N_UNITS
    result = dict(groups)
    for key, units in sorted(counts.items()):
        farads = group(groups, *key)
        sigma = MIM_MISMATCH_UNIT * unit_f * np.sqrt(units)
        result[key] = farads + rng.normal(0.0, sigma)
    return result


def core_from_blocks(blocks, seed=None, noise_seed=1):
    """The model of one converter from its block runs.

    A unit Cu is the mean capacitance a unit of the ten steps' groups, as in
    the controller's fixed weights. The N array's groups are referred to the
    P plate through the ratio of the two plates' capacitances while they
    hold, as the pedestal bench measures them; a mismatch sample's MIM draws
    move each plate's capacitance by the sum of its groups' draws.
    """
    groups = mismatched(blocks.groups, blocks.unit_f, seed)

    def drawn(cell):
        return sum(farads - blocks.groups[key] for key, farads in groups.items() if key[0] == cell)

    drawn_p, drawn_n = drawn("cdac_p"), drawn("cdac_n")
    plate_p = blocks.plate_f + drawn_p
    plate_n = blocks.hold_f[1] + drawn_n
    to_p = (blocks.hold_f[0] + drawn_p) / plate_n

    down = [group(groups, "cdac_p", f"pdp{step}") for step in range(1, STEPS + 1)]
    up = [group(groups, "cdac_n", f"ndn{step}") * to_p if step in DOWN_N_STEPS
          else group(groups, "cdac_p", f"pup{step}") for step in range(1, STEPS + 1)]
    unit = sum(down + up) / 2 / sum(NOMINAL_UNITS)
    shift = group(groups, "cdac_n", "ns") * to_p / unit
    trim_groups = tuple(group(groups, "cdac_n", f"nt{bit}") * to_p / unit
                        for bit in range(len(TRIM_UNITS)))
    extend = group(groups, "cdac_p", "pt6") / unit

    # the settle bench's unit is step 1's move over its nominal count
    settle_unit = down[0] / unit / NOMINAL_UNITS[0]
    settle = [blocks.settle_units[1] / NOMINAL_UNITS[0]]
    settle += [blocks.settle_units[2] / NOMINAL_UNITS[1]] * (STEPS - 2)
    settle += [blocks.settle_units[STEPS] / NOMINAL_UNITS[STEPS - 1]]

    ct_units = plate_p / unit
    lsb_units = ct_units / 1024
    kelvin = blocks.temp_c + 273.15
    sampled_noise_v = np.sqrt(BOLTZMANN * kelvin / plate_p + BOLTZMANN * kelvin / plate_n)

    return Core(
        down=tuple(farads / unit for farads in down),
        up=tuple(farads / unit for farads in up),
        shift=shift,
        trim=trim_groups,
        extend=extend,
        fine=blocks.fine_half_units / 4 * settle_unit,
        ct_units=ct_units,
        vref=blocks.vref,
        noise_mv=blocks.noise_uv / 1000.0,
        thresholds=tuple(blocks.offsets_mv),
        memory=tuple(blocks.plate_thresholds),
        bend=tuple((volts, lsb * lsb_units) for volts, lsb in blocks.bend_lsb),
        settle=tuple(settle),
        sampled_noise_mv=1000.0 * sampled_noise_v,
        seed=noise_seed,
    )
