"""Threshold training of dq_logic over many seeds of the link model, from held codes."""

import argparse
import json
import re
import subprocess
import sys
import threading
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import logic
from .spice import process_cpu_s, run_folder
from .model import TAP_CODES, WORD_BITS, Assumptions, LinkModel, ModelInputError
from .sampler import PRBS_PERIOD

RUNS = 200
JOBS = 4
COLD_SEED = 1
STEPS = ("align", "threshold")
SHARE_MV = 3.0
TAP_TOP = TAP_CODES - 1
SLICERS = ("r", "f")
RESULT_NAME = "seed.json"
RESULT_KEYS = ("seed", "codes", "flags", "failures", "tracks", "cpu_s")
TRACE_HEADER = ["wclk", "counter", "register", "timeouts", "faults", "step"]
SENT_HEADER = ["word", "value", "pattern"]
SEQUENCER = logic.RTL / "seq.sv"
SUM_NAMES = {f"sum_{slicer}_{track}" for slicer in ("r", "f") for track in ("upper", "lower")}


class SeedRunError(RuntimeError):
    pass


def seed_of(index):
    return COLD_SEED + 1 + index


def boundary_of(seed):
    return seed % WORD_BITS


def track_lengths(path=SEQUENCER):
    """Updates skipped and averaged by each threshold track, as the sequencer has them."""
    text = Path(path).read_text()
    lengths = []
    for name in ("TRACK_SKIP", "TRACK_WINDOW"):
        found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not found:
            raise SeedRunError(f"{path}: no {name}")
        lengths.append(int(found.group(1)))
    return tuple(lengths)


# tracks from the training trace

