"""Unit counts of the capacitor groups, the one table the arrays and the model share."""

from .code import NOMINAL_UNITS, OFFSET_EXTEND, mid_scale

UP_STEPS = (2, 4, 5, 6, 7, 8, 9, 10)
DOWN_N_STEPS = (1, 3)
TRIM_UNITS = (1, 2, 4, 8, 16, 32)
# trim bit 6 lowers the p plate by this group at the shift, which extends the
# offset code upward. its units come out of the fixed group on p, so the
# plate's total and the gain stay as they were
EXTEND_UNITS = OFFSET_EXTEND
SHIFT_UNITS = 499
# the untrimmed converter (trim_offset at 32) reads about 11 codes high with
# this shift, which centres its error band between ss_cold's low gain and
# the offset: the gain must sit near -2 % so that 1.2 V stays below code
# 1023 at the low-capacitance corner, which the fixed group on P sets
BALANCED_TRIM = mid_scale(NOMINAL_UNITS) - SHIFT_UNITS
FIXED_P_UNITS = 56
FIXED_N_UNITS = 6
BRIDGE_UNITS = 1
FINE_UNITS = (1, 2, 4)

P_GROUPS = (
    [(f"dp{step}", units) for step, units in enumerate(NOMINAL_UNITS, 1)]
    + [(f"up{step}", NOMINAL_UNITS[step - 1]) for step in UP_STEPS]
    + [("t6", EXTEND_UNITS)]
    + [("vss", FIXED_P_UNITS)]
)
N_GROUPS = (
    [(f"dn{step}", NOMINAL_UNITS[step - 1]) for step in DOWN_N_STEPS]
    + [("s", SHIFT_UNITS)]
    + [(f"t{bit}", units) for bit, units in enumerate(TRIM_UNITS)]
    + [("vss", FIXED_N_UNITS)]
)
FINE_GROUPS = [(f"q{units}", units) for units in FINE_UNITS]


def side_units(groups):
    return sum(units for _, units in groups)
