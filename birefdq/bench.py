"""Command benches: python -m birefdq.bench model|lane|dqs_delay|zq, and params for the logic bench."""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import driver, idle, logic, spice, stateye, stimulus, strobe
from .blocks import block_measurements, read_channel, zq_tables
from .lane import LANE_BITS, READ_VECTORS, SETTLE_BITS, UI, read_figures, run_lane, write_figures
from .model import Assumptions, LinkModel
from .prbs import prbs7

PARAMS_FILE = "tb/logic/model_{corner}.json"
PARAMS_CONFIG = "bench/params.toml"
PARAMS_STEP_S = 5e-12
NOISE_RMS_V = Assumptions().noise_rms_v


class TrainingFlagged(RuntimeError):
    pass


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


# ZQ on the logic

def comparator_inputs(vddq, zq, pu_tables):
    return {"vddq": vddq, "zq": {"pd": zq["pd"], "pu": dict(pu_tables), "sense": zq["sense"]}}


def train_zq(vddq, zq):
    """The logic's ZQ steps on the comparator's decisions: pull-down, then pull-up at the pull-down code found."""
    down = logic.train(comparator_inputs(vddq, zq, {}), spice.run_folder("logic/zq_pd"), steps=("zq_pd",))
    pd_code = down["codes"]["pd_code"]
    tables = {pd_code: zq["pu"](pd_code)}
    up = logic.train(comparator_inputs(vddq, zq, tables), spice.run_folder("logic/zq_pu"), steps=("zq_pu",),
                     codes={"pd_code": pd_code, "pu_code": down["codes"]["pu_code"]})
    codes = {"pd_code": pd_code, "pu_code": up["codes"]["pu_code"]}
    return codes, tables, down["flags"] + up["flags"]


# model build

class ZqFlagged(TrainingFlagged):
    def __init__(self, codes, flags):
        super().__init__(f"ZQ training raised {', '.join(flags)}")
        self.codes, self.flags = codes, flags


def build_model(pu_codes=(), stop_on_flags=False):
    """The logic's ZQ steps, then the other block benches, then the read channel at the codes found.

    pu_codes lists the pd_codes whose pull-up tables are kept beside the one
    at the trained code. With stop_on_flags a flagged ZQ training raises
    ZqFlagged before the other blocks run, since nothing may stand on it.
    """
    zq = zq_tables()
    codes, tables, flags = train_zq(spice.corner().vddq, zq)
    if flags and stop_on_flags:
        raise ZqFlagged(codes, flags)
    blocks = block_measurements(zq_pd=zq["pd"])
    sweeps = {pd_code: (lambda pd_code=pd_code: zq["pu"](pd_code)) for pd_code in pu_codes if pd_code not in tables}
    tables.update(spice.in_parallel(sweeps))
    blocks["zq"] = {"pd": zq["pd"], "pu": {pd_code: tables[pd_code] for pd_code in sorted(tables)},
                    "sense": zq["sense"]}
    blocks["channel"] = read_channel(codes["pu_code"], codes["pd_code"])
    keep(blocks, spice.run_folder(".") / "model_inputs.json")
    return LinkModel.from_dict(blocks), blocks, codes, flags


def plain(value):
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    return value.item() if isinstance(value, np.generic) else value


def keep(blocks, path, **extra):
    """The model's inputs as JSON, with any extra keys first."""
    data = dict(extra)
    data.update(plain(blocks))
    Path(path).write_text(json.dumps(data))


