import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossings_table.py"
spec = importlib.util.spec_from_file_location("crossings_table", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LOG = """sample_switch ff_hot_1v62: ron_max_ohm=761.29
row switch_resistance, met on the schematic: 761.2906 ohm (at most 2500) at ff_hot_1v62
row switch_droop, missed on the schematic: 0.2695356 LSB (at most 0.25) at ff_hot_1v62
row range_top, met on the schematic: 1007 (at most 1022) at ff_rc_high
Not a sign-off.
"""


def test_rows_known_answer():
    assert crossings.rows(LOG) == [
        ("switch_resistance", "met on the schematic", "761.2906 ohm", "at most 2500"),
        ("switch_droop", "missed on the schematic", "0.2695356 LSB", "at most 0.25"),
        ("range_top", "met on the schematic", "1007", "at most 1022"),
    ]


def test_garbled_row_fails():
    with pytest.raises(crossings.TableError):
        crossings.rows("row switch_droop missed 0.27\n")


def test_failed_run_is_listed(tmp_path):
    (tmp_path / "comparator.ss_rc_low.log").write_text("Error: ngspice stopped\n")
    (tmp_path / "sample_switch.ff_hot_1v62.log").write_text(LOG)
    text, complete = crossings.table(tmp_path)
    assert not complete
    assert "| comparator | ss_rc_low | (none) | run failed, see its log | | failed |" in text
    assert "| sample_switch | ff_hot_1v62 | switch_droop | 0.2695356 LSB | at most 0.25 | missed" in text


def test_empty_or_misnamed_folder_fails(tmp_path):
    with pytest.raises(crossings.TableError):
        crossings.table(tmp_path)
    (tmp_path / "comparator.log").write_text(LOG)
    with pytest.raises(crossings.TableError):
        crossings.table(tmp_path)


def test_complete_folder(tmp_path):
    (tmp_path / "sample_switch.ff_hot_1v62.log").write_text(LOG)
    text, complete = crossings.table(tmp_path)
    assert complete
    assert text.count("\n") == 3


PEDESTAL = """pedestal ss_rc_low: tracked=0..1.2, held_bend_lsb=0.18416, charge_bend_lsb=1.4312, gate_bend_lsb=0.021511, plate_pf=2.2772
Not a sign-off.
"""


def test_bench_without_rows_reports_its_figures(tmp_path):
    (tmp_path / "pedestal.ss_rc_low.log").write_text(PEDESTAL)
    text, complete = crossings.table(tmp_path)
    assert complete
    assert "| pedestal | ss_rc_low | charge_bend_lsb (no row) | 1.431 LSB | none | reported |" in text
    assert "| pedestal | ss_rc_low | held_bend_lsb (no row) | 0.1842 LSB | none | reported |" in text


def test_bench_without_rows_at_another_crossing_fails(tmp_path):
    # the figures line names another crossing than the log's name
    (tmp_path / "pedestal.ff_hot_1v62.log").write_text(PEDESTAL)
    text, complete = crossings.table(tmp_path)
    assert not complete
    assert "| pedestal | ff_hot_1v62 | (none) | run failed, see its log | | failed |" in text


def test_bench_without_rows_garbled_figure_fails(tmp_path):
    (tmp_path / "pedestal.ss_rc_low.log").write_text(PEDESTAL.replace("1.4312", "1.4.3"))
    with pytest.raises(crossings.TableError):
        crossings.table(tmp_path)
