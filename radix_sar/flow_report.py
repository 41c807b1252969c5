"""Figures of the controller's OpenROAD flow, from the reports of flow/run_flow.sh.

    python3 -m radix_sar.flow_report build/flow

Prints failures, setup_slack_ns, hold_slack_ns (worst of the slow and fast
corners, 5% derate), violations (routing, antenna, layout and electrical
rules) and power_uw (typical corner, activity of a conversion), with their
parts, as 'name = number'. A step that failed, or a report that is missing
or not understood, counts as a failure and prints no figure; the exit status
is then 1.
"""

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

STEPS = ("flow", "drc", "activity", "sta")
CORNERS = ("slow", "fast")
PLACE = Path("sky130hd") / "sar_ctrl" / "base"
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$", re.MULTILINE)
ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRV_LINE = re.compile(r"^max_(slew|capacitance|fanout)_violations (\d+)\s*$", re.MULTILINE)
VCD_LINE = re.compile(r"^vcd\s+(\d+)\s*$", re.MULTILINE)
TOTAL_LINE = re.compile(r"^Total((?:\s+\S+){4})\s+\S+%\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None


def worst_slack(text, corner):
    """Least slack in an OpenSTA report_checks report of one corner, in ns."""
    if "No paths found" in text:
        raise ReportError(f"{corner}: no paths found")
    corners = set(CORNER_LINE.findall(text))
    if corners != {corner}:
        raise ReportError(f"report of corner {corner} names corners {sorted(corners)}")
    slacks = []
    for value, verdict in SLACK_LINE.findall(text):
        slack = number(value, f"slack at {corner}")
        if (slack < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"slack {value} marked {verdict} at {corner}")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"no slack in the report of corner {corner}")
    return min(slacks)


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise ReportError(f"no {what} count")
    return int(counts[-1])


def route_violations(log):
    """Violations left by the detailed router, from its log."""
    return last_count(ROUTE_LINE, log, "routing violation")


def antenna_violations(log):
    """Nets that break the antenna rule in the last check after routing."""
    return last_count(ANTENNA_LINE, log, "antenna violation")


def layout_violations(lyrdb):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report database not read: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("DRC report database has no items")
    return len(items.findall("item"))


def electrical_violations(text):
    """Slew, capacitance and fanout violations at the slow and fast corners."""
    counts = dict(DRV_LINE.findall(text))
    if sorted(counts) != ["capacitance", "fanout", "slew"]:
        raise ReportError(f"electrical counts found for {sorted(counts)} only")
    return sum(int(count) for count in counts.values())


def total_power_uw(text):
    """Total power of an OpenSTA report_power report, in uW, with its VCD annotation."""
    annotated = VCD_LINE.findall(text)
    if len(annotated) != 1 or int(annotated[0]) == 0:
        raise ReportError("no pin activity annotated from the VCD")
    totals = TOTAL_LINE.findall(text)
    if len(totals) != 1:
        raise ReportError(f"{len(totals)} Total rows in the power report")
    watts = number(totals[0].split()[-1], "total power")
    if watts < 0:
        raise ReportError(f"negative total power {watts}")
    return watts * 1e6


def step_failures(text):
    """Steps of the run that failed, ran twice or did not run at all."""
    codes = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0] not in STEPS or not fields[1].isdigit() or fields[0] in codes:
            raise ReportError(f"step line not understood: {line!r}")
        codes[fields[0]] = int(fields[1])
    return [step for step in STEPS if codes.get(step) != 0]


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.figures = {}
        self.problems = []

    def read(self, path):
        try:
            return (self.folder / path).read_text()
        except OSError as error:
            raise ReportError(f"{path}: {error.strerror}") from None

    def attempt(self, name, compute):
        try:
            return compute()
        except ReportError as error:
            self.problems.append(f"{name}: {error}")
            return None

    def take(self, name, compute):
        value = self.attempt(name, compute)
        if value is not None:
            self.figures[name] = value
        return value

    def collect(self):
        failed = self.attempt("steps", lambda: step_failures(self.read("steps.txt")))
        for step in failed or []:
            self.problems.append(f"step {step} failed; see {self.folder / (step + '.log')}")

        for kind in ("setup", "hold"):
            slacks = [self.take(f"{kind}_slack_{corner}_ns",
                                lambda corner=corner: worst_slack(self.read(f"sta/{kind}_{corner}.rpt"), corner))
                      for corner in CORNERS]
            if None not in slacks:
                self.figures[f"{kind}_slack_ns"] = min(slacks)

        route_log = self.attempt("routing", lambda: self.read(Path("logs") / PLACE / "5_2_route.log"))
        parts = [
            self.take("route_drc", lambda: route_violations(route_log)) if route_log else None,
            self.take("antenna", lambda: antenna_violations(route_log)) if route_log else None,
            self.take("layout_drc", lambda: layout_violations(self.read(Path("reports") / PLACE / "6_drc.lyrdb"))),
            self.take("electrical", lambda: electrical_violations(self.read("sta/drv.rpt"))),
        ]
        if None not in parts:
            self.figures["violations"] = sum(parts)

        self.take("power_uw", lambda: total_power_uw(self.read("sta/power_typ.rpt")))

        check = self.attempt("check_setup", lambda: self.read("sta/check_setup.rpt"))
        if check and check.strip():
            self.problems.append("check_setup: " + check.strip().splitlines()[0])

    def print(self, out=None):
        out = out or sys.stdout
        print(f"failures = {len(self.problems)}", file=out)
        for name in ("setup_slack_ns", "hold_slack_ns", "violations", "power_uw",
                     "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
                     "route_drc", "antenna", "layout_drc", "electrical"):
            if name in self.figures:
                value = self.figures[name]
                print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}", file=out)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m radix_sar.flow_report RUN_FOLDER", file=sys.stderr)
        return 2
    run = Run(argv[0])
    run.collect()
    run.print()
    for problem in run.problems:
        print(f"flow_report: {problem}", file=sys.stderr)
    return 1 if run.problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