def train_lane(inputs, zq_codes, wake_up=True):
    """Cold training from reset, then (with wake_up) the Vref and termination bench at the held codes and an idle exit."""
    cold = logic.train(inputs, spice.run_folder("logic/cold"), noise_rms_v=NOISE_RMS_V)
    codes = cold["codes"]
    moved = {name: (zq_codes[name], codes[name]) for name in zq_codes if codes[name] != zq_codes[name]}
    if moved:
        raise RuntimeError(f"cold training found other ZQ codes than its ZQ-only run: {moved}")
    if not wake_up:
        return cold, None, None
    wake = idle.idle_exit(spice.run_folder("idle"), (codes["tap_r"], codes["tap_f"]), codes["pu_code"],
                          codes["pd_code"], setting=codes["setting"])
    exit_run = logic.train(inputs, spice.run_folder("logic/exit"), steps=(), codes=codes,
                           idle_settle_wclk=wake["wait_wclk"], idle_exit=True, noise_rms_v=NOISE_RMS_V)
    return cold, wake, exit_run


def check_selects(selects, codes):
    """The select vectors the logic drives are exactly the one-hot codes that the lane deck gets."""
    for slicer in "rf":
        code = codes[f"tap_{slicer}"]
        want = {"tap_on": 1 << code, "tap_off": (1 << 64) - 1 - (1 << code),
                "bank_on": 1 << (code // 8), "bank_off": 0xFF - (1 << (code // 8))}
        for name, value in want.items():
            seen = selects[f"{name}_{slicer}"]
            seen = int(seen, 16) if isinstance(seen, str) else int(seen)
            if seen != value:
                raise RuntimeError(f"{name}_{slicer} is {seen:x} for tap code {code}, expected {value:x}")


# model against lane

def lane_streams(bits=LANE_BITS):
    """The read lane's victim bits and its two neighbours' bits, as the bench DRAM sends them."""
    victim = prbs7(bits, stimulus.SEEDS["read"])
    return victim, [prbs7(bits, stimulus.SEEDS[name]) for name in ("aggressor_1", "aggressor_3")]


def model_heights(model, codes, ranges=None):
    """The model's eye at each slicer's trained sampling instant, on the lane's own streams."""
    victim, aggressors = lane_streams()
    heights = {}
    for slicer in "rf":
        first, last = ranges[slicer] if ranges else (SETTLE_BITS, LANE_BITS - 3)
        heights[slicer] = model.slicer_eye(slicer, codes["setting"], codes[f"tap_{slicer}"], victim, aggressors,
                                           first, last)["height_v"]
    return heights


def wrapped(seconds):
    return (seconds + UI / 2) % UI - UI / 2


def agreement(model, codes, read):
    """Model against lane: worse slicer's eye height at its sampling instants, and each clock less eye centre."""
    ranges = {slicer: (read["heights"][slicer]["first"], read["heights"][slicer]["last"]) for slicer in "rf"}
    modelled = model_heights(model, codes, ranges)
    lane_height = min(read["heights"][slicer]["height_v"] for slicer in "rf")
    model_height = min(modelled.values())
    clocks = {slicer: model.sampling(slicer, codes["setting"])["clock_less_centre_s"] for slicer in "rf"}
    differences = {slicer: wrapped(read["clock_offsets"][slicer] - clocks[slicer]) for slicer in "rf"}
    return {"lane_height_v": lane_height, "model_height_v": model_height, "model_heights_v": modelled,
            "error_pct": 100 * abs(model_height - lane_height) / max(abs(lane_height), 1e-6),
            "model_clocks_s": clocks, "clock_errors_s": differences,
            "sample_error_s": max(abs(value) for value in differences.values())}


def model_figures(model, cold, wake, exit_run, flags, statistical=True):
    codes = cold["codes"]
    for name in ("pd_code", "pu_code", "tap_r", "tap_f", "setting", "slip"):
        say(name, codes[name])
    say("cold_training_wclk", cold["cold_training_wclk"])
    for step, clocks in cold["steps_wclk"].items():
        say(f"{step}_wclk", clocks)
    if wake is not None:
        say("idle_exit_wclk", exit_run["idle_exit_wclk"])
        say("idle_settle_wclk", wake["wait_wclk"])
        for part, seconds in wake["parts"].items():
            say(f"idle_settle_{part}_ns", seconds * 1e9)
        for tap, seconds in wake["tap_time_constants"].items():
            say(f"idle_{tap}_tau_ns", seconds * 1e9)
        say("idle_current_ua", wake["idle_current_ua"])
    say("training_flags", len(flags))
    for flag in flags:
        note(f"flag {flag}")
    sampling = {slicer: model.sampling(slicer, codes["setting"]) for slicer in "rf"}
    for slicer in "rf":
        say(f"model_sample_{slicer}_offset_ps", sampling[slicer]["less_centre_s"] * 1e12)
        say(f"model_clock_{slicer}_offset_ps", sampling[slicer]["clock_less_centre_s"] * 1e12)
        say(f"sweep_bit_{slicer}", sampling[slicer]["bit_offset"])
    say("sweep_offset_ps", sampling["r"]["less_centre_s"] * 1e12)
    say("model_eye_height_mv", 1e3 * model.eye_height())
    heights = model_heights(model, codes)
    for slicer in "rf":
        say(f"model_sample_eye_{slicer}_mv", 1e3 * heights[slicer])
    if statistical:
        statistical_figures(model, codes)
    impedance = model.impedances(codes["pu_code"], codes["pd_code"])
    say("model_pullup_ohm", impedance["pull_up"])
    say("model_pulldown_ohm", impedance["pull_down"])
    say("model_termination_ohm", impedance["termination"])


def statistical_figures(model, codes):
    """Byte-wide statistical eye with the slicer noise and strobe jitter measured at this corner."""
    noise = stateye.slicer_noise(spice.run_folder("slicer_noise"), model.window_s)
    jitter = stateye.strobe_jitter(spice.run_folder("strobe_jitter"), codes["pu_code"], codes["setting"])
    eye = stateye.byte_eye(model, noise["noise_rms_v"], jitter["jitter_rms_s"])
    say("model_stat_eye_height_mv", 1e3 * eye["height_v"])
    say("model_stat_eye_width_ui", eye["width_ui"])
    say("noise_rms_mv", 1e3 * eye["noise_rms_v"])
    say("jitter_rms_ps", 1e12 * eye["jitter_rms_s"])
    say("strobe_crosstalk_jitter_rms_ps", 1e12 * eye["crosstalk_jitter_rms_s"])
    say("strobe_jitter_edges", min(jitter["clk_r_edges"], jitter["clk_f_edges"]))
    note(f"statistical eye, a model estimate at {eye['ber']:g}: height on {eye['height_line']}, width on "
         f"{eye['width_line']}; noise_rms_mv from .noise of the slicer pair over a {1e12 * noise['window_s']:.0f} ps "
         f"window, jitter_rms_ps from {1e3 * jitter['supply_rms_v']:g} mV rms on VDD at setting {codes['setting']}")


def trained_model(statistical=True, wake_up=True):
    model, inputs, zq_codes, zq_flags = build_model(stop_on_flags=True)
    cold, wake, exit_run = train_lane(inputs, zq_codes, wake_up)
    flags = list(zq_flags) + list(cold["flags"]) + list(exit_run["flags"] if exit_run else [])
    model_figures(model, cold, wake, exit_run, flags, statistical)
    return model, inputs, cold, flags


def model_bench():
    try:
        trained_model()
    except ZqFlagged as error:
        # training_flags is the row that judges this; the steps after ZQ are not run on a flagged ZQ
        for name in ("pd_code", "pu_code"):
            say(name, error.codes[name])
        say("training_flags", len(error.flags))
        for flag in error.flags:
            note(f"flag {flag}")
        note("ZQ training flagged, so the model bench stops before the other blocks and the cold training")


# transistor lane

def lane():
    corner = spice.corner()
    # the lane runs at the cold-trained codes and measures its own eye, so the idle exit and the
    # statistical eye are left to the model bench
    model, inputs, cold, flags = trained_model(statistical=False, wake_up=False)
    if flags:
        raise TrainingFlagged(f"training raised {', '.join(flags)}; the transistor lane is not run on it")
    codes = cold["codes"]
    check_selects(cold["selects"], codes)
    read_waves, write_waves, cpu, stop = run_lane(codes)
    read = read_figures(read_waves, inputs, corner, codes)
    write = write_figures(write_waves, corner)

    say("errors", read["errors"] + write["errors"])
    say("read_errors", read["errors"])
    say("write_errors", write["errors"])
    say("bits_each_way", min(read["compared"], write["compared"]))
    say("read_bits", read["compared"])
    say("write_bits", write["compared"])
    say("read_eye_height_mv", 1e3 * read["eye"]["height_v"])
    say("read_eye_width_ui", read["eye"]["width_ui"])
    say("read_eye_level_v", read["eye"]["centre_level_v"])
    for slicer in "rf":
        say(f"sample_{slicer}_offset_ps", read["offsets"][slicer] * 1e12)
        say(f"clock_{slicer}_offset_ps", read["clock_offsets"][slicer] * 1e12)
        say(f"lane_sample_eye_{slicer}_mv", 1e3 * read["heights"][slicer]["height_v"])
        say(f"lane_sample_eye_{slicer}_raw_mv", 1e3 * read["heights"][slicer]["raw_height_v"])
    match = agreement(model, codes, read)
    for slicer in "rf":
        say(f"model_sample_eye_{slicer}_mv", 1e3 * match["model_heights_v"][slicer])
        say(f"clock_{slicer}_error_ps", 1e12 * match["clock_errors_s"][slicer])
    say("lane_sample_eye_height_mv", 1e3 * match["lane_height_v"])
    say("model_sample_eye_height_mv", 1e3 * match["model_height_v"])
    say("model_eye_error_pct", match["error_pct"])
    say("sample_error_ps", 1e12 * match["sample_error_s"])
    say("read_energy_pj_per_bit", read["energy"] * 1e12)
    say("read_energy_path_pj_per_bit", read["energy_parts"][0] * 1e12)
    say("read_energy_strobe_pj_per_bit", read["energy_parts"][1] * 1e12)
    say("simulated_bits", stop / UI)
    eye = read["eye"]
    info = {"vectors": READ_VECTORS, "ui": UI, "sample_r": read["firsts"]["r"], "start": read["window"][0],
            "level_v": eye["centre_level_v"], "height_mv": 1e3 * eye["height_v"], "width_ui": eye["width_ui"],
            "bits": read["compared"], "corner": corner.name}
    (spice.run_folder(".") / "eye.json").write_text(json.dumps(info))
    say("cpu_s_per_bit", cpu / (stop / UI))


# short benches

def dqs_delay_bench():
    folder = spice.run_folder("dqs_delay")
    pullup_code = strobe.termination_code(driver.slice_impedance(folder / "slice")["pu_ohm"])
    done = spice.in_parallel({"line": lambda: strobe.delay_tables(folder / "line"),
                              "path": lambda: strobe.path_anchors(folder, pullup_code),
                              "supply": lambda: strobe.path_sensitivity(folder / "supply")})
    tables = done["line"]
    figures = strobe.dqs_delay_figures(tables[0])
    for name, value in figures.items():
        if np.ndim(value):
            for index, item in enumerate(value):
                say(f"{name}_{index + 1}", item)
        else:
            say(name, value)
    path = strobe.path_samples(tables, done["path"])
    say("path_min_ps", path["path_min_ps"])
    say("path_pad_min_ps", done["path"]["pad_min_ps"])
    say("path_vdd_ps_per_pct", done["supply"])
    # the table's deck leaves the slicers and deser24 off clkbuf; this is what they move the line by
    say("line_load_shift_ps", strobe.load_shift(tables, done["path"]))


def zq_bench():
    codes, _, flags = train_zq(spice.corner().vddq, zq_tables())
    say("pd_code", codes["pd_code"])
    say("pu_code", codes["pu_code"])
    say("pd_spare", driver.codes_to_spare(codes["pd_code"]))
    say("pu_spare", driver.codes_to_spare(codes["pu_code"]))
    say("flags", len(flags))
    for flag in flags:
        note(f"flag {flag}")
    impedance = driver.driver_impedance(spice.run_folder("impedance"), codes["pu_code"], codes["pd_code"])
    for name in ("pullup_ohm", "pulldown_ohm", "termination_ohm"):
        say(name, impedance[name])


def thinned(channel, step_s=PARAMS_STEP_S):
    """Pulse responses on a coarser time grid, to keep the committed file small."""
    t = np.asarray(channel["t"])
    every = max(1, int(round(step_s / (t[1] - t[0]))))
    picked = dict(channel)
    for name in ("t", "victim"):
        picked[name] = np.asarray(channel[name])[::every]
    picked["neighbours"] = [np.asarray(wave)[::every] for wave in channel["neighbours"]]
    return picked


def rounded(value, digits=7):
    if isinstance(value, float):
        return float(f"{value:.{digits}g}")
    if isinstance(value, list):
        return [rounded(item, digits) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    return value


def provenance(corner):
    """The generated_by text of a parameter file: target, command and corner."""
    env = os.environ
    if "SIGNOFF_HEADER" not in env:
        return (f"generated by python -m birefdq.bench params from the block benches at {corner.name} "
                "(development header, outside signoff)")
    parts = [corner.process, f"VDD {corner.vdd:g} V", f"VDDQ {corner.vddq:g} V", f"{corner.temp:g} C"]
    parts += [f"{name} {env[key]}" for name in ("res", "cap", "hbt") if (key := f"SIGNOFF_{name.upper()}") in env]
    return (f"generated by make model-params (signoff sim {PARAMS_CONFIG} params --corner {corner.name}, "
            f"python -m birefdq.bench params) from the block benches at {corner.name} ({', '.join(parts)})")


def params(path=None):
    """Model inputs of this corner for the logic bench, with a pull-up table at every pd_code."""
    corner = spice.corner()
    path = Path(path) if path else spice.ROOT / PARAMS_FILE.format(corner=corner.name)
    _, blocks, codes, flags = build_model(pu_codes=range(driver.CODES))
    missing = [pd_code for pd_code in range(driver.CODES) if pd_code not in blocks["zq"]["pu"]]
    if missing:
        raise RuntimeError(f"no pull-up decisions for pd_code {', '.join(map(str, missing))}")
    blocks["channel"] = thinned(blocks["channel"])
    blocks = rounded(plain(blocks))
    keep(blocks, path, generated_by=provenance(corner), zq_codes=codes, zq_flags=flags)
    note(f"wrote {path}")
    say("pd_code", codes["pd_code"])
    say("pu_code", codes["pu_code"])
    say("pu_tables", len(blocks["zq"]["pu"]))
    say("zq_flags", len(flags))
    for flag in flags:
        note(f"flag {flag}")


def main(argv):
    benches = {"model": model_bench, "lane": lane, "dqs_delay": dqs_delay_bench, "zq": zq_bench}
    usage = f"usage: python -m birefdq.bench {'|'.join(benches)} | params [FILE]"
    if 2 <= len(argv) <= 3 and argv[1] == "params":
        run = lambda: params(Path(argv[2]).resolve() if len(argv) == 3 else None)  # noqa: E731
    elif len(argv) == 2 and argv[1] in benches:
        run = benches[argv[1]]
    else:
        print(usage, file=sys.stderr)
        return 2
    if "SIGNOFF_HEADER" not in os.environ:
        note("development run at typical, not under signoff")
    started = time.time()
    try:
        run()
    except TrainingFlagged as error:
        note(str(error))
        return 1
    note(f"wall {time.time() - started:.0f} s, cpu {spice.process_cpu_s():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
