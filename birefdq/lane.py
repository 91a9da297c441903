"""Transistor lane: read and write decks, and the figures taken from their waveforms."""

from pathlib import Path

import numpy as np

from . import measure, receiver, spice, stimulus
from .prbs import prbs7

UI = stimulus.UI
READ_START = 4e-9
WRITE_START = 4e-9
# the write copy compares LANE_BITS - 14 bits, one PRBS7 period and two to spare
LANE_BITS = 143
SETTLE_BITS = 8
TIMEOUT = 3 * 3600

# deser24 presents q0 on the clkout rise three strobe periods and about 0.3 ns after its clk_r edge
DESER_LATENCY = 6 * UI + 0.3e-9
READ_SLACK_BITS = 2
# txser, predriver, pad and channel take well under this from a bit's phase window to the DRAM sample
WRITE_LATENCY_UI = 4

# Simulator settings of each copy, chosen by the accuracy run against a tight reference (Simulator accuracy).
# The read copy keeps chgtol 1e-15 and reltol 1e-3, because the default chgtol or reltol 1.5e-3 moved the slicer
# input more than 2 mV and the clock crossings more than 2 ps. The write copy is within both at reltol 2e-3.
SETTINGS = {
    "read": {"options": "method=trap reltol=1e-3 abstol=1e-12 vntol=1e-5 chgtol=1e-15 klu", "step": "5p",
             "max_step": "25p"},
    "write": {"options": "method=trap reltol=2e-3 abstol=1e-12 vntol=1e-5 chgtol=1e-15 klu", "step": "5p",
              "max_step": "25p"},
}


def select_lines(side, code, vdd):
    """One-hot tap and bank selects of one slicer, both polarities, as DC sources."""
    lines = []
    for bus, bits in receiver.select_bits(code).items():
        width = len(bits)
        for position, bit in enumerate(bits):
            net = f"{bus}_{side}{width - 1 - position}"
            lines.append(f"v{net} {net} 0 {vdd if bit else 0.0}")
    return lines


def code_lines(codes, vdd, read=True):
    """ZQ codes as DC sources; for the read copy also the taps, the strobe setting and the read path's reset."""
    lines = stimulus.bus("pu_code", codes["pu_code"], 5, vdd) + stimulus.bus("pd_code", codes["pd_code"], 5, vdd)
    if not read:
        return lines
    lines += select_lines("r", codes["tap_r"], vdd) + select_lines("f", codes["tap_f"], vdd)
    coarse, fine = divmod(codes["setting"], 32)
    lines += stimulus.bus("coarse", coarse, 2, vdd) + stimulus.bus("code", fine, 5, vdd)
    lines.append(f"vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd})")
    return lines


def read_window(first_edge, bit0):
    """Alignment offsets the read path can have, for a stream that starts at the clkout edge first_edge.

    q0 of that edge was sampled about DESER_LATENCY earlier, inside bit n of the
    data whose bit 0 reaches the pad at bit0. Any bit from n - 2 to n + 2 is
    accepted, which covers the deserialiser's clock-to-output spread and a
    strobe setting anywhere in the slicer's own bit.
    """
    sampled = (first_edge - DESER_LATENCY - bit0) / UI
    if not np.isfinite(sampled) or sampled < 0:
        raise ValueError(f"the first word at {first_edge:.4e} s was sampled before bit 0 arrived")
    expected = int(np.floor(sampled))
    return expected - READ_SLACK_BITS, expected + READ_SLACK_BITS


READ_VECTORS = ["pad_r", "din", "clk_r", "clk_f", "q0", "q1", "q2", "q3", "clkout", "pad_dqs_t", "pad_dqs_c",
                "i_vdd_rd", "i_vddq_rd", "i_vdd_dqs", "i_vddq_dqs"]
WRITE_VECTORS = ["pad_w", "dram_w", "i_vdd_w", "i_vddq_w"]


def copy_stimulus(name, bits, corner):
    """Bench sources and saved vectors of one copy, with PRBS7 of its own seed."""
    sent = prbs7(bits, stimulus.SEEDS[name])
    if name == "read":
        return stimulus.read_stimulus(sent, READ_START, corner.vddq), READ_VECTORS
    if name == "write":
        return stimulus.write_stimulus(sent, WRITE_START, corner.vdd, corner.vddq), WRITE_VECTORS
    raise ValueError(f"copy must be 'read' or 'write', not {name!r}")


