"""Yield of the model bench over mismatch samples, from the folders that signoff sim leaves."""

import math
import re
import statistics
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .bench import ZERO_LIFT_UNITS
from .code import OFFSET_CODE_MAX

CORNERS = ("tt", "ss_cold", "ff_hot")
# signoff numbers the samples of seed S as (|S| mod 100000) * 10000 + 1, + 2, ...
SEED_MODULUS = 100000
SAMPLES_PER_SEED = 10000
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*?)\s*$")
TRIM_LINE = re.compile(r"^model trim table: .*\boffset=(\S+)")
REQUIRED = ("dnl_abs_lsb", "missing_codes", "sndr_db")


class YieldError(ValueError):
    """A run folder that no yield record can be made from."""


class SampleFailure(ValueError):
    """A sample whose trim or model run gave no usable figures."""


@dataclass(frozen=True)
class Limits:
    dnl_lsb: float
    sndr_db: float
    missing: int


@dataclass(frozen=True)
class Sample:
    number: int
    dnl_lsb: float = None
    missing: int = None
    sndr_db: float = None
    offset: int = None
    failure: str = None

    def reasons(self, limits):
        """Why the sample fails, empty when it passes."""
        if self.failure:
            return [f"run failed: {self.failure}"]
        reasons = []
        if self.dnl_lsb > limits.dnl_lsb:
            reasons.append(f"DNL {self.dnl_lsb:.3f} LSB")
        if self.sndr_db < limits.sndr_db:
            reasons.append(f"SNDR {self.sndr_db:.2f} dB")
        if self.missing > limits.missing:
            reasons.append(f"{self.missing} missing codes")
        return reasons


def read_limits(path):
    """Limits of the dnl, sndr and missing_codes rows of a signoff limits file."""
    try:
        rows = {row.get("name"): row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return Limits(float(rows["dnl"]["max"]), float(rows["sndr"]["min"]),
                      int(rows["missing_codes"]["max"]))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise YieldError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError):
        raise YieldError(f"{path} lacks the dnl max, sndr min or missing_codes max") from None


def finite(name, text):
    try:
        value = float(text)
    except ValueError:
        raise SampleFailure(f"{name} is not a number: {text[:40]!r}") from None
    if not math.isfinite(value):
        raise SampleFailure(f"{name} is not a number: {text[:40]!r}")
    return value


def whole(name, value):
    if value < 0 or not value.is_integer():
        raise SampleFailure(f"{name} is not a count: {value:g}")
    return int(value)


def figures(text):
    """Every 'name = number' line of a command log; a name printed twice or a
    value that is not a finite number is a failure."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise SampleFailure(f"{name} printed twice")
        found[name] = finite(name, value)
    return found


def trim_offset(text):
    """The offset code of the model's trim table line, or None without one."""
    codes = [match.group(1) for match in map(TRIM_LINE.match, text.splitlines()) if match]
    if len(codes) > 1:
        raise SampleFailure("the trim table was printed twice")
    if not codes:
        return None
    return whole("trim table offset", finite("trim table offset", codes[0]))


def sample_figures(number, text, offset_max=OFFSET_CODE_MAX):
    """The figures of one sample's command log, or the reason the run failed.

    The offset is the offset_code figure; a log from before it was printed
    gives the trim table's offset instead, and where both stand they must agree.
    """
    try:
        errors = [line.strip() for line in text.splitlines() if line.lstrip().startswith("Error:")]
        if errors:
            raise SampleFailure(errors[0][:100])
        values = figures(text)
        if not values:
            raise SampleFailure("no figures")
        for name in REQUIRED:
            if name not in values:
                raise SampleFailure(f"no {name}")
        offset = trim_offset(text)
        if "offset_code" in values:
            printed = whole("offset_code", values["offset_code"])
            if offset is not None and offset != printed:
                raise SampleFailure(f"offset_code {printed} against {offset} in the trim table")
            offset = printed
        if offset is None:
            raise SampleFailure("no offset code")
        if not 0 <= offset <= offset_max:
            raise SampleFailure(f"offset code {offset} outside 0..{offset_max}")
        return Sample(number, dnl_lsb=values["dnl_abs_lsb"],
                      missing=whole("missing_codes", values["missing_codes"]),
                      sndr_db=values["sndr_db"], offset=offset)
    except SampleFailure as failure:
        return Sample(number, failure=str(failure))


def expected_numbers(seed, samples):
    if samples < 1 or samples >= SAMPLES_PER_SEED:
        raise YieldError(f"{samples} samples; a seed gives 1 to {SAMPLES_PER_SEED - 1}")
    first = abs(seed) % SEED_MODULUS * SAMPLES_PER_SEED + 1
    return list(range(first, first + samples))


