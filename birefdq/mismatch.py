"""Slicer thresholds after training under device mismatch, one sample a run (bench slicer)."""

import json
import os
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
# 25 ps steps put the eye centres within 0.05 mV and the inner levels within 0.09 mV of 10 ps steps
# at samples 1 to 3, for half the CPU time of the pulse run. 10 ps steps had been within 1 uV and
# 20 uV of 5 ps steps.
MAX_STEP = 25e-12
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

# Trapezoidal integration at reltol 3e-4. On walks from a preset operating point (samples 5, 8, 11
# and 18) gear at 1e-3 and trap at 5e-4 saved only 8 and 16 % of the walks' CPU time, and moved the
# trips at the stored taps by up to 1.5 and 1.1 mV. Against trap at 1e-4 this setting moved them by
# up to 0.75 mV for a third less CPU time. slicer_r's offset at 1.1 V is the least settled, and it
# came out up to 3 mV from trap at 1e-4 where it is large (11 to 25 mV at samples 5 and 18).
WALK_OPTIONS = "method=trap reltol=3e-4 vntol=1u abstol=1p klu"
WALK_SPAN = 24e-3
# A trip more than WALK_SPAN below the tap puts the anchors above it, and they decide 1 (slicer_f at
# 1.1 V at sample 14 and slicer_r at sample 18, with the 0.3 um input pair). Such a walk runs once
# more over twice the span, whose anchors then lie as far below the trip as the usual ones do.
WIDE_SPAN = 2 * WALK_SPAN
WALK_RESOLUTION = 0.4e-3
# Stored taps that training moved off the middle walk's are searched around
# the offsets the curves give there, in 5 rounds instead of 7 and more finely
# than the common modes. The anchor stays as far below the taps as theirs.
TRIP_SPAN = 4e-3
TRIP_RESOLUTION = 0.25e-3
# A tap that carries one slicer alone settles above the estimate by these factors, measured from
# the DC taps at samples 8 and 11 (1.06 and 1.10 for slicer_r, 1.13 and 1.14 for slicer_f).
ALONE_KICKBACK = {"r": 1.08, "f": 1.135}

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
    """The outer common modes of the offsets, 0.55 V and VDDQ less 0.1 V, which must enclose the eye centre."""
    low, high = 0.55, vddq - 0.1
    if not low < centre_v < high:
        raise BenchError(f"eye centre {centre_v:.3f} V lies outside {low} to {high:.3f} V")
    return (low, high)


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

