"""Wake from idle on transistors: settling of taps, pads and strobe receiver, and the idle current."""

import math
from pathlib import Path

import numpy as np

from birefdq import measure, receiver, spice, stimulus
from birefdq.prbs import pwl, pwl_text

BENCH = spice.ROOT / "bench"
WAKE = 1e-9
WAKE_EDGE = 50e-12
# A tap run must hold still over its last quarter. At ff and 105 C the deselected
# bank nodes charge up from 0 V through their off NMOS tap switches and draw a
# current that falls as 1/t from the ladder, about 50 mV ns / t on every tap, which
# a 100 ns run cannot tell from drift.
TAP_SPAN = 200e-9
PAD_SPAN = 12e-9
STROBE_LEAD = 1.5e-9
STROBE_SPAN = 8e-9
RELTOL = "1e-3"
TAP_STEP = "200p"
PAD_STEP = "50p"
STROBE_STEP = "50p"
WORKERS = 2

# Besides the held codes, every run puts both slicers on code 15 (0.58 V at slow),
# the slowest tap at slow in an ac sweep of all 64 codes. Both sit on one tap
# because two references that charge through the same part of the ladder settle
# later than on separate taps.
SLOW_CODES = (15, 15)

TAP_TOLERANCE = 0.5e-3
DQ_TOLERANCE = 0.5e-3
# A strobe pad is held to 1 % of its swing (DRAM 40 ohm against 60 ohm ODT,
# 0.6 VDDQ), which moves a 100 ps pad edge by about 1 ps.
STROBE_SWING = 0.6
STROBE_FRACTION = 0.01
# The receiver follows once its delay is within 5 ps of normal, a fifth of the
# 25 ps delay step at slow.
FOLLOW_TOLERANCE = 5e-12
FOLLOW_EDGES = 3

READ_SUPPLIES = ("i(vvdd_rd)", "i(vvddq_rd)")
STROBE_SUPPLIES = ("i(vvdd_dqs)", "i(vvddq_dqs)")
PAD_PINS = ("i(vpin_r)", "i(vpin_dqs_t)", "i(vpin_dqs_c)")
REFERENCES = {"r": "v(xread.xslicer_r.ref)", "f": "v(xread.xslicer_f.ref)"}
PAD_VECTORS = ["v(wake_src)", "v(pad_r)", "v(pad_dqs_t)", "v(pad_dqs_c)", *READ_SUPPLIES, *STROBE_SUPPLIES,
               *PAD_PINS]
TAP_VECTORS = ["v(wake_src)", *REFERENCES.values(), *READ_SUPPLIES]
STROBE_VECTORS = ["v(wake_src)", "v(pad_dqs_t)", "v(pad_dqs_c)", "v(xdqs.strobe)"]


# Measurements

def vector(waves, name):
    if name not in waves:
        raise spice.SimulationError(f"vector {name} is missing")
    return waves[name]


def settling_time(time, wave, start, tolerance, tail=0.25, final=None):
    """Time from start until the wave stays within tolerance of its final value.

    The final value is the last sample unless one is given. Over the last
    tail fraction of the time after start the wave must then already lie
    within a quarter of the tolerance of it, or the run is too short to tell.
    A given final value (an operating point, say) need only be within
    tolerance of the last sample.
    """
    time, wave = measure.waveform(time, wave, least=8)
    if not (tolerance > 0 and 0 < tail < 1):
        raise ValueError("tolerance must be positive and tail a fraction")
    if final is not None and not math.isfinite(final):
        raise ValueError("final value is not a number")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.4e} s lies outside the run")
    after = time >= start
    time, error = time[after], wave[after] - (wave[-1] if final is None else final)
    if time.size < 8:
        raise ValueError("fewer than eight samples after start")

    if final is not None:
        if abs(error[-1]) > tolerance:
            raise ValueError(f"still {1e3 * abs(error[-1]):.3f} mV from the final value at the end of the run")
    else:
        last = time >= time[-1] - tail * (time[-1] - start)
        if np.abs(error[last]).max() > tolerance / 4:
            raise ValueError(f"still moving by {1e3 * np.abs(error[last]).max():.3f} mV in the last "
                             f"{100 * tail:.0f} % of the run")
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if outside.size == 0:
        return 0.0

    # crossing into the band between the last sample outside and the next
    index = outside[-1]
    target = math.copysign(tolerance, error[index])
    fraction = (error[index] - target) / (error[index] - error[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]) - start)