def read_corner(folder, corner, seed, samples, offset_max=OFFSET_CODE_MAX):
    """The samples of one corner's signoff sim run, in the order of their numbers.

    Every sample of the seed must have a folder with a readable command log.
    """
    model = Path(folder) / corner / "spec" / "model"
    if not model.is_dir():
        raise YieldError(f"no model bench run at {corner}: {model} is missing")
    found = {}
    for path in model.glob(f"{corner}_sample_*"):
        tail = path.name[len(f"{corner}_sample_"):]
        if not tail.isdigit():
            raise YieldError(f"sample folder not {corner}_sample_NUMBER: {path}")
        found[int(tail)] = path
    if not found:
        raise YieldError(f"no samples at {corner} in {model}")
    wanted = expected_numbers(seed, samples)
    absent = sorted(set(wanted) - set(found))
    extra = sorted(set(found) - set(wanted))
    if absent or extra:
        raise YieldError(f"samples at {corner} are not those of seed {seed}, {samples} samples: "
                         f"absent {absent[:5]}, not of this run {extra[:5]}")
    result = []
    for sample in wanted:
        log = found[sample] / "command.log"
        try:
            text = log.read_text(errors="replace")
        except OSError as error:
            raise YieldError(f"sample {sample} at {corner}: {error}") from None
        result.append(sample_figures(sample, text, offset_max))
    return result


@dataclass(frozen=True)
class Summary:
    samples: int
    measured: int
    failing: int
    dnl_mean: float = None
    dnl_sigma: float = None
    dnl_high: float = None         # mean + 3 sigma
    dnl_worst: tuple = None        # (value, sample number)
    sndr_mean: float = None
    sndr_low: float = None         # mean - 3 sigma
    sndr_worst: tuple = None
    with_missing: int = None
    most_missing: int = None
    offset_low: int = None
    offset_high: int = None
    offset_mean: float = None
    offset_sigma: float = None


def worst(samples, key, largest):
    """(value, sample number) of the largest or smallest value; the first sample wins a tie."""
    value = (max if largest else min)(key(sample) for sample in samples)
    return value, next(sample.number for sample in samples if key(sample) == value)


def spread(values, sigmas):
    """Mean + sigmas * standard deviation, None for fewer than two values."""
    if len(values) < 2:
        return None, None
    deviation = statistics.stdev(values)
    return deviation, statistics.fmean(values) + sigmas * deviation


def summarize(samples, limits):
    """Statistics over the samples that ran; a failed run counts only as failing."""
    measured = [sample for sample in samples if not sample.failure]
    failing = sum(1 for sample in samples if sample.reasons(limits))
    if not measured:
        return Summary(len(samples), 0, failing)
    dnl = [sample.dnl_lsb for sample in measured]
    sndr = [sample.sndr_db for sample in measured]
    offsets = [sample.offset for sample in measured]
    dnl_sigma, dnl_high = spread(dnl, 3)
    _, sndr_low = spread(sndr, -3)
    offset_sigma, _ = spread(offsets, 0)
    return Summary(
        samples=len(samples), measured=len(measured), failing=failing,
        dnl_mean=statistics.fmean(dnl), dnl_sigma=dnl_sigma, dnl_high=dnl_high,
        dnl_worst=worst(measured, lambda sample: sample.dnl_lsb, largest=True),
        sndr_mean=statistics.fmean(sndr), sndr_low=sndr_low,
        sndr_worst=worst(measured, lambda sample: sample.sndr_db, largest=False),
        with_missing=sum(1 for sample in measured if sample.missing > 0),
        most_missing=max(sample.missing for sample in measured),
        offset_low=min(offsets), offset_high=max(offsets),
        offset_mean=statistics.fmean(offsets), offset_sigma=offset_sigma)


def failing_rows(corners, limits):
    """(sample, corner, reasons) of every failing sample, by sample number, then corner."""
    rows = [(sample.number, index, corner, ", ".join(sample.reasons(limits)))
            for index, (corner, samples) in enumerate(corners.items())
            for sample in samples if sample.reasons(limits)]
    return [(number, corner, reasons) for number, _, corner, reasons in sorted(rows)]


def fixed(value, digits):
    return "n/a" if value is None else f"{value:.{digits}f}"


def worst_cell(pair, digits):
    return "n/a" if pair is None else f"{pair[0]:.{digits}f} ({pair[1]})"


