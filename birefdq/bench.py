"""Command benches: python -m birefdq.bench model|lane|dqs_delay."""

import json
import os
import resource
import sys
import time

import numpy as np

from . import channel, driver, measure, receiver, spice, stimulus, strobe, training
from .model import LinkModel
from .prbs import prbs7

UI = stimulus.UI
READ_START = 4e-9
WRITE_START = 4e-9
LANE_BITS = 150
SETTLE_BITS = 8
MAX_STEP = "25p"


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# block measurements

def zq_tables():
    pd = driver.zq_decisions(spice.run_folder("zq_pd"), "pd")
    cache = {}

    def pu(pd_code):
        if pd_code not in cache:
            cache[pd_code] = driver.zq_decisions(spice.run_folder(f"zq_pu_{pd_code}"), "pu", pd_code=pd_code)
        return cache[pd_code]

    return {"pd": pd, "pu": pu, "sense": driver.ZQ_SENSE}


class ComparatorLane:
    """Enough of a lane for the ZQ steps, which read only the comparator."""

    def __init__(self, zq):
        self.zq = zq

    def zq_sense(self, step):
        return self.zq["sense"][step]

    def zq_decision(self, step, pd_code, pu_code):
        table = self.zq["pd"] if step == "pd" else self.zq["pu"](pd_code)
        return int(table[pu_code if step == "pu" else pd_code])

    def clock(self, controls):
        return [0] * 8


def train_zq(zq):
    return training.Sequencer(ComparatorLane(zq), steps=("settle", "zq_pd", "zq_pu")).run()


def block_measurements():
    corner = spice.corner()
    blocks = {"vddq": corner.vddq}
    blocks["driver"] = driver.slice_impedance(spice.run_folder("slice"))
    blocks["zq"] = zq_tables()
    blocks["ladder"] = receiver.ladder_taps(spice.run_folder("ladder"))
    # offset at the eye centre's common mode only; the slicer bench owns the spread over common mode
    offset = receiver.slicer_offset(spice.run_folder("slicer_offset"), common_modes=(0.7 * corner.vddq,))[0]
    aperture = receiver.slicer_aperture(spice.run_folder("slicer_aperture"))
    blocks["slicer"] = {"offset_mv": {"r": float(offset), "f": float(offset)}, "aperture_ps": float(aperture)}
    blocks["dqs_path"] = strobe.dqs_path(spice.run_folder("dqs_path"), aperture_ps=aperture)
    return blocks


def read_channel(termination_ohm):
    pulses = channel.read_pulses(spice.run_folder("read_pulses"), termination_ohm)
    shift = pulses["launch"]
    return {"t": pulses["time"] - shift, "victim": pulses["pulse"] + pulses["base"], "base_v": pulses["base"],
            "neighbours": [pulses["fext1"], pulses["fext3"]], "strobe_arrival_s": pulses["strobe_delay"]}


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


# transistor lane

def code_lines(codes, vdd):
    lines = stimulus.bus("pu_code", codes["pu_code"], 5, vdd) + stimulus.bus("pd_code", codes["pd_code"], 5, vdd)
    lines += stimulus.bus("sel_r", codes["tap_r"], 6, vdd) + stimulus.bus("sel_f", codes["tap_f"], 6, vdd)
    coarse, fine = divmod(codes["setting"], 32)
    lines += stimulus.bus("coarse", coarse, 2, vdd) + stimulus.bus("code", fine, 5, vdd)
    lines.append(f"vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd})")
    return lines


READ_VECTORS = ["pad_r", "din", "clk_r", "clk_f", "q0", "q1", "q2", "q3", "clkout", "pad_dqs_t", "pad_dqs_c",
                "i_vdd_rd", "i_vddq_rd", "i_vdd_dqs", "i_vddq_dqs"]
WRITE_VECTORS = ["pad_w", "dram_w", "i_vdd_w", "i_vddq_w"]


