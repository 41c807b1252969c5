"""Weight and offset extraction from test-mode records.

A record is one test-mode conversion: its settings and the eleven raw
decisions. Residues are rebuilt with the controller's own arithmetic, so a
forced step k lands at r0 - w_k when forced high and r0 + w_k when forced
low, and half the difference of the two means is w_k, free of offset.
"""

import re
from dataclasses import dataclass
from statistics import fmean

from .code import (DECISIONS, EIGHTHS, LOWER_W3, OFFSET_CODE_MAX, OFFSET_MID, Setting,
                   check_weights, residue)

# (bit, lower) in the order of measurement, lowest bit first; step 3 is also
# measured with both plates lowered, before W2 and W1, whose forced-low
# cases use that weight
CALIBRATED = ((6, 0), (5, 0), (4, 0), (3, 0), (3, 1), (2, 0), (1, 0))

RECORD = re.compile(r"^conversion\s+(\d+)\s+test\s+([01])\s+bit\s+(\d+)\s+force\s+([01])"
                    r"\s+dither\s+([0-7])\s+lower\s+([01])\s+raw\s+([01]{11})\s+code\s+(\d+)$")


class RecordError(ValueError):
    """A test-mode record that is missing, short or garbled."""


@dataclass(frozen=True)
class Record:
    conversion: int
    test: Setting
    decisions: tuple
    code: int


def parse_records(text, expected=None, test_only=True):
    """Records of a run, one line each; every line must parse.

    A normal-mode record carries test None.
    """
    records = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = RECORD.match(line)
        if not match:
            raise RecordError(f"line {number}: not a conversion record: {line[:60]!r}")
        conversion, test_en, bit, force, dither, lower, raw, code = match.groups()
        if test_en == "1":
            test = Setting(int(bit), int(force), int(dither), int(lower))
        elif test_only:
            raise RecordError(f"line {number}: conversion {conversion} is not in test mode")
        else:
            test = None
        records.append(Record(int(conversion), test,
                              tuple(int(decision) for decision in raw),
                              int(code)))

    numbers = [record.conversion for record in records]
    if numbers != list(range(len(records))):
        raise RecordError("conversions are not numbered 0, 1, 2, ... without a gap")
    if expected is not None and len(records) != expected:
        raise RecordError(f"{len(records)} records, expected {expected}")
    if not records:
        raise RecordError("no records")
    return records


def mean_residue(records, table):
    """Mean test-mode residue in units over conversions with no forced bit."""
    residues = [residue(record.decisions, table, record.test)
                for record in records if record.test and record.test.bit == 0]
    if not residues:
        raise RecordError("no offset conversions (test bit 0)")
    return fmean(residues)


def offset_code(records, table, present=OFFSET_MID, lift=0):
    """New offset code from conversions with no forced bit.

    lift units less shift raise every normal-mode code by lift, so that a
    converter trimmed to zero residue does not read 0 V on the clamp.
    """
    return lifted_code(present + round(mean_residue(records, table)), lift)


def lifted_code(code, lift):
    """The offset code less lift units of shift, within the trim's range."""
    code -= lift
    if not 0 <= code <= OFFSET_CODE_MAX:
        raise RecordError(f"offset code {code} outside 0..{OFFSET_CODE_MAX}")
    return code


def extract_weights(records, table, calibrated=CALIBRATED):
    """Weight table with W_k measured from the lowest calibrated bit up.

    table supplies W7..W10 and the starting values; each measured weight is
    rounded to eighths before it serves the bits above it, as the trim pins
    will hold it.
    """
    check_weights(table)
    table = list(table)
    for bit, lower in calibrated:
        name = f"bit {bit}" + (" lowered" if lower else "")
        forced = {0: [], 1: []}
        dithers = {0: [], 1: []}
        for record in records:
            if record.test and record.test.bit == bit and record.test.lower == lower:
                forced[record.test.force].append(residue(record.decisions, table, record.test))
                dithers[record.test.force].append(record.test.dither)
        if not forced[0] or not forced[1]:
            raise RecordError(f"{name}: both forced cases are needed")
        if sorted(dithers[0]) != sorted(dithers[1]):
            raise RecordError(f"{name}: forced cases were taken at different dithers")
        weight = (fmean(forced[0]) - fmean(forced[1])) / 2
        table[LOWER_W3 if lower else bit - 1] = int(round(weight * EIGHTHS))
    check_weights(table)
    return tuple(table)


def weight_sequence(calibrated=CALIBRATED, dithers=(0, 4), repeats=1):
    """Test settings for the weight run, in the order of measurement."""
    return [Setting(bit, force, dither, lower)
            for bit, lower in calibrated
            for _ in range(repeats)
            for dither in dithers
            for force in (1, 0)]


def format_record(conversion, test, decisions, code):
    raw = "".join(str(decision) for decision in decisions)
    if len(raw) != DECISIONS:
        raise RecordError(f"conversion {conversion}: {len(raw)} decisions")
    return (f"conversion {conversion} test 1 bit {test.bit} force {test.force} "
            f"dither {test.dither} lower {test.lower} raw {raw} code {code}")
