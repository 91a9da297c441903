"""Command benches (python -m birefdq.bench NAME) and the logic bench's parameter files (params)."""

import functools
import json
import os
import sys
import time
from pathlib import Path

import numpy as np
from scipy import stats

from . import driver, idle, logic, package, spice, stateye, stimulus, strobe
from .blocks import block_measurements, read_channel, zq_tables
from .lane import (LANE_BITS, LAUNCH_VECTORS, READ_VECTORS, SETTLE_BITS, UI, WRITE_START, launch_margins,
                   read_figures, run_copy, run_lane, stop_time, write_eye, write_figures)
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


def build_model(pu_codes=(), stop_on_flags=False, decisions=False):
    """The logic's ZQ steps, then the other block benches, then the read channel at the codes found.

    pu_codes lists the pd_codes whose pull-up tables are kept beside the one
    at the trained code. With stop_on_flags a flagged ZQ training raises
    ZqFlagged before the other blocks run, since nothing may stand on it.
    decisions asks the path deck for the slicers' decision delays.
    """
    zq = zq_tables()
    codes, tables, flags = train_zq(spice.corner().vddq, zq)
    if flags and stop_on_flags:
        raise ZqFlagged(codes, flags)
    blocks = block_measurements(zq_pd=zq["pd"], decisions=decisions)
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


def model_heights(model, codes, ranges=None, raw=False):
    """The model's eye at each slicer's trained sampling instant, on the lane's own streams.

    With raw, the slicer input's own eye, without the aperture or the offsets.
    """
    victim, aggressors = lane_streams()
    heights = {}
    for slicer in "rf":
        first, last = ranges[slicer] if ranges else (SETTLE_BITS, LANE_BITS - 3)
        heights[slicer] = model.slicer_eye(slicer, codes["setting"], codes[f"tap_{slicer}"], victim, aggressors,
                                           first, last, raw=raw)["height_v"]
    return heights


def wrapped(seconds):
    return (seconds + UI / 2) % UI - UI / 2


