"""Behavioural model of the converter's analog core.

Every quantity on the top plates is in units: the step that one MIM unit
capacitor makes on its own plate (Vref * Cu / Ct). The comparator sees
diff = top_p - top_n and decides high when diff + offset + noise > 0.
"""

from dataclasses import dataclass, field, replace

import numpy as np

from .arrays import P_GROUPS, SHIFT_UNITS, TRIM_UNITS, side_units
from .code import (EIGHTHS, FINE_STEP, NOMINAL_UNITS, STEPS, Setting,
                   fine_code, output_code)

TEST_SHIFT_STEPS = 4
# wiring, comparator gates and switch junctions on a top plate, the plan's count
FIXED_LOAD_UNITS = 35
NOMINAL_CT_UNITS = side_units(P_GROUPS) + FIXED_LOAD_UNITS


@dataclass
class Core:
    """Analog weights of one converter, in units of its own top plates."""

    down: tuple = NOMINAL_UNITS
    up: tuple = NOMINAL_UNITS
    shift: float = SHIFT_UNITS
    trim: tuple = TRIM_UNITS
    fine: float = 1.0 / EIGHTHS
    ct_units: float = NOMINAL_CT_UNITS
    vref: float = 1.2
    offset_mv: float = 0.0
    noise_mv: float = 0.0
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
        return self.shift + sum(weight for bit, weight in enumerate(self.trim)
                                if offset_code >> bit & 1)

    def decide(self, diff):
        noise = self.rng.normal(0.0, self.noise_mv) if self.noise_mv else 0.0
        return int(diff + (self.offset_mv + noise) / self.unit_mv > 0)

    def decisions(self, vin, table, offset_code, test=None):
        """Eleven decisions for one conversion, with the controller's steps.

        In test mode both plates sample ground, and Dp1..Dp4 rise with the
        shift, so vin is ignored.
        """
        if test:
            diff = sum(self.down[:TEST_SHIFT_STEPS]) - self.lifted_shift(offset_code)
        else:
            diff = self.units(vin) - self.lifted_shift(offset_code)

        decisions = []
        for step in range(1, STEPS + 1):
            decision = self.decide(diff)
            decisions.append(decision)
            if test and step < test.bit:
                continue
            high = test.force if test and step == test.bit else decision
            diff += -self.down[step - 1] if high else self.up[step - 1]
            if step == FINE_STEP:
                partial = decisions + [0] * (STEPS + 1 - len(decisions))
                diff += self.fine * fine_code(partial, table, test)
        decisions.append(self.decide(diff))
        return decisions

    def code(self, vin, table, offset_code):
        return output_code(self.decisions(vin, table, offset_code), table)

    def with_weights(self, down, up):
        return replace(self, down=tuple(down), up=tuple(up))


def table_from_units(units_w1_to_w5, low=NOMINAL_UNITS[5:]):
    """Weight table in eighths: W1..W5 from a trim, W6..W10 fixed in logic."""
    eighths = [int(round(EIGHTHS * weight)) for weight in units_w1_to_w5]
    return tuple(eighths) + tuple(EIGHTHS * weight for weight in low)
