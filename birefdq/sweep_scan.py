"""The strobe sweep of dq_logic over shifts of the strobe path, on the link model without noise."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import logic
from .model import LinkModel, ModelInputError
from .seeds import SeedRunError, run_all, work_folder

SHIFTS_PS = tuple(range(-420, 421, 10))
CORNERS = {"typical": logic.MODEL_PARAMETERS, "fast": logic.FAST_PARAMETERS}
JOBS = 2
THREAD_VARIABLES = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")
RESULT_NAME = "sweep.json"


def classify(result):
    """no_window, coarse_change (an end bounded by a coarse change), other (any other miss) or bounded."""
    if result["failures"]:
        return "other"
    if "dqs:no_window" in result["flags"]:
        return "no_window"
    misses = logic.judge_sweep_bounds(result)
    if any("coarse change" in miss for miss in misses):
        return "coarse_change"
    return "other" if misses else "bounded"


def one_run(inputs, folder, shift_ps, rtl):
    model = LinkModel.from_dict(logic.shift_strobe(inputs, shift_ps))
    near = logic.nearest_codes(model)
    codes = {"pd_code": near["pd_code"], "pu_code": near["pu_code_termination"]}
    result = logic.train(inputs, folder, steps=("dqs",), codes=codes, noise_rms_v=0.0, strobe_shift_ps=shift_ps,
                         rtl=rtl)
    setting = result["sweep_setting"]
    sampling = None
    if setting is not None and "dqs:no_window" not in result["flags"]:
        sampling = {slicer: 1e12 * float(model.sampling(slicer, setting)["less_centre_s"]) for slicer in ("r", "f")}
    return {"shift_ps": shift_ps, "setting": setting, "window": result["sweep_window"], "flags": result["flags"],
            "failures": result["failures"], "measured": result["sweep_measured"],
            "misses": logic.judge_sweep_bounds(result), "outcome": classify(result),
            "sampling_ps": sampling, "sweep_wclk": result["steps_wclk"].get("dqs")}


def worker_command(model_path, folder, shift_ps, rtl):
    return [sys.executable, "-m", "birefdq.sweep_scan", "--shift", repr(shift_ps), "--folder", str(folder),
            "--rtl", str(rtl), "--model", str(model_path)]


def summary(runs):
    counts = {outcome: 0 for outcome in ("bounded", "coarse_change", "no_window", "other")}
    for run in runs:
        counts[run["outcome"]] += 1
    worst = [max(abs(value) for value in run["sampling_ps"].values()) for run in runs
             if run["outcome"] == "bounded" and run["sampling_ps"]]
    return {"shifts": len(runs), **counts,
            "coarse_change_shifts_ps": [run["shift_ps"] for run in runs if run["outcome"] == "coarse_change"],
            "no_window_shifts_ps": [run["shift_ps"] for run in runs if run["outcome"] == "no_window"],
            "other_shifts_ps": [run["shift_ps"] for run in runs if run["outcome"] == "other"],
            "bounded_worst_sampling_ps": round(max(worst), 1) if worst else None}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strobe sweep over shifts of the strobe path")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--rtl", default=str(logic.RTL), help="folder of the logic's sources")
    parser.add_argument("--typical", default=str(CORNERS["typical"]), help="typical model parameters (JSON)")
    parser.add_argument("--fast", default=str(CORNERS["fast"]), help="fast model parameters (JSON)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at once, at most {JOBS}")
    parser.add_argument("--folder", help="work folder (default: sweep_scan under the run folder)")
    parser.add_argument("--shift", type=float, help="run this one shift (ps) in --folder on --model, and stop")
    parser.add_argument("--model", help="model parameters (JSON), with --shift")
    arguments = parser.parse_args(argv)

    try:
        if arguments.shift is not None:
            if arguments.folder is None or arguments.model is None:
                raise SeedRunError("--shift needs --folder and --model")
            folder = Path(arguments.folder)
            result = one_run(logic.load_parameters(arguments.model), folder, arguments.shift, arguments.rtl)
            (folder / RESULT_NAME).write_text(json.dumps(result, indent=1))
            return 0
        if not 1 <= arguments.jobs <= JOBS:
            raise SeedRunError(f"--jobs must lie in 1..{JOBS}")
        base = work_folder(arguments.folder, "sweep_scan")
        rtl = Path(arguments.rtl).resolve()
        # one thread a run, or numpy's BLAS takes a second core per job
        for name in THREAD_VARIABLES:
            os.environ[name] = "1"
        started = time.time()
        figures = {}
        paths = {"typical": arguments.typical, "fast": arguments.fast}
        for corner in arguments.corners:
            model_path = Path(paths[corner]).resolve()
            logic.load_parameters(model_path)
            tasks = [(base / corner / f"shift_{shift:+04d}", worker_command(model_path, base / corner /
                                                                            f"shift_{shift:+04d}", shift, rtl))
                     for shift in SHIFTS_PS]
            runs = run_all(tasks, arguments.jobs, RESULT_NAME)
            figures[corner] = summary(runs)
            (base / f"{corner}.json").write_text(json.dumps({"rtl": str(rtl), "model": str(model_path),
                                                             "summary": figures[corner], "runs": runs}, indent=1))
    except (SeedRunError, logic.LogicRunError, ModelInputError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"# rtl {rtl}, shifts {SHIFTS_PS[0]} to {SHIFTS_PS[-1]} ps in {SHIFTS_PS[1] - SHIFTS_PS[0]} ps steps, "
          f"sweep only, no noise", flush=True)
    for corner, found in figures.items():
        for name in ("shifts", "bounded", "coarse_change", "no_window", "other", "bounded_worst_sampling_ps"):
            print(f"{corner}_{name} = {found[name]}")
        for name in ("coarse_change_shifts_ps", "no_window_shifts_ps", "other_shifts_ps"):
            print(f"# {corner} {name}: {' '.join(f'{shift:+.0f}' for shift in found[name]) or 'none'}")
    print(f"# wall {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
