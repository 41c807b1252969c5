"""Transistor-level benches run as signoff commands, and the convert bench's figures.

    python3 -m radix_sar.bench convert   after benches/convert.sp, in its run folder
    python3 -m radix_sar.bench weights   test-mode trim, weights against the array
    python3 -m radix_sar.bench dc        trim, then eight dc inputs
    python3 -m radix_sar.bench threshold benches/threshold.sp, one deck a common mode

Each transistor run is one ngspice deck built around benches/include/converter.spi,
with the controller in Icarus; its conversions come back as records. The
weight runs of a trim, one for each dither code, and the dc inputs, one run
for each sub-LSB offset, are separate decks run side by side; each starts
with a conversion whose result is not used, so that every conversion that
counts follows another one, as in a long run.
"""

import fcntl
import hashlib
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .blocks import describe, run_blocks
from .code import (EIGHTHS, LOWER_W3, NOMINAL_WEIGHTS, OFFSET_MID, TRIMMED, TRIMMED_STEPS, Setting,
                   offset_pins)
from .extract import (RecordError, extract_weights, lifted_code, mean_residue, offset_code,
                      parse_records, weight_sequence)
from .measure import (FULL_SCALE_CODES, MeasureError, array_groups, capacitance_weights, code_at,
                      endpoint_error, endpoint_offset, gain_error_pct, mean_codes, missing_codes,
                      ramp_dnl, read_levels, sine_figures, untrimmed_error, weight_errors)
from . import model
from .simulate import (ROOT, BenchError, environment, ngspice, probe, side_by_side,
                       signoff_deck)

CONVERTER = ROOT / "benches" / "include" / "converter.spi"
THRESHOLD = ROOT / "benches" / "threshold.sp"
LAST_COMMON_MODE = re.compile(r"^\.csparam last_cm=(\d+)$", re.MULTILINE)
THRESHOLD_LINE = re.compile(r"^threshold at (\S+) mV: after high (\S+) mV, after low (\S+) mV$")
COSIM = ROOT / "build" / "sar_ctrl_cosim.vvp"
CONVERT_LEVELS = 5
DC_LEVELS = (0.0, 0.17, 0.34, 0.51, 0.69, 0.86, 1.03, 1.2)
# each level is converted at these offsets of the input, in LSB, and its
# codes averaged: a single code moved by one with a tenfold finer time step,
# and the end-point figure of single codes by 0.575 LSB at tt. with three
# offsets (0, 1/3, 2/3) the figure at ss_cold read 2.04 LSB against 1.18
# with these four, so the bench keeps four
DC_OFFSETS_LSB = (0.0, 0.25, 0.5, 0.75)
FIRST_START_NS = 187.5
CONVERSION_NS = 1000.0
TAIL_NS = 150.0
# four dither codes: with two, each lower weight's error climbed into the
# ones above it, and W1 came back 5 units high at ff_hot
TRIM_DITHERS = (0, 2, 4, 6)
DITHER_VARIABLE = "RADIX_SAR_DITHERS"
# the trim leaves the offset this many units high, so 0 V reads above code 0
# at every corner and the bottom end of the line is never clamped. the
# weights are measured before the lift: 4 units more residue put bit 5's
# forced-high case past the lower steps' range (27 units), and the error
# doubled at each bit above it
ZERO_LIFT_UNITS = 4
STEP_VARIABLE = "RADIX_SAR_STEP_NS"
STEP_NS = 1.0


def figure(name, value):
    print(f"{name} = {value:.6g}")


