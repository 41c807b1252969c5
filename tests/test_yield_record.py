import importlib.util
from pathlib import Path

import pytest

from radix_sar.yield_stats import (Limits, SampleFailure, YieldError, figures, read_corner,
                                   read_limits, record, sample_figures, summarize)

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "yield_record.py"
spec = importlib.util.spec_from_file_location("yield_record", SCRIPT)
yield_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yield_record)

LIMITS = Limits(dnl_lsb=0.5, sndr_db=57.0, missing=0)
SEED = 4242
FIRST = 42420001


def log(dnl=0.3, missing=0, sndr=58.5, offset=42, trim_offset=None):
    trim_offset = offset if trim_offset is None else trim_offset
    return f"""figures from the behavioural model; its parameters from block runs at this corner, mismatch sample 1
  MIM unit 1.9824 fF (mim_unit deck)
model trim table: W1=2218 W2=1192 W3=640 W4=344 W5=182 W6=96 W3_lower=634 offset={trim_offset} residue=-2.688 units
offset_code = {offset}
dnl_abs_lsb = {dnl}
dnl_worst_code = 270
missing_codes = {missing}
first_code = 0
last_code = 1004
sndr_db = {sndr}
sfdr_db = 73.969
"""


def write_corner(folder, corner, texts, seed=SEED):
    for index, text in enumerate(texts, 1):
        sample = folder / corner / "spec" / "model" / f"{corner}_sample_{seed * 10000 + index}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(text)
    # the nominal run that the sndr row asks for is no sample
    nominal = folder / corner / "spec" / "model" / corner
    nominal.mkdir(parents=True, exist_ok=True)
    (nominal / "command.log").write_text(log(dnl=9.0))


def test_sample_known_answer():
    sample = sample_figures(FIRST, log(dnl=0.286732, missing=2, sndr=58.4574, offset=42))
    assert (sample.number, sample.dnl_lsb, sample.missing, sample.sndr_db, sample.offset) == (
        FIRST, 0.286732, 2, 58.4574, 42)
    assert sample.reasons(LIMITS) == ["2 missing codes"]


def test_log_without_offset_code_takes_the_trim_table():
    text = log(offset=37).replace("offset_code = 37\n", "")
    assert sample_figures(FIRST, text).offset == 37


def test_statistics_known_answer(tmp_path):
    # mean 0.3, sample sigma 0.1; SNDR mean 58, sample sigma 1
    write_corner(tmp_path, "tt", [log(dnl=0.2, sndr=57.0, offset=30),
                                  log(dnl=0.3, sndr=58.0, offset=44),
                                  log(dnl=0.4, sndr=59.0, offset=41)])
    samples = read_corner(tmp_path, "tt", SEED, 3)
    summary = summarize(samples, LIMITS)
    assert (summary.samples, summary.measured, summary.failing) == (3, 3, 0)
    assert summary.dnl_mean == pytest.approx(0.3)
    assert summary.dnl_sigma == pytest.approx(0.1)
    assert summary.dnl_high == pytest.approx(0.6)
    assert summary.sndr_mean == pytest.approx(58.0)
    assert summary.sndr_low == pytest.approx(55.0)
    assert (summary.offset_low, summary.offset_high) == (30, 44)
    text = record({"tt": samples}, LIMITS, SEED, 3, "abc1234", dirty=False, offset_max=79)
    assert ("| tt | 3 | 0 | 3 | 0.300 | 0.100 | 0.600 | 0.400 (42420003) | 58.00 | 55.00 "
            "| 57.00 (42420001) | 0 | 0 | 30 to 44 | 30 | 35 |") in text
    # offset codes 30, 44 and 41: mean 38.33, sample sigma 7.37; the top of
    # the range is judged 4 codes higher, where the weights are measured
    assert summary.offset_mean == pytest.approx(115 / 3)
    assert summary.offset_sigma == pytest.approx((163 / 3) ** 0.5)
    assert "| tt | 38.3 | 7.37 | 5.2 | 5.0 | 30 to 48 |" in text


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_in_either_order(tmp_path, order):
    texts = [log(dnl=0.45, sndr=57.5, missing=3, offset=12), log(dnl=0.2, sndr=59.0, offset=40),
             log(dnl=0.3, sndr=58.0, missing=1, offset=70)]
    if order == "worst last":
        texts.reverse()
    write_corner(tmp_path, "ss_cold", texts)
    summary = summarize(read_corner(tmp_path, "ss_cold", SEED, 3), LIMITS)
    number = FIRST if order == "worst first" else FIRST + 2
    assert summary.dnl_worst == (0.45, number)
    assert summary.sndr_worst == (57.5, number)
    assert (summary.with_missing, summary.most_missing) == (2, 3)
    assert (summary.offset_low, summary.offset_high) == (12, 70)