def walk_delays(corner_name):
    """Each slicer's sampling delay (s) for the walks, from the committed parameters of the corner.

    The aperture bench behind that file ran on nominal devices and measured
    slicer_r alone, so both slicers get its delay. Running it again for every
    sample would cost about 43 CPU s at typical.
    """
    path = logic.MODEL_PARAMETERS.with_name(f"model_{corner_name}.json")
    try:
        delay = float(json.loads(path.read_text())["slicer"]["delay_ps"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"no sampling delay for the walks at {corner_name} in {path.name}: {error}") from None
    delays = {slicer: 1e-12 * delay for slicer in SLICERS}
    try:
        return receiver.sampling_delays(delays, SLICERS)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None


def walk_codes(folder, codes, walks, tap_v=None):
    """Trip walks of both slicers at each tap code not walked yet for both, one transient a code.

    walks maps a code to its result (DC tap voltage, the offset in mV of each
    slicer walked there, steady kickback in mV, CPU seconds) and is filled in
    place. tap_v (the ladder deck's DC taps) starts the walk with its tap at
    the expected kickback, in fewer first cycles. A preset walk that misses
    the trip or starts off its steady kickback is walked again from the DC
    tap. Returns the CPU seconds of the new walks.
    """
    point = spice.corner()
    cpu = 0.0
    for code in codes:
        if code in walks and all(slicer in walks[code]["offset_mv"] for slicer in SLICERS):
            continue
        quick = None
        if tap_v is not None:
            quick = {"span": WALK_SPAN, "resolution": WALK_RESOLUTION, "first": receiver.PRESET_FIRST,
                     "preset_v": float(tap_v[code]) + 1e-3 * receiver.kickback_estimate(code, point.vddq, walks)}
        cpu += _walk(Path(folder) / f"tap_{code}", {slicer: code for slicer in SLICERS}, quick, walks)
    return cpu


def walk_own_taps(folder, taps, walks, tap_v=None, curves=None, store=None):
    """One walk with each slicer at its own tap, its results put into store (walks unless given).

    With tap_v each tap starts at the kickback that walks lead to expect,
    scaled by ALONE_KICKBACK where it carries one slicer alone. With curves
    each slicer's search is narrowed around the offset they give at its tap.
    A quick walk that misses is walked again over the whole span from the DC
    taps. Returns the CPU seconds.
    """
    taps = {slicer: taps[slicer] for slicer in SLICERS}
    quick = None
    if curves is not None:
        if tap_v is None:
            raise BenchError("a narrow walk needs the DC taps")
        quick = {"span": TRIP_SPAN, "resolution": TRIP_RESOLUTION, "anchor_below": WALK_SPAN,
                 "centre_mv": {slicer: [offset_at(curves[slicer], tap_v[code])] for slicer, code in taps.items()}}
    if tap_v is not None:
        vddq = spice.corner().vddq
        alone = len(set(taps.values())) > 1
        quick = quick or {"span": WALK_SPAN, "resolution": WALK_RESOLUTION}
        quick.update(first=receiver.PRESET_FIRST,
                     preset_v={slicer: float(tap_v[code]) + 1e-3 * (ALONE_KICKBACK[slicer] if alone else 1.0)
                               * receiver.kickback_estimate(code, vddq, walks) for slicer, code in taps.items()})
    name = "taps_" + "_".join(str(taps[slicer]) for slicer in SLICERS)
    return _walk(Path(folder) / name, taps, quick, walks if store is None else store)


def _walk(folder, taps, quick, walks):
    """One walk with each slicer at its tap, its results put into walks.

    The quick search runs first where given, then the whole span from the
    DC tap, then twice that span.
    """
    searches = [("", {"span": WALK_SPAN, "resolution": WALK_RESOLUTION, "first": receiver.WALK_FIRST}),
                ("_wide", {"span": WIDE_SPAN, "resolution": WALK_RESOLUTION, "first": receiver.WALK_FIRST})]
    if quick is not None:
        searches.insert(0, ("_near", quick))
    level = receiver.tap_voltage(taps["r"], spice.corner().vddq)
    spent = 0.0
    for index, (suffix, search) in enumerate(searches):
        here = folder.with_name(folder.name + suffix)
        try:
            walk = receiver.offset_walk(here, common_modes=(level,), both=True, options=WALK_OPTIONS,
                                        codes={slicer: [code] for slicer, code in taps.items()},
                                        delays=walk_delays(spice.corner().name), **search)
        except ValueError:
            if index == len(searches) - 1:
                raise
            spent += receiver.walk_cpu(here)
            continue
        break
    found = walk.get("slicer_codes") or {}
    kickback = walk.get("kickback_mv", {})
    for slicer, code in taps.items():
        if list(found.get(slicer, [])) != [code]:
            raise BenchError(f"slicer_{slicer}'s walk for tap {code} ran at {found.get(slicer)}")
        if len(walk["offset_mv"].get(slicer, [])) != 1:
            raise BenchError(f"the walk for tap {code} gave no single offset of slicer_{slicer}")
    shared = len(set(taps.values())) == 1
    for slicer, code in taps.items():
        entry = walks.setdefault(code, {"tap_v": float(walk["slicer_tap_v"][slicer][0]), "offset_mv": {},
                                        "cpu_s": 0.0, "retried": False, "kickback_mv": None})
        # an offset the curve already took stays
        entry["offset_mv"].setdefault(slicer, float(walk["offset_mv"][slicer][0]))
        entry["retried"] = entry["retried"] or index > 0
        if shared and all(name in kickback for name in SLICERS):
            entry["kickback_mv"] = float(np.mean([kickback[name][0] for name in SLICERS]))
    walks[taps["r"]]["cpu_s"] += walk["cpu_s"] + spent
    return walk["cpu_s"] + spent


def gathered(walks, codes):
    """Each slicer's walks at its codes ({slicer: codes}) as one table: codes, DC tap voltages and offsets (mV)."""
    try:
        return {"codes": {slicer: list(codes[slicer]) for slicer in SLICERS},
                "tap_v": {slicer: [walks[code]["tap_v"] for code in codes[slicer]] for slicer in SLICERS},
                "offset_mv": {slicer: [walks[code]["offset_mv"][slicer] for code in codes[slicer]]
                              for slicer in SLICERS}}
    except KeyError as error:
        raise BenchError(f"no walk gave {error.args[0]}") from None


def check_ladder(tap_v, walk):
    """The DC ladder must agree with the walks' own taps, or the decks drew different mismatch."""
    for slicer in SLICERS:
        for code, volts in zip(walk["codes"][slicer], walk["tap_v"][slicer]):
            if abs(tap_v[code] - volts) > TAP_AGREEMENT:
                raise BenchError(f"tap {code} is {1e3 * tap_v[code]:.3f} mV in the ladder deck and {1e3 * volts:.3f} "
                                 "mV in the walk, so the decks do not share the sample's mismatch")


def offset_curve(walk, slicer):
    """Common modes (V) and offsets (mV) of one slicer, in rising order.

    A trip sits at the tap plus the offset, so the slicer decided with its
    inputs at the tap plus half the offset.
    """
    offsets = np.asarray(walk["offset_mv"][slicer], dtype=float)
    modes = np.asarray(walk["tap_v"][slicer], dtype=float) + 0.5e-3 * offsets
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


def trip_levels(folder, taps, middle, tap_v, walks, curves):
    """Each slicer's trip (V) at its stored tap, with the other slicer at its own stored tap.

    Where training kept the taps of the middle walk, that walk gives the
    trips. Otherwise both slicers are walked again at the stored taps, each
    searched around the offset the curves give there, because a slicer's
    trip depends on the other slicer's tap by up to 0.8 mV. Returns the trips
    and the CPU seconds of that walk.
    """
    taps = {slicer: taps[slicer] for slicer in SLICERS}
    cpu, found = 0.0, walks
    if taps != {slicer: middle[slicer] for slicer in SLICERS}:
        found = {}
        cpu = walk_own_taps(folder, taps, walks, tap_v, curves, store=found)
    check_ladder(tap_v, gathered(found, {slicer: [taps[slicer]] for slicer in SLICERS}))
    trips = {slicer: found[taps[slicer]]["tap_v"] + 1e-3 * found[taps[slicer]]["offset_mv"][slicer]
             for slicer in SLICERS}
    return trips, cpu


def bench(say=print):
    seed = sample_seed()
    point = spice.corner()
    folder = spice.run_folder("mismatch")
    cpu, simulated = {}, {}
    mark = spice.process_cpu_s()

    def spent(step):
        nonlocal mark
        now = spice.process_cpu_s()
        cpu[step] = now - mark
        mark = now

    say(f"# sample seed {seed}" if seed else "# no SIGNOFF_SEED, so nominal devices")
    delays = walk_delays(point.name)
    say("# From the committed typical parameters (tb/logic/model_typical.json): the strobe path and its sampling "
        "instants, the strobe arrival, the slicer's sampling window, the driver and the ZQ tables.")
    say("# From this sample: the DQ pad's I-V and capacitance in read mode (transistors), the read pulses into "
        "that table, the ladder taps, and both slicers' offsets at three common modes and trips at the stored taps "
        "(transistors). The middle common mode is each slicer's tap trained on the outer two.")
    say(f"# The walks centre din's test levels on each slicer's clock crossing plus {1e12 * delays['r']:.1f} ps, "
        f"slicer_r's sampling delay in tb/logic/model_{point.name}.json (nominal devices).")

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

    # outer common modes, from the same mismatch as the ladder
    walks = {}
    ends = [receiver.tap_code(level, point.vddq)
            for level in common_modes(point.vddq, float(np.mean(list(centres.values()))))]
    simulated["walk"] = walk_codes(folder / "walk", ends, walks, tap_v=tap_v)
    outer = gathered(walks, {slicer: ends for slicer in SLICERS})
    check_ladder(tap_v, outer)
    lines = {slicer: offset_curve(outer, slicer) for slicer in SLICERS}
    spent("walk")

    # training on the straight offsets between them
    first, _ = train(model_inputs(typical, channel, tap_v, lines), folder / "logic_outer", seed or 1)
    middle = {slicer: first["codes"][f"tap_{slicer}"] for slicer in SLICERS}
    spent("logic_outer")

    # middle common mode, each slicer at the tap just trained
    simulated["middle"] = walk_own_taps(folder / "walk", middle, walks, tap_v)
    walk = gathered(walks, {slicer: [ends[0], middle[slicer], ends[1]] for slicer in SLICERS})
    check_ladder(tap_v, walk)
    curves = {slicer: offset_curve(walk, slicer) for slicer in SLICERS}
    spent("middle")

    # threshold training of the logic on the sample's model
    inputs = model_inputs(typical, channel, tap_v, curves)
    model = LinkModel.from_dict(inputs)
    inner = {slicer: inner_levels(model, slicer, HELD["setting"]) for slicer in SLICERS}
    result, means = train(inputs, folder / "logic", seed or 1)
    taps = {slicer: result["codes"][f"tap_{slicer}"] for slicer in SLICERS}
    spent("logic")

    # effective thresholds on transistors at the stored taps, walked again only where a tap moved
    trip_v, simulated["trip"] = trip_levels(folder / "walk", taps, middle, tap_v, walks, curves)
    spent("trip")

    figures = {}
    for slicer in SLICERS:
        figures[slicer] = slicer_figures(trip_v[slicer], centres[slicer], taps[slicer], means.get(slicer), tap_v,
                                         curves[slicer], inner[slicer])
    return {"seed": seed, "pad": pad, "walk": walk, "centres": centres, "trip_v": trip_v,
            "figures": figures, "cpu": cpu, "simulated": simulated, "middle": middle,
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
        for volts, offset in zip(outcome["walk"]["tap_v"][slicer], outcome["walk"]["offset_mv"][slicer]):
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
    moved = [slicer for slicer in SLICERS if outcome["figures"][slicer]["tap"] != outcome["middle"][slicer]]
    for slicer in moved:
        say(f"# slicer_{slicer}: training on three common modes moved its tap from {outcome['middle'][slicer]} to "
            f"{outcome['figures'][slicer]['tap']}")
    say(f"moved_taps = {len(moved)}")
    for code in outcome.get("retried", []):
        say(f"# tap {code}: the narrow or preset walk missed the trip or the steady kickback, so it was walked "
            "again over the whole span from the DC tap (over twice the span where that missed too)")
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
