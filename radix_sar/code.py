"""Code arithmetic of the SAR controller, bit-exact with rtl/sar_ctrl.sv.

Weights are held in eighths of a unit. One unit is the step of one MIM unit
capacitor on a top plate, and the code's LSB.
"""

from dataclasses import dataclass

STEPS = 10
DECISIONS = STEPS + 1
FINE_STEP = 6
EIGHTHS = 8
CODE_MAX = 1023
TEST_CODE_MID = 512
OFFSET_MID = 32

# the offset code counts units of lift. codes 0 to 63 are the n plate's six
# binary trim groups; above them the p plate's extension group lowers the p
# plate by 16 units and the n groups take the rest
OFFSET_BITS_MAX = 63
OFFSET_EXTEND = 16
OFFSET_CODE_MAX = OFFSET_BITS_MAX + OFFSET_EXTEND

NOMINAL_UNITS = (280, 150, 80, 43, 23, 12, 7, 4, 2, 1)

# the table holds W1..W10 and, last, the weight of step 3 once step 1 has
# lowered the n plate: the comparator's offset moves with common mode, and
# step 3 then falls at a common mode some 0.35 v lower than in test mode
LOWER_W3 = STEPS
TABLE_SIZE = STEPS + 1
NOMINAL_WEIGHTS = tuple(EIGHTHS * units for units in NOMINAL_UNITS) + (EIGHTHS * NOMINAL_UNITS[2],)

# the weights on the trim pins, W1..W6 and W3 lowered. W7..W10 follow the
# fine sub-DAC, so they stay whole units and are fixed in the controller
TRIMMED_STEPS = FINE_STEP
TRIMMED = tuple(range(TRIMMED_STEPS)) + (LOWER_W3,)


@dataclass(frozen=True)
class Setting:
    """Test-mode inputs of one conversion. bit 0 forces no step."""

    bit: int = 0
    force: int = 0
    dither: int = 0
    # both plates start near 0.33 V: Dp1 stays low and Dn1 falls with the shift
    lower: int = 0

    def __post_init__(self):
        if not 0 <= self.bit <= STEPS:
            raise ValueError(f"test bit {self.bit} outside 0..{STEPS}")
        if self.force not in (0, 1):
            raise ValueError(f"test force {self.force} is not 0 or 1")
        if not 0 <= self.dither < EIGHTHS:
            raise ValueError(f"dither {self.dither} outside 0..7")
        if self.lower not in (0, 1):
            raise ValueError(f"test lower {self.lower} is not 0 or 1")


def check_weights(weights):
    if len(weights) != TABLE_SIZE:
        raise ValueError(f"{len(weights)} weights, expected {TABLE_SIZE}")
    for weight in weights:
        if weight != int(weight) or not 0 <= weight < 4096:
            raise ValueError(f"weight {weight} is not a 12-bit count of eighths")


def check_decisions(decisions):
    if len(decisions) != DECISIONS:
        raise ValueError(f"{len(decisions)} decisions, expected {DECISIONS}")
    for decision in decisions:
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} is not 0 or 1")


def offset_pins(offset_code):
    """trim_offset and trim_offset_extend for an offset code."""
    if not 0 <= offset_code <= OFFSET_CODE_MAX or offset_code != int(offset_code):
        raise ValueError(f"offset code {offset_code} outside 0..{OFFSET_CODE_MAX}")
    if offset_code > OFFSET_BITS_MAX:
        return int(offset_code) - OFFSET_EXTEND, 1
    return int(offset_code), 0


def mid_scale(weights):
    return sum(weights[:4])


def lowered_by_step1(decisions, test=None):
    """Whether Dn1 has lowered the n plate by step 3, as the controller's up[1] holds it."""
    if test and test.lower:
        return True
    if test and test.bit == 1:
        return not test.force
    if test and test.bit > 1:
        return False
    return not decisions[0]


def step_weight(weights, step, lowered):
    return weights[LOWER_W3] if step == 3 and lowered else weights[step - 1]


def accumulate(decisions, weights, test=None):
    """Running sum of one conversion in eighths, as the controller ends it.

    Normal mode starts from mid-scale. Test mode starts from zero, skips the
    steps above the tested bit and leaves the forced step out of the sum.
    """
    check_decisions(decisions)
    check_weights(weights)
    lowered = lowered_by_step1(decisions, test)
    total = 0 if test else mid_scale(weights)
    for step in range(1, STEPS + 1):
        counted = test is None or step > test.bit
        if counted:
            weight = step_weight(weights, step, lowered)
            total += weight if decisions[step - 1] else -weight

        # fine sub-DAC moves with step 6 and takes its value out of the sum
        if step == FINE_STEP:
            fine = test.dither if test else total % EIGHTHS
            total -= fine

    if not decisions[STEPS]:
        total -= EIGHTHS
    return total


def fine_code(decisions, weights, test=None):
    """Value of the fine sub-DAC (eighths) that the controller sets at step 6."""
    if test:
        return test.dither
    check_decisions(decisions)
    check_weights(weights)
    lowered = lowered_by_step1(decisions)
    total = mid_scale(weights)
    for step in range(1, FINE_STEP + 1):
        weight = step_weight(weights, step, lowered)
        total += weight if decisions[step - 1] else -weight
    return total % EIGHTHS


def output_code(decisions, weights, test=None):
    """The 10-bit code: truncated to whole units and clamped."""
    units = accumulate(decisions, weights, test) // EIGHTHS
    if test:
        units += TEST_CODE_MID
    return min(max(units, 0), CODE_MAX)


def residue(decisions, weights, test=None):
    """Test-mode residue in units, the middle of the final decision interval."""
    return accumulate(decisions, weights, test) / EIGHTHS + 0.5
