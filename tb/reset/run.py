"""Builds and runs the Icarus reset test of dq_logic, prints its figures."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = Path(__file__).resolve().parent / "reset_tb.sv"
FIGURES = ("unknown_outputs", "outputs_checked", "gate_open_wclk", "gate_close_wclk", "gate_open_at_rest")


class ResetTestError(Exception):
    pass


def output_width(rtl):
    """Sum of the output widths in dq_logic's port list."""
    top = rtl / "dq_logic.sv"
    if not top.is_file():
        raise ResetTestError(f"{top} not found")
    text = re.sub(r"//.*", "", top.read_text())
    header = re.search(r"\bmodule\s+dq_logic\b[^;]*?\((.*?)\)\s*;", text, re.S)
    if not header:
        raise ResetTestError(f"module dq_logic not found in {top}")
    total = 0
    for declaration in re.finditer(r"\boutput\s+(?:logic|wire|reg)?\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([^;]*?)(?=\binput\b|\boutput\b|$)",
                                   header.group(1), re.S):
        names = [name.strip() for name in declaration.group(4).split(",") if name.strip()]
        width = abs(int(declaration.group(2)) - int(declaration.group(3))) + 1 if declaration.group(1) else 1
        total += width * len(names)
    if total == 0:
        raise ResetTestError("dq_logic has no outputs")
    return total


def run(rtl, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} not found")
    sources = sorted(rtl.glob("*.sv"))
    expected = output_width(rtl)
    image = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(TESTBENCH)]
                           + [str(source) for source in sources],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise ResetTestError("build failed:\n" + build.stdout + build.stderr)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300, cwd=folder)
    if result.returncode != 0:
        raise ResetTestError("run failed:\n" + result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ResetTestError(f"run printed no {', '.join(missing)}:\n" + result.stdout)
    if figures["outputs_checked"] != expected:
        raise ResetTestError(f"the testbench checks {figures['outputs_checked']} output bits, "
                             f"dq_logic has {expected}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder of the RTL sources")
    arguments = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="reset_") as folder:
            figures = run(arguments.rtl.resolve(), Path(folder))
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
