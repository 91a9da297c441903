"""ZQ steps of dq_logic with flipped comparator decisions, over many seeds of the committed model tables."""

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import logic, seeds
from .spice import process_cpu_s
from .model import ZQ_CODES, LinkModel, ModelInputError

FIRST_SEED = 1
LAST_SEED = 100
JOBS = 2
FLIP = logic.FLIP_FRACTION
ZQ_RESET_CODE = 16
DOCUMENT = logic.ROOT / "doc" / "zq_flips.rst"


class ZqFlipsError(RuntimeError):
    pass


# what the model says is right

def answers(model, pd_code):
    """The model's pd_code (pull-down nearest 40 ohm), and its pu_code at pd_code (pull-up nearest that pull-down)."""
    for name in ("pd_ohm", "pu_ohm"):
        table = np.asarray(getattr(model, name), dtype=float)
        if table.shape != (ZQ_CODES,) or not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ValueError(f"{name} must hold {ZQ_CODES} positive resistances")
    if not 0 <= pd_code < ZQ_CODES:
        raise ValueError(f"pd_code {pd_code} outside 0..{ZQ_CODES - 1}")
    pull_up = int(np.argmin(np.abs(np.asarray(model.pu_ohm, dtype=float) - model.pd_ohm[pd_code])))
    return {"pd_code": logic.nearest_codes(model)["pd_code"], "pu_code": pull_up}


def judge(model, run):
    """How far the codes of one seed lie from the model's answers, and whether either is off by more than one."""
    for key in ("seed", "pd_code", "pu_code"):
        if key not in run:
            raise ZqFlipsError(f"a run lacks {key}")
    if run["pu_code"] is None:
        return {"seed": run["seed"], "pd_off": None, "pu_off": None, "miss": None}
    right = answers(model, run["pd_code"])
    pd_off = run["pd_code"] - right["pd_code"]
    pu_off = run["pu_code"] - right["pu_code"]
    return {"seed": run["seed"], "pd_off": pd_off, "pu_off": pu_off, "miss": abs(pd_off) > 1 or abs(pu_off) > 1}


def summary(model, runs):
    """Counts over the seeds, the word clocks of each step and the runs that could not be judged."""
    if not runs:
        raise ZqFlipsError("no runs")
    judged = [judge(model, run) for run in runs]
    done = [item for item in judged if item["miss"] is not None]
    figures = {"runs": len(runs), "judged": len(done),
               "misses": sum(item["miss"] for item in done),
               "pd_misses": sum(abs(item["pd_off"]) > 1 for item in done),
               "pu_misses": sum(abs(item["pu_off"]) > 1 for item in done),
               "missed_seeds": [item["seed"] for item in done if item["miss"]],
               "unjudged_seeds": [item["seed"] for item in judged if item["miss"] is None],
               "flagged_seeds": [run["seed"] for run in runs if run["flags"]],
               "failed_seeds": [run["seed"] for run in runs if run["failures"]]}
    for step in ("zq_pd", "zq_pu"):
        lengths = [run["steps_wclk"][step] for run in runs if step in run["steps_wclk"]]
        figures[f"{step}_wclk"] = (min(lengths), max(lengths)) if lengths else None
    for key in ("pd_off", "pu_off"):
        offsets = [item[key] for item in done]
        figures[key] = {value: offsets.count(value) for value in sorted(set(offsets))}
    decisions = sum(run["decisions"]["comparator"] for run in runs)
    figures["flipped_fraction"] = sum(run["decisions"]["comparator_flipped"] for run in runs) / max(decisions, 1)
    return figures


# one seed

def one_seed(inputs, folder, seed):
    """The pull-down step, then the pull-up step at the pd_code found, both with a quarter of the decisions flipped."""
    tables = {"zq": inputs["zq"]}
    down = logic.train(tables, Path(folder) / "pd", steps=("zq_pd",), flip=FLIP, seed=seed)
    run = {"seed": seed, "pd_code": down["codes"]["pd_code"], "pu_code": None, "flags": list(down["flags"]),
           "failures": list(down["failures"]), "steps_wclk": {"zq_pd": down["steps_wclk"].get("zq_pd")},
           "decisions": dict(down["decisions"]), "error": None}
    try:
        up = logic.train(tables, Path(folder) / "pu", steps=("zq_pu",), flip=FLIP, seed=seed,
                         codes={"pd_code": run["pd_code"], "pu_code": ZQ_RESET_CODE})
    except ModelInputError as error:
        run["error"] = str(error)
        return run
    run["pu_code"] = up["codes"]["pu_code"]
    run["flags"] += up["flags"]
    run["failures"] += up["failures"]
    run["steps_wclk"]["zq_pu"] = up["steps_wclk"].get("zq_pu")
    for key in run["decisions"]:
        run["decisions"][key] += up["decisions"][key]
    return run


def worker_command(model_path, folder, seed):
    return [sys.executable, "-m", "birefdq.zq_flips", "--seed", str(seed), "--folder", str(folder), str(model_path)]


# the page

def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=logic.ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "rtl", "birefdq", "tb/logic"], cwd=logic.ROOT,
                           capture_output=True, text=True)
    if found.returncode != 0:
        return "an unknown commit"
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def seeds_text(values):
    return ", ".join(str(value) for value in values) if values else "none"


def offsets_text(counts):
    return ", ".join(f"{value:+d} in {count}" for value, count in counts.items())