def time_constant(time, wave, start, upper=20e-3, lower=1e-3):
    """Time constant of a settling tail, from a straight-line fit of log |error| once the error stays below upper."""
    time, wave = measure.waveform(time, wave, least=8)
    if not 0 < lower < upper:
        raise ValueError("need 0 < lower < upper")
    after = time >= start
    time, error = time[after], wave[after] - wave[-1]
    large = np.flatnonzero(np.abs(error) > upper)
    first = large[-1] + 1 if large.size else 0
    tail = np.arange(time.size) >= first
    use = tail & (np.abs(error) >= lower)
    if np.count_nonzero(use) < 4:
        raise ValueError("too few samples in the tail to fit")
    if np.unique(np.sign(error[use])).size != 1:
        raise ValueError("the tail crosses its final value")
    slope = np.polyfit(time[use], np.log(np.abs(error[use])), 1)[0]
    if not slope < 0:
        raise ValueError("the tail does not decay")
    return float(-1 / slope)


def _crossings(time, wave, level):
    above = wave > level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def follow_time(time, strobe, output, start, level, tolerance=FOLLOW_TOLERANCE, settled=FOLLOW_EDGES):
    """Time from start to the first output edge from which on every strobe edge is followed normally.

    strobe is the differential pad voltage, crossing 0, and output crosses
    level. A strobe edge is followed normally when the time up to the next
    strobe edge holds exactly one output edge, in the same direction, within
    tolerance of the normal delay. The normal delay of each direction is the
    median of its last settled edges, which must agree within tolerance.
    """
    time, strobe = measure.waveform(time, strobe, least=8)
    time, output = measure.waveform(time, output, least=8)
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.4e} s lies outside the run")
    edges, rising = _crossings(time, strobe, 0.0)
    keep = edges > start
    edges, rising = edges[keep], rising[keep]
    out_edges, out_rising = _crossings(time, output, level)
    if edges.size < 2 * settled + 2:
        raise ValueError(f"only {edges.size} strobe edges after start")

    followed = np.full(edges.size - 1, np.nan)
    for index in range(edges.size - 1):
        inside = (out_edges > edges[index]) & (out_edges < edges[index + 1])
        if np.count_nonzero(inside) == 1 and out_rising[inside][0] == rising[index]:
            followed[index] = out_edges[inside][0]
    delays = followed - edges[:-1]
    rising = rising[:-1]

    normal = np.empty(delays.size)
    for direction in (True, False):
        mine = np.flatnonzero(rising == direction)
        recent = delays[mine[-settled:]]
        if mine.size < settled or not np.all(np.isfinite(recent)):
            raise ValueError("the output does not follow the strobe at the end of the run")
        if np.abs(recent - np.median(recent)).max() > tolerance:
            raise ValueError("the delay still drifts at the end of the run")
        normal[mine] = np.median(recent)

    good = np.isfinite(delays) & (np.abs(delays - normal) <= tolerance)
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first > delays.size - 2 * settled:
        raise ValueError("the output follows the strobe only in the last edges of the run")
    return {"seconds": float(followed[first] - start),
            "delay_rise_s": float(normal[rising][0]), "delay_fall_s": float(normal[~rising][0])}


