"""Figures of the crossed-corner runs (make crossed) against the locked limits and the ZQ code margin."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/birefdq.limits.toml"
CODE_TOP = 31
CODE_SPARE = 3
SHOWN = {"zq": ("pd_code", "pu_code"), "dqs_delay": ("path_min_ps",),
         "model": ("pd_code", "pu_code", "tap_r", "tap_f", "setting")}

_FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")


class CornerRunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None = None
    high: float | None = None

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at least {self.low:g}" if self.high is None else f"at most {self.high:g}"


def printed_figures(text):
    """The 'name = number' lines that a bench printed. A garbled value or a name printed twice fails."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise CornerRunError(f"unreadable figure line: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise CornerRunError(f"figure {name} is {value}")
        if name in figures:
            raise CornerRunError(f"figure {name} printed twice")
        figures[name] = number
    return figures


def limit_rows(benches, path=LIMITS):
    """Binding rows of the locked limits on these benches, taken at every corner, and the ZQ code margin."""
    rows = []
    for spec in tomllib.loads(Path(path).read_text())["spec"]:
        bench, _, figure = spec["figure"].partition(".")
        if bench in benches and not spec.get("stretch", False):
            rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max")))

    # three spare codes at each end of the trim
    if "zq" in benches:
        for code in ("pd_code", "pu_code"):
            rows.append(Row(f"{code}_spare", "zq", code, CODE_SPARE, CODE_TOP - CODE_SPARE))
    return rows


def run_figures(folder, bench, corner):
    """Exit status and printed figures of one signoff sim run, from the files make crossed leaves."""
    folder = Path(folder)
    status_file = folder / "status"
    if not status_file.exists():
        raise CornerRunError(f"{folder}: no run status")
    status = int(status_file.read_text().strip())
    if status != 0:
        raise CornerRunError(f"{folder}: signoff sim ended with {status} (see sim.log)")
    log = folder / "spec" / bench / corner / "command.log"
    if not log.exists():
        raise CornerRunError(f"{folder}: no command.log for {bench} at {corner}")
    return printed_figures(log.read_text(errors="replace"))


@dataclass
class Verdict:
    bench: str
    corner: str
    figures: dict
    misses: list
    error: str = ""
    cpu_s: float | None = None

    @property
    def passed(self):
        return not self.error and not self.misses

    def text(self):
        if self.error:
            return f"failed: {self.error}"
        return "pass" if not self.misses else "miss: " + "; ".join(self.misses)


def run_cpu_seconds(folder):
    """User plus system seconds of the whole run as bash timed it, or None where it was not timed."""
    path = Path(folder) / "cpu"
    try:
        return sum(float(part) for part in path.read_text().split()[-2:])
    except (OSError, ValueError):
        return None


def judge(folder, bench, corner, rows):
    cpu = run_cpu_seconds(folder)
    try:
        figures = run_figures(folder, bench, corner)
    except (CornerRunError, ValueError) as error:
        return Verdict(bench, corner, {}, [], str(error), cpu)
    misses, missing = [], []
    for row in (row for row in rows if row.bench == bench):
        if row.figure not in figures:
            missing.append(row.figure)
        elif not row.holds(figures[row.figure]):
            misses.append(f"{row.name} {row.figure} = {figures[row.figure]:g} against {row.limit()}")
    error = f"not printed: {', '.join(missing)}" if missing else ""
    return Verdict(bench, corner, figures, misses, error, cpu)


def table(verdicts, rows):
    lines = ["| Corner | Bench | Figures | CPU s | Verdict |", "|---|---|---|---|---|"]
    for verdict in verdicts:
        names = [row.figure for row in rows if row.bench == verdict.bench]
        names += [name for name in SHOWN.get(verdict.bench, ()) if name not in names]
        shown = ", ".join(f"{name} {verdict.figures[name]:g}" for name in names if name in verdict.figures)
        cpu = "-" if verdict.cpu_s is None else f"{verdict.cpu_s:.0f}"
        lines.append(f"| {verdict.corner} | {verdict.bench} | {shown or '-'} | {cpu} | {verdict.text()} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", required=True, help="bench names, separated by spaces")
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("folder", help="folder holding crossed_BENCH_CORNER")
    arguments = parser.parse_args(argv)
    benches, corners = arguments.benches.split(), arguments.corners.split()
    if not benches or not corners:
        parser.error("no bench or no corner given")

    rows = limit_rows(benches, arguments.limits)
    verdicts = [judge(Path(arguments.folder) / f"crossed_{bench}_{corner}", bench, corner, rows)
                for bench in benches for corner in corners]
    print(table(verdicts, rows))
    failed = [verdict for verdict in verdicts if not verdict.passed]
    print(f"crossed: {len(verdicts) - len(failed)} of {len(verdicts)} runs pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
