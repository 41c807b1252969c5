"""The saved threshold curves: the generator's reading of threshold runs, and the model's use."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from radix_sar.blocks import plate_thresholds
from radix_sar.model import Core
from radix_sar.simulate import BenchError

ROOT = Path(__file__).resolve().parent.parent


def generator():
    spec = importlib.util.spec_from_file_location("threshold_curves_script",
                                                  ROOT / "scripts" / "threshold_curves.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_run(folder, corner, points):
    deck_folder = folder / "spec" / "threshold" / corner
    deck_folder.mkdir(parents=True)
    for index, (common_mode, high, low) in enumerate(points):
        (deck_folder / f"threshold_cm{index}.log").write_text(
            f"note\nthreshold at {common_mode} mV: after high {high} mV, after low {low} mV\n")


POINTS = [(200, 0.25, -0.125), (300, 0.1, 0.0), (400, 0.0, 0.0),
          (500, 0.0, 0.0), (600, -0.05, 0.05), (700, 0.5, -0.5)]


def test_curves_known_answer(tmp_path):
    script = generator()
    write_run(tmp_path / "a", "tt", POINTS)
    write_run(tmp_path / "a", "ss_cold", POINTS)
    write_run(tmp_path / "b", "ff_hot", list(reversed(POINTS)))
    table = script.curves([tmp_path / "a", tmp_path / "b"])
    assert table["tt"][0] == pytest.approx((0.2, 0.25, -0.125))
    assert table["ff_hot"][-1] == pytest.approx((0.7, 0.5, -0.5))
    text = script.module_text(table, "a test run")
    namespace = {}
    exec(text, namespace)
    assert namespace["RUN"] == "a test run"
    assert namespace["CURVES"]["ss_cold"][5] == pytest.approx((0.7, 0.5, -0.5))


@pytest.mark.parametrize("change", ["missing corner", "missing deck", "garbled", "twice"])
def test_missing_or_garbled_runs_fail(tmp_path, change):
    script = generator()
    for corner in ("tt", "ss_cold", "ff_hot"):
        if change == "missing corner" and corner == "ss_cold":
            continue
        write_run(tmp_path / "a", corner, POINTS)
    folder = tmp_path / "a" / "spec" / "threshold" / "tt"
    folders = [tmp_path / "a"]
    if change == "missing deck":
        (folder / "threshold_cm3.log").unlink()
    elif change == "garbled":
        (folder / "threshold_cm2.log").write_text("threshold at 400 mV: after high 0.1 mV, after low nan mV\n")
    elif change == "twice":
        write_run(tmp_path / "b", "tt", POINTS)
        folders.append(tmp_path / "b")
    with pytest.raises(BenchError):
        script.curves(folders)


def test_saved_curves_hold_every_corner():
    for corner in ("tt", "ss_cold", "ff_hot"):
        curve = plate_thresholds(corner)
        assert [round(point[0], 2) for point in curve] == [0.2, 0.3, 0.4, 0.5, 0.6, 0.7]
    with pytest.raises(BenchError):
        plate_thresholds("nokit_corner")


def test_memory_follows_the_previous_decision():
    # 1 mV more threshold after a high decision at every common mode, 1 mV
    # less after a low one: a plate difference of 0.5 mV decides high only
    # after a low decision, and the signs swap with the curve's
    core = Core(ct_units=1024)
    lifted = ((0.2, 1.0, -1.0), (0.7, 1.0, -1.0))
    swapped = ((0.2, -1.0, 1.0), (0.7, -1.0, 1.0))
    diff = 0.5 / core.unit_mv
    p, n = np.array([300.0 + diff] * 2), np.array([300.0] * 2)
    previous = np.array([1, 0])
    assert list(Core(ct_units=1024, memory=lifted).decide(p, n, previous)) == [0, 1]
    assert list(Core(ct_units=1024, memory=swapped).decide(p, n, previous)) == [1, 0]
    # a first decision takes the mean, here none
    assert list(Core(ct_units=1024, memory=lifted).decide(p, n)) == [1, 1]
    # 2 mV after high is twice too much for 1.5 mV of difference, 0.75 is not
    diff = 1.5 / core.unit_mv
    p = np.array([300.0 + diff])
    assert Core(ct_units=1024, memory=((0.2, 2.0, 0.0), (0.7, 2.0, 0.0))).decide(p, n[:1], np.array([1]))[0] == 0
    assert Core(ct_units=1024, memory=((0.2, 0.75, 0.0), (0.7, 0.75, 0.0))).decide(p, n[:1], np.array([1]))[0] == 1