def read_trace(path):
    """Rows (wclk, counter, register, step) of a trace written by the logic testbench."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != TRACE_HEADER:
        raise SeedRunError(f"{path}: not a training trace")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if len(fields) != len(TRACE_HEADER):
                raise ValueError
            rows.append((int(fields[0]), int(fields[1]), fields[2], fields[5]))
        except ValueError:
            raise SeedRunError(f"{path} line {number}: cannot read {line!r}") from None
    return rows


def track_means(rows, skip, window):
    """Fractional upper and lower track means of each slicer, or None where the trace does not give them.

    The testbench writes the sequencer's own track sums into the trace when
    the threshold step ends, one row a sum (register sum_r_upper and so on),
    and the last threshold step's sums are taken. Each sum covers the window
    of updates after the skip.
    """
    if skip < 0 or window < 1:
        raise SeedRunError(f"a skip of {skip} and a window of {window} updates make no track")
    sums = {}
    for _, value, register, _ in rows:
        if register.startswith("sum_"):
            if register not in SUM_NAMES or not 0 <= value <= TAP_TOP * window:
                raise SeedRunError(f"trace: {register} = {value} is not a track sum of {window} updates")
            sums[register] = value
    means = {}
    for slicer in SLICERS:
        names = (f"sum_{slicer}_upper", f"sum_{slicer}_lower")
        if not all(name in sums for name in names):
            means[slicer] = None
            continue
        upper, lower = (sums[name] / window for name in names)
        means[slicer] = {"upper": upper, "lower": lower, "midpoint": 0.5 * (upper + lower)}
    return means


def aggressor_phase(path, boundary):
    """Bits by which the neighbours' PRBS7 leads the DRAM's after its last restart, from the words sent.

    The neighbours run from strobe edge 0 and the DRAM restarts its PRBS7 on
    the word after the markers, which leaves on edge boundary + 8 x word.
    """
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != SENT_HEADER:
        raise SeedRunError(f"{path}: not a list of words sent")
    patterns = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(SENT_HEADER) or fields[2] not in ("prbs", "marker") or fields[0] != str(number - 2):
            raise SeedRunError(f"{path} line {number}: cannot read {line!r}")
        patterns.append(fields[2])
    restarts = [word for word in range(1, len(patterns)) if patterns[word - 1:word + 1] == ["marker", "prbs"]]
    if not restarts:
        return None
    return (boundary + WORD_BITS * restarts[-1]) % PRBS_PERIOD


def rounded(midpoint):
    """The tap the sequencer stores for a midpoint, rounded half up."""
    return int(np.floor(midpoint + 0.5))


# one run

def one_run(inputs, folder, codes, seed, noise_rms_v, lengths):
    started = process_cpu_s()
    result = logic.train(inputs, folder, steps=STEPS, codes=codes, seed=seed, noise_rms_v=noise_rms_v,
                         dram_boundary=boundary_of(seed))
    means = track_means(read_trace(result["trace"]), *lengths)
    phase = aggressor_phase(Path(folder) / "sent.txt", boundary_of(seed))
    cpu = process_cpu_s() - started
    return {"seed": seed, "dram_boundary": boundary_of(seed), "aggressor_phase": phase, "codes": result["codes"],
            "flags": result["flags"], "failures": result["failures"], "steps_wclk": result["steps_wclk"],
            "tracks": means, "cpu_s": cpu}


def work_folder(folder, name):
    """The work folder asked for, or name under the run folder."""
    if folder:
        return Path(folder)
    return run_folder(name)


def worker_command(model_path, folder, codes, seed, noise_rms_v):
    return [sys.executable, "-m", "birefdq.seeds", "--seed", str(seed), "--codes", json.dumps(codes),
            "--noise", repr(noise_rms_v), "--folder", str(folder), str(model_path)]


def run_all(tasks, jobs, result_name=RESULT_NAME):
    """Runs (folder, argv) tasks as processes, at most jobs at once, and returns each folder's result.

    The first task that exits non-zero or leaves no readable result stops
    the tasks not yet started, and raises once the running ones are done.
    """
    if jobs < 1:
        raise ValueError("jobs must be at least 1")
    stop = threading.Event()

    def run(task):
        folder, argv = task
        if stop.is_set():
            return None
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        output = folder / result_name
        output.unlink(missing_ok=True)
        with open(folder / "run.log", "w") as log:
            code = subprocess.run(argv, stdout=log, stderr=subprocess.STDOUT, cwd=logic.ROOT).returncode
        try:
            if code:
                raise SeedRunError(f"{folder}: the run exited with {code} (see {folder / 'run.log'})")
            try:
                return json.loads(output.read_text())
            except (OSError, ValueError) as error:
                raise SeedRunError(f"{folder}: no readable result ({error})") from None
        except SeedRunError:
            stop.set()
            raise

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, task) for task in tasks]
    errors = [future.exception() for future in futures if future.exception() is not None]
    if errors:
        raise errors[0]
    return [future.result() for future in futures]


# statistics

def spread(seeds, values):
    """Mean, sample deviation and the run furthest from the mean (the first one on a tie)."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or values.size != len(seeds):
        raise ValueError("a spread needs at least two runs, each with its seed")
    if not np.all(np.isfinite(values)):
        raise ValueError("a run has no value")
    mean = float(values.mean())
    worst = int(np.argmax(np.abs(values - mean)))
    return {"mean": mean, "std": float(values.std(ddof=1)), "worst_seed": seeds[worst],
            "worst": float(values[worst])}


def pooled_std(groups):
    """Standard deviation about each group's own mean, pooled over the groups of two or more."""
    squares, freedom = 0.0, 0
    for values in groups.values():
        values = np.asarray(values, dtype=float)
        if values.size > 1:
            squares += float(((values - values.mean()) ** 2).sum())
            freedom += values.size - 1
    return (squares / freedom) ** 0.5 if freedom else None


def common_code(codes):
    """Most common code (the lower on a tie) and the number of runs that differ from it."""
    if not codes:
        raise ValueError("no codes")
    counts = Counter(codes)
    mode = min(counts, key=lambda code: (-counts[code], code))
    return mode, sum(1 for code in codes if code != mode)


def code_volts(tap_v, code):
    """Ladder voltage of a fractional code, linear between taps."""
    return np.interp(code, np.arange(len(tap_v)), tap_v)


