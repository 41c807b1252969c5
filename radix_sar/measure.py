"""Figures that the benches print, from codes, inputs and weights."""

import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from .code import EIGHTHS, NOMINAL_UNITS, STEPS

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


# a ramp must give every code at least this many hits on average, so that
# one hit more or less moves a code's DNL by at most 1/16 LSB
RAMP_HITS = 16


def ramp_counts(codes):
    """Hits of each code from the lowest to the highest that a ramp reached."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasureError("a ramp needs a list of codes")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0:
        raise MeasureError("ramp codes must be whole numbers from 0")
    low, high = int(codes.min()), int(codes.max())
    if high - low < 3:
        raise MeasureError(f"the ramp reached codes {low} to {high} only")
    return low, np.bincount(codes - low, minlength=high - low + 1)


def ramp_dnl(codes):
    """DNL in LSB of every code inside the ramp's range, from its code density.

    The two end codes also collect the ramp beyond them, so they are left out
    and the inner codes' mean count stands for one LSB.
    """
    low, counts = ramp_counts(codes)
    inner = counts[1:-1]
    mean = inner.mean()
    if mean < RAMP_HITS:
        raise MeasureError(f"{mean:.1f} hits a code, at least {RAMP_HITS} needed")
    return low + 1, inner / mean - 1.0


def missing_codes(codes):
    """Codes inside the ramp's range that it never gave."""
    _, counts = ramp_counts(codes)
    return int(np.count_nonzero(counts[1:-1] == 0))


def sine_figures(codes, cycles):
    """SNDR and SFDR in dB of a coherent sine record of codes.

    The record holds exactly `cycles` periods, prime to its length, so the
    sine falls in one bin. Power is one-sided, without the DC bin.
    """
    samples = np.asarray(codes, dtype=float)
    count = samples.size
    if count < 64 or count & (count - 1):
        raise MeasureError(f"a sine record of {count} samples; a power of two from 64 is needed")
    if not 0 < cycles < count // 2 or math.gcd(cycles, count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not coherent")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the sine record holds a value that is not a number")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:-1] *= 2
    power[0] = 0.0
    signal = power[cycles]
    rest = power.sum() - signal
    spurs = np.delete(power, [0, cycles])
    if signal <= 0 or rest <= 0 or spurs.max() <= 0:
        raise MeasureError("the record holds no sine, or nothing but the sine")
    return 10 * math.log10(signal / rest), 10 * math.log10(signal / spurs.max())


MIM_LINE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.IGNORECASE)
MIM_PARAMETER = re.compile(r"\b([wlm])\s*=\s*(\S+)", re.IGNORECASE)
CAPACITOR_LINE = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
TOP = "top"

# the kit's cap_mim_m3_1 at its nominal corner: area and perimeter terms
MIM_AREA_F = 2.0e-15
MIM_PERIMETER_F = 0.19e-15

# the bridge meets the top plate in series with the fine groups, so the node
# behind it is not one of the side's loads
FLOATING_NETS = ("fine",)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    scale = 1.0
    suffix = match.group(2)
    if suffix.startswith("meg"):
        scale = 1e6
    elif suffix:
        scale = SUFFIXES.get(suffix[0])
        if scale is None:
            raise MeasureError(f"unknown scale in {text!r}")
    return float(match.group(1)) * scale


def mim_farads(parameters):
    values = {key.lower(): spice_number(value) for key, value in MIM_PARAMETER.findall(parameters)}
    if "w" not in values or "l" not in values:
        raise MeasureError(f"a MIM unit without w and l: {parameters.strip()[:40]!r}")
    width, length = values["w"], values["l"]
    return values.get("m", 1.0) * (MIM_AREA_F * width * length + MIM_PERIMETER_F * 2 * (width + length))


def array_groups(netlist_text, cells=("cdac_p", "cdac_n"), unit_f=None):
    """Capacitance in farads between each array's top plate and each other net.

    MIM units and the wiring capacitors of an extracted netlist count alike.
    Groups are keyed (cell, net). unit_f, where given, is a 1 x 1 um MIM
    unit's capacitance at the corner, and scales every MIM device.
    """
    mim_scale = 1.0 if unit_f is None else unit_f / mim_farads("w=1 l=1")
    groups = defaultdict(float)
    current = None
    for line in netlist_text.splitlines():
        stripped = line.strip()
        subckt = SUBCKT.match(stripped)
        if subckt:
            current = subckt.group(1).lower() if subckt.group(1).lower() in cells else None
            continue
        if stripped.lower().startswith(".ends"):
            current = None
            continue
        if current is None:
            continue
        mim = MIM_LINE.match(stripped)
        capacitor = CAPACITOR_LINE.match(stripped)
        if mim:
            nodes, farads = (mim.group(1), mim.group(2)), mim_scale * mim_farads(mim.group(3))
        elif capacitor:
            nodes, farads = (capacitor.group(1), capacitor.group(2)), spice_number(capacitor.group(3))
        else:
            continue
        nodes = [node.lower() for node in nodes]
        if nodes.count(TOP) != 1:
            continue
        other = nodes[1] if nodes[0] == TOP else nodes[0]
        if other not in FLOATING_NETS:
            groups[(current, other)] += farads
    for cell in cells:
        if not any(key[0] == cell for key in groups):
            raise MeasureError(f"no capacitance on the top plate of {cell} in the netlist")
    return dict(groups)


def capacitance_weights(groups):
    """Each step's weight from the drawn array, as a share of one side's total.

    A step moves Dp_k down or its up group (Up_k, or Dn_k on the n side) the
    other way; the controller's weight is the mean of the two.
    """
    side = defaultdict(float)
    for (cell, _), farads in groups.items():
        side[cell] += farads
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


def array_weight_errors(groups, steps=4):
    """Error in percent of each top weight of the drawn array against its unit count.

    Both sides are normalised to their sum over the ten steps, so the loads
    that every step shares come out as gain and not as a weight error.
    """
    capacitance = capacitance_weights(groups)
    capacitance_sum = sum(capacitance)
    units_sum = sum(NOMINAL_UNITS)
    return [100.0 * (capacitance[index] * units_sum / capacitance_sum / NOMINAL_UNITS[index] - 1.0)
            for index in range(steps)]


def array_eighths(groups):
    """Each step's weight in eighths of a unit, scaled so the ten sum to the nominal table."""
    capacitance = capacitance_weights(groups)
    scale = EIGHTHS * sum(NOMINAL_UNITS) / sum(capacitance)
    return [weight * scale for weight in capacitance]


def main(arguments):
    if arguments != ["arrays"]:
        raise SystemExit("usage: python3 -m radix_sar.measure arrays")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasureError("SIGNOFF_NETLIST is not set")
    groups = array_groups(Path(netlist).read_text())
    errors = array_weight_errors(groups)
    for step, error in enumerate(errors, 1):
        print(f"w{step}_error_pct = {error:.4f}")
    print(f"weight_error_pct = {max(abs(error) for error in errors):.4f}")
    for step, eighths in enumerate(array_eighths(groups), 1):
        print(f"w{step}_eighths = {eighths:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
