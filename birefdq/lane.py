"""Transistor lane: read and write decks, and the figures taken from their waveforms."""

import resource

import numpy as np

from . import measure, spice, stimulus
from .prbs import prbs7

UI = stimulus.UI
READ_START = 4e-9
WRITE_START = 4e-9
LANE_BITS = 150
SETTLE_BITS = 8
MAX_STEP = "25p"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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