def idle_currents(waves, supplies, sign=-1.0):
    """Current drawn from each supply (uA) at the run's first point, its operating point in idle.

    A supply source reads negative while it delivers current. With sign=+1 the
    names are ammeters in series with a pad instead, each reading the current
    that flows from the line into the pad.
    """
    time = np.asarray(vector(waves, "time"), dtype=float)
    if time.size == 0 or time[0] != 0.0:
        raise ValueError("the run does not start at its operating point")
    currents = {}
    for name in supplies:
        value = float(np.asarray(vector(waves, name), dtype=float)[0])
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a number")
        currents[name] = sign * 1e6 * value
    return currents


def longest(parts):
    """Name and seconds of the longest settling time."""
    if not parts:
        raise ValueError("no settling times")
    for name, seconds in parts.items():
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not (
                math.isfinite(seconds) and seconds >= 0):
            raise ValueError(f"bad settling time {seconds!r} for {name}")
    name = max(parts, key=parts.get)
    return name, float(parts[name])


def wait_clocks(seconds):
    """Whole word clocks (6.667 ns) covering a time."""
    return receiver.word_clocks(seconds)


# Decks

def _wake(at, vdd):
    return pwl_text([(0.0, 0.0), (at, 0.0), (at + WAKE_EDGE, vdd)])


def _code_lines(setting, vdd, **codes):
    if not 0 <= setting < 128:
        raise ValueError(f"strobe setting {setting} out of range")
    lines = []
    for name, code in codes.items():
        if not 0 <= code < 32:
            raise ValueError(f"{name} {code} out of range")
        lines += stimulus.bus(name, code, 5, vdd)
    coarse, fine = divmod(setting, 32)
    lines += stimulus.bus("coarse", coarse, 2, vdd) + stimulus.bus("code", fine, 5, vdd)
    return "\n".join(lines)


def _selects(tap_codes):
    return " ".join(receiver.select_nets(code, high="vdd_logic", low="0") for code in tap_codes)


def _fields(folder, vectors, stop, max_step, step):
    point = spice.corner()
    return {"preamble": spice.deck_preamble(folder), "root": spice.ROOT, "vdd": point.vdd,
            "vddq": point.vddq, "reltol": RELTOL, "vectors": " ".join(vectors), "step": step,
            "stop": f"{stop:.4e}", "max_step": max_step}


def pads_deck(folder, pu_code, pd_code, setting=0):
    vdd = spice.corner().vdd
    fields = _fields(folder, PAD_VECTORS, WAKE + PAD_SPAN, PAD_STEP, "10p")
    fields.update(wake=_wake(WAKE, vdd), codes=_code_lines(setting, vdd, pu_code=pu_code, pd_code=pd_code))
    return receiver.fill((BENCH / "idle_pads.sp").read_text(), fields)


def taps_deck(folder, tap_codes):
    fields = _fields(folder, TAP_VECTORS, WAKE + TAP_SPAN, TAP_STEP, "10p")
    fields.update(wake=_wake(WAKE, spice.corner().vdd), selects=_selects(tap_codes))
    return receiver.fill((BENCH / "idle_taps.sp").read_text(), fields)


def strobe_deck(folder, pu_code, setting=0):
    point = spice.corner()
    stop = STROBE_LEAD + WAKE + STROBE_SPAN
    toggles = np.arange(int(stop / stimulus.UI) + 2) % 2
    fields = _fields(folder, STROBE_VECTORS, stop, STROBE_STEP, "5p")
    fields.update(wake=_wake(STROBE_LEAD + WAKE, point.vdd), codes=_code_lines(setting, point.vdd, pu_code=pu_code))

    # The strobe starts from mid-level, so the line's slow dielectric branches start
    # near their running charge. Started from a low level, the receiver's delay
    # drifted by 10 ps over the first 5 ns, which hid its own wake.
    for pad, pattern in (("t", toggles), ("c", 1 - toggles)):
        points = pwl(pattern, stimulus.UI, stimulus.DRAM_EDGE, 0.0, point.vddq, stimulus.UI)
        middle = point.vddq / 2
        lead_in = [(0.0, middle), (stimulus.UI - stimulus.DRAM_EDGE, middle), (stimulus.UI, points[0][1])]
        fields[f"strobe_{pad}"] = pwl_text(lead_in + points[1:])
    return receiver.fill((BENCH / "idle_strobe.sp").read_text(), fields)


