"""Slicer thresholds after training under device mismatch, one sample a run (bench slicer)."""

import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import logic, receiver, spice, stimulus
from .model import UI_S, Assumptions, LinkModel, ModelInputError
from .prbs import prbs7
from .sampler import PRBS_PERIOD, PRBS_SEED
from .seeds import SeedRunError, read_trace, track_lengths, track_means

BENCH = spice.ROOT / "bench"
SLICERS = ("r", "f")

# Codes of the cold training on the committed typical parameters (logic seed 1). The taps are
# trained here, so only the ZQ codes, the strobe setting and the slip are held. Regenerated
# parameters can move the eye, and a setting outside it stops the bench.
HELD = {"pd_code": 12, "pu_code": 19, "setting": 34, "slip": 1}

# The threshold step alone times out, because the alignment step preloads the checker it locks.
STEPS = ("align", "threshold")
EYE_MARGIN_UI = logic.EYE_MARGIN_UI

# read path
LAUNCH = 0.5e-9
EDGE = 100e-12
STOP = 20e-9
# 10 ps steps put the eye centre within 1 uV and the inner levels within 20 uV of 5 ps steps
MAX_STEP = 10e-12
GRID = 5e-12
PAD_LOW = -0.2
PAD_ABOVE = 0.3
PAD_STEP = 20e-3
PAD_FREQUENCY = 600e6
PAD_BIASES = (0.4, 0.7, 0.95)

# The kit draws each device's mismatch in the order a deck instantiates it, so the DC ladder deck
# and the walks share the sample's mismatch only while each puts the ladder and both slicers
# first, in the same order. Their taps must agree this closely, or the sample fails.
TAP_AGREEMENT = 0.2e-3

# Trapezoidal integration at reltol 3e-4, for about half the CPU time of the slicer benches' gear at
# 1e-4. Against gear at 1e-4 it moved the offsets by 0.02 mV or less at samples 3, 4 and 5, except
# where a test level fell on the edge of a bisection step (one step, 0.38 mV). On the final slicer
# cell it moved slicer_f's offset by 0.72 mV at sample 6 (1.1 V), where trap at 1e-4 matched within
# 0.005 mV for 28 % less CPU time than gear at 1e-4.
WALK_OPTIONS = "method=trap reltol=3e-4 vntol=1u abstol=1p klu"
# The operating point has the walked tap selected, so the reference only has
# to take up the clocks' steady kickback. That is about 4.5 mV, and what is
# left of it halves every cycle. With 6 cycles ahead of the first anchor
# instead of the 10 a tap move needs, slicer_f's offset at sample 9 came out
# 0.46 mV low at 0.55 V, so 8 are run.
WALK_FIRST = 8
WALK_SPAN = 24e-3
WALK_RESOLUTION = 0.4e-3
# A stored tap is searched around the offset the curve gives there, in 5
# rounds instead of 7 and more finely than the common modes. Its anchor stays
# as far below the tap as theirs.
TRIP_SPAN = 4e-3
TRIP_RESOLUTION = 0.25e-3

# a track mean this close to a ladder end counts as on the rail, as the logic's flag has it
RAIL_CODES = 2


class BenchError(RuntimeError):
    pass


