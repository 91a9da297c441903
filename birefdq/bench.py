"""Command benches: python -m birefdq.bench model|lane|dqs_delay."""

import json
import os
import sys
import time

import numpy as np

from . import driver, spice, strobe, training
from .blocks import block_measurements, read_channel, train_zq, zq_tables
from .lane import READ_VECTORS, UI, read_figures, run_lane, write_figures
from .model import LinkModel


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def build_model():
    """Block benches, ZQ on the model, then the read channel at the trained termination."""
    blocks = block_measurements()
    zq = train_zq(blocks["zq"])
    blocks["channel"] = read_channel(blocks["driver"]["pu_ohm"][zq.codes["pu_code"]] / 4)
    keep(blocks, zq.codes["pd_code"])
    return LinkModel.from_dict(blocks), blocks


def keep(blocks, pd_code):
    """The model's inputs, written beside the run for later study; no bench reads them."""
    def plain(value):
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items() if not callable(item)}
        if isinstance(value, (list, tuple, np.ndarray)):
            return [plain(item) for item in value]
        return float(value) if isinstance(value, (np.floating, np.integer)) else value

    data = plain(blocks)
    data["zq"]["pu"] = {str(pd_code): plain(blocks["zq"]["pu"](pd_code))}
    (spice.run_folder(".") / "model_inputs.json").write_text(json.dumps(data))


def model_figures(model, result):
    codes = result.codes
    for name, value in codes.items():
        if value is not None:
            say(name, value)
    say("training_wclk", result.total_clocks)
    for step, clocks in result.clocks.items():
        say(f"{step}_wclk", clocks)
    say("flags", len(result.flags))
    sampling = {slicer: model.sampling(slicer, codes["setting"]) for slicer in "rf"}
    for slicer in "rf":
        say(f"model_sample_{slicer}_offset_ps", sampling[slicer]["less_centre_s"] * 1e12)
        say(f"sweep_bit_{slicer}", sampling[slicer]["bit_offset"])
    say("sweep_offset_ps", sampling["r"]["less_centre_s"] * 1e12)
    say("model_eye_height_mv", 1e3 * model.eye_height())
    eye = model.statistical_eye()
    say("model_stat_eye_height_mv", 1e3 * eye["height_v"])
    say("model_stat_eye_width_ui", eye["width_ui"])
    impedance = model.impedances(codes["pu_code"], codes["pd_code"])
    say("model_pullup_ohm", impedance["pull_up"])
    say("model_pulldown_ohm", impedance["pull_down"])
    say("model_termination_ohm", impedance["termination"])


def lane():
    corner = spice.corner()
    model, blocks = build_model()
    result = training.train(model)
    model_figures(model, result)
    codes = result.codes
    read_waves, write_waves, cpu, stop = run_lane(codes)
    read = read_figures(read_waves, blocks, corner)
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
    lane_height = read["eye"]["height_v"]
    model_height = model.eye_height()
    say("model_eye_error_pct", 100 * abs(model_height - lane_height) / max(abs(lane_height), 1e-6))
    for slicer in "rf":
        say(f"sample_{slicer}_offset_ps", read["offsets"][slicer] * 1e12)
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


def model_bench():
    model, _ = build_model()
    result = training.train(model)
    model_figures(model, result)


def dqs_delay_bench():
    folder = spice.run_folder("dqs_delay")
    tables = strobe.delay_tables(folder / "line")
    figures = strobe.dqs_delay_figures(tables[0])
    for name, value in figures.items():
        if np.ndim(value):
            for index, item in enumerate(value):
                say(f"{name}_{index + 1}", item)
        else:
            say(name, value)
    path = strobe.dqs_path(folder, tables=tables)
    say("path_min_ps", path["path_min_ps"])


def zq_bench():
    result = train_zq(zq_tables())
    codes = result.codes
    say("pd_code", codes["pd_code"])
    say("pu_code", codes["pu_code"])
    say("zq_wclk", result.clocks["zq_pd"] + result.clocks["zq_pu"])
    say("flags", len(result.flags))
    impedance = driver.driver_impedance(spice.run_folder("impedance"), codes["pu_code"], codes["pd_code"])
    for name in ("pullup_ohm", "pulldown_ohm", "termination_ohm"):
        say(name, impedance[name])


def main(argv):
    benches = {"model": model_bench, "lane": lane, "dqs_delay": dqs_delay_bench, "zq": zq_bench}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python -m birefdq.bench {'|'.join(benches)}", file=sys.stderr)
        return 2
    if "SIGNOFF_HEADER" not in os.environ:
        note("development run at typical, not under signoff")
    started = time.time()
    benches[argv[1]]()
    note(f"wall {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