def stop_time(bits):
    return max(READ_START, WRITE_START) + (bits + 4) * UI


def _finished(folder, name, files):
    """True when folder holds a completed run of exactly these files."""
    for file, text in files.items():
        path = folder / file
        if not path.exists() or path.read_text() != text:
            return False
    log = folder / "ngspice.log"
    done = (folder / f"{name}.dat").exists() and (folder / "cpu_s").exists() and log.exists()
    return done and f"{name}_done = 1" in log.read_text(errors="replace")


def run_copy(name, codes, lines, vectors, stop, options=None, folder=None, reuse=False, supply=None):
    """One copy of the lane (read or write) in a run folder of its own; returns waves and CPU seconds.

    With reuse, a folder that already holds a finished run of the same deck,
    stimulus and codes is read back instead of simulated again. supply, if
    given, takes the copy's name, deck and stop time and returns the deck
    with other supplies. The write copy also saves those of vectors that its
    deck does not list itself.
    """
    corner = spice.corner()
    folder = folder or spice.run_folder(f"lane_{name}")
    settings = {**SETTINGS[name], **(options or {})}
    fields = {}
    if name == "write":
        fields["probes"] = "".join(f" v({net})" for net in vectors if net not in WRITE_VECTORS)
    deck = (spice.ROOT / f"bench/lane_{name}.sp").read_text().format(
        root=spice.ROOT, step=settings["step"], max_step=settings["max_step"], stop=f"{stop:.4e}",
        options=settings["options"], **fields)
    if supply is not None:
        deck = supply(name, deck, stop)
    preamble = spice.deck_preamble(folder)
    # header and leaf cells as the run saw them, since a development run regenerates them in place
    included = "".join(Path(line.split(maxsplit=1)[1]).read_text() for line in preamble.splitlines()[:2])
    codes_text = "\n".join(code_lines(codes, corner.vdd, read=name == "read")) + "\n"
    files = {"preamble.spice": preamble, "stimulus.spice": "\n".join(lines) + "\n",
             "codes.spice": codes_text, "included.spice": included,
             "deck.sp": deck if deck.endswith("\n") else deck + "\n"}
    if reuse and _finished(folder, name, files):
        return spice.read_wrdata(folder / f"{name}.dat", vectors), float((folder / "cpu_s").read_text())
    (folder / "included.spice").unlink(missing_ok=True)
    for file, text in files.items():
        if file not in ("deck.sp", "included.spice"):
            (folder / file).write_text(text)
    values = spice.run(deck, folder, expect=[f"{name}_done"], timeout=TIMEOUT)
    (folder / "included.spice").write_text(included)
    return spice.read_wrdata(folder / f"{name}.dat", vectors), values.cpu_s


def run_lane(codes, bits=LANE_BITS, options=None, prefix="lane", supply=None):
    """Read and write copies side by side; returns read waves, write waves, CPU seconds of both and the stop time.

    options maps a copy's name to settings that replace its own, and supply is passed to run_copy.
    """
    corner = spice.corner()
    options = options or {}
    stop = stop_time(bits)

    def copy(name):
        lines, vectors = copy_stimulus(name, bits, corner)
        return run_copy(name, codes, lines, vectors, stop, options.get(name), spice.run_folder(f"{prefix}_{name}"),
                        supply=supply)

    done = spice.in_parallel({name: (lambda name=name: copy(name)) for name in ("read", "write")}, workers=2)
    (read, read_cpu), (write, write_cpu) = done["read"], done["write"]
    return read, write, read_cpu + write_cpu, stop


def read_stream(waves, vdd, bit0):
    """clkout edges inside the lane's bit window and the bits q0 to q3 hold after each, in time order."""
    t = waves["time"]
    edges = measure.crossings(t, waves["clkout"], vdd / 2, "rise")
    edges = edges[(edges > bit0 + SETTLE_BITS * UI) & (edges < min(bit0 + (LANE_BITS + 2) * UI, t[-1] - 40e-12))]
    if edges.size == 0:
        return edges, []
    received = [measure.decide(measure.sample(t, waves[name], edges + 20e-12), vdd)
                for name in ("q0", "q1", "q2", "q3")]
    return edges, [bit for nibble in zip(*received) for bit in nibble]