# Runs

def read_waves(folder, name, vectors):
    """Vectors of a run's wrdata file, with repeated time points dropped."""
    data = spice.read_wrdata(Path(folder) / f"idle_{name}.dat", vectors)
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    return {key: values[keep] for key, values in data.items()}


def _simulate(folder, deck, name, vectors):
    """Waves of one run, and its CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = spice.run(deck(folder), folder, expect=[f"{name}_done"])
    return read_waves(folder, name, vectors), values.cpu_s


def wake_instant(waves, vdd):
    time, wave = measure.waveform(vector(waves, "time"), vector(waves, "v(wake_src)"), least=8)
    edges, rising = _crossings(time, wave, vdd / 2)
    if edges.size != 1 or not rising[0]:
        raise ValueError(f"expected one rising wake edge, found {edges.size} edges")
    return float(edges[0])


def pad_settling(folder, pu_code, pd_code, setting=0):
    """Pad settling after the wake, and the idle currents of the pads and the strobe path."""
    waves, cpu = _simulate(folder, lambda path: pads_deck(path, pu_code, pd_code, setting), "pads", PAD_VECTORS)
    point = spice.corner()
    wake = wake_instant(waves, point.vdd)
    parts = {"dq_pad": settling_time(waves["time"], vector(waves, "v(pad_r)"), wake, DQ_TOLERANCE)}
    for pad in ("t", "c"):
        parts[f"dqs_{pad}_pad"] = settling_time(waves["time"], vector(waves, f"v(pad_dqs_{pad})"), wake,
                                                STROBE_FRACTION * STROBE_SWING * point.vddq)
    currents = idle_currents(waves, READ_SUPPLIES + STROBE_SUPPLIES)
    currents.update(idle_currents(waves, PAD_PINS, sign=1.0))
    return {"parts": parts, "currents": currents, "cpu_s": cpu}


def edit_deck(deck, old, new):
    if deck.count(old) != 1:
        raise ValueError(f"the held-tap deck holds {deck.count(old)} lines starting {old!r}")
    return deck.replace(old, new)


def awake_deck(folder, codes):
    """The held-tap deck with the ladder on from the start, as an operating point."""
    deck = taps_deck(folder, codes)
    start = deck.index("vwake wake_src 0 pwl(")
    end = deck.index("\n", start)
    deck = deck[:start] + f"vwake wake_src 0 {spice.corner().vdd}" + deck[end:]
    lines = [line for line in deck.split("\n") if not line.startswith(("save ", "wrdata ", "tran "))]
    prints = [f"let awake_{side} = {name}\nprint awake_{side}" for side, name in REFERENCES.items()]
    return edit_deck("\n".join(lines), "rusage totiter", "op\n" + "\n".join(prints) + "\nrusage totiter")


def awake_references(folder, codes):
    """Each slicer's reference (V) at the operating point with the ladder on, and the run's CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = spice.run(awake_deck(folder, codes), folder, expect=["awake_r", "awake_f", "taps_done"])
    return {side: values[f"awake_{side}"] for side in REFERENCES}, values.cpu_s