class Runs:
    """Decks in the signoff run folder, each one ngspice process."""

    def __init__(self):
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.vref = float(environment("SIGNOFF_VREF"))
        if not COSIM.exists():
            raise BenchError(f"{COSIM} is not built; run make build first")
        link = self.folder / "sar_ctrl_cosim.vvp"
        if not link.exists():
            link.symlink_to(COSIM)
        converter = CONVERTER.read_text().replace("$ROOT", str(ROOT))
        (self.folder / "converter.spi").write_text(converter)

    def run(self, name, settings, levels, trim=None, probes=""):
        """Conversions at the given test settings (None: normal mode) and input levels."""
        count = len(settings)
        schedule = self.folder / f"{name}_tests.txt"
        schedule.write_text("".join(
            "0 0 0 0 0\n" if setting is None else
            f"1 {setting.bit} {setting.force} {setting.dither} {setting.lower}\n"
            for setting in settings))
        trim_args = ""
        if trim is not None:
            weights, offset = trim
            pins = [weights[index] for index in TRIMMED] + list(offset_pins(offset))
            (self.folder / f"{name}_trim.txt").write_text(" ".join(map(str, pins)) + "\n")
            trim_args = f' "+trim:{name}_trim.txt"'

        points = [f"0 {levels[0]}"]
        for index in range(1, count):
            change = FIRST_START_NS + index * CONVERSION_NS - 40.0
            points.append(f"{change:.1f}n {levels[index - 1]} {change + 1:.1f}n {levels[index]}")
        stop = FIRST_START_NS + count * CONVERSION_NS + TAIL_NS

        deck = self.folder / f"{name}.sp"
        records = self.folder / f"{name}_records.txt"
        records.unlink(missing_ok=True)
        deck.write_text(f"""{name} run of the converter on transistors
.include {self.header}
.include {self.netlist}
.include converter.spi
.model sar_ctrl_logic d_cosim simulation="ivlng" delay=300p
+ sim_args=["sar_ctrl_cosim.vvp" "+records:{name}_records.txt" "+tests:{name}_tests.txt"{trim_args}]
vinput vin_src 0 pwl({' '.join(points)})
.control
set num_threads=1
save v(sample_n) v(xcore.top_p) v(xcore.top_n)
tran {step_ns()}n {stop:.1f}n
rusage trantime
{probes}
.endc
.end
""")
        text = ngspice(deck)
        if not records.exists():
            raise BenchError(f"{deck.name} wrote no records; see {deck.with_suffix('.log')}")
        return parse_records(records.read_text(), expected=count, test_only=False), text

    def run_many(self, jobs):
        """Several runs side by side, one ngspice process each; results in the order given."""
        return side_by_side(lambda job: self.run(*job), jobs)

    def array(self):
        return capacitance_weights(array_groups(Path(self.netlist).read_text()))


def dithers():
    """Dither codes of the trim, four unless RADIX_SAR_DITHERS names others."""
    text = os.environ.get(DITHER_VARIABLE)
    if text is None:
        return TRIM_DITHERS
    try:
        codes = tuple(int(word) for word in text.split())
    except ValueError:
        raise BenchError(f"{DITHER_VARIABLE}={text!r} is not a list of dither codes") from None
    if not codes or any(not 0 <= code < EIGHTHS for code in codes):
        raise BenchError(f"{DITHER_VARIABLE}={text!r}: codes must lie in 0..{EIGHTHS - 1}")
    return codes


def step_ns():
    """Largest time step of the converter runs, 1 ns unless RADIX_SAR_STEP_NS says otherwise."""
    text = os.environ.get(STEP_VARIABLE)
    if text is None:
        return STEP_NS
    try:
        step = float(text)
    except ValueError:
        raise BenchError(f"{STEP_VARIABLE}={text!r} is not a time step in ns") from None
    if not 0.01 <= step <= STEP_NS:
        raise BenchError(f"{STEP_VARIABLE}={text!r}: the step must lie in 0.01..{STEP_NS} ns")
    return step