def page(figures, pd_answer, model_path, source, cpu_s):
    pd_low, pd_high = figures["zq_pd_wclk"]
    pu_low, pu_high = figures["zq_pu_wclk"] or (None, None)
    rows = [("Seeds run", f"{FIRST_SEED} to {LAST_SEED} ({figures['runs']})"),
            ("Decisions flipped", f"{100 * figures['flipped_fraction']:.1f} %"),
            ("Runs judged", str(figures["judged"])),
            ("Runs more than one code off", str(figures["misses"])),
            ("pd_code more than one code off", str(figures["pd_misses"])),
            ("pu_code more than one code off", str(figures["pu_misses"])),
            ("pd_code less the answer, runs", offsets_text(figures["pd_off"])),
            ("pu_code less the answer, runs", offsets_text(figures["pu_off"])),
            ("Seeds more than one code off", seeds_text(figures["missed_seeds"])),
            ("Seeds not judged (no pull-up table at their pd_code)", seeds_text(figures["unjudged_seeds"])),
            ("Seeds with a flag", seeds_text(figures["flagged_seeds"])),
            ("Seeds with an environment failure", seeds_text(figures["failed_seeds"])),
            ("Pull-down step (word clocks)", f"{pd_low} to {pd_high}"),
            ("Pull-up step (word clocks)", f"{pu_low} to {pu_high}")]
    table = "\n".join(f"   * - {name}\n     - {value}" for name, value in rows)
    design = ("Each ZQ step averages the counter over a fixed window of 128 updates, in which the code moves only "
              "after two more comparator decisions of one sign than of the other, and stores the rounded mean. We "
              "check here how often a quarter of flipped decisions still moves a stored code by more than one code "
              "from the model's answer. Every figure on this page is a model figure, with the logic (``dq_logic``) "
              "in Icarus under the cocotb testbench.")
    method = (f"The run used the comparator tables of ``{model_path}`` at logic commit {source}. For each seed the "
              "pull-down step runs alone from the reset code, and the pull-up step then runs alone from its reset "
              f"code with the pd_code found loaded. Each comparator decision is flipped with probability {FLIP:.2f}, "
              "drawn from the seed. A pd_code is judged against the pull-down nearest 40 ohm in the model's driver "
              f"table (code {pd_answer}), and a pu_code against the pull-up whose resistance lies nearest the "
              "pull-down's at the pd_code found. A seed whose pd_code has no pull-up table in the parameters cannot "
              f"run its pull-up step and is listed as not judged. The run took {cpu_s:.0f} CPU seconds.")
    return (f"ZQ training with flipped decisions\n{'=' * 34}\n\n"
            "This page is written by ``make zq-flips`` (``python -m birefdq.zq_flips``), and its figures come from "
            f"the run named below.\n\n{design}\n\nWhat was run\n{'-' * 12}\n\n{method}\n\nResults\n{'-' * 7}\n\n"
            ".. list-table::\n   :header-rows: 1\n   :widths: 60 40\n\n   * - Figure\n     - Value\n"
            f"{table}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ZQ steps of the logic with flipped decisions over many seeds")
    parser.add_argument("model", nargs="?", default=str(logic.MODEL_PARAMETERS), help="model parameters (JSON)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at once, at most {JOBS}")
    parser.add_argument("--folder", help="work folder (default: zq_flips under the run folder)")
    parser.add_argument("--document", default=str(DOCUMENT), help="page to write")
    parser.add_argument("--seed", type=int, help="run this one seed in --folder, and stop")
    arguments = parser.parse_args(argv)

    started = time.time()
    try:
        inputs = logic.load_parameters(arguments.model)
        if arguments.seed is not None:
            if arguments.folder is None:
                raise ZqFlipsError("--seed needs --folder")
            folder = Path(arguments.folder)
            run = one_seed(inputs, folder, arguments.seed)
            run["cpu_s"] = process_cpu_s()
            (folder / seeds.RESULT_NAME).write_text(json.dumps(run, indent=1))
            return 0
        if not 1 <= arguments.jobs <= JOBS:
            raise ZqFlipsError(f"--jobs must lie in 1..{JOBS}")
        model = LinkModel.from_dict(inputs)
        base = seeds.work_folder(arguments.folder, "zq_flips")
        model_path = Path(arguments.model).resolve()
        tasks = [(base / f"seed_{seed:03d}", worker_command(model_path, base / f"seed_{seed:03d}", seed))
                 for seed in range(FIRST_SEED, LAST_SEED + 1)]
        runs = seeds.run_all(tasks, arguments.jobs)
        figures = summary(model, runs)
        cpu_s = seeds_cpu(base)
        try:
            shown = model_path.relative_to(logic.ROOT)
        except ValueError:
            shown = model_path
        right = logic.nearest_codes(model)["pd_code"]
        Path(arguments.document).write_text(page(figures, right, shown, commit(), cpu_s))
    except (ZqFlipsError, seeds.SeedRunError, logic.LogicRunError, ModelInputError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("runs", "judged", "misses", "pd_misses", "pu_misses", "zq_pd_wclk", "zq_pu_wclk", "pd_off", "pu_off",
                 "missed_seeds", "unjudged_seeds", "flagged_seeds", "failed_seeds"):
        print(f"{name} = {figures[name]}")
    print(f"flipped_fraction = {figures['flipped_fraction']:.3f}")
    print(f"cpu_s = {cpu_s:.1f}")
    print(f"# wall {time.time() - started:.0f} s, page {arguments.document}", flush=True)
    if figures["unjudged_seeds"] or figures["failed_seeds"]:
        print("error: some seeds could not be judged or saw an environment failure", file=sys.stderr)
        return 1
    return 0


def seeds_cpu(base):
    """CPU seconds of the seed processes, from each run's own record."""
    return sum(json.loads((folder / seeds.RESULT_NAME).read_text()).get("cpu_s", 0.0)
               for folder in sorted(Path(base).glob("seed_*")))


if __name__ == "__main__":
    sys.exit(main())