def threshold_error_v(model, slicer, centre_v, code):
    """Tap voltage plus offset less the eye centre, for a whole or fractional code."""
    nearest = int(np.clip(rounded(code), 0, TAP_TOP))
    offset = float(model.threshold_v(slicer, nearest, centre_v)) - model.tap_v[nearest]
    return float(code_volts(model.tap_v, code)) + offset - centre_v


def slicer_figures(model, slicer, centre_v, runs):
    codes = [run["codes"][f"tap_{slicer}"] for run in runs]
    mode, off_mode = common_code(codes)
    figures = {"runs": len(runs), "code_mode": mode, "codes_off_mode": off_mode,
               "threshold_error_mv": 1e3 * float(np.mean([threshold_error_v(model, slicer, centre_v, code)
                                                          for code in codes]))}
    tracked = [run for run in runs if run["tracks"].get(slicer)]
    figures["tracked_runs"] = len(tracked)
    if len(tracked) < 2:
        return figures
    midpoints = [run["tracks"][slicer]["midpoint"] for run in tracked]
    tracked_seeds = [run["seed"] for run in tracked]
    in_codes = spread(tracked_seeds, midpoints)
    in_volts = spread(tracked_seeds, code_volts(model.tap_v, midpoints))
    figures.update({
        "midpoint_code": in_codes["mean"], "midpoint_code_std": in_codes["std"],
        "midpoint_mv": 1e3 * in_volts["mean"], "midpoint_mv_std": 1e3 * in_volts["std"],
        "three_sigma_mv": 3e3 * in_volts["std"],
        "worst_seed": in_volts["worst_seed"], "worst_mv": 1e3 * (in_volts["worst"] - in_volts["mean"]),
        "upper_code": float(np.mean([run["tracks"][slicer]["upper"] for run in tracked])),
        "lower_code": float(np.mean([run["tracks"][slicer]["lower"] for run in tracked])),
        "fractional_error_mv": 1e3 * float(np.mean([threshold_error_v(model, slicer, centre_v, midpoint)
                                                    for midpoint in midpoints])),
        "rounding_mismatches": sum(1 for run in tracked
                                   if rounded(run["tracks"][slicer]["midpoint"]) != run["codes"][f"tap_{slicer}"])})

    # spread left when the neighbours' phase is held
    groups = {}
    for run, volts in zip(tracked, code_volts(model.tap_v, midpoints)):
        if run.get("aggressor_phase") is not None:
            groups.setdefault(run["aggressor_phase"], []).append(volts)
    figures["phases"] = len(groups)
    figures["phase_repeats"] = sum(len(values) for values in groups.values() if len(values) > 1)
    within = pooled_std(groups)
    if within is not None:
        figures["same_phase_mv_std"] = 1e3 * within
        figures["same_phase_three_sigma_mv"] = 3e3 * within
    return figures


def summary(model, setting, runs):
    centres = {slicer: logic.eye_centre(model, slicer, setting)["centre_v"] for slicer in SLICERS}
    return {slicer: dict(slicer_figures(model, slicer, centres[slicer], runs), centre_mv=1e3 * centres[slicer])
            for slicer in SLICERS}


def check_run(run):
    if not isinstance(run, dict) or any(key not in run for key in RESULT_KEYS):
        raise SeedRunError(f"a run result lacks {', '.join(key for key in RESULT_KEYS if key not in (run or {}))}")
    if not isinstance(run["tracks"], dict) or any(f"tap_{slicer}" not in run["codes"] for slicer in SLICERS):
        raise SeedRunError(f"seed {run['seed']}: garbled result")


def troubles(runs):
    """Flags and environment failures of the runs, as text."""
    found = []
    for run in runs:
        for item in run["flags"] + run["failures"]:
            found.append(f"seed {run['seed']}: {item}")
    return found


# the command

def cold_codes(inputs, folder, noise_rms_v):
    cold = logic.train(inputs, folder, seed=COLD_SEED, noise_rms_v=noise_rms_v)
    problems = cold["flags"] + cold["failures"]
    if problems:
        raise SeedRunError(f"cold training at seed {COLD_SEED}: {'; '.join(problems)}")
    return logic.held(cold["codes"])