def tap_settling(folder, tap_codes):
    """Settling time and tail time constant of each slicer's reference after the ladder is enabled.

    Both are keyed tap_r<code> and tap_f<code>. The settling is taken against
    the operating point with the ladder on, because the deselected bank nodes
    charge from 0 V through their off switches and leave a 1/t tail on every
    tap at ff and 105 C that the run's last sample still carries. The idle
    currents are those of the ladder, both slicers and deser24.
    """
    folder = Path(folder)
    waves, cpu = _simulate(folder, lambda path: taps_deck(path, tap_codes), "taps", TAP_VECTORS)
    awake, awake_cpu = awake_references(folder / "awake", tap_codes)
    wake = wake_instant(waves, spice.corner().vdd)
    parts, constants = {}, {}
    for (side, name), code in zip(REFERENCES.items(), tap_codes):
        parts[f"tap_{side}{code}"] = settling_time(waves["time"], vector(waves, name), wake, TAP_TOLERANCE,
                                                   final=awake[side])
        constants[f"tap_{side}{code}"] = time_constant(waves["time"], vector(waves, name), wake)
    return {"parts": parts, "time_constants": constants, "currents": idle_currents(waves, READ_SUPPLIES),
            "cpu_s": cpu + awake_cpu}


def strobe_settling(folder, pu_code, setting=0):
    """Time for dqs_rx to follow a running strobe after it is enabled, and its normal delays."""
    waves, cpu = _simulate(folder, lambda path: strobe_deck(path, pu_code, setting), "strobe", STROBE_VECTORS)
    point = spice.corner()
    differential = vector(waves, "v(pad_dqs_t)") - vector(waves, "v(pad_dqs_c)")
    result = follow_time(waves["time"], differential, vector(waves, "v(xdqs.strobe)"),
                         wake_instant(waves, point.vdd), point.vdd / 2)
    return {**result, "cpu_s": cpu}


def idle_exit(folder, tap_codes, pu_code, pd_code, setting=0):
    """Settling times (s) after the wake, the longest, the wait in word clocks and the idle current (uA).

    tap_codes are the held codes of slicer_r and slicer_f. The four decks run
    as separate ngspice processes, two at a time. The read path's idle
    current adds the taps deck at the held codes to the pads deck, and the
    pads' own leakage (ESD diodes, clamp and off slices), which the parked
    DRAM's termination supplies, to the supplies' currents.
    """
    folder = Path(folder)
    tap_codes = tuple(int(code) for code in tap_codes)
    if len(tap_codes) != 2:
        raise ValueError("need one held tap code for each slicer")
    runs = spice.in_parallel({
        "taps_held": lambda: tap_settling(folder / "taps_held", tap_codes),
        "taps_slow": lambda: tap_settling(folder / "taps_slow", SLOW_CODES),
        "pads": lambda: pad_settling(folder / "pads", pu_code, pd_code, setting),
        "strobe": lambda: strobe_settling(folder / "strobe", pu_code, setting)}, workers=WORKERS)
    held, slow, pads, strobe = runs["taps_held"], runs["taps_slow"], runs["pads"], runs["strobe"]

    parts, constants = dict(held["parts"]), dict(held["time_constants"])
    for name, seconds in slow["parts"].items():
        if seconds >= parts.get(name, 0.0):
            parts[name], constants[name] = seconds, slow["time_constants"][name]
    parts.update(pads["parts"])
    parts["dqs_rx"] = strobe["seconds"]
    name, seconds = longest(parts)

    read, other = held["currents"], pads["currents"]
    currents = {"read_vdd": read["i(vvdd_rd)"] + other["i(vvdd_rd)"],
                "read_vddq": read["i(vvddq_rd)"] + other["i(vvddq_rd)"],
                "strobe_vdd": other["i(vvdd_dqs)"], "strobe_vddq": other["i(vvddq_dqs)"],
                "pads": sum(other[name] for name in PAD_PINS)}
    return {"parts": parts, "tap_time_constants": constants, "longest": name, "longest_s": seconds,
            "wait_wclk": wait_clocks(seconds), "idle_current_ua": float(sum(currents.values())),
            "idle_currents_ua": currents, "rx_delay_s": (strobe["delay_rise_s"], strobe["delay_fall_s"]),
            "cpu_s": float(sum(run["cpu_s"] for run in runs.values()))}
