"""ngspice runs for the project's benches.

Under signoff every run reads the corner's header and the leaf cells from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. Outside signoff (development only) a
typical header and the leaf cells listed in signoff/birefdq.toml are written
into the run folder instead.
"""

import os
import resource
import re
import subprocess
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
    r"could not find a valid modelname|undefined parameter|unknown subckt|no such vector|"
    r"is not available or has zero length",
    re.I | re.M)
_FAILED_MEAS = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddq: float
    temp: float
    seed: str

    @property
    def params(self):
        return {"vdd": self.vdd, "vddq": self.vddq}


def corner():
    """The corner signoff runs us at, or typical while developing."""
    env = os.environ
    if "SIGNOFF_HEADER" in env:
        return Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                      float(env["SIGNOFF_VDDQ"]), float(env["SIGNOFF_TEMP"]), env.get("SIGNOFF_SEED", ""))
    return Corner("typical", "tt", 1.2, 1.2, 27.0, "")


def _config():
    return tomllib.loads((ROOT / "signoff/birefdq.toml").read_text())


def leaf_cells():
    return list(_config()["library"]["cells"])


def model_includes():
    """Model files that the configuration's [spice] include adds to every run."""
    paths = _config().get("spice", {}).get("include", [])
    return [Path(path.replace("$PDK_ROOT", str(KIT.parent))) for path in paths]


def _development_files(folder):
    header = folder / "header.spice"
    models = KIT / "libs.tech/ngspice/models"
    lines = ["* typical, development"]
    lines += [f".lib {models}/{lib}" for lib in (
        "cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ",
        "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt")]
    lines += [f".include {models}/sg13g2_bondpad.lib"] + [f".include {path}" for path in model_includes()]
    lines += [".option seed=1", ".temp 27", ".param vdd=1.2", ".param vddq=1.2"]
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    text = []
    for name in leaf_cells():
        path = ROOT / "cells" / f"{name}.spice"
        if path.exists():
            text.append(path.read_text())
    netlist.write_text("\n".join(text))
    return header, netlist


def deck_preamble(folder):
    """Lines that load the corner's models and the leaf cells."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if "SIGNOFF_HEADER" in os.environ:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    else:
        header, netlist = _development_files(folder)
    return f".include {header}\n.include {netlist}\n.include {STDCELLS}\n"


def process_cpu_s():
    """CPU seconds of this process and of every child it has waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def run_folder(name):
    """A folder of its own for each run, under $SIGNOFF_DIR or runs/."""
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "runs"
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _spiceinit(folder):
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


class Values(dict):
    """Values an ngspice run printed, with the CPU seconds of that run alone."""

    cpu_s = 0.0


def _execute(folder, timeout):
    """ngspice in batch mode on deck.sp; returns its exit code, log and own CPU seconds.

    The child is reaped with wait4, so its CPU time is its own even while
    other runs go on in parallel threads. Output and errors go to files of
    their own, because ngspice buffers the one and not the other.
    """
    out_path, error_path = folder / "ngspice.out", folder / "ngspice.err"
    with open(out_path, "w") as out, open(error_path, "w") as error:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=error,
                                   stdin=subprocess.DEVNULL, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise SimulationError(f"{folder}: ngspice ran past {timeout} s")
    log = out_path.read_text(errors="replace") + error_path.read_text(errors="replace")
    (folder / "ngspice.log").write_text(log)
    out_path.unlink()
    error_path.unlink()
    return process.returncode, log, usage.ru_utime + usage.ru_stime


def run(deck, folder, expect=(), timeout=3600):
    """Runs a deck in batch mode and returns the 'name = number' values it printed.

    Every name in expect must be printed, a failed measure or an ngspice error
    raises SimulationError, and so does a run that exceeds its time-out. The
    result's cpu_s holds the run's CPU seconds, also written to cpu_s in the folder.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    path = folder / "deck.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    code, log, cpu = _execute(folder, timeout)
    (folder / "cpu_s").write_text(f"{cpu:.3f}\n")
    failed = [a or b for a, b in _FAILED_MEAS.findall(log)]
    if failed:
        raise SimulationError(f"{folder}: measures failed: {', '.join(failed)}")
    if code != 0 or _ERROR.search(log):
        line = _ERROR.search(log)
        raise SimulationError(f"{folder}: ngspice failed ({code}): {line.group(0) if line else log[-400:]}")
    values = Values()
    values.cpu_s = cpu
    for line in log.splitlines():
        match = _VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in expect if name.lower() not in values]
    if missing:
        raise SimulationError(f"{folder}: no value printed for {', '.join(missing)}")
    return values


def in_parallel(jobs, workers=None):
    """Runs independent jobs (name to callable) in threads, each starting its own ngspice runs.

    Returns name to result. Every job runs to its end, and the first failure is
    raised after all have finished.
    """
    jobs = dict(jobs)
    workers = workers or int(os.environ.get("BIREFDQ_WORKERS", "3"))
    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except Exception as error:
                failures[name] = error
    if failures:
        name, error = next(iter(failures.items()))
        raise SimulationError(f"{name}: {error}") from error
    return results


def read_wrdata(path, columns):
    """Reads a file of ngspice's wrdata with the given vector names (each vector comes as a time, value pair)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(columns)} vectors")
    result = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        result[name] = data[:, 2 * index + 1]
    return result