def trim(runs, dithers, name="trim"):
    """Offset code, then the weights, in test mode on the transistors.

    The first conversion is a normal one at 0 V, so that the first test-mode
    conversion enters from the state a conversion at 0 V leaves.
    """
    offset_settings = [None, Setting(), Setting(dither=4)]
    records, text = runs.run(f"{name}_offset", offset_settings, [0.0] * 3,
                             probes=TOP_P_PROBE)
    before = mean_residue(records, NOMINAL_WEIGHTS)
    offset = offset_code(records, NOMINAL_WEIGHTS, OFFSET_MID)
    top_p_min = probe(text, "top_p_min_mv")

    # one run for each dither code; the first also measures the residue left
    # by the new offset code, and the others start with an unused conversion
    jobs = []
    for index, dither in enumerate(dithers):
        lead = [Setting(), Setting(dither=4)] if index == 0 else [Setting()]
        sequence = lead + weight_sequence(dithers=(dither,))
        jobs.append((f"{name}_weights_d{dither}", sequence, [0.0] * len(sequence),
                     (NOMINAL_WEIGHTS, offset)))
    results = runs.run_many(jobs)
    residual = mean_residue(results[0][0][:2], NOMINAL_WEIGHTS)
    measured = results[0][0][2:] + [record for records, _ in results[1:] for record in records[1:]]
    table = extract_weights(measured, NOMINAL_WEIGHTS)
    return table, lifted_code(offset, ZERO_LIFT_UNITS), before, residual, top_p_min


def trim_key(header_text, netlist_text, dithers):
    """What a trim depends on: the models, corner and seed, the cells, the dither codes.

    Comment lines are left out, since signoff names the bench in them."""
    def cards(text):
        return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))
    text = f"{cards(header_text)}\n{cards(netlist_text)}\n{list(dithers)}"
    return hashlib.sha256(text.encode()).hexdigest()[:20]


def shared_trim(runs, dithers, compute=None):
    """The trim of this converter at this corner and sample, run once a sign-off run.

    The weights and dc benches trim the same converter with the same decks,
    so the first to come runs the trim and leaves its result beside the run's
    benches; the other waits for it and takes it, and says whose it is. A
    trim that fails leaves nothing, and the other bench then runs its own.
    """
    compute = compute or trim
    key = trim_key(Path(runs.header).read_text(), Path(runs.netlist).read_text(), dithers)
    folder = runs.folder.parents[2] / "trims"
    folder.mkdir(parents=True, exist_ok=True)
    stored = folder / f"{key}.json"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            data = json.loads(stored.read_text())
            print(f"trim taken from the run in {data['folder']}")
        else:
            table, offset, before, residual, top_p_min = compute(runs, dithers)
            data = {"folder": str(runs.folder), "table": list(table), "offset": offset,
                    "before": before, "residual": residual, "top_p_min": top_p_min}
            stored.write_text(json.dumps(data))
    return (tuple(data["table"]), data["offset"], data["before"], data["residual"],
            data["top_p_min"])


# minimum of top_p over the first test-mode conversion, which follows one at 0 V
TOP_P_PROBE = """meas tran entry when v(sample_n)=0.9 rise=2
meas tran leave when v(sample_n)=0.9 rise=3
meas tran top_p_min min v(xcore.top_p) from=entry to=leave
let top_p_min_mv = 1000 * top_p_min
print top_p_min_mv"""


def write_table(folder, table, offset):
    """The trim pins' values, and the offset code they hold."""
    bits, extended = offset_pins(offset)
    lines = ([f"trim_weight{index + 1} {table[index]}" for index in range(TRIMMED_STEPS)]
             + [f"trim_weight3_lower {table[LOWER_W3]}", f"trim_offset {bits}",
                f"trim_offset_extend {extended}", f"offset_code {offset}"])
    (folder / "weight_table.txt").write_text("\n".join(lines) + "\n")


def weights_bench():
    runs = Runs()
    table, offset, before, residual, top_p_min = shared_trim(runs, dithers())
    write_table(runs.folder, table, offset)
    errors = weight_errors([weight / EIGHTHS for weight in table[:LOWER_W3]], runs.array())
    for bit, error in enumerate(errors, 1):
        figure(f"w{bit}_error_lsb", error)
        figure(f"w{bit}_units", table[bit - 1] / EIGHTHS)
    figure("w3_lower_units", table[LOWER_W3] / EIGHTHS)
    figure("offset_code", offset)
    figure("top_p_min_mv", top_p_min)
    figure("error_lsb", max(abs(error) for error in errors))


def level_codes(runs_codes, levels):
    """Codes level by level, each level's offsets together, from one list of codes a run."""
    if not runs_codes or any(len(codes) != levels for codes in runs_codes):
        raise BenchError(f"each offset's run must give {levels} codes")
    return [codes[level] for level in range(levels) for codes in runs_codes]