def sample_seed(environ=None):
    """SIGNOFF_SEED as a positive integer, or None for a run without mismatch."""
    environ = os.environ if environ is None else environ
    text = environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return None
    try:
        seed = int(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED {text!r} is not an integer") from None
    if seed < 1:
        raise BenchError(f"SIGNOFF_SEED {seed} must be 1 or more")
    return seed


def common_modes(vddq, centre_v):
    """The three common modes of the offsets: 0.55 V, the eye centre and VDDQ less 0.1 V.

    The middle one sits at the eye centre, whose tap is most often the one
    training stores, so that walk serves as the trip measurement as well.
    """
    low, high = 0.55, vddq - 0.1
    if not low < centre_v < high:
        raise BenchError(f"eye centre {centre_v:.3f} V lies outside {low} to {high:.3f} V")
    return (low, centre_v, high)


# Read path

def pad_table(folder, codes=HELD):
    """Current the DQ pad draws from the line against pad voltage, and its capacitance, in read mode."""
    folder = Path(folder).resolve()
    point = spice.corner()
    high = round(point.vddq + PAD_ABOVE, 3)
    lines = []
    for index, fraction in enumerate(PAD_BIASES):
        lines += [f"alter vpad dc = {fraction * point.vddq:.4f}", f"ac lin 1 {PAD_FREQUENCY:.4e} {PAD_FREQUENCY:.4e}",
                  f"let c_pad{index} = imag(i(vmeter)) / (2 * pi * {PAD_FREQUENCY:.4e})", f"print c_pad{index}"]
    sources = stimulus.bus("pu_code", codes["pu_code"], 5, point.vdd) + stimulus.bus("pd_code", codes["pd_code"], 5,
                                                                                     point.vdd)
    fields = {"preamble": spice.deck_preamble(folder), "root": spice.ROOT, "vdd": point.vdd, "vddq": point.vddq,
              "code_sources": "\n".join(sources), "low": PAD_LOW, "high": high, "step": PAD_STEP,
              "vref": 0.7 * point.vddq, "taps": " ".join(["ref"] * (receiver.STEPS + 1)),
              "selects": receiver.select_nets(0, high="vdd_core", low="0"), "ac_points": "\n".join(lines)}
    names = [f"c_pad{index}" for index in range(len(PAD_BIASES))]
    values = spice.run(receiver.fill((BENCH / "mismatch_pad.sp").read_text(), fields), folder,
                       expect=["pad_done"] + names)
    data = spice.read_wrdata(folder / "iv.txt", ["pad"])
    table = check_pad(data["time"], data["pad"], [values[name] for name in names], point.vddq)
    table["cpu_s"] = values.cpu_s
    return table


def check_pad(volts, amps, farads, vddq):
    """The pad's sweep as a table, refused unless it spans the line's swing and pulls up like a termination."""
    volts, amps = np.round(np.asarray(volts, dtype=float), 6), np.asarray(amps, dtype=float)
    farads = np.asarray(farads, dtype=float)
    if volts.ndim != 1 or volts.shape != amps.shape or volts.size < 10:
        raise BenchError("the pad sweep holds too few points")
    if not (np.all(np.isfinite(amps)) and np.all(np.diff(volts) > 0)):
        raise BenchError("the pad sweep is not a rising, finite table")
    if volts[0] > 0 or volts[-1] < vddq:
        raise BenchError(f"the pad sweep spans {volts[0]} to {volts[-1]} V, not ground to VDDQ")
    ohm = termination_ohm(volts, amps, vddq)
    if not 40 < ohm < 90:
        raise BenchError(f"the pad terminates with {ohm:.1f} ohm at VDDQ/2")
    if farads.size < 1 or not np.all((farads > 0) & (farads < 5e-12)):
        raise BenchError(f"pad capacitance {farads} is not plausible")
    return {"v": volts, "a": amps, "f": float(farads.mean()), "ohm": ohm}


def termination_ohm(volts, amps, vddq):
    """Resistance to VDDQ at VDDQ/2, from the current the pad draws there (negative when it pulls up)."""
    current = float(np.interp(0.5 * vddq, volts, amps))
    if not current < 0:
        raise BenchError("the pad does not pull up at VDDQ/2")
    return 0.5 * vddq / -current


def _end(name, node, pad):
    points = ", ".join(f"{volt:.4f}, {amp:.6e}" for volt, amp in zip(pad["v"], pad["a"]))
    return f"b{name} {node} 0 i = pwl(v({node}), {points})\nc{name} {node} 0 {pad['f']:.4e}"


def read_pulses(folder, pad):
    """Pulse responses at the slicer input for the model: the victim's and the two neighbours' far-end crosstalk.

    Times are seconds from the DRAM's 50 % launch edge on a GRID, the victim
    is absolute (V) and the crosstalk is relative to the all-low level.
    """
    folder = Path(folder).resolve()
    point = spice.corner()
    pulse = [(0, 0), (LAUNCH, 0), (LAUNCH + EDGE, 1), (LAUNCH + UI_S, 1), (LAUNCH + UI_S + EDGE, 0)]
    fields = {"root": spice.ROOT, "vddq": point.vddq, "pulse": " ".join(f"{t:.6e} {v:g}" for t, v in pulse),
              "stop": f"{STOP:.4e}", "max_step": f"{MAX_STEP:.3e}", "end_v": _end("end_v", "v_near2", pad),
              "end_a": _end("end_a", "a_near2", pad), "end_b": _end("end_b", "b_near2", pad)}
    values = spice.run(receiver.fill((BENCH / "mismatch_read.sp").read_text(), fields), folder, expect=["read_done"])
    data = spice.read_wrdata(folder / "pulses.txt", ["victim", "neighbour1", "neighbour3"])
    channel = pulse_channel(data, LAUNCH + EDGE / 2)
    channel["cpu_s"] = values.cpu_s
    return channel


def pulse_channel(data, launch, grid=GRID, stop=STOP):
    """Channel entries of the model from the three waveforms of the pulse deck."""
    times = np.asarray(data["time"], dtype=float)
    if times.size < 2 or times[0] > 0 or times[-1] < stop * (1 - 1e-6):
        raise BenchError("the pulse run does not cover its stop time")
    keep = np.concatenate(([True], np.diff(times) > 0))
    uniform = np.arange(int(round(stop / grid)) + 1) * grid
    waves = {name: np.interp(uniform, times[keep], np.asarray(data[name], dtype=float)[keep])
             for name in ("victim", "neighbour1", "neighbour3")}
    base = float(waves["victim"][0])
    return {"t": uniform - launch, "victim": waves["victim"], "base_v": base,
            "neighbours": [waves["neighbour1"] - base, waves["neighbour3"] - base]}


# Slicer offsets and ladder

def walk_codes(folder, codes, walks, expected=None):
    """Trip walks of both slicers at each tap code not walked yet, one transient a code.

    walks maps a code to its result (DC tap voltage, each slicer's offset in
    mV, CPU seconds) and is filled in place. expected maps a code to each
    slicer's expected offset (mV), which narrows that code's search. A narrow
    search that misses the trip is walked again over the whole span. Returns
    the CPU seconds of the new walks.
    """
    point = spice.corner()
    expected = expected or {}
    cpu = 0.0
    for code in codes:
        if code in walks:
            continue
        level = receiver.tap_voltage(code, point.vddq)
        searches = [{"span": WALK_SPAN, "resolution": WALK_RESOLUTION}]
        if code in expected:
            searches.insert(0, {"span": TRIP_SPAN, "resolution": TRIP_RESOLUTION, "anchor_below": WALK_SPAN,
                                "centre_mv": {slicer: [expected[code][slicer]] for slicer in SLICERS}})
        spent = 0.0
        for index, search in enumerate(searches):
            folder_here = Path(folder) / (f"tap_{code}" if index == len(searches) - 1 else f"tap_{code}_near")
            try:
                walk = receiver.offset_walk(folder_here, common_modes=(level,), both=True, options=WALK_OPTIONS,
                                            first=WALK_FIRST, **search)
            except ValueError:
                if index == len(searches) - 1:
                    raise
                spent += _walk_cpu(folder_here)
                continue
            break
        if list(walk["codes"]) != [code]:
            raise BenchError(f"the walk for tap {code} ran at {walk['codes']}")
        for slicer in SLICERS:
            if len(walk["offset_mv"].get(slicer, [])) != 1:
                raise BenchError(f"the walk for tap {code} gave no single offset of slicer_{slicer}")
        walks[code] = {"tap_v": float(walk["tap_v"][0]), "cpu_s": walk["cpu_s"] + spent, "retried": index > 0,
                       "offset_mv": {slicer: float(walk["offset_mv"][slicer][0]) for slicer in SLICERS}}
        cpu += walks[code]["cpu_s"]
    return cpu


def _walk_cpu(folder):
    """CPU seconds of a walk that ran but gave no trip, or 0 when ngspice did not finish."""
    try:
        return float((Path(folder) / "cpu_s").read_text())
    except (OSError, ValueError):
        return 0.0


def gathered(walks, codes):
    """The walks at codes as one table: codes, DC tap voltages and each slicer's offsets (mV)."""
    return {"codes": list(codes), "tap_v": [walks[code]["tap_v"] for code in codes],
            "offset_mv": {slicer: [walks[code]["offset_mv"][slicer] for code in codes] for slicer in SLICERS}}


def check_ladder(tap_v, walk):
    """The DC ladder must agree with the walk's own taps, or the two decks drew different mismatch."""
    for code, volts in zip(walk["codes"], walk["tap_v"]):
        if abs(tap_v[code] - volts) > TAP_AGREEMENT:
            raise BenchError(f"tap {code} is {1e3 * tap_v[code]:.3f} mV in the ladder deck and {1e3 * volts:.3f} mV "
                             "in the walk, so the decks do not share the sample's mismatch")


def offset_curve(walk, slicer):
    """Common modes (V) and offsets (mV) of one slicer, in rising order.

    A trip sits at the tap plus the offset, so the slicer decided with its
    inputs at the tap plus half the offset.
    """
    offsets = np.asarray(walk["offset_mv"][slicer], dtype=float)
    modes = np.asarray(walk["tap_v"], dtype=float) + 0.5e-3 * offsets
    order = np.argsort(modes)
    if modes.size < 2 or np.any(np.diff(modes[order]) <= 0) or not np.all(np.isfinite(offsets)):
        raise BenchError(f"slicer_{slicer}: offsets need two or more distinct common modes")
    return modes[order], offsets[order]


def offset_at(curve, common_mode):
    """Offset (mV) at a common mode, straight between the measured ones and along the end pieces beyond them."""
    modes, offsets = curve
    if not np.isfinite(common_mode):
        raise BenchError("common mode is not finite")
    index = int(np.clip(np.searchsorted(modes, common_mode) - 1, 0, modes.size - 2))
    slope = (offsets[index + 1] - offsets[index]) / (modes[index + 1] - modes[index])
    return float(offsets[index] + slope * (common_mode - modes[index]))


# Model and training

def slicer_levels(model, slicer, setting):
    """Levels at one slicer's edges over a period of PRBS7, with the bit each takes and the bit before it."""
    sampling = model.sampling(slicer, setting)
    bits = np.tile(prbs7(PRBS_PERIOD, PRBS_SEED), 2)
    levels = model.levels(bits, slicer, setting, periodic=True)
    edges = np.arange(0 if slicer == "r" else 1, bits.size, 2)
    taken = edges + sampling["bit_offset"]
    return levels, bits[taken % bits.size], bits[(taken - 1) % bits.size]


def inner_levels(model, slicer, setting):
    """Medians of the inner upper level (a one after a zero) and the inner lower level (a zero after a one)."""
    levels, bit, before = slicer_levels(model, slicer, setting)
    upper, lower = levels[(bit == 1) & (before == 0)], levels[(bit == 0) & (before == 1)]
    if upper.size == 0 or lower.size == 0:
        raise BenchError(f"slicer_{slicer}: no inner levels in the pattern")
    return float(np.median(upper)), float(np.median(lower))


def training_offset(curve, upper_v, lower_v):
    """Offset (mV) that the midpoint of the two tracks cancels.

    Each track settles where the tap plus the offset at that level's common
    mode meets the level, so the midpoint cancels the mean of the offsets at
    the two inner levels, not the offset at the eye centre.
    """
    return 0.5 * (offset_at(curve, upper_v) + offset_at(curve, lower_v))


def model_inputs(typical, channel, tap_v, curves=None):
    """Committed typical parameters with the sample's channel pulses, ladder and offsets over common mode.

    Without curves the committed offsets stay, which leaves the eye centres
    unchanged.
    """
    inputs = json.loads(json.dumps(typical))
    inputs.pop("generated_by", None)
    for key in ("channel", "ladder", "slicer"):
        if not isinstance(inputs.get(key), dict):
            raise BenchError(f"the typical parameters lack {key}")
    if "strobe_arrival_s" not in inputs["channel"]:
        raise BenchError("the typical parameters lack the strobe arrival")
    inputs["channel"].update({name: channel[name] for name in ("t", "victim", "base_v", "neighbours")})
    inputs["ladder"]["tap_v"] = [float(volts) for volts in tap_v]
    if curves is not None:
        inputs["slicer"]["offset_mv"] = {slicer: {"common_mode_v": [float(mode) for mode in curves[slicer][0]],
                                                  "offset_mv": [float(offset) for offset in curves[slicer][1]]}
                                         for slicer in SLICERS}
    return inputs


def check_setting(model, setting):
    """The held setting must sample inside the sample's own eye, as the logic bench demands of a trained one."""
    eye = model.pattern_eye()
    limit = 0.5 * eye["width_s"] - EYE_MARGIN_UI * UI_S
    for slicer in SLICERS:
        less = model.sampling(slicer, setting)["less_centre_s"]
        if not eye["open"] or abs(less) > limit:
            raise BenchError(f"slicer_{slicer} samples {1e12 * less:+.0f} ps from the eye centre at setting "
                             f"{setting}, limit {1e12 * limit:.0f} ps")


def train(inputs, folder, seed):
    """Word alignment and threshold training of the logic on the model, from the held codes."""
    result = logic.train(inputs, folder, steps=STEPS, codes=HELD, seed=seed,
                         noise_rms_v=Assumptions().noise_rms_v, dram_boundary=seed % 8)
    problems = result["flags"] + result["failures"]
    if problems:
        raise BenchError(f"threshold training: {'; '.join(problems)}")
    try:
        means = track_means(read_trace(result["trace"]), *track_lengths())
    except SeedRunError as error:
        raise BenchError(str(error)) from error
    return result, means


# Figures

def ladder_volts(tap_v, code):
    """Ladder voltage at a whole or fractional code, straight between taps."""
    return float(np.interp(code, np.arange(len(tap_v)), tap_v))


def larger_magnitude(values):
    """The largest magnitude among the values."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise BenchError("no finite values to pick from")
    return max(abs(value) for value in values)


def slicer_figures(trip_v, centre_v, tap, tracks, tap_v, curve, inner_v):
    """Threshold error and its parts (mV) for one slicer.

    The error splits into five parts that add up to it: rounding the midpoint
    to a whole tap; the averaged tracks' departure from the midpoint of the
    inner levels' medians, where ideal tracks would settle (estimate); that
    midpoint's distance from the eye centre, which lies between the inner
    edges and not between the medians (pattern); the offset at the eye centre
    less the one the midpoint cancels (offset not linear in common mode); and
    the transistors' departure from the ladder and the offset curve at the
    stored tap (bow between the measured common modes, ladder and kickback).
    tracks holds the upper and lower track means (codes) from the trace, or
    is None, which leaves out the parts. inner_v holds the inner levels'
    medians (V), upper first. The codes where ideal tracks would settle on
    those medians are given beside the track means.
    """
    offset = offset_at(curve, centre_v)
    cancelled = training_offset(curve, *inner_v)
    figures = {"threshold_error_mv": 1e3 * (trip_v - centre_v), "raw_offset_mv": offset,
               "cancelled_offset_mv": cancelled, "bow_mv": receiver.nonlinear_offset(*curve), "tap": int(tap)}
    if tracks is not None:
        midpoint = 0.5 * (tracks["upper"] + tracks["lower"])
        fractional = ladder_volts(tap_v, midpoint)
        medians = 0.5 * (inner_v[0] + inner_v[1])
        ends = (tracks["upper"], tracks["lower"])
        ideal = [float(np.interp(level - 1e-3 * offset_at(curve, level), tap_v, np.arange(len(tap_v))))
                 for level in inner_v]
        figures.update({"upper_code": float(tracks["upper"]), "lower_code": float(tracks["lower"]),
                        "upper_median_code": ideal[0], "lower_median_code": ideal[1],
                        "rail": sum(1 for code in ends if min(code, receiver.STEPS - code) <= RAIL_CODES),
                        "midpoint_code": float(midpoint),
                        "rounding_mv": 1e3 * (ladder_volts(tap_v, tap) - fractional),
                        "estimate_mv": 1e3 * (fractional - medians) + cancelled,
                        "pattern_mv": 1e3 * (medians - centre_v),
                        "offset_bow_mv": offset - cancelled,
                        "transistor_mv": 1e3 * (trip_v - ladder_volts(tap_v, tap)) - offset})
    return figures


def _cpu():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def trip_levels(folder, taps, tap_v, walks, curves=None):
    """Each slicer's trip (V) at its stored tap, walking only the taps not walked yet.

    With curves, a new tap's search centres on the offsets they give at its
    DC voltage.
    """
    codes = sorted(set(taps.values()))
    expected = None
    if curves is not None:
        expected = {code: {slicer: offset_at(curves[slicer], tap_v[code]) for slicer in SLICERS} for code in codes}
    cpu = walk_codes(folder, codes, walks, expected)
    check_ladder(tap_v, gathered(walks, sorted(set(taps.values()))))
    trips = {slicer: walks[taps[slicer]]["tap_v"] + 1e-3 * walks[taps[slicer]]["offset_mv"][slicer]
             for slicer in SLICERS}
    return trips, cpu


def bench(say=print):
    seed = sample_seed()
    point = spice.corner()
    folder = spice.run_folder("mismatch")
    cpu, simulated = {}, {}
    mark = _cpu()

    def spent(step):
        nonlocal mark
        now = _cpu()
        cpu[step] = now - mark
        mark = now

    say(f"# sample seed {seed}" if seed else "# no SIGNOFF_SEED, so nominal devices")
    say("# From the committed typical parameters (tb/logic/model_typical.json): the strobe path and its sampling "
        "instants, the strobe arrival, the slicer's sampling window, the driver and the ZQ tables.")
    say("# From this sample: the DQ pad's I-V and capacitance in read mode (transistors), the read pulses into "
        "that table, the ladder taps, and both slicers' offsets at three common modes and trips at the stored taps "
        "(transistors).")

    # read path into the pad at the held codes
    pad = pad_table(folder / "pad")
    channel = read_pulses(folder / "read", pad)
    simulated["read"] = pad["cpu_s"] + channel["cpu_s"]
    spent("read")

    # ladder and eye centres of the sample
    typical = logic.load_parameters()
    tap_v = receiver.ladder_taps(folder / "ladder")["tap_v"]
    sample = LinkModel.from_dict(model_inputs(typical, channel, tap_v))
    check_setting(sample, HELD["setting"])
    centres = {slicer: logic.eye_centre(sample, slicer, HELD["setting"])["centre_v"] for slicer in SLICERS}
    spent("ladder")

    # offsets over common mode, from the same mismatch as the ladder
    walks = {}
    codes = [receiver.tap_code(level, point.vddq)
             for level in common_modes(point.vddq, float(np.mean(list(centres.values()))))]
    simulated["walk"] = walk_codes(folder / "walk", codes, walks)
    walk = gathered(walks, codes)
    check_ladder(tap_v, walk)
    curves = {slicer: offset_curve(walk, slicer) for slicer in SLICERS}
    spent("walk")

    # threshold training of the logic on the sample's model
    inputs = model_inputs(typical, channel, tap_v, curves)
    model = LinkModel.from_dict(inputs)
    inner = {slicer: inner_levels(model, slicer, HELD["setting"]) for slicer in SLICERS}
    result, means = train(inputs, folder / "logic", seed or 1)
    taps = {slicer: result["codes"][f"tap_{slicer}"] for slicer in SLICERS}
    spent("logic")

    # effective thresholds on transistors at the stored taps
    trip_v, simulated["trip"] = trip_levels(folder / "walk", taps, tap_v, walks, curves)
    spent("trip")

    figures = {}
    for slicer in SLICERS:
        figures[slicer] = slicer_figures(trip_v[slicer], centres[slicer], taps[slicer], means.get(slicer), tap_v,
                                         curves[slicer], inner[slicer])
    return {"seed": seed, "pad": pad, "walk": walk, "centres": centres, "trip_v": trip_v,
            "figures": figures, "cpu": cpu, "simulated": simulated,
            "retried": sorted(code for code, walk in walks.items() if walk["retried"])}


def report(outcome, say=print):
    figures = outcome["figures"]
    say(f"threshold_error_mv = {larger_magnitude(figures[slicer]['threshold_error_mv'] for slicer in SLICERS):.4f}")
    say(f"raw_offset_mv = {larger_magnitude(figures[slicer]['raw_offset_mv'] for slicer in SLICERS):.4f}")
    if all("rail" in figures[slicer] for slicer in SLICERS):
        say(f"rail_count = {sum(figures[slicer]['rail'] for slicer in SLICERS)}")
    say(f"termination_ohm = {outcome['pad']['ohm']:.3f}")
    for slicer in SLICERS:
        found = figures[slicer]
        for volts, offset in zip(outcome["walk"]["tap_v"], outcome["walk"]["offset_mv"][slicer]):
            say(f"# slicer_{slicer} offset {offset:+.3f} mV at the tap of {1e3 * volts:.1f} mV")
        say(f"{slicer}_eye_centre_mv = {1e3 * outcome['centres'][slicer]:.3f}")
        say(f"{slicer}_trip_mv = {1e3 * outcome['trip_v'][slicer]:.3f}")
        for name in ("threshold_error_mv", "raw_offset_mv", "cancelled_offset_mv", "bow_mv", "tap", "upper_code",
                     "upper_median_code", "lower_code", "lower_median_code", "midpoint_code", "rounding_mv",
                     "estimate_mv", "pattern_mv", "offset_bow_mv", "transistor_mv"):
            if name not in found:
                say(f"# {slicer}_{name} not reached, the trace gave no track means")
                continue
            value = found[name]
            say(f"{slicer}_{name} = {value:.4f}" if isinstance(value, float) else f"{slicer}_{name} = {value}")
    for code in outcome.get("retried", []):
        say(f"# tap {code}: the narrow search missed the trip, so it was walked over the whole span")
    for step, seconds in outcome["simulated"].items():
        say(f"ngspice_{step}_cpu_s = {seconds:.1f}")
    for step, seconds in outcome["cpu"].items():
        say(f"{step}_cpu_s = {seconds:.1f}")
    say(f"cpu_s = {sum(outcome['cpu'].values()):.1f}")


def main():
    started = time.time()
    try:
        outcome = bench()
    except (BenchError, spice.SimulationError, logic.LogicRunError, ModelInputError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(outcome)
    print(f"# wall {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