def sampling_instants(waves, vdd, delay_s, start):
    """Each slicer's clock rising crossings plus a delay, from start to a UI before the end."""
    t = waves["time"]
    instants = {}
    for slicer, clock in (("r", "clk_r"), ("f", "clk_f")):
        found = measure.crossings(t, waves[clock], vdd / 2, "rise") + delay_s
        instants[slicer] = found[(found > start) & (found < t[-1] - UI)]
    return instants


def clock_crossings(waves, vdd, start):
    """Each slicer's clock rising crossings from start to a UI before the end, four at least."""
    found = sampling_instants(waves, vdd, 0.0, start)
    for slicer, edges in found.items():
        if edges.size < 4:
            raise ValueError(f"clk_{slicer} has {edges.size} edges in the lane's bit window")
    return found


def decision_delays(blocks):
    """Each slicer's decision delay after its own clock crossing (s), as the path deck measured it.

    The path deck bisects a din step on both slicers behind the real clkbuf,
    so the lane's instants take nothing from the aperture bench.
    """
    path = blocks["dqs_path"]
    delays = {}
    for slicer in "rf":
        value = 1e-12 * float(path[f"decision_{slicer}_ps"])
        if not (np.isfinite(value) and -UI / 2 < value < UI / 2):
            raise ValueError(f"decision delay of slicer {slicer} ({1e12 * value} ps) is not usable")
        delays[slicer] = value
    return delays


def seconds(text):
    """A SPICE time such as 25p in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = str(text).strip().lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1:] in scale else float(text)


def check_time_step(t, max_step):
    """Refuse a record whose time step exceeds the deck's maximum, as a resampled or coarser run would."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("the record's time axis is missing, garbled or not rising")
    largest = float(np.diff(t).max())
    # wrdata prints ten digits, so the step can come out a hair over the maximum
    if largest > seconds(max_step) * (1 + 1e-6):
        raise ValueError(f"the record's largest time step is {1e12 * largest:.1f} ps, more than the deck's "
                         f"maximum of {max_step}")


def slicer_heights(t, din, instants, bit0, centre_phase, sent, first):
    """Each slicer's raw eye at its own sampling instants on the lane.

    Each instant falls in the bit interval whose eye centre lies nearest. The
    eye's centre can sit in the interval after or before the bit it carries, so
    the bits are matched to the intervals at the shift of -1, 0 or +1 that
    opens the eye most. Bits before first are left out. Returns per slicer
    the height (V) and the first and last bit index taken.
    """
    result = {}
    for slicer, found in instants.items():
        interval = np.round((found - bit0 - centre_phase) / UI).astype(int)
        levels = measure.sample(t, din, found)
        best = None
        for shift in (-1, 0, 1):
            index = interval - shift
            keep = (index >= first) & (index < len(sent))
            if keep.sum() < 4:
                continue
            bits = [int(sent[n]) for n in index[keep]]
            height = measure.sampled_height(levels[keep], bits)
            if best is None or height > best[0]:
                best = (height, index[keep])
        if best is None:
            raise ValueError(f"slicer {slicer} has too few sampling instants in the lane's bits")
        height, index = best
        result[slicer] = {"height_v": height, "first": int(index.min()), "last": int(index.max()),
                          "bits": int(index.size)}
    return result


