"""Runs the behavioural closed-loop cases of dq_logic in Icarus and checks each one."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent / "lane_tb.sv"

# The bench's slicers see inner levels at codes 52 and 14 and add offsets of
# +1.5 and -2 codes to them, so the taps belong near 34.5 and 31; its
# comparator turns at pd_code 10.5 and pu_code 20.5.
UPPER_INNER = 52
LOWER_INNER = 14
LADDER_STEP_MV = 12.4
TRAINED = {"trained": 1, "timeouts": 0, "faults": 0, "word_errors": 0, "select_failures": 0}
CODES = {"tap_r": (34, 35), "tap_f": (30, 32), "pd_code": (10, 11), "pu_code": (20, 21)}
SLOW = ["+path=1135", "+fine=25", "+coarse=700", "+fail_low=15", "+fail_high=15"]
FAST = ["+path=586", "+fine=11", "+coarse=330"]

# Settings 28 and 32 fall in the same bit crossing, because setting 32 samples
# 107 ps earlier than 31, and 31 passes between them. The window must start
# past the crossing at 36 and end at 87, the last setting before the next one.
COARSE_END = ["+path=1218", "+seed=8"]

CASES = [
    ("cold", [], dict(TRAINED, **CODES)),
    ("cold_flipped", ["+flip=25", "+seed=3"], dict(TRAINED, tap_r=(33, 36), tap_f=(29, 33), pd_code=(9, 12),
                                                    pu_code=(19, 22))),
    ("cold_slow_steps", SLOW + ["+seed=2"], dict(TRAINED, **CODES)),
    ("cold_fast", FAST + ["+seed=4"], dict(TRAINED, **CODES)),
    ("cold_narrow_fails", ["+fail_low=10", "+fail_high=10", "+seed=6"], dict(TRAINED, **CODES)),
    ("coarse_end_window", COARSE_END, dict(TRAINED, **CODES, window_left=(36, 36), window_right=(87, 87))),
    ("zq_open", ["+zq_open=1", "+steps=06"], {"trained": 0, "timeouts": 0x1, "faults": 0x1, "pd_code": (0, 0)}),
    ("zq_open_every_step", ["+zq_open=1"], {"trained": 0, "words_checked": 0, "cold_training_wclk": (0xFFFF, 0xFFFF),
                                            "timeouts": 0x1, "faults": 0x1, "pd_code": (0, 0)}),
    ("zq_open_in_window", ["+zq_open=1", "+zq_open_after=28"],
     {"trained": 0, "words_checked": 0, "cold_training_wclk": (0xFFFF, 0xFFFF), "timeouts": 0, "faults": 0x1}),
    ("zq_open_flags_cleared", ["+zq_open=1", "+zq_open_after=28", "+clear_flags=1"],
     {"trained": 0, "words_checked": 0, "cold_training_wclk": (0xFFFF, 0xFFFF), "timeouts": 0, "faults": 0}),
    ("dead_lane", ["+dead=1"], {"trained": 0, "words_checked": 0, "faults": ("bit", 2)}),
]
CASES += [(f"word_boundary_{phase}", ["+held=1", "+steps=90", "+held_setting=28", f"+dram_phase={phase}"], TRAINED)
          for phase in range(8)]
CASES += [(f"idle_exit_phase_{phase}", [f"+div_phase={phase}", "+idle=40", "+idle_settle=8", "+invalid=6"],
           {"trained_after_exit": 1, "word_errors_after_exit": 0, "timeouts_after_exit": 0,
            "faults_after_exit": 0, "idle_exit_wclk": (1, 64)})
          for phase in range(4)]


def offset_case(offset_r_mv, offset_f_mv):
    """Plusargs and tap ranges for slicer offsets in mV, positive when a slicer trips high.

    A slicer that trips high is a negative offset added to the level in the bench.
    """
    plusargs, ranges = [], {}
    for slicer, offset_mv in (("r", offset_r_mv), ("f", offset_f_mv)):
        target = (UPPER_INNER + LOWER_INNER) / 2 - offset_mv / LADDER_STEP_MV
        plusargs.append(f"+offset_{slicer}={round(-1000 * offset_mv / LADDER_STEP_MV)}")
        ranges[f"tap_{slicer}"] = (math.ceil(target - 1), math.floor(target + 1))
    return plusargs, ranges


OFFSET_PLUSARGS, OFFSET_TAPS = offset_case(10, -10)
CASES += [("offsets_10mv", OFFSET_PLUSARGS + ["+seed=8"], dict(TRAINED, **OFFSET_TAPS))]
CASES += [("second_training", ["+again=1"], {"again_trained": 1, "again_timeouts": 0, "again_faults": 0,
                                             "again_tap_r": (34, 35), "again_tap_f": (30, 32)})]
CASES += [("idle_exit_unsettled", ["+idle=40", "+idle_settle=8", "+invalid=400"],
           {"trained_after_exit": 0, "timeouts_after_exit": ("bit", 7), "idle_exit_wclk": (0xFFFF, 0xFFFF)})]


def parse(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (0x[0-9a-f]+|\d+)", line.strip())
        if match:
            values[match.group(1)] = int(match.group(2), 0)
    return values


def judge(values, expected):
    misses = []
    for name, want in expected.items():
        if name not in values:
            misses.append(f"{name} missing")
        elif isinstance(want, tuple) and want[0] == "bit":
            if not values[name] >> want[1] & 1:
                misses.append(f"{name} = {values[name]:#x}, bit {want[1]} clear")
        elif isinstance(want, tuple):
            if not want[0] <= values[name] <= want[1]:
                misses.append(f"{name} = {values[name]} outside {want[0]} to {want[1]}")
        elif values[name] != want:
            misses.append(f"{name} = {values[name]}, not {want}")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="case names, all when none are given")
    arguments = parser.parse_args(argv)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} not found", file=sys.stderr)
            return 2
    chosen = [case for case in CASES if not arguments.cases or case[0] in arguments.cases]
    if not chosen:
        print("error: no such case", file=sys.stderr)
        return 2
    failed = 0
    with tempfile.TemporaryDirectory(prefix="lane_tb_") as folder:
        image = Path(folder) / "lane_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-s", "lane_tb", "-o", str(image), str(BENCH)]
                               + [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))],
                               capture_output=True, text=True)
        if build.returncode != 0:
            print("error: build failed\n" + build.stderr, file=sys.stderr)
            return 2
        for name, arguments_, expected in chosen:
            run = subprocess.run(["vvp", "-n", str(image)] + arguments_, capture_output=True, text=True,
                                 timeout=600)
            values = parse(run.stdout)
            misses = judge(values, expected) if run.returncode == 0 else [f"run failed: {run.stderr}"]
            misses += [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
            failed += bool(misses)
            steps = " ".join(f"{values.get(f'step_{code}_wclk', 0)}" for code in range(1, 9))
            print(f"{name:<22} {'miss' if misses else 'pass'}  cold {values.get('cold_training_wclk')}  "
                  f"steps {steps}  exit {values.get('idle_exit_wclk', '-')}")
            for miss in misses:
                print(f"    {miss}")
    print(f"failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
