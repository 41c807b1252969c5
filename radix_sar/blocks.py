"""Block runs that give the behavioural model its parameters at one corner and sample.

Each is one of the project's bench decks, run with signoff's models and cells
for this corner, so a mismatch sample's comparator and switches are that
sample's own.
"""

import re
from pathlib import Path

from .measure import array_groups
from .model import Blocks
from .simulate import BenchError, ROOT, environment, ngspice, probe, side_by_side, signoff_deck
from .threshold_curves import CURVES as THRESHOLD_CURVES, RUN as THRESHOLD_RUN

BENCHES = ROOT / "benches"
OFFSET_COMMON_MODES = {level / 10: f"offset_cm{100 * level}_mv" for level in range(2, 8)}
PEDESTAL_LEVELS = 13
SETTLE_STEPS = {1: "settle_step1_units", 2: "settle_step2_units", 10: "settle_step10_units"}


def offsets(text):
    return tuple((common_mode, probe(text, name)) for common_mode, name in OFFSET_COMMON_MODES.items())


def pedestal(text):
    """The pedestal bench's P plate seen from the input, both plates' capacitances
    while they hold (farads), and the bend curve (V, LSB)."""
    plate_f, hold_p_f, hold_n_f = (probe(text, name) * 1e-12
                                   for name in ("plate_pf", "hold_p_pf", "hold_n_pf"))
    for farads in (plate_f, hold_p_f, hold_n_f):
        if not 1e-12 < farads < 10e-12:
            raise BenchError(f"a plate of {farads * 1e12:.3g} pF is not this converter's")
    curve = tuple((probe(text, f"input_mv_{index}") / 1000.0, probe(text, f"bend_{index}"))
                  for index in range(PEDESTAL_LEVELS))
    levels = [level for level, _ in curve]
    if levels != sorted(levels) or len(set(levels)) != PEDESTAL_LEVELS:
        raise BenchError("the pedestal bench's input levels do not rise")
    return plate_f, hold_p_f, hold_n_f, curve


def settling(text):
    return {step: probe(text, name) for step, name in SETTLE_STEPS.items()}


def plate_thresholds(corner):
    """The threshold bench's curve at this corner, saved for the model."""
    try:
        return THRESHOLD_CURVES[corner]
    except KeyError:
        raise BenchError(f"no saved threshold curve at {corner}; radix_sar/threshold_curves.py "
                         f"holds {', '.join(THRESHOLD_CURVES)}") from None


def mim_unit(text):
    unit_f = probe(text, "unit_ff") * 1e-15
    if not 1e-15 < unit_f < 5e-15:
        raise BenchError(f"a MIM unit of {unit_f * 1e15:.3g} fF is not this kit's")
    return unit_f


READERS = {
    "mim_unit": mim_unit,
    "comparator_offset": offsets,
    "comparator_noise": lambda text: probe(text, "noise_uv_rms"),
    "pedestal": pedestal,
    "dac_settle": lambda text: (settling(text), probe(text, "fine_half_units")),
}


def run_blocks(prefix="model"):
    """Every block run of the model at this corner, side by side, and the arrays' groups."""
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    def run(name):
        deck = signoff_deck(folder, f"{prefix}_{name}", BENCHES / f"{name}.sp", header, netlist)
        return READERS[name](ngspice(deck))

    curve = plate_thresholds(environment("SIGNOFF_CORNER"))
    results = dict(zip(READERS, side_by_side(run, READERS)))
    return assemble(results, curve, Path(netlist).read_text(), float(environment("SIGNOFF_TEMP")),
                    float(environment("SIGNOFF_VREF")))


def assemble(results, curve, netlist_text, temp_c, vref):
    plate_f, hold_p_f, hold_n_f, bend = results["pedestal"]
    settle, fine_half = results["dac_settle"]
    return Blocks(
        unit_f=results["mim_unit"],
        groups=array_groups(netlist_text, unit_f=results["mim_unit"]),
        plate_f=plate_f,
        hold_f=(hold_p_f, hold_n_f),
        fine_half_units=fine_half,
        settle_units=settle,
        offsets_mv=results["comparator_offset"],
        plate_thresholds=curve,
        noise_uv=results["comparator_noise"],
        bend_lsb=bend,
        temp_c=temp_c,
        vref=vref,
    )


HEADER_TEMP = re.compile(r"^\.temp\s+(\S+)", re.MULTILINE)
HEADER_VREF = re.compile(r"^\.param\s+vref\s*=\s*(\S+)", re.MULTILINE)


def blocks_from_run(folder, corner, prefix="model"):
    """The blocks of a finished run at a corner, read back from the logs in its folder."""
    folder = Path(folder)
    curve = plate_thresholds(corner)
    results = {}
    for name, reader in READERS.items():
        log = folder / f"{prefix}_{name}.log"
        if not log.exists():
            raise BenchError(f"{log} is missing")
        results[name] = reader(log.read_text(errors="replace"))
    header = (folder / "header.spice").read_text()
    temp, vref = HEADER_TEMP.search(header), HEADER_VREF.search(header)
    if not temp or not vref:
        raise BenchError(f"{folder / 'header.spice'} sets no temperature or vref")
    return assemble(results, curve, (folder / "cells.spice").read_text(), float(temp.group(1)),
                    float(vref.group(1)))


def describe(blocks):
    """The model's parameters, one line each, with the bench that gave them."""
    lines = [f"plate capacitance {blocks.plate_f * 1e12:.4f} pF seen from the input, "
             f"{blocks.hold_f[0] * 1e12:.4f} pF (P) and {blocks.hold_f[1] * 1e12:.4f} pF (N) "
             "while they hold (pedestal bench)",
             f"MIM unit {blocks.unit_f * 1e15:.4f} fF (mim_unit deck)"]
    lines += [f"comparator offset {value:+.3f} mV at {common_mode:.1f} V (comparator_offset bench)"
              for common_mode, value in blocks.offsets_mv]
    lines += [f"plates' threshold {high:+.3f} mV after high, {low:+.3f} mV after low at "
              f"{common_mode:.1f} V (threshold bench, {THRESHOLD_RUN})"
              for common_mode, high, low in blocks.plate_thresholds]
    lines.append(f"comparator noise {blocks.noise_uv:.1f} uV rms (comparator_noise bench, .noise estimate)")
    lines += [f"settling error of step {step} {value:.4g} units (dac_settle bench)"
              for step, value in blocks.settle_units.items()]
    lines.append(f"fine half step {blocks.fine_half_units:.4f} units (dac_settle bench)")
    lines.append("sampled charge's bend, LSB: " + " ".join(
        f"{lsb:+.2f}@{volts:.1f}V" for volts, lsb in blocks.bend_lsb) + " (pedestal bench)")
    return lines