def test_samples_over_limits_are_listed(tmp_path):
    write_corner(tmp_path, "tt", [log(dnl=0.51), log(), log(sndr=56.9), log()])
    write_corner(tmp_path, "ff_hot", [log(), log(), log(), log(dnl=0.2, missing=1)])
    corners = {corner: read_corner(tmp_path, corner, SEED, 4) for corner in ("tt", "ff_hot")}
    text = record(corners, LIMITS, SEED, 4, "abc1234", dirty=False)
    assert "| 42420001 | tt | DNL 0.510 LSB |" in text
    assert "| 42420003 | tt | SNDR 56.90 dB |" in text
    assert "| 42420004 | ff_hot | 1 missing codes |" in text
    assert "| tt | 4 | 2 | 4 |" in text
    assert "at commit abc1234. Each of tt and ff_hot was run" in text


def test_failed_run_counts_as_failing(tmp_path):
    write_corner(tmp_path, "tt", [log(dnl=0.2), "Error: offset code 85 outside 0..79\n",
                                  log(dnl=0.4)])
    samples = read_corner(tmp_path, "tt", SEED, 3)
    summary = summarize(samples, LIMITS)
    assert (summary.samples, summary.measured, summary.failing) == (3, 2, 1)
    assert summary.dnl_mean == pytest.approx(0.3)
    text = record({"tt": samples}, LIMITS, SEED, 3, "abc1234", dirty=True)
    assert "| 42420002 | tt | run failed: Error: offset code 85 outside 0..79 |" in text
    assert "(the tree had uncommitted changes)" in text


@pytest.mark.parametrize("text", [
    "figures from the behavioural model\n",
    log().replace("sndr_db = 58.5\n", ""),
    log().replace("dnl_abs_lsb = 0.3", "dnl_abs_lsb = 0.3x"),
    log().replace("sndr_db = 58.5", "sndr_db = nan"),
    log().replace("missing_codes = 0", "missing_codes = 1.5"),
    log(offset=42, trim_offset=43),
    log() + "dnl_abs_lsb = 0.1\n",
])
def test_failed_or_garbled_log_fails_the_sample(text):
    sample = sample_figures(FIRST, text)
    assert sample.failure
    assert sample.reasons(LIMITS)[0].startswith("run failed")


def test_garbled_figure_line_raises():
    with pytest.raises(SampleFailure):
        figures("dnl_abs_lsb = 0.2.5\n")


def test_offset_outside_range_fails_the_sample():
    assert sample_figures(FIRST, log(offset=80), offset_max=79).failure
    assert not sample_figures(FIRST, log(offset=79), offset_max=79).failure


def test_missing_folder_fails(tmp_path):
    with pytest.raises(YieldError):
        read_corner(tmp_path, "tt", SEED, 2)


def test_empty_corner_fails(tmp_path):
    (tmp_path / "tt" / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(YieldError):
        read_corner(tmp_path, "tt", SEED, 2)


def test_absent_or_foreign_sample_fails(tmp_path):
    write_corner(tmp_path, "tt", [log()])
    with pytest.raises(YieldError):
        read_corner(tmp_path, "tt", SEED, 2)
    write_corner(tmp_path, "ss_cold", [log(), log()], seed=777)
    with pytest.raises(YieldError):
        read_corner(tmp_path, "ss_cold", SEED, 2)


def test_unreadable_log_fails(tmp_path):
    write_corner(tmp_path, "tt", [log(), log()])
    (tmp_path / "tt" / "spec" / "model" / f"tt_sample_{FIRST + 1}" / "command.log").unlink()
    with pytest.raises(YieldError):
        read_corner(tmp_path, "tt", SEED, 2)


def test_limits_from_file(tmp_path):
    path = tmp_path / "adc.limits.toml"
    path.write_text('[[spec]]\nname = "dnl"\nmax = 0.5\n[[spec]]\nname = "sndr"\nmin = 57\n'
                    '[[spec]]\nname = "missing_codes"\nmax = 0\n')
    assert read_limits(path) == LIMITS
    path.write_text('[[spec]]\nname = "dnl"\nmax = 0.5\n')
    with pytest.raises(YieldError):
        read_limits(path)


def test_script_writes_record(tmp_path):
    for corner in ("tt", "ss_cold", "ff_hot"):
        write_corner(tmp_path, corner, [log(), log(dnl=0.35)])
    out = tmp_path / "yield.md"
    assert yield_record.main([str(tmp_path), str(out), "--seed", str(SEED), "--samples", "2"]) == 0
    text = out.read_text()
    assert text.startswith("# Yield on the model\n")
    assert "`make yield YIELD_SAMPLES=2 YIELD_SEED=4242`" in text
    assert "| ff_hot | 2 | 0 | 2 | 0.325 | 0.035 | 0.431 | 0.350 (42420002) |" in text
    assert "No sample fails." in text


def test_script_writes_nothing_for_a_missing_corner(tmp_path):
    for corner in ("tt", "ff_hot"):
        write_corner(tmp_path, corner, [log(), log()])
    out = tmp_path / "yield.md"
    assert yield_record.main([str(tmp_path), str(out), "--seed", str(SEED), "--samples", "2"]) == 1
    assert not out.exists()