def dc_bench():
    runs = Runs()
    blocks, (table, offset, before, residual, _) = side_by_side(
        lambda job: job(), [run_blocks, lambda: shared_trim(runs, dithers())])
    write_table(runs.folder, table, offset)
    lsb = runs.vref / FULL_SCALE_CODES
    jobs = []
    for index, shift in enumerate(DC_OFFSETS_LSB):
        inputs = [level + shift * lsb for level in DC_LEVELS]
        jobs.append((f"dc_{index}", [None] * (len(inputs) + 1), [inputs[0]] + inputs,
                     (table, offset)))
    results = runs.run_many(jobs)
    codes = level_codes([[record.code for record in records[1:]] for records, _ in results],
                        len(DC_LEVELS))
    means = mean_codes(codes, len(DC_OFFSETS_LSB))
    ends = codes[::len(DC_OFFSETS_LSB)]
    for index, level in enumerate(DC_LEVELS):
        group = codes[index * len(DC_OFFSETS_LSB):(index + 1) * len(DC_OFFSETS_LSB)]
        print(f"codes at {level:.3f} V: {' '.join(map(str, group))}, mean {means[index]:.2f}")
    volts = list(DC_LEVELS)
    figure("endpoint_error_lsb", endpoint_error(means, volts))
    figure("gain_error_pct", gain_error_pct(means, volts, runs.vref))
    figure("top_code", code_at(ends, volts, runs.vref))
    figure("bottom_code", code_at(ends, volts, 0.0))
    figure("offset_lsb", before)
    figure("residual_offset_lsb", endpoint_offset(ends, volts))
    figure("test_residue_lsb", residual)

    # the model at the same inputs, with the transistors' trim table
    core = model.core_from_blocks(blocks)
    model_codes = [core.codes([level + shift * lsb for level in DC_LEVELS], table, offset)
                   for shift in DC_OFFSETS_LSB]
    model_means = mean_codes(level_codes([list(codes) for codes in model_codes], len(DC_LEVELS)),
                             len(DC_OFFSETS_LSB))
    for level, mean in zip(DC_LEVELS, model_means):
        print(f"model codes at {level:.3f} V: mean {mean:.2f}")
    figure("model_error_lsb", model_error(model_means, means))


def model_error(model_means, transistor_means):
    """Worst difference in LSB between the model's and the transistors' codes at each level."""
    if not transistor_means or len(model_means) != len(transistor_means):
        raise BenchError(f"{len(model_means)} model codes for {len(transistor_means)} levels")
    return max(abs(ours - theirs) for ours, theirs in zip(model_means, transistor_means))


# a ramp of 128 points a code over the input range, and a coherent -1 dBFS
# sine of 41 cycles in 4096 samples at 1 MS/s (10.01 kHz)
RAMP_POINTS = 131072
SINE_SAMPLES = 4096
SINE_CYCLES = 41
SINE_DBFS = -1.0


def sine_codes(core, table, offset, samples, cycles):
    """Codes of a coherent sine at SINE_DBFS about mid-scale."""
    amplitude = core.vref / 2 * 10 ** (SINE_DBFS / 20)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return core.codes(core.vref / 2 + amplitude * np.sin(phase), table, offset)


def model_figures(core):
    """The model trims itself in test mode, then converts a ramp and a sine."""
    table, offset, residue = model.trim(core, NOMINAL_WEIGHTS, ZERO_LIFT_UNITS)
    weights = " ".join(f"W{index + 1}={table[index]}" for index in range(TRIMMED_STEPS))
    print(f"model trim table: {weights} W3_lower={table[LOWER_W3]} offset={offset} "
          f"residue={residue:.3f} units")

    ramp = np.linspace(0.0, core.vref, RAMP_POINTS)
    codes = core.codes(ramp, table, offset)
    first, dnl = ramp_dnl(codes)
    worst = int(np.argmax(np.abs(dnl)))
    figure("offset_code", offset)
    figure("dnl_abs_lsb", abs(dnl[worst]))
    figure("dnl_worst_code", first + worst)
    figure("missing_codes", missing_codes(codes))
    figure("first_code", codes.min())
    figure("last_code", codes.max())

    sndr, sfdr = sine_figures(sine_codes(core, table, offset, SINE_SAMPLES, SINE_CYCLES),
                              SINE_CYCLES)
    figure("sndr_db", sndr)
    figure("sfdr_db", sfdr)


