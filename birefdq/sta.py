"""Worst slack of dq_logic at each Liberty corner, from OpenSTA's reports (make sta)."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("slow", "fast")
CLOCKS = ("wclk", "tx_clk", "rx_clk")
RESET_GROUP = "asynchronous"
CHECKS = {"setup": "max", "hold": "min", "recovery": "max", "removal": "min"}

_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
_FIELD = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type|Corner):\s*(\S+)")


class StaReportError(RuntimeError):
    pass


@dataclass(frozen=True)
class TimingPath:
    slack: float
    start: str
    end: str


def report_name(corner, group, check):
    return f"{corner}_{group}_{check}.rpt"


def paths_of(text, group, delay, corner, name="report"):
    """Every path of one report_checks report, checked against the group, path type and corner it should hold."""
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise StaReportError(f"{name}: no path")
    paths = []
    for number, block in enumerate(blocks, 1):
        fields = {}
        slacks = []
        for line in ("Startpoint:" + block).splitlines():
            field = _FIELD.match(line)
            if field:
                fields.setdefault(field.group(1), field.group(2))
            slack = _SLACK.match(line)
            if slack:
                slacks.append((float(slack.group(1)), slack.group(2)))
        want = {"Path Group": group, "Path Type": delay, "Corner": corner}
        for key, value in want.items():
            if fields.get(key) != value:
                raise StaReportError(f"{name}: path {number} has {key} {fields.get(key)}, not {value}")
        if "Endpoint" not in fields:
            raise StaReportError(f"{name}: path {number} has no endpoint")
        if len(slacks) != 1:
            raise StaReportError(f"{name}: path {number} has {len(slacks)} slack lines")
        value, verdict = slacks[0]
        if (verdict == "VIOLATED") != (value < 0):
            raise StaReportError(f"{name}: path {number} says {verdict} at {value}")
        paths.append(TimingPath(value, fields["Startpoint"], fields["Endpoint"]))
    return paths


def worst_path(text, group, delay, corner, name="report"):
    return min(paths_of(text, group, delay, corner, name), key=lambda path: path.slack)


def read_worst(folder, corner, group, check):
    path = Path(folder) / report_name(corner, group, check)
    try:
        text = path.read_text()
    except OSError as error:
        raise StaReportError(f"{path.name}: {error.strerror or error}") from error
    return worst_path(text, group, CHECKS[check], corner, path.name)


def collect(folder):
    """Figures, each (name, worst path), and the problems that must fail the run."""
    figures = []
    problems = []
    wanted = [(group, check) for group in CLOCKS for check in ("setup", "hold")]
    wanted += [(RESET_GROUP, "recovery"), (RESET_GROUP, "removal")]
    for corner in CORNERS:
        for group, check in wanted:
            name = f"{'reset' if group == RESET_GROUP else group}_{check}_{corner}"
            try:
                worst = read_worst(folder, corner, group, check)
            except StaReportError as error:
                problems.append(str(error))
                continue
            figures.append((name, worst))
            if check == "setup" and worst.slack < 0:
                problems.append(f"{name} = {worst.slack:.3f} ns, from {worst.start} to {worst.end}")
    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of the sta reports")
    arguments = parser.parse_args(argv)
    figures, problems = collect(arguments.folder)
    for name, worst in figures:
        print(f"{name} = {worst.slack:.3f}")
    for name, worst in figures:
        if worst.slack < 0:
            print(f"# {name}: {worst.start} to {worst.end}")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
