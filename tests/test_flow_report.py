import io
import shutil
from pathlib import Path

import pytest

from radix_sar import flow_report
from radix_sar.flow_report import (ReportError, antenna_violations, electrical_violations,
                                   layout_violations, main, route_violations, step_failures,
                                   total_power_uw, worst_slack)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def slack_report(corner, slacks):
    lines = []
    for slack in slacks:
        verdict = "VIOLATED" if slack < 0 else "MET"
        lines += ["Path Type: max", f"Corner: {corner}", "", f"   {slack:.3f}   slack ({verdict})", ""]
    return "\n".join(lines)


def test_worst_slack_keeps_sign_and_least_group():
    assert worst_slack(case("flow_setup.rpt"), "slow") == -0.12


def test_slack_of_other_corner_or_without_paths_fails():
    with pytest.raises(ReportError):
        worst_slack(case("flow_setup.rpt"), "fast")
    with pytest.raises(ReportError):
        worst_slack("Corner: slow\nNo paths found.\n", "slow")
    with pytest.raises(ReportError):
        worst_slack("Corner: slow\n", "slow")


def test_slack_sign_against_verdict_fails():
    garbled = case("flow_setup.rpt").replace("-0.120   slack (VIOLATED)", "0.120   slack (VIOLATED)")
    with pytest.raises(ReportError):
        worst_slack(garbled, "slow")


def test_power_in_uw():
    assert total_power_uw(case("flow_power.rpt")) == pytest.approx(182.1713)


def test_power_without_activity_or_total_fails():
    text = case("flow_power.rpt")
    with pytest.raises(ReportError):
        total_power_uw(text.replace("vcd          2986", "vcd          0"))
    with pytest.raises(ReportError):
        total_power_uw("\n".join(line for line in text.splitlines() if not line.startswith("Total")))
    with pytest.raises(ReportError):
        total_power_uw(text.replace("1.821713e-04", "1.82l713e-04"))


def test_last_route_and_antenna_counts():
    log = case("flow_route.log")
    assert route_violations(log) == 2
    assert antenna_violations(log) == 1
    with pytest.raises(ReportError):
        route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_layout_markers():
    assert layout_violations(case("flow_drc.lyrdb")) == 2
    with pytest.raises(ReportError):
        layout_violations(case("flow_drc.lyrdb")[:200])


def test_electrical_counts():
    assert electrical_violations(case("flow_drv.rpt")) == 3
    with pytest.raises(ReportError):
        electrical_violations("max_slew_violations 0\n")


def test_steps():
    assert step_failures("flow 0\ndrc 0\nactivity 0\nsta 0\n") == []
    assert step_failures("flow 0\ndrc 124\nactivity 0\n") == ["drc", "sta"]
    with pytest.raises(ReportError):
        step_failures("flow 0\nflow 0\n")


def make_run(folder, setup, hold):
    place = flow_report.PLACE
    (folder / "sta").mkdir(parents=True)
    (folder / "logs" / place).mkdir(parents=True)
    (folder / "reports" / place).mkdir(parents=True)
    (folder / "steps.txt").write_text("flow 0\ndrc 0\nactivity 0\nsta 0\n")
    for corner in flow_report.CORNERS:
        (folder / "sta" / f"setup_{corner}.rpt").write_text(slack_report(corner, [30.0, setup[corner]]))
        (folder / "sta" / f"hold_{corner}.rpt").write_text(slack_report(corner, [hold[corner], 5.0]))
    (folder / "sta" / "check_setup.rpt").write_text("")
    shutil.copy(CASES / "flow_drv.rpt", folder / "sta" / "drv.rpt")
    shutil.copy(CASES / "flow_power.rpt", folder / "sta" / "power_typ.rpt")
    shutil.copy(CASES / "flow_route.log", folder / "logs" / place / "5_2_route.log")
    shutil.copy(CASES / "flow_drc.lyrdb", folder / "reports" / place / "6_drc.lyrdb")


def figures(folder):
    run = flow_report.Run(folder)
    run.collect()
    out = io.StringIO()
    run.print(out)
    return dict(line.split(" = ") for line in out.getvalue().splitlines()), run.problems


@pytest.mark.parametrize("slow, fast", [(1.5, 0.25), (0.25, 1.5)])
def test_run_takes_worst_corner_and_sums_violations(tmp_path, slow, fast):
    make_run(tmp_path, {"slow": slow, "fast": fast}, {"slow": -fast, "fast": -slow})
    found, problems = figures(tmp_path)
    assert problems == []
    assert found["failures"] == "0"
    assert float(found["setup_slack_ns"]) == 0.25
    assert float(found["hold_slack_ns"]) == -1.5
    assert found["violations"] == "8"
    assert float(found["power_uw"]) == pytest.approx(182.171, abs=1e-3)


def test_missing_report_fails_and_prints_no_figure(tmp_path, capsys):
    make_run(tmp_path, {"slow": 1.0, "fast": 2.0}, {"slow": 0.1, "fast": 0.2})
    (tmp_path / "sta" / "hold_fast.rpt").unlink()
    (tmp_path / "sta" / "power_typ.rpt").write_text("Total garbled\n")
    assert main([str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "failures = 2" in printed
    assert "hold_slack_ns" not in printed and "power_uw" not in printed
    assert "setup_slack_ns = 1.000" in printed