def read_figures(waves, blocks, corner, codes, bits=LANE_BITS, max_step=SETTINGS["read"]["max_step"]):
    t = waves["time"]
    check_time_step(t, max_step)
    sent = prbs7(127, stimulus.SEEDS["read"])
    arrival = blocks["channel"]["strobe_arrival_s"]
    bit0 = READ_START + stimulus.DRAM_EDGE / 2 + arrival

    # deserialiser outputs at clkout
    edges, stream = read_stream(waves, corner.vdd, bit0)
    if stream:
        errors, compared, _ = measure.compare_bits(stream, sent, read_window(edges[0], bit0))
    else:
        errors, compared = LANE_BITS, 0

    # eye at the slicer input, folded on the strobe
    last = int((t[-1] - bit0) / UI) - 2
    eye = measure.eye(t, waves["din"], UI, bit0, prbs7(min(last, bits), stimulus.SEEDS["read"]),
                      bit0 + SETTLE_BITS * UI)

    # clock crossings and sampling instants less eye centre, then the raw eye at each slicer's instants
    delays = decision_delays(blocks)
    clocks = clock_crossings(waves, corner.vdd, bit0 + SETTLE_BITS * UI)
    clock_offsets, offsets, firsts, instants = {}, {}, {}, {}
    for slicer, found in clocks.items():
        centres = bit0 + eye["centre_phase_s"] + np.round((found - bit0 - eye["centre_phase_s"]) / UI) * UI
        instants[slicer] = found + delays[slicer]
        clock_offsets[slicer] = float(np.mean([measure.sampling_offset(a, b, UI) for a, b in zip(found, centres)]))
        offsets[slicer] = float(np.mean([measure.sampling_offset(a, b, UI)
                                         for a, b in zip(instants[slicer], centres)]))
        firsts[slicer] = float(instants[slicer][0])
    heights = slicer_heights(t, waves["din"], instants, bit0, eye["centre_phase_s"],
                             prbs7(min(last, bits), stimulus.SEEDS["read"]), SETTLE_BITS)

    # energy over the compared window
    count = last - 1 - SETTLE_BITS
    t0 = bit0 + SETTLE_BITS * UI
    t1 = t0 + count * UI
    read = measure.energy_total(t, [(corner.vdd, waves["i_vdd_rd"]), (corner.vddq, waves["i_vddq_rd"])], t0, t1, count)
    dqs = measure.energy_total(t, [(corner.vdd, waves["i_vdd_dqs"]), (corner.vddq, waves["i_vddq_dqs"])], t0, t1, count)
    return {"errors": errors, "compared": compared, "eye": eye, "offsets": offsets, "clock_offsets": clock_offsets,
            "delays": delays, "heights": heights, "firsts": firsts, "window": (t0, t1),
            "energy": read + dqs / 8, "energy_parts": (read, dqs / 8)}


def write_figures(waves, corner, bits=LANE_BITS):
    t = waves["time"]
    sent = prbs7(127, stimulus.SEEDS["write"])
    first = WRITE_START + SETTLE_BITS * UI
    count = bits - SETTLE_BITS - 6
    decided, phase = measure.write_eye_decisions(t, waves["dram_w"], UI, first, count)
    errors, compared, offset = measure.compare_bits(decided, sent, (SETTLE_BITS - WRITE_LATENCY_UI, SETTLE_BITS))
    return {"errors": errors, "compared": compared, "phase": phase, "bits": decided, "offset": offset}


LAUNCH_VECTORS = WRITE_VECTORS + ["d0", "d1", "d2", "d3", "ph0", "ph90"]


def launch_margins(waves, vdd, start):
    """Worst margins of the nibble changes at txser's pins from start on, against window 3 (s).

    Each change belongs to the window 3 opened by the last fall of ph90 before
    it, which closes window 2 and the d3 latch. Setup is the next rise of ph0,
    which opens window 0, less the change, and is negative where a bit changed
    inside window 0; hold is the change less that fall of ph90.
    """
    t = waves["time"]
    opens = measure.crossings(t, waves["ph0"], vdd / 2, "rise")
    closes = measure.crossings(t, waves["ph90"], vdd / 2, "fall")
    changes = np.sort(np.concatenate([measure.crossings(t, waves[f"d{bit}"], vdd / 2, "both") for bit in range(4)]))
    if opens.size == 0 or closes.size == 0:
        raise ValueError("ph0 or ph90 does not switch")
    changes = changes[changes > max(start, closes[0])]
    if changes.size == 0:
        raise ValueError("no nibble change after the first fall of ph90")
    closed = closes[np.searchsorted(closes, changes, side="right") - 1]
    following = np.searchsorted(opens, closed, side="right")
    if following.max() >= opens.size:
        raise ValueError("a nibble change has no rise of ph0 after its window 3 opened")
    return {"setup_s": float(np.min(opens[following] - changes)), "hold_s": float(np.min(changes - closed)),
            "changes": int(changes.size)}


def write_eye(waves, write):
    """Eye at the DRAM pad of the bits sent, at the alignment and decision phase write_figures found."""
    sent = prbs7(127, stimulus.SEEDS["write"])
    first = WRITE_START + SETTLE_BITS * UI
    labels = [int(sent[(index + write["offset"]) % 127]) for index in range(write["compared"])]
    frame = first + write["phase"] - UI / 2
    return measure.eye(waves["time"], waves["dram_w"], UI, frame, labels, frame)
