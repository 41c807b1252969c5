import importlib.util
from dataclasses import replace
from pathlib import Path

import pytest

from radix_sar.blocks import blocks_from_run
from radix_sar.model import Core
from radix_sar.simulate import BenchError

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "dnl_budget.py"
spec = importlib.util.spec_from_file_location("dnl_budget", SCRIPT)
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


def test_ideal_core_has_no_budget():
    rows = dict(budget.systematic(Core(ct_units=1024)))
    assert max(rows.values()) < 0.05


def test_memory_is_found_and_removed():
    # 0.6 mV between the thresholds after a high and a low decision, about
    # half a unit, on decisions that have no redundancy left
    core = replace(Core(ct_units=1024), memory=((0.2, 0.3, -0.3), (0.7, 0.3, -0.3)))
    rows = dict(budget.systematic(core))
    assert rows["as extracted, no mismatch"] > 0.3
    assert rows["without the floating plates' memory"] < 0.05
    assert rows["without the fine half step"] > 0.3


def test_untrimmed_step_is_found_and_removed():
    down = list(Core().down)
    down[6] = 7.5
    core = Core(ct_units=1024, down=tuple(down))
    rows = dict(budget.systematic(core))
    assert rows["as extracted, no mismatch"] > 0.15
    assert rows["without the untrimmed steps' weights"] < 0.05


def test_statistics_known_answer_in_both_orders():
    mean, sigma, high, worst = budget.statistics([0.2, 0.4, 0.6])
    assert mean == pytest.approx(0.4)
    assert sigma == pytest.approx((0.08 / 3) ** 0.5)
    assert high == pytest.approx(0.4 + 3 * sigma)
    assert worst == pytest.approx(0.6)
    assert budget.statistics([0.6, 0.4, 0.2])[3] == pytest.approx(0.6)


def test_missing_block_runs_fail(tmp_path):
    with pytest.raises(BenchError):
        blocks_from_run(tmp_path, "tt")