def table_row(corner, summary, offset_max):
    cells = [corner, summary.samples, summary.failing, summary.measured]
    if summary.measured:
        cells += [fixed(summary.dnl_mean, 3), fixed(summary.dnl_sigma, 3),
                  fixed(summary.dnl_high, 3), worst_cell(summary.dnl_worst, 3),
                  fixed(summary.sndr_mean, 2), fixed(summary.sndr_low, 2),
                  worst_cell(summary.sndr_worst, 2), summary.with_missing, summary.most_missing,
                  f"{summary.offset_low} to {summary.offset_high}", summary.offset_low,
                  offset_max - summary.offset_high]
    else:
        cells += ["n/a"] * 12
    return "| " + " | ".join(map(str, cells)) + " |"


def room(distance, sigma):
    return "n/a" if distance is None or not sigma else f"{distance / sigma:.1f}"


def offset_row(corner, summary, offset_max, lift):
    """The offset codes' spread, and the range left about their mean in their own sigma.

    The weights are measured at the code before the lift, so the top of the
    range is judged there and the bottom at the lifted code.
    """
    if not summary.measured:
        return f"| {corner} |" + " n/a |" * 5
    mean = summary.offset_mean
    return (f"| {corner} | {fixed(mean, 1)} | {fixed(summary.offset_sigma, 2)} "
            f"| {room(mean, summary.offset_sigma)} "
            f"| {room(offset_max - mean - lift, summary.offset_sigma)} "
            f"| {summary.offset_low} to {summary.offset_high + lift} |")


def names(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def record(corners, limits, seed, samples, commit, dirty, label=None, offset_max=OFFSET_CODE_MAX,
           lift=ZERO_LIFT_UNITS):
    """The text of doc/yield.md from the samples of each corner."""
    first = expected_numbers(seed, samples)[0]
    label = label or f"`make yield YIELD_SAMPLES={samples} YIELD_SEED={seed}`"
    tree = f"commit {commit}" + (" (the tree had uncommitted changes)" if dirty else "")
    lines = [
        "# Yield on the model",
        "",
        f"Written by scripts/yield_record.py from {label} at {tree}. Each of {names(corners)} "
        f"was run with `signoff sim signoff/adc.toml model --corner CORNER --samples {samples} "
        f"--seed {seed}`, which gives samples {first} to {first + samples - 1}. The figures come "
        "from the behavioural model after its own trim, with parameters from block runs at that "
        "corner and sample (extracted arrays, the rest schematic).",
        "",
        "| corner | samples | failing | measured | DNL mean (LSB) | DNL sigma | DNL mean + 3 sigma "
        "| DNL worst | SNDR mean (dB) | SNDR mean - 3 sigma | SNDR worst | samples with missing "
        f"codes | most missing codes | offset codes | above 0 | below {offset_max} |",
        "|---|" + "---|" * 15,
    ]
    lines += [table_row(corner, summarize(found, limits), offset_max)
              for corner, found in corners.items()]
    summaries = {corner: summarize(found, limits) for corner, found in corners.items()}
    lines += ["", "Statistics are taken over the measured samples, and sigma is the sample "
              "standard deviation. A worst figure names its sample in parentheses. The offset "
              f"codes are the lifted trim codes, whose range is 0 to {offset_max}.",
              "", "## Offset trim", "",
              f"The weights are measured at the offset code before the lift of {lift} units, "
              "so the top of the range is reached there, and the bottom at the lifted code. "
              "The room is the distance from the mean to each end of the range, in the "
              "offset codes' own sigma.", "",
              "| corner | mean lifted code | sigma (codes) | room below (sigma) | room above (sigma) "
              "| codes used, lifted to unlifted |", "|---|---|---|---|---|---|"]
    lines += [offset_row(corner, summary, offset_max, lift) for corner, summary in summaries.items()]
    lines += ["", "## Failing samples", "",
              f"A sample fails with a DNL over {limits.dnl_lsb:g} LSB, an SNDR under "
              f"{limits.sndr_db:g} dB, a missing code, or a trim or model run that failed.", ""]
    rows = failing_rows(corners, limits)
    if rows:
        lines += ["| sample | corner | reason |", "|---|---|---|"]
        lines += [f"| {number} | {corner} | {reasons.replace('|', '/')} |"
                  for number, corner, reasons in rows]
    else:
        lines.append("No sample fails.")
    return "\n".join(lines) + "\n"


def tree_state(root, record=None):
    """Short commit of the checkout and whether it holds uncommitted changes.

    The record itself, which an earlier run may have left, does not count.
    """
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        exclude = []
        if record and Path(record).resolve().is_relative_to(Path(root).resolve()):
            exclude = [f":(exclude){Path(record).resolve().relative_to(Path(root).resolve())}"]
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", *exclude], cwd=root,
                                check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise YieldError(f"git cannot name the commit of {root}: {error}") from None
    return commit, bool(status.strip())
