"""Figures that the benches print, from codes, inputs and weights."""

import re
from collections import defaultdict

from .code import NOMINAL_UNITS, STEPS

FULL_SCALE_CODES = 1024
UP_N_STEPS = (1, 3)


class MeasureError(ValueError):
    """An input that a figure cannot be taken from."""


def read_levels(text, expected):
    """Input levels that a deck wrote, one number a line; '#' starts a comment."""
    levels = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        try:
            levels.append(float(line))
        except ValueError:
            raise MeasureError(f"line {number}: not a number: {line[:40]!r}") from None
    if len(levels) != expected:
        raise MeasureError(f"{len(levels)} levels, expected {expected}")
    return levels


def ideal_code(volts, vref):
    return volts * FULL_SCALE_CODES / vref


def untrimmed_error(codes, volts, vref):
    """Worst |code - Vin / (Vref / 1024)| in LSB."""
    if not codes or len(codes) != len(volts):
        raise MeasureError(f"{len(codes)} codes for {len(volts)} inputs")
    return max(abs(code - ideal_code(level, vref)) for code, level in zip(codes, volts))


def endpoint_error(codes, volts):
    """Worst distance in LSB of a code from the line through the end codes."""
    if len(codes) < 3 or len(codes) != len(volts):
        raise MeasureError(f"{len(codes)} codes for {len(volts)} inputs")
    if volts != sorted(volts) or volts[0] == volts[-1]:
        raise MeasureError("inputs must rise from the first to the last")
    slope = (codes[-1] - codes[0]) / (volts[-1] - volts[0])
    return max(abs(code - codes[0] - slope * (level - volts[0]))
               for code, level in zip(codes, volts))


def gain_error_pct(codes, volts, vref):
    """Slope through the end codes against 1024 codes over Vref, in percent."""
    if len(codes) < 2 or volts[-1] == volts[0]:
        raise MeasureError("gain needs two distinct end inputs")
    slope = (codes[-1] - codes[0]) / (volts[-1] - volts[0])
    return 100.0 * (slope * vref / FULL_SCALE_CODES - 1.0)


def mean_codes(codes, count):
    """Mean of each run of count codes, one run a level."""
    if count < 1 or not codes or len(codes) % count:
        raise MeasureError(f"{len(codes)} codes do not fall in runs of {count}")
    return [sum(codes[start:start + count]) / count for start in range(0, len(codes), count)]


def endpoint_offset(codes, volts):
    """Code of the line through the end codes at 0 V, in LSB from the ideal code 0."""
    if len(codes) < 2 or len(codes) != len(volts) or volts[-1] == volts[0]:
        raise MeasureError("the offset needs two distinct end inputs, a code each")
    slope = (codes[-1] - codes[0]) / (volts[-1] - volts[0])
    return codes[0] - slope * volts[0]


def code_at(codes, volts, level):
    """Code at one input level, which must be one of the inputs."""
    if not codes or len(codes) != len(volts):
        raise MeasureError(f"{len(codes)} codes for {len(volts)} inputs")
    for code, volt in zip(codes, volts):
        if abs(volt - level) < 1e-3:
            return code
    raise MeasureError(f"no input at {level} V")


MIM_LINE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)",
                      re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
MIM_EDGE_UM = 0.15


def array_groups(netlist_text, cells=("cdac_p", "cdac_n")):
    """Top-plate capacitance of each group of the arrays, in um^2 of MIM area.

    The area carries the kit's edge growth, so it scales as the capacitance
    does; groups are keyed (cell, bottom-plate port).
    """
    groups = defaultdict(float)
    current = None
    ports = []
    for line in netlist_text.splitlines():
        stripped = line.strip()
        subckt = SUBCKT.match(stripped)
        if subckt:
            current = subckt.group(1).lower() if subckt.group(1).lower() in cells else None
            ports = subckt.group(2).split()
            continue
        if stripped.lower().startswith(".ends"):
            current = None
            continue
        if current is None:
            continue
        mim = MIM_LINE.match(stripped)
        if mim and mim.group(1).lower() == "top":
            width, length = float(mim.group(3)), float(mim.group(4))
            groups[(current, mim.group(2).lower())] += (width + MIM_EDGE_UM) * (length + MIM_EDGE_UM)
    for cell in cells:
        if not any(key[0] == cell for key in groups):
            raise MeasureError(f"no MIM units of {cell} in the netlist")
    return dict(groups)


def capacitance_weights(groups):
    """Each step's weight from the drawn array, as a share of one side's total.

    A step moves Dp_k down or its up group (Up_k, or Dn_k on the n side) the
    other way; the controller's weight is the mean of the two.
    """
    side = defaultdict(float)
    for (cell, _), area in groups.items():
        side[cell] += area
    weights = []
    for step in range(1, STEPS + 1):
        down = groups.get(("cdac_p", f"pdp{step}"))
        if step in UP_N_STEPS:
            up = groups.get(("cdac_n", f"ndn{step}"))
            up_total = side["cdac_n"]
        else:
            up = groups.get(("cdac_p", f"pup{step}"))
            up_total = side["cdac_p"]
        if down is None or up is None:
            raise MeasureError(f"step {step} has no down or up group in the netlist")
        weights.append((down / side["cdac_p"] + up / up_total) / 2)
    return weights


def weight_errors(table_units, capacitance, steps=4):
    """Error in units of each top weight against the drawn capacitance.

    Both are normalised to their own sum over the ten steps, then put back in
    units of the trimmed table.
    """
    if len(table_units) != STEPS or len(capacitance) != STEPS:
        raise MeasureError("ten weights are needed on both sides")
    table_sum = sum(table_units)
    capacitance_sum = sum(capacitance)
    return [table_units[index] - capacitance[index] * table_sum / capacitance_sum
            for index in range(steps)]


def nominal_capacitance():
    return [float(units) for units in NOMINAL_UNITS]