def run_copy(name, codes, lines, vectors, stop):
    """One copy of the lane (read or write) in a run folder of its own; returns waves and CPU seconds."""
    corner = spice.corner()
    folder = spice.run_folder(f"lane_{name}")
    (folder / "preamble.spice").write_text(spice.deck_preamble(folder))
    (folder / "stimulus.spice").write_text("\n".join(lines) + "\n")
    (folder / "codes.spice").write_text("\n".join(code_lines(codes, corner.vdd)) + "\n")
    deck = (spice.ROOT / f"bench/lane_{name}.sp").read_text().format(
        root=spice.ROOT, step="5p", max_step=MAX_STEP, stop=f"{stop:.4e}")
    before = cpu_seconds()
    spice.run(deck, folder, expect=[f"{name}_done"])
    cpu = cpu_seconds() - before
    return spice.read_wrdata(folder / f"{name}.dat", vectors), cpu


def run_lane(codes):
    corner = spice.corner()
    read_bits = prbs7(LANE_BITS, stimulus.SEEDS["read"])
    write_bits = prbs7(LANE_BITS, stimulus.SEEDS["write"])
    stop = max(READ_START, WRITE_START) + (LANE_BITS + 4) * UI
    write, write_cpu = run_copy("write", codes, stimulus.write_stimulus(write_bits, WRITE_START, corner.vdd, corner.vddq),
                                WRITE_VECTORS, stop)
    read, read_cpu = run_copy("read", codes, stimulus.read_stimulus(read_bits, READ_START, corner.vddq),
                              READ_VECTORS, stop)
    return read, write, read_cpu + write_cpu, stop


def read_figures(waves, blocks, corner):
    t = waves["time"]
    sent = prbs7(127, stimulus.SEEDS["read"])
    arrival = blocks["channel"]["strobe_arrival_s"]
    bit0 = READ_START + stimulus.DRAM_EDGE / 2 + arrival

    # deserialiser outputs at clkout
    edges = measure.crossings(t, waves["clkout"], corner.vdd / 2, "rise")
    edges = edges[(edges > bit0 + SETTLE_BITS * UI) & (edges < bit0 + (LANE_BITS + 2) * UI)]
    received = []
    for name in ("q0", "q1", "q2", "q3"):
        received.append(measure.decide(measure.sample(t, waves[name], edges + 20e-12), corner.vdd))
    stream = [bit for nibble in zip(*received) for bit in nibble]
    errors, compared, _ = measure.compare_bits(stream, sent) if stream else (LANE_BITS, 0, 0)

    # eye at the slicer input, folded on the strobe
    bits = prbs7(LANE_BITS, stimulus.SEEDS["read"])
    last = int((t[-1] - bit0) / UI) - 2
    eye = measure.eye(t, waves["din"], UI, bit0, bits[:last], bit0 + SETTLE_BITS * UI)

    offsets, firsts = {}, {}
    for slicer, clock in (("r", "clk_r"), ("f", "clk_f")):
        instants = measure.crossings(t, waves[clock], corner.vdd / 2, "rise") + blocks["slicer"]["aperture_ps"] * 1e-12
        instants = instants[(instants > bit0 + SETTLE_BITS * UI) & (instants < t[-1] - UI)]
        centres = bit0 + eye["centre_phase_s"] + np.round((instants - bit0 - eye["centre_phase_s"]) / UI) * UI
        offsets[slicer] = float(np.mean([measure.sampling_offset(a, b, UI) for a, b in zip(instants, centres)]))
        firsts[slicer] = float(instants[0])

    # energy over the compared window
    count = last - 1 - SETTLE_BITS
    t0 = bit0 + SETTLE_BITS * UI
    t1 = t0 + count * UI
    read = measure.energy_total(t, [(corner.vdd, waves["i_vdd_rd"]), (corner.vddq, waves["i_vddq_rd"])], t0, t1, count)
    dqs = measure.energy_total(t, [(corner.vdd, waves["i_vdd_dqs"]), (corner.vddq, waves["i_vddq_dqs"])], t0, t1, count)
    return {"errors": errors, "compared": compared, "eye": eye, "offsets": offsets, "firsts": firsts,
            "window": (t0, t1),
            "energy": read + dqs / 8, "energy_parts": (read, dqs / 8)}


def write_figures(waves, corner):
    t = waves["time"]
    sent = prbs7(127, stimulus.SEEDS["write"])
    first = WRITE_START + SETTLE_BITS * UI
    count = LANE_BITS - SETTLE_BITS - 6
    bits, phase = measure.write_eye_decisions(t, waves["dram_w"], UI, first, count)
    errors, compared, _ = measure.compare_bits(bits, sent)
    return {"errors": errors, "compared": compared, "phase": phase}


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