def agreement(model, codes, read):
    """Model against lane: worse slicer's raw input eye at its sampling instants, and each instant less eye centre.

    The lane's heights are the slicer input's own levels at its clock
    crossings plus the decision delay from the path deck, so the model's side
    is its own input level at its clock plus the aperture bench's delay, with
    no aperture window and no offsets. Neither side then holds the other's
    block values.
    """
    ranges = {slicer: (read["heights"][slicer]["first"], read["heights"][slicer]["last"]) for slicer in "rf"}
    modelled = model_heights(model, codes, ranges, raw=True)
    lane_height = min(read["heights"][slicer]["height_v"] for slicer in "rf")
    model_height = min(modelled.values())
    samples = {slicer: model.sampling(slicer, codes["setting"])["less_centre_s"] for slicer in "rf"}
    differences = {slicer: wrapped(read["offsets"][slicer] - samples[slicer]) for slicer in "rf"}
    return {"lane_height_v": lane_height, "model_height_v": model_height, "model_heights_v": modelled,
            "error_pct": 100 * abs(model_height - lane_height) / max(abs(lane_height), 1e-6),
            "model_samples_s": samples, "sample_errors_s": differences,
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
        say("idle_pad_leakage_ua", wake["idle_currents_ua"]["pads"])
    say("training_flags", len(flags))
    for flag in flags:
        note(f"flag {flag}")
    sampling = {slicer: model.sampling(slicer, codes["setting"]) for slicer in "rf"}
    for slicer in "rf":
        say(f"model_sample_{slicer}_offset_ps", sampling[slicer]["less_centre_s"] * 1e12)
        say(f"model_clock_{slicer}_offset_ps", sampling[slicer]["clock_less_centre_s"] * 1e12)
        say(f"sweep_bit_{slicer}", sampling[slicer]["bit_offset"])
    say("sweep_offset_ps", sampling["r"]["less_centre_s"] * 1e12)
    # dqs_delay prints the same at setting 0, where the path is shortest
    say("path_vdd_trained_ps_per_pct", strobe.path_sensitivity(spice.run_folder("strobe_supply"), codes["setting"]))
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


def statistical_figures(model, codes, jitter_edges=stateye.NOISY_EDGES, prefix=""):
    """Byte-wide statistical eye with the slicer noise and strobe jitter measured at this corner.

    The eye is read at its own best phase and at each slicer's trained setting
    and tap. prefix goes in front of every figure name and run folder.
    """
    done = spice.in_parallel({
        "noise": lambda: stateye.slicer_noise(spice.run_folder(f"{prefix}slicer_noise"), model.window_s),
        "jitter": lambda: stateye.strobe_jitter(spice.run_folder(f"{prefix}strobe_jitter"), codes["pu_code"],
                                                codes["setting"], edges=jitter_edges)})
    noise, jitter = done["noise"], done["jitter"]
    eye = stateye.byte_eye(model, noise["noise_rms_v"], jitter["jitter_rms_s"],
                           points=stateye.trained_points(model, codes))
    trained = eye["trained"]
    eye_figures(eye, prefix)
    say(f"{prefix}noise_rms_mv", 1e3 * eye["noise_rms_v"])
    say(f"{prefix}jitter_rms_ps", 1e12 * jitter["jitter_rms_s"])
    say(f"{prefix}jitter_rms_low_ps", 1e12 * jitter["jitter_low_s"])
    say(f"{prefix}jitter_rms_high_ps", 1e12 * jitter["jitter_high_s"])
    say(f"{prefix}strobe_jitter_edges", jitter["jitter_edges"])
    for clock in ("clk_r", "clk_f"):
        say(f"{prefix}strobe_jitter_{clock}_rms_ps", 1e12 * jitter[f"{clock}_rms_s"])
    say(f"{prefix}strobe_jitter_next_edge_correlation", jitter["next_edge_correlation"])
    say(f"{prefix}strobe_jitter_cpu_s", jitter["cpu_s"])
    say(f"{prefix}strobe_crosstalk_jitter_rms_ps", 1e12 * eye["crosstalk_jitter_rms_s"])
    sigmas = stats.norm.isf(eye["ber"])
    note(f"statistical eye, a model estimate at {eye['ber']:g}: height on {eye['height_line']}, width on "
         f"{eye['width_line']} at its best phase; at the trained setting {codes['setting']} and taps "
         f"{codes['tap_r']} / {codes['tap_f']}, height on {trained['height_line']}, width on "
         f"{trained['width_line']} (line / slicer)")
    note(f"noise_rms_mv from .noise of the slicer pair over a {1e12 * noise['window_s']:.0f} ps window; "
         f"jitter_rms_ps from {jitter['jitter_edges']} noisy edges of clk_r and clk_f in one run with "
         f"{1e3 * jitter['supply_rms_v']:g} mV rms on VDD (seed {jitter['seed']}) and on VDDQ (seed "
         f"{jitter['vddq_seed']}) at setting {jitter['setting']}, {100 * jitter['confidence']:.0f} % interval "
         f"{1e12 * jitter['jitter_low_s']:.1f} to {1e12 * jitter['jitter_high_s']:.1f} ps on that count, and taken "
         f"as Gaussian out to {sigmas:.1f} sigma")
    return {"noise": noise, "jitter": jitter, "eye": eye}


def eye_figures(eye, prefix):
    say(f"{prefix}model_stat_eye_height_mv", 1e3 * eye["height_v"])
    say(f"{prefix}model_stat_eye_width_ui", eye["width_ui"])
    say(f"{prefix}model_stat_eye_trained_height_mv", 1e3 * eye["trained"]["height_v"])
    say(f"{prefix}model_stat_eye_trained_width_ui", eye["trained"]["width_ui"])


def trained_model(statistical=True, wake_up=True, decisions=False):
    model, inputs, zq_codes, zq_flags = build_model(stop_on_flags=True, decisions=decisions)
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


def jitter_bench():
    # the cold-trained codes set the jitter run, so the idle exit is left out
    model, _, cold, _ = trained_model(wake_up=False)
    note(f"again with a jitter run of {stateye.LONG_EDGES} noisy edges")
    found = statistical_figures(model, cold["codes"], stateye.LONG_EDGES, prefix="long_")
    note("and with the upper end of that run's interval")
    eye_figures(stateye.byte_eye(model, found["noise"]["noise_rms_v"], found["jitter"]["jitter_high_s"],
                                 points=stateye.trained_points(model, cold["codes"])), "long_high_")


# transistor lane

def lane(supply=None, prefix="lane"):
    corner = spice.corner()
    # the lane runs at the cold-trained codes and measures its own eye, so the idle exit and the
    # statistical eye are left to the model bench
    model, inputs, cold, flags = trained_model(statistical=False, wake_up=False, decisions=True)
    if flags:
        raise TrainingFlagged(f"training raised {', '.join(flags)}; the transistor lane is not run on it")
    codes = cold["codes"]
    check_selects(cold["selects"], codes)
    read_waves, write_waves, cpu, stop = run_lane(codes, prefix=prefix, supply=supply)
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
        say(f"decision_{slicer}_ps", read["delays"][slicer] * 1e12)
        say(f"sample_{slicer}_offset_ps", read["offsets"][slicer] * 1e12)
        say(f"clock_{slicer}_offset_ps", read["clock_offsets"][slicer] * 1e12)
        say(f"lane_sample_eye_{slicer}_raw_mv", 1e3 * read["heights"][slicer]["height_v"])
    match = agreement(model, codes, read)
    for slicer in "rf":
        say(f"model_sample_eye_{slicer}_raw_mv", 1e3 * match["model_heights_v"][slicer])
        say(f"sample_{slicer}_error_ps", 1e12 * match["sample_errors_s"][slicer])
    say("lane_sample_eye_raw_mv", 1e3 * match["lane_height_v"])
    say("model_sample_eye_raw_mv", 1e3 * match["model_height_v"])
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
    return read_waves, read, inputs, codes


def write_launch():
    """The lane's write copy with tx_nibble launched by kit flops on tx_clk, at this corner's trained ZQ codes."""
    corner = spice.corner()
    codes, _, flags = train_zq(corner.vddq, zq_tables())
    say("pd_code", codes["pd_code"])
    say("pu_code", codes["pu_code"])
    say("zq_flags", len(flags))
    if flags:
        raise TrainingFlagged(f"ZQ training raised {', '.join(flags)}; the write is not run on it")
    sent = prbs7(LANE_BITS, stimulus.SEEDS["write"])
    lines = stimulus.launch_stimulus(sent, WRITE_START, corner.vdd, corner.vddq)
    stop = stop_time(LANE_BITS)
    waves, cpu = run_copy("write", codes, lines, LAUNCH_VECTORS, stop, folder=spice.run_folder("write_launch"))
    write = write_figures(waves, corner)
    eye = write_eye(waves, write)
    margins = launch_margins(waves, corner.vdd, WRITE_START)
    say("errors", write["errors"])
    say("bits", write["compared"])
    say("write_eye_height_mv", 1e3 * eye["height_v"])
    say("write_eye_width_ui", eye["width_ui"])
    say("launch_setup_ps", 1e12 * margins["setup_s"])
    say("launch_hold_ps", 1e12 * margins["hold_s"])
    say("launch_changes", margins["changes"])
    say("cpu_s_per_bit", cpu / (stop / UI))
    note(f"tx_clk from {stimulus.TX_CLOCK} through sg13g2_buf_2 and sg13g2_buf_4 into four sg13g2_dfrbp_1; "
         "launch_setup is the worst time from a nibble change at txser to the next rise of ph0, launch_hold the "
         "worst from the fall of ph90 before it; the eye is at the DRAM pad at the decision phase")


def supply_noise_bench(rms=package.NOISE_RMS_V, prefix="supply_noise"):
    waves, read, inputs, codes = lane(functools.partial(package.packaged, rms=rms), prefix)
    for copy in ("read", "write"):
        for name, value in package.ripple(spice.run_folder(f"{prefix}_{copy}")).items():
            say(f"{copy}_{name}_mv", 1e3 * value)

    # each slicer's reference against the VDDQ ripple, both as the slicer's decisions start
    found = package.probes(spice.run_folder(f"{prefix}_read"), "read")
    heights, clocks = package.referred_heights(waves, found, inputs, codes, read["eye"]["centre_phase_s"])
    vddq = spice.corner().vddq
    for slicer in "rf":
        say(f"referred_sample_eye_{slicer}_mv", 1e3 * heights[slicer]["height_v"])
        reference = package.before_edges(found["time"], found[f"ref_{slicer}"], clocks[slicer])
        say(f"reference_{slicer}_ripple_mv", 1e3 * np.std(reference))
        fraction = float(inputs["ladder"]["tap_v"][codes[f"tap_{slicer}"]]) / vddq
        ripple = package.before_edges(found["time"], found["ripple_vddq"], clocks[slicer])
        say(f"reference_{slicer}_follow", package.follow(reference, ripple, fraction))
    say("referred_sample_eye_height_mv", 1e3 * min(height["height_v"] for height in heights.values()))
    note(package.description(rms))
    note("referred_sample_eye takes din against each slicer's own reference node as it stood 20 ps before the "
         "slicer's clock crossing; reference_ripple and reference_follow (the share of the VDDQ ripple, scaled to the "
         "tap's fraction of VDDQ, that the reference follows) are read at the same points")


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
    for setting, error in strobe.spacing_errors(done["path"]).items():
        say(f"clock_spacing_error_ps_{setting}", error)
        for block, share in done["path"]["shares"][setting].items():
            say(f"clock_spacing_{block}_ps_{setting}", share)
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
    benches = {"model": model_bench, "lane": lane, "dqs_delay": dqs_delay_bench, "zq": zq_bench,
               "jitter": jitter_bench, "write_launch": write_launch, "supply_noise": supply_noise_bench,
               "supply_quiet": lambda: supply_noise_bench(0.0, "supply_quiet")}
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
