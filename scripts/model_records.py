#!/usr/bin/env python3
"""Long model records and the datasheet's plots, from the block runs of a sign-off run.

    model_records.py linearity RUN OUT.md   DNL and INL over the whole range, every corner
    model_records.py spectrum RUN OUT.md    long sine records, every corner
    model_records.py plots RUN DOC          the datasheet's PNG plots

RUN is a sign-off run folder (build/signoff/adc); the model is rebuilt from
the block runs that its model bench left at each corner, with the same seeds.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from radix_sar import model  # noqa: E402
from radix_sar.bench import SINE_CYCLES, SINE_SAMPLES, ZERO_LIFT_UNITS, sine_codes  # noqa: E402
from radix_sar.blocks import blocks_from_run  # noqa: E402
from radix_sar.code import LOWER_W3, NOMINAL_WEIGHTS, TRIMMED_STEPS  # noqa: E402
from radix_sar.measure import missing_codes, ramp_dnl, sine_figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LONG_RAMP_HITS = 1024
# 655 cycles in 65536 samples at 1 MS/s: 9.995 kHz, prime to the length
LONG_SINE_SAMPLES = 65536
LONG_SINE_CYCLES = 655


def corner_folders(run):
    folders = {}
    for corner in CORNERS:
        folder = Path(run) / "spec" / "model" / corner
        if not (folder / "model_pedestal.log").exists():
            raise SystemExit(f"no model bench run at {corner} under {run}")
        folders[corner] = folder
    return folders


def trimmed_core(folder):
    core = model.core_from_blocks(blocks_from_run(folder, folder.name))
    table, offset, _ = model.trim(core, NOMINAL_WEIGHTS, ZERO_LIFT_UNITS)
    return core, table, offset


def ramp_record(core, table, offset, hits):
    ramp = np.linspace(0.0, core.vref, hits * 1024)
    codes = core.codes(ramp, table, offset)
    first, dnl = ramp_dnl(codes)
    # end-point INL: the sum of DNL, with the line through its ends taken out
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    return first, dnl, inl, missing_codes(codes)


def linearity(run, out, label):
    lines = ["| corner | DNL (LSB) | INL (LSB) | missing codes | codes |", "|---|---|---|---|---|"]
    for corner, folder in corner_folders(run).items():
        core, table, offset = trimmed_core(folder)
        first, dnl, inl, missing = ramp_record(core, table, offset, LONG_RAMP_HITS)
        lines.append(f"| {corner} | {dnl.min():+.3f} to {dnl.max():+.3f} | {inl.min():+.3f} to "
                     f"{inl.max():+.3f} | {missing} | {first} to {first + len(dnl) - 1} |")
    write(out, "Linearity on the model", label,
          f"A ramp of {LONG_RAMP_HITS} points a code over 0 to 1.2 V, after the model's "
          "own trim, at the nominal sample of each corner.", lines)


def spectrum(run, out, label):
    lines = ["| corner | SNDR (dB) | SFDR (dB) | ENOB (bits) |", "|---|---|---|---|"]
    for corner, folder in corner_folders(run).items():
        core, table, offset = trimmed_core(folder)
        codes = sine_codes(core, table, offset, LONG_SINE_SAMPLES, LONG_SINE_CYCLES)
        sndr, sfdr = sine_figures(codes, LONG_SINE_CYCLES)
        lines.append(f"| {corner} | {sndr:.2f} | {sfdr:.2f} | {(sndr - 1.76) / 6.02:.2f} |")
    write(out, "Spectrum on the model", label,
          f"A -1 dBFS sine of {LONG_SINE_CYCLES} cycles in {LONG_SINE_SAMPLES} samples at 1 MS/s "
          "(9.995 kHz), after the model's own trim, at the nominal sample of each corner.", lines)


def write(out, title, label, about, lines):
    text = [f"# {title}", "", f"Written by scripts/model_records.py from the block runs of {label}. "
            + about + " The figures come from the model.", ""] + lines
    Path(out).write_text("\n".join(text) + "\n")
    print("\n".join(text))


def plots(run, doc, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    doc = Path(doc)
    folders = corner_folders(run)
    core, table, offset = trimmed_core(folders["tt"])

    first, dnl, inl, _ = ramp_record(core, table, offset, LONG_RAMP_HITS)
    codes = np.arange(first, first + len(dnl))
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    axes[0].plot(codes, dnl, linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(codes, inl, linewidth=0.8)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title("model at tt after trim, 1024 points a code")
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, doc / "dnl_inl.png")

    sine = sine_codes(core, table, offset, LONG_SINE_SAMPLES, LONG_SINE_CYCLES).astype(float)
    window = np.blackman(len(sine))
    power = np.abs(np.fft.rfft((sine - sine.mean()) * window)) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(len(power)) / LONG_SINE_SAMPLES * 1000.0
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(frequency, power_db, linewidth=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dB of the sine)")
    axis.set_ylim(-140, 5)
    axis.set_title("model at tt, -1 dBFS at 9.995 kHz, 65536 samples")
    axis.grid(alpha=0.3)
    save(figure, doc / "spectrum.png")

    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    for index, (corner, folder) in enumerate(folders.items()):
        core, table, offset = trimmed_core(folder)
        weights = [table[index] / 8 / model.NOMINAL_UNITS[index] - 1 for index in range(TRIMMED_STEPS)]
        weights.append(table[LOWER_W3] / 8 / model.NOMINAL_UNITS[2] - 1)
        axes[0].plot(range(len(weights)), [100 * value for value in weights], "o-", label=corner)
        sndr, _ = sine_figures(sine_codes(core, table, offset, SINE_SAMPLES, SINE_CYCLES),
                               SINE_CYCLES)
        axes[1].bar(index, sndr)
    axes[0].set_xticks(range(TRIMMED_STEPS + 1),
                       [f"W{index + 1}" for index in range(TRIMMED_STEPS)] + ["W3 low"])
    axes[0].set_ylabel("trimmed against nominal (%)")
    axes[0].legend()
    axes[0].grid(alpha=0.3)
    axes[1].set_xticks(range(len(folders)), list(folders))
    axes[1].axhline(57, color="red", linewidth=1)
    axes[1].set_ylim(50, 62)
    axes[1].set_ylabel("SNDR (dB), 4096 samples")
    axes[1].grid(alpha=0.3, axis="y")
    figure.suptitle("model after trim, nominal sample of each corner")
    save(figure, doc / "corners.png")


def save(figure, path):
    figure.tight_layout()
    figure.text(0.99, 0.01, "scripts/model_records.py", fontsize=5, ha="right", alpha=0.6)
    figure.savefig(path, dpi=110)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=("linearity", "spectrum", "plots"))
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/adc")
    parser.add_argument("out", help="the record's file, or the folder of the plots")
    parser.add_argument("--label", help="the run's name in the record, its folder by default")
    arguments = parser.parse_args()
    {"linearity": linearity, "spectrum": spectrum, "plots": plots}[arguments.record](
        arguments.run, arguments.out, arguments.label or arguments.run)


if __name__ == "__main__":
    main()