def report(figures, say=print):
    for slicer in SLICERS:
        found = figures[slicer]
        say(f"# slicer_{slicer}")
        for name in ("runs", "tracked_runs", "midpoint_code", "midpoint_code_std", "midpoint_mv", "midpoint_mv_std",
                     "three_sigma_mv", "worst_seed", "worst_mv", "code_mode", "codes_off_mode", "centre_mv",
                     "threshold_error_mv", "fractional_error_mv", "upper_code", "lower_code", "rounding_mismatches",
                     "phases", "phase_repeats", "same_phase_mv_std", "same_phase_three_sigma_mv"):
            if name not in found:
                say(f"# {slicer}_{name} not reached")
                continue
            value = found[name]
            text = f"{value:.4f}" if isinstance(value, float) else str(value)
            say(f"{slicer}_{name} = {text}")
        for name, what in (("three_sigma_mv", "over every run"), ("same_phase_three_sigma_mv",
                                                                  "with the neighbours' phase held")):
            if name in found:
                verdict = "within" if found[name] <= SHARE_MV else "over"
                say(f"# slicer_{slicer}: 3 sigma {what} {found[name]:.2f} mV, {verdict} the {SHARE_MV:.0f} mV share")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Threshold training over many seeds of the link model")
    parser.add_argument("model", help="model parameters (JSON)")
    parser.add_argument("--runs", type=int, default=RUNS)
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs at once, at most 4")
    parser.add_argument("--folder", help="work folder (default: seeds under the run folder)")
    parser.add_argument("--noise", type=float, default=Assumptions().noise_rms_v, help="slicer noise, V rms")
    parser.add_argument("--seed", type=int, help="run this one seed in --folder with --codes, and stop")
    parser.add_argument("--codes", help="held codes as JSON, with --seed")
    arguments = parser.parse_args(argv)

    try:
        inputs = logic.load_parameters(arguments.model)
        lengths = track_lengths()
        if arguments.seed is not None:
            if arguments.folder is None or arguments.codes is None:
                raise SeedRunError("--seed needs --folder and --codes")
            folder = Path(arguments.folder)
            result = one_run(inputs, folder, json.loads(arguments.codes), arguments.seed, arguments.noise, lengths)
            (folder / RESULT_NAME).write_text(json.dumps(result, indent=1))
            return 0
        if arguments.runs < 2:
            raise SeedRunError("at least two runs are needed for a spread")
        if not 1 <= arguments.jobs <= JOBS:
            raise SeedRunError(f"--jobs must lie in 1..{JOBS}")
        model = LinkModel.from_dict(inputs)
        base = work_folder(arguments.folder, "seeds")
        started = time.time()
        codes = cold_codes(inputs, base / "cold", arguments.noise)
        print(f"# held codes from the cold training at seed {COLD_SEED}: {codes}", flush=True)
        model_path = Path(arguments.model).resolve()
        tasks = []
        for index in range(arguments.runs):
            seed = seed_of(index)
            folder = base / f"seed_{seed:03d}"
            tasks.append((folder, worker_command(model_path, folder, codes, seed, arguments.noise)))
        runs = run_all(tasks, arguments.jobs)
        for run in runs:
            check_run(run)
        figures = summary(model, codes["setting"], runs)
    except (SeedRunError, logic.LogicRunError, ModelInputError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"# model {arguments.model}, seeds {seed_of(0)} to {seed_of(arguments.runs - 1)}, "
          f"noise {1e3 * arguments.noise:.1f} mV rms, steps {' and '.join(STEPS)}", flush=True)
    report(figures)
    print(f"cpu_s = {process_cpu_s():.1f}")
    print(f"cpu_s_per_run = {np.mean([run['cpu_s'] for run in runs]):.2f}")
    print(f"# wall {time.time() - started:.0f} s", flush=True)
    problems = troubles(runs)
    for problem in problems:
        print(f"# {problem}", file=sys.stderr)
    if problems:
        print(f"error: {len(problems)} flags or environment failures in the runs", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