def model_bench():
    blocks = run_blocks()
    seed = os.environ.get("SIGNOFF_SEED") or None
    print("figures from the behavioural model; its parameters from block runs at this corner"
          + (f", mismatch sample {seed}" if seed else ""))
    for line in describe(blocks):
        print(f"  {line}")
    core = model.core_from_blocks(blocks, seed=int(seed) if seed else None)
    print(f"  plate P {core.ct_units:.1f} units, kT/C {core.sampled_noise_mv * 1000:.1f} uV rms")
    model_figures(core)


def convert_post():
    folder = Path(environment("SIGNOFF_DIR"))
    vref = float(environment("SIGNOFF_VREF"))
    records = parse_records((folder / "records.txt").read_text(), expected=CONVERT_LEVELS,
                            test_only=False)
    levels = read_levels((folder / "inputs.txt").read_text(), CONVERT_LEVELS)
    codes = [record.code for record in records]
    for level, code in zip(levels, codes):
        print(f"code at {level:.4f} V: {code}")
    figure("error_lsb", untrimmed_error(codes, levels, vref))


def threshold_points(text):
    """(common mode in mV, threshold after high, after low) for each line a threshold run printed."""
    points = []
    for line in text.splitlines():
        if not line.startswith("threshold at "):
            continue
        match = THRESHOLD_LINE.match(line.strip())
        if not match:
            raise BenchError(f"threshold line not understood: {line.strip()[:80]!r}")
        try:
            values = tuple(float(value) for value in match.groups())
        except ValueError:
            raise BenchError(f"threshold line not understood: {line.strip()[:80]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"threshold line holds no number: {line.strip()[:80]!r}")
        points.append(values)
    return points


def single_threshold(text, source):
    """The one (common mode, after high, after low) that a deck of one common mode printed."""
    points = threshold_points(text)
    if len(points) != 1:
        raise BenchError(f"{source} printed {len(points)} thresholds, expected 1")
    return points[0]


def threshold_bench():
    """benches/threshold.sp split into one deck a common mode, run side by side."""
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    last = LAST_COMMON_MODE.findall(THRESHOLD.read_text())
    if len(last) != 1:
        raise BenchError(f"{THRESHOLD.name} must set last_cm once")

    # each deck runs from and to its own common mode
    def run(index):
        deck = signoff_deck(folder, f"threshold_cm{index}", THRESHOLD, header, netlist, (
            (".csparam first_cm=0\n", f".csparam first_cm={index}\n"),
            (f".csparam last_cm={last[0]}\n", f".csparam last_cm={index}\n")))
        text = ngspice(deck)
        return single_threshold(text, deck.name), probe(text, "path_errors"), probe(text, "bracket_errors")

    results = side_by_side(run, range(int(last[0]) + 1))
    path_errors = sum(result[1] for result in results)
    bracket_errors = sum(result[2] for result in results)
    figure("path_errors", path_errors)
    figure("bracket_errors", bracket_errors)
    if path_errors or bracket_errors:
        raise BenchError("a search missed its path or its bracket, so no threshold is measured")
    points = [result[0] for result in results]
    for common_mode, high, low in points:
        figure(f"threshold_cm{common_mode:.0f}_high_mv", high)
        figure(f"threshold_cm{common_mode:.0f}_low_mv", low)
    figure("threshold_spread_mv", threshold_spread(points))


def threshold_spread(points):
    """Largest minus smallest threshold, after either sign, over every common mode."""
    if not points:
        raise BenchError("no thresholds")
    values = [value for _, high, low in points for value in (high, low)]
    return max(values) - min(values)


BENCHES = {"convert": convert_post, "weights": weights_bench, "dc": dc_bench,
           "threshold": threshold_bench, "model": model_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m radix_sar.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (BenchError, RecordError, MeasureError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
