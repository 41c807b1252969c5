import pytest

from radix_sar.bench import (STEP_NS, STEP_VARIABLE, TRIM_DITHERS, DITHER_VARIABLE, BenchError,
                              dithers, level_codes, probe, step_ns, threshold_points,
                              threshold_spread)


def test_dithers_default_and_set(monkeypatch):
    monkeypatch.delenv(DITHER_VARIABLE, raising=False)
    assert dithers() == TRIM_DITHERS
    monkeypatch.setenv(DITHER_VARIABLE, "0 4")
    assert dithers() == (0, 4)
    monkeypatch.setenv(DITHER_VARIABLE, "6 0")
    assert dithers() == (6, 0)


@pytest.mark.parametrize("text", ["", "0 8", "-1", "0,4", "four"])
def test_dithers_garbled(monkeypatch, text):
    monkeypatch.setenv(DITHER_VARIABLE, text)
    with pytest.raises(BenchError):
        dithers()


def test_probe_reads_the_named_value():
    text = "top_p_min = -1.2e-02\ntop_p_min_mv = -12.5\nother = 3\n"
    assert probe(text, "top_p_min_mv") == pytest.approx(-12.5)
    assert probe(text, "top_p_min") == pytest.approx(-0.012)


def test_probe_missing_or_garbled():
    with pytest.raises(BenchError):
        probe("other = 3\n", "top_p_min_mv")
    with pytest.raises(BenchError):
        probe("top_p_min_mv = failed\n", "top_p_min_mv")
    with pytest.raises(BenchError):
        probe("top_p_min_mv =\n", "top_p_min_mv")


def test_step_default_and_set(monkeypatch):
    monkeypatch.delenv(STEP_VARIABLE, raising=False)
    assert step_ns() == STEP_NS
    monkeypatch.setenv(STEP_VARIABLE, "0.1")
    assert step_ns() == pytest.approx(0.1)


@pytest.mark.parametrize("text", ["", "2", "0", "-0.1", "0.1n", "fine"])
def test_step_garbled_or_coarser(monkeypatch, text):
    monkeypatch.setenv(STEP_VARIABLE, text)
    with pytest.raises(BenchError):
        step_ns()


def test_level_codes_put_each_levels_offsets_together():
    # two offsets' runs over three levels
    assert level_codes([[10, 20, 30], [11, 21, 31]], 3) == [10, 11, 20, 21, 30, 31]
    assert level_codes([[11, 21, 31], [10, 20, 30]], 3) == [11, 10, 21, 20, 31, 30]


@pytest.mark.parametrize("runs_codes", [[], [[10, 20, 30], [11, 21]], [[10, 20]]])
def test_level_codes_short_or_missing_run(runs_codes):
    with pytest.raises(BenchError):
        level_codes(runs_codes, 3)


THRESHOLD_LOG = """Note: Simulation executed from .control section
threshold at 200 mV: after high 0.20092 mV, after low 0.16348 mV
threshold_spread_mv = 3.744000e-02
threshold at 700 mV: after high 0.34942 mV, after low -0.30583 mV
"""


def test_threshold_points_known_answer():
    points = threshold_points(THRESHOLD_LOG)
    assert points == [(200.0, 0.20092, 0.16348), (700.0, 0.34942, -0.30583)]
    # the spread runs from the lowest to the highest, whichever sign and order
    assert threshold_spread(points) == pytest.approx(0.65525)
    assert threshold_spread(list(reversed(points))) == pytest.approx(0.65525)
    assert threshold_spread([(400.0, -0.1, 0.3)]) == pytest.approx(0.4)
    assert threshold_spread([(400.0, 0.3, -0.1)]) == pytest.approx(0.4)


@pytest.mark.parametrize("line", ["threshold at 200 mV: after high 0.2 mV",
                                  "threshold at 200 mV: after high 0.2.1 mV, after low 0.1 mV",
                                  "threshold at 200 mV: after high nan mV, after low 0.1 mV",
                                  "threshold at 200 mV: after high 0.2 mV, after low 0.1 mV extra"])
def test_threshold_line_garbled(line):
    with pytest.raises(BenchError):
        threshold_points(line + "\n")


def test_threshold_spread_of_nothing_fails():
    assert threshold_points("no thresholds here\n") == []
    with pytest.raises(BenchError):
        threshold_spread([])


class FakeRuns:
    def __init__(self, root, bench, corner, header="* tt\n.temp 27\n", netlist="* cells of bench\nr1 a b 1\n"):
        self.folder = root / "spec" / bench / corner
        self.folder.mkdir(parents=True)
        self.header = self.folder / "header.spice"
        self.netlist = self.folder / "cells.spice"
        self.header.write_text(header)
        self.netlist.write_text(netlist.replace("bench", bench))


def test_a_trim_is_run_once_for_both_benches(tmp_path):
    import threading
    from radix_sar.bench import shared_trim
    calls = []

    def compute(runs, dithers):
        calls.append(runs.folder.name)
        return (96, 56), 31, -0.5, 0.25, -3.0

    weights = FakeRuns(tmp_path, "weights", "tt")
    dc = FakeRuns(tmp_path, "dc", "tt")
    results = []
    threads = [threading.Thread(target=lambda runs=runs: results.append(shared_trim(runs, (0, 2), compute)))
               for runs in (weights, dc)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert results[0] == results[1] == ((96, 56), 31, -0.5, 0.25, -3.0)
    # other dither codes, or another corner's models, are another trim
    shared_trim(dc, (0, 4), compute)
    other = FakeRuns(tmp_path, "dc", "ss_cold", header="* ss_cold\n.temp -40\n")
    shared_trim(other, (0, 2), compute)
    assert len(calls) == 3


def test_a_failed_trim_leaves_nothing(tmp_path):
    from radix_sar.bench import shared_trim

    def broken(runs, dithers):
        raise BenchError("trim_offset.sp failed")

    runs = FakeRuns(tmp_path, "weights", "tt")
    with pytest.raises(BenchError):
        shared_trim(runs, (0, 2), broken)
    assert shared_trim(runs, (0, 2), lambda runs, dithers: ((1,), 2, 0.0, 0.0, 0.0)) == ((1,), 2, 0.0, 0.0, 0.0)
