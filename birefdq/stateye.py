"""Statistical eye of the whole read byte, with slicer noise and strobe jitter from their own runs."""

import re
from pathlib import Path

import numpy as np
from scipy import ndimage, stats

from . import driver, measure, receiver, spice, strobe
from .model import UI_S, Assumptions, box_kernel, pattern_pdf, shift_pdf

BENCH = spice.ROOT / "bench"

# The strobe pair sits in the middle of its byte, as a byte lane is usually routed.
BYTE = ("DQ0", "DQ1", "DQ2", "DQ3", "DQS_t", "DQS_c", "DQ4", "DQ5", "DQ6", "DQ7")
STROBES = ("DQS_t", "DQS_c")

PHASE_STEP_S = UI_S / 192
VOLTAGE_STEP_V = 0.25e-3
CROSSTALK_STEP_S = 0.05e-12

# slicer noise run
NOISE_START_HZ = 1e6
NOISE_STOP_HZ = 1e12
NOISE_POINTS_PER_DECADE = 20
# tail bias, clock switch, tail and input pair of the slicer cell, and the nets they take in the noise deck
PAIR_DEVICES = ("xr_bias", "xm_bias", "xm_bias_on", "xc_bias", "xm_clock", "xm_tail", "xm_in_d", "xm_in_r")
NOISE_NETS = {"vdd": "vdd_core", "mid_d": "drain_d", "mid_r": "drain_r", "tap63": "tap_top"}

# strobe jitter run
STROBE_PERIOD_S = 1 / 600e6
# Only the first clock edge after the operating point is off the quiet phase (by 4 to 5 ps at typical and
# slow); the second is within 0.05 ps, so three quiet edges fit in five periods.
QUIET_PERIODS = 5
QUIET_FIRST = 1
# noisy edges of both clocks together, in CI and in make jitter
NOISY_EDGES = 30
LONG_EDGES = 120
CONFIDENCE = 0.9
# 10 mV rms on VDD and on VDDQ (30 mV, 2.5 % of the rail, at three sigma), down 3 dB at about 0.64 GHz
SUPPLY_NOISE_RMS = 0.01
SUPPLY_NOISE_STEP_S = 0.5e-9
SUPPLY_NOISE_SEED = 20261220
# VDDQ takes the next seed, so its noise is independent of VDD's
VDDQ_SEED_OFFSET = 1
# A quiet run at 20 ps steps holds its edges to 0.6 ps rms; at 50 ps they wander by several ps.
JITTER_MAX_STEP = "20p"
# At ss -40 C the operating point stops on a singular matrix in deser24's latches.
# 1 Tohm from every node to ground lets it converge and moves the typical jitter by under 0.001 ps.
JITTER_OPTIONS = strobe.LINE_OPTIONS + " rshunt=1e12"
QUIET_SPREAD_S = 1e-12
JITTER_SETTING = 48
PAD_EDGE = "200p"
PAD_WIDTH = "633p"


class StatEyeError(ValueError):
    pass


# byte layout

def neighbours(line):
    """Lines next to a line of the byte, as (name, side), side 0 on the DQ0 side and 1 on the DQ7 side."""
    if line not in BYTE:
        raise StatEyeError(f"{line!r} is not a line of the byte")
    index = BYTE.index(line)
    found = []
    if index > 0:
        found.append((BYTE[index - 1], 0))
    if index < len(BYTE) - 1:
        found.append((BYTE[index + 1], 1))
    return found


def strobe_bits(line, count):
    """The strobe's clock pattern for bits 0 to count - 1, DQS_t high in even bits."""
    if line not in STROBES:
        raise StatEyeError(f"{line!r} is not a strobe line")
    bits = (np.arange(count) % 2 == 0).astype(np.uint8)
    return bits if line == "DQS_t" else 1 - bits


# channel from the model

def _channel(model):
    """Victim pulse, far-end crosstalk from each side, time axis and base level, checked."""
    try:
        t = np.asarray(model.t, dtype=float)
        pulse = np.asarray(model.pulse, dtype=float)
        sides = [np.asarray(wave, dtype=float) for wave in model.crosstalk]
        base = float(model.base_v)
        arrival = float(model.strobe_arrival_s)
    except (AttributeError, TypeError, ValueError) as error:
        raise StatEyeError(f"model lacks a usable channel: {error}") from error
    if len(sides) != 2:
        raise StatEyeError(f"expected far-end crosstalk from two sides, got {len(sides)}")
    if t.ndim != 1 or t.size < 16 or np.any(np.diff(t) <= 0):
        raise StatEyeError("channel time axis must rise and hold 16 points or more")
    for name, wave in [("victim", pulse)] + [(f"crosstalk {side}", wave) for side, wave in enumerate(sides)]:
        if wave.shape != t.shape or not np.all(np.isfinite(wave)):
            raise StatEyeError(f"{name} pulse must be finite and match the time axis")
    if not (np.isfinite(base) and np.isfinite(arrival) and t[0] <= arrival < t[-1]):
        raise StatEyeError("base level or strobe arrival is missing or outside the record")
    if pulse.max() <= 0:
        raise StatEyeError("victim pulse never rises")
    return t, pulse, sides, base, arrival


def _windowed(model, t, waves):
    """Waves as the slicer sees them, averaged over the model's sampling window (a box)."""
    try:
        window = float(model.window_s)
    except (AttributeError, TypeError, ValueError) as error:
        raise StatEyeError(f"model lacks a usable sampling window: {error}") from error
    if not 0 <= window < UI_S:
        raise StatEyeError(f"sampling window {window} must lie between 0 and 1 UI")
    if window == 0:
        return waves
    steps = np.diff(t)
    if not np.allclose(steps, steps[0], rtol=1e-6):
        raise StatEyeError("a sampling window needs an evenly spaced time axis")
    kernel = box_kernel(window / steps[0])
    return [np.convolve(wave, kernel, mode="same") for wave in waves]


def _at(t, wave, times):
    return np.interp(times, t, wave, left=0.0, right=0.0)


def _offsets(t):
    count = int(np.ceil((t[-1] - t[0]) / UI_S)) + 2
    return np.arange(-count, count + 1)


# strobe crossing and the jitter that DQ crosstalk puts on it

def _strobe_wave(t, pulse, sides, times, first):
    """Differential strobe at the pad, DQS_t launched high in even bits, with the pair's crosstalk on each other.

    first is the bit time whose launch the edge belongs to. Returns the differential voltage at times.
    """
    offsets = _offsets(t)
    bit = first - offsets
    high = (bit % 2 == 0).astype(float)
    low = 1.0 - high
    delays = times[:, None] - (first - offsets[None, :]) * UI_S
    own = _at(t, pulse, delays)
    true = own @ high + _at(t, sides[1], delays) @ low
    complement = own @ low + _at(t, sides[0], delays) @ high
    return true - complement


def strobe_crossing(model, edge="rise"):
    """Crossing time (s, from the launch of its bit at the DRAM) and slope (V/s) of the differential strobe."""
    t, pulse, sides, _, arrival = _channel(model)
    if edge not in ("rise", "fall"):
        raise StatEyeError(f"edge must be rise or fall, got {edge!r}")
    first = 0 if edge == "rise" else 1
    times = first * UI_S + arrival + np.arange(-0.5 * UI_S, 0.5 * UI_S, 0.5e-12)
    wave = _strobe_wave(t, pulse, sides, times, first)
    sign = 1 if edge == "rise" else -1
    index = np.flatnonzero((sign * wave[:-1] <= 0) & (sign * wave[1:] > 0))
    if index.size != 1:
        raise StatEyeError(f"differential strobe crosses {index.size} times within half a UI of its arrival")
    i = index[0]
    share = wave[i] / (wave[i] - wave[i + 1])
    crossing = times[i] + share * (times[i + 1] - times[i])
    slope = (wave[i + 1] - wave[i]) / (times[i + 1] - times[i])
    return crossing - first * UI_S, float(slope)


def _two_point(weights, step):
    """Distribution of a sum of independent terms, each 0 or its weight with equal odds, on a grid of step."""
    shifts = np.round(np.asarray(weights) / step).astype(int)
    low = int(np.minimum(shifts, 0).sum())
    high = int(np.maximum(shifts, 0).sum())
    pdf = np.zeros(high - low + 1)
    pdf[-low] = 1.0
    for shift in shifts[shifts != 0]:
        moved = np.roll(pdf, shift)
        pdf = 0.5 * pdf + 0.5 * moved
    return low + np.arange(pdf.size), pdf


def crosstalk_jitter(model, step_s=CROSSTALK_STEP_S):
    """Shift of the strobe's crossing from PRBS on DQ3 and DQ4, as (times, probabilities), mean taken out.

    DQ3 couples onto DQS_t and DQ4 onto DQS_c. A voltage dv on the differential
    strobe at its crossing moves the crossing by -dv / slope. Rising and
    falling edges each time one slicer, so the two are mixed in equal parts.
    Aggressor bits are taken as independent and equally likely, and their mean
    is left out because the strobe centring absorbs a fixed shift.
    """
    t, _, sides, _, _ = _channel(model)
    offsets = _offsets(t)
    parts = []
    for edge, first in (("rise", 0), ("fall", 1)):
        crossing, slope = strobe_crossing(model, edge)
        if abs(slope) < 1e6:
            raise StatEyeError(f"strobe {edge} edge has no slope at its crossing")
        delays = first * UI_S + crossing - (first - offsets) * UI_S
        weights = np.concatenate([-_at(t, sides[0], delays) / slope, _at(t, sides[1], delays) / slope])
        index, pdf = _two_point(weights, step_s)
        parts.append((index * step_s, pdf))
    low = min(times[0] for times, _ in parts)
    high = max(times[-1] for times, _ in parts)
    grid = np.round(np.arange(low, high + 0.5 * step_s, step_s) / step_s) * step_s
    total = np.zeros(grid.size)
    for times, pdf in parts:
        start = int(round((times[0] - low) / step_s))
        total[start:start + pdf.size] += 0.5 * pdf
    mean = float(np.dot(grid, total))
    return grid - mean, total


def jitter_kernel(times, probabilities, rms_s, step_s=PHASE_STEP_S):
    """Crosstalk jitter combined with Gaussian jitter of rms_s, on the eye's phase grid (index, weight)."""
    times = np.asarray(times, dtype=float)
    probabilities = np.asarray(probabilities, dtype=float)
    if times.shape != probabilities.shape or times.ndim != 1 or times.size == 0:
        raise StatEyeError("jitter times and probabilities must be matching lists")
    if np.any(probabilities < 0) or not np.isclose(probabilities.sum(), 1.0, atol=1e-9):
        raise StatEyeError("jitter probabilities must be non-negative and sum to 1")
    if not (np.isfinite(rms_s) and rms_s >= 0):
        raise StatEyeError(f"jitter rms {rms_s} is not usable")
    reach = np.abs(times).max() + 8 * rms_s
    half = int(np.ceil(reach / step_s)) + 1
    index = np.arange(-half, half + 1)
    weight = np.zeros(index.size)
    # linear split between neighbouring phases keeps each part's mean
    position = times / step_s
    below = np.floor(position).astype(int)
    share = position - below
    np.add.at(weight, below + half, probabilities * (1 - share))
    np.add.at(weight, below + 1 + half, probabilities * share)
    if rms_s > 0:
        fine = np.exp(-0.5 * (index * step_s / rms_s) ** 2)
        weight = np.convolve(weight, fine / fine.sum(), mode="same")
    return index, weight / weight.sum()


# eye of one DQ

def _aggressors(line):
    """Crosstalk sources of a DQ: (side index into the model's crosstalk, pattern) with pattern 'prbs' or a strobe."""
    # The model's first crosstalk pulse comes from the victim's DQ0 side, its second from the DQ7 side.
    return [(side, name if name in STROBES else "prbs") for name, side in neighbours(line)]


def level_pdfs(model, line, phases, step_v=VOLTAGE_STEP_V, margin_v=0.0):
    """Distributions of the slicer-input level for a zero and for a one at each phase, no noise yet.

    Returns (grid, zeros, ones). The victim's own bits and PRBS neighbours are
    independent and equally likely. A strobe neighbour's pattern is fixed by
    the bit's parity, so each parity is built apart and the two mixed. Every
    level carries the slicers' kick at din, as in the model's sampler.
    """
    if line not in BYTE or line in STROBES:
        raise StatEyeError(f"{line!r} is not a DQ of the byte")
    t, pulse, sides, base, _ = _channel(model)
    pulse, *sides = _windowed(model, t, [pulse] + sides)
    offsets = _offsets(t)
    times = phases[:, None] + offsets[None, :] * UI_S
    main = _at(t, pulse, phases)
    random = [_at(t, pulse, times[:, offsets != 0])]
    fixed = []
    for side, pattern in _aggressors(line):
        weights = _at(t, sides[side], times)
        if pattern == "prbs":
            random.append(weights)
        else:
            fixed.append((weights, pattern))
    random = np.concatenate(random, axis=1)

    # one row of fixed offsets for each parity of the sampled bit
    parity_shift = np.zeros((2, phases.size))
    for weights, pattern in fixed:
        bits = strobe_bits(pattern, 2).astype(float)
        for parity in (0, 1):
            parity_shift[parity] += weights @ bits[(parity - offsets) % 2]

    spread = margin_v + 4 * step_v
    low = base + np.minimum(random, 0).sum(axis=1).min() + min(main.min(), 0) + min(parity_shift.min(), 0) - spread
    high = base + np.maximum(random, 0).sum(axis=1).max() + max(main.max(), 0) + max(parity_shift.max(), 0) + spread
    reach = np.abs(_kick(model, np.array([low, high]))).max()
    low, high = low - reach, high + reach
    grid = np.arange(low, high + step_v, step_v)
    base_index = int(round((base - low) / step_v))
    zeros = np.zeros((phases.size, grid.size))
    ones = np.zeros_like(zeros)
    for row in range(phases.size):
        pdf = pattern_pdf(grid.size, base_index, random[row], step_v)
        for parity in (0, 1):
            moved = shift_pdf(pdf, int(round(parity_shift[parity, row] / step_v)))
            zeros[row] += 0.5 * moved
            ones[row] += 0.5 * shift_pdf(moved, int(round(main[row] / step_v)))
    return grid, kicked(grid, zeros, _kick(model, grid)), kicked(grid, ones, _kick(model, grid))


def _kick(model, levels):
    kick = np.asarray(model.kick(levels), dtype=float)
    if kick.shape != np.shape(levels) or not np.all(np.isfinite(kick)):
        raise StatEyeError("the slicers' kick is not usable")
    return kick


def kicked(grid, pdfs, kick):
    """Distributions moved by the slicers' kick at din, each level by its own kick, on the same grid.

    Each bin's probability is split between the two grid levels either side
    of where it lands, which keeps its mean.
    """
    step = grid[1] - grid[0]
    landed = (grid + kick - grid[0]) / step
    if np.any(np.diff(landed) <= 0):
        raise StatEyeError("the kick folds the level grid over")
    lower = np.floor(landed).astype(int)
    share = landed - lower
    used = np.any(pdfs > 0, axis=0)
    if np.any(used & ((lower < 0) | (lower + 1 >= grid.size))):
        raise StatEyeError("the kick moves a level off the grid")
    lower, share = np.clip(lower, 0, grid.size - 2), np.where(used, share, 0.0)
    result = np.zeros_like(pdfs)
    for row in range(pdfs.shape[0]):
        np.add.at(result[row], lower, (1 - share) * pdfs[row])
        np.add.at(result[row], lower + 1, share * pdfs[row])
    return result


def dq_rates(model, line, noise_rms_v, kernel, ber=Assumptions().ber, step_v=VOLTAGE_STEP_V):
    """Estimated error rate of one DQ over phase and threshold level, as (phases, grid, rate[phase, level]).

    kernel is the sampling jitter on the phase grid, from jitter_kernel.
    """
    if not (np.isfinite(noise_rms_v) and noise_rms_v >= 0):
        raise StatEyeError(f"noise rms {noise_rms_v} is not usable")
    if not 0 < ber < 0.5:
        raise StatEyeError(f"target error rate {ber} is not usable")
    _, pulse, _, _, _ = _channel(model)
    peak = model.t[int(np.argmax(pulse))]
    points = int(round(UI_S / PHASE_STEP_S))
    phases = peak + np.arange(-points, points + 1) * PHASE_STEP_S
    grid, zeros, ones = level_pdfs(model, line, phases, step_v, margin_v=10 * noise_rms_v)

    # noise across level
    if noise_rms_v > 0:
        half = int(np.ceil(8 * noise_rms_v / step_v))
        gauss = np.exp(-0.5 * (np.arange(-half, half + 1) * step_v / noise_rms_v) ** 2)
        gauss /= gauss.sum()
        zeros = ndimage.correlate1d(zeros, gauss, axis=1, mode="constant")
        ones = ndimage.correlate1d(ones, gauss, axis=1, mode="constant")

    # jitter across phase, rows beyond the record taken from the nearest edge row
    index, weight = (np.asarray(part) for part in kernel)
    if not (index.size % 2 and np.array_equal(index, np.arange(index.size) - index.size // 2)):
        raise StatEyeError("jitter kernel must run over whole phase steps, centred on zero")
    zeros = ndimage.correlate1d(zeros, weight, axis=0, mode="nearest")
    ones = ndimage.correlate1d(ones, weight, axis=0, mode="nearest")

    one_below = np.cumsum(ones, axis=1)
    zero_above = np.clip(1.0 - np.cumsum(zeros, axis=1) + zeros, 0.0, 1.0)
    return phases, grid, 0.5 * one_below + 0.5 * zero_above


def dq_eye(model, line, noise_rms_v, kernel, ber=Assumptions().ber, step_v=VOLTAGE_STEP_V):
    """Statistical eye of one DQ at the target error rate, as open_eye gives it."""
    phases, grid, rate = dq_rates(model, line, noise_rms_v, kernel, ber, step_v)
    return open_eye(phases, grid, rate < ber)


def _run_at(mask, at):
    """First and last index of the run around index at in a boolean row."""
    low = at
    while low > 0 and mask[low - 1]:
        low -= 1
    high = at
    while high < len(mask) - 1 and mask[high + 1]:
        high += 1
    return low, high


def open_eye(phases, grid, inside):
    """Height at the eye's horizontal centre and width at its centre level, from a pass map [phase, level].

    At each phase the eye is the longest run of passing levels. Height and
    width are in grid units converted to V and UI, with no interpolation.
    """
    inside = np.asarray(inside, dtype=bool)
    if inside.shape != (len(phases), len(grid)):
        raise StatEyeError("pass map must be phases by levels")
    step_v = grid[1] - grid[0]
    low = np.full(len(phases), -1)
    high = np.full(len(phases), -2)
    for row in range(len(phases)):
        where = np.flatnonzero(inside[row])
        if where.size:
            runs = np.split(where, np.flatnonzero(np.diff(where) > 1) + 1)
            run = max(runs, key=len)
            low[row], high[row] = run[0], run[-1]
    opening = high - low + 1
    if opening.max() <= 0:
        return {"open": False, "height_v": 0.0, "width_ui": 0.0, "centre_s": float("nan"), "centre_v": float("nan")}

    # horizontal centre: middle of the phases around the widest opening where the eye is open
    best = int(np.argmax(opening))
    left, right = _run_at(opening > 0, best)
    centre = (left + right) // 2
    if opening[centre] <= 0:
        centre = best
    # a threshold fails on the levels that hold the nearest one and zero, so the opening is one step more
    height = (opening[centre] + 1) * step_v
    level = (low[centre] + high[centre]) // 2

    # width at the centre level
    start, end = _run_at((low <= level) & (high >= level), centre)
    step_s = phases[1] - phases[0]
    return {"open": True, "height_v": float(height), "width_ui": float((end - start + 1) * step_s / UI_S),
            "centre_s": float(phases[centre]), "centre_v": float(grid[level])}


def _nearest(values, value, name):
    step = values[1] - values[0]
    if not (np.isfinite(value) and values[0] - 0.5 * step <= value <= values[-1] + 0.5 * step):
        raise StatEyeError(f"{name} {value!r} lies outside the eye's record")
    return int(np.clip(np.round((value - values[0]) / step), 0, len(values) - 1))


def eye_at(phases, grid, inside, phase_s, level_v):
    """Height at phase_s and width at level_v of the passing region around a sampling point, from a pass map.

    The point is a slicer's trained sampling instant and threshold, taken to
    the nearest grid step. The height is the run of passing levels at that
    phase that holds the threshold, and the width the run of passing phases
    at that level that holds the instant, in the units open_eye uses. A point
    that fails reads as a closed eye.
    """
    inside = np.asarray(inside, dtype=bool)
    phases, grid = np.asarray(phases, dtype=float), np.asarray(grid, dtype=float)
    if inside.shape != (len(phases), len(grid)) or len(phases) < 2 or len(grid) < 2:
        raise StatEyeError("pass map must be phases by levels")
    row = _nearest(phases, phase_s, "sampling instant")
    column = _nearest(grid, level_v, "threshold")
    if not inside[row, column]:
        return {"open": False, "height_v": 0.0, "width_ui": 0.0, "phase_s": float(phases[row]),
                "level_v": float(grid[column])}

    low, high = _run_at(inside[row], column)
    start, end = _run_at(inside[:, column], row)
    step_v = grid[1] - grid[0]
    step_s = phases[1] - phases[0]
    return {"open": True, "height_v": float((high - low + 2) * step_v),
            "width_ui": float((end - start + 1) * step_s / UI_S), "phase_s": float(phases[row]),
            "level_v": float(grid[column])}


def trained_points(model, codes):
    """Each slicer's trained sampling instant, from the launch of the bit it takes, and its threshold at its tap."""
    points = {}
    for slicer in "rf":
        setting, tap = codes["setting"], codes[f"tap_{slicer}"]
        offset = model.sampling(slicer, setting)["bit_offset"]
        points[slicer] = {"phase_s": float(model.sample_delay(slicer, setting) - offset * UI_S),
                          "threshold_v": float(model.threshold_v(slicer, tap, model.tap_v[tap]))}
    return points


def byte_eye(model, noise_rms_v, jitter_rms_s, ber=Assumptions().ber, points=None):
    """Statistical eye of every DQ of the byte, and the worst height and width with the lines they belong to.

    With points from trained_points, the same eyes are also read at each
    slicer's trained instant and threshold, under "trained".
    """
    times, probabilities = crosstalk_jitter(model)
    kernel = jitter_kernel(times, probabilities, jitter_rms_s)
    # lines with the same kind of neighbour on each side have the same eye
    eyes, trained, done = {}, {}, {}
    for line in BYTE:
        if line not in STROBES:
            kind = tuple(_aggressors(line))
            if kind not in done:
                phases, grid, rate = dq_rates(model, line, noise_rms_v, kernel, ber)
                inside = rate < ber
                done[kind] = (open_eye(phases, grid, inside),
                              {slicer: eye_at(phases, grid, inside, point["phase_s"], point["threshold_v"])
                               for slicer, point in (points or {}).items()})
            eyes[line] = done[kind][0]
            trained.update({f"{line}/{slicer}": eye for slicer, eye in done[kind][1].items()})
    result = worst(eyes) | {"eyes": eyes, "noise_rms_v": float(noise_rms_v), "jitter_rms_s": float(jitter_rms_s),
                            "crosstalk_jitter_rms_s": float(np.sqrt(np.dot(probabilities, times ** 2))),
                            "ber": float(ber)}
    if points:
        result["trained"] = worst(trained) | {"eyes": trained}
    return result


def worst(eyes):
    """Lowest height and narrowest width over the DQ eyes, each with its line (first line wins a tie)."""
    if not eyes:
        raise StatEyeError("no eyes to compare")
    for line, eye in eyes.items():
        for key in ("height_v", "width_ui"):
            if key not in eye or not np.isfinite(eye[key]):
                raise StatEyeError(f"{line}: {key} is missing or not finite")
    height_line = min(eyes, key=lambda line: eyes[line]["height_v"])
    width_line = min(eyes, key=lambda line: eyes[line]["width_ui"])
    return {"height_v": eyes[height_line]["height_v"], "height_line": height_line,
            "width_ui": eyes[width_line]["width_ui"], "width_line": width_line}


# slicer noise

def pair_devices(cell=spice.ROOT / "cells/slicer.spice"):
    """The slicer's tail, bias and input pair devices as written in the cell: nets, model and sizes."""
    text = Path(cell).read_text()
    found = {}
    for name in PAIR_DEVICES:
        match = re.search(rf"^{name}\s+([^;\n]*?)\s*(?:;.*)?$", text, re.M)
        if not match:
            raise StatEyeError(f"{cell}: no device {name}")
        fields = match.group(1).split()
        sizes = [field for field in fields if "=" in field]
        plain = [field for field in fields if "=" not in field]
        if len(plain) < 3 or fields[len(plain):] != sizes:
            raise StatEyeError(f"{cell}: device {name} has no nets, model and sizes in that order")
        found[name] = {"nets": plain[:-1], "model": plain[-1], "sizes": " ".join(sizes)}
    return found


def input_noise_rms(frequency, density, window_s, start=NOISE_START_HZ):
    """Input-referred rms (V) of a noise density (V/sqrt(Hz)) seen through a box sampling window of window_s.

    The window passes |sinc(f * window_s)|^2, whose noise bandwidth is
    1 / (2 * window_s). Frequencies below start are left out, because
    noise that slow moves the threshold like offset, which training absorbs.
    """
    frequency, density = measure.waveform(frequency, density, least=8)
    if not (np.isfinite(window_s) and window_s > 0):
        raise StatEyeError(f"sampling window {window_s} is not usable")
    if np.any(density < 0) or np.any(frequency <= 0):
        raise StatEyeError("noise density and frequency must be positive")
    if frequency[0] > start or frequency[-1] < 20 / window_s:
        raise StatEyeError(f"noise spectrum {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
                           f"{start:.3g} Hz to {20 / window_s:.3g} Hz")
    keep = frequency >= start
    f, s = frequency[keep], density[keep] ** 2 * np.sinc(frequency[keep] * window_s) ** 2
    # trapezoids in log frequency
    log_f = np.log(f)
    return float(np.sqrt(np.sum(0.5 * (s[1:] * f[1:] + s[:-1] * f[:-1]) * np.diff(log_f))))


def read_spectrum(path):
    """Frequency and input-referred density from the noise run's printed table."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].isdigit():
            try:
                rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
            except ValueError as error:
                raise spice.SimulationError(f"{path}: unreadable row {line!r}") from error
        elif fields and fields[0].isdigit():
            raise spice.SimulationError(f"{path}: unreadable row {line!r}")
    if not rows:
        raise spice.SimulationError(f"{path}: no noise rows")
    rows.sort()
    index = np.array([row[0] for row in rows])
    if np.any(np.diff(index) != 1):
        raise spice.SimulationError(f"{path}: noise rows are missing")
    return np.array([row[1] for row in rows]), np.array([row[2] for row in rows])


def slicer_noise(folder, window_s, common_mode=None):
    """Input-referred noise rms (V) of the slicer's input pair at its decision bias, seen over window_s.

    The tail with its mirror bias and clock switch, and the input pair, are
    the cell's own devices with the clock high, the bias enabled by the
    ladder's top tap, both gates at the eye centre and the drains at the
    reset level, where integration starts. Noiseless current-controlled sources turn the drain
    currents into voltages. The decision integrates the difference over the
    slicer's sampling window, taken as a box of window_s.
    """
    folder = Path(folder).resolve()
    point = spice.corner()
    if not (np.isfinite(window_s) and window_s > 0):
        raise StatEyeError(f"sampling window {window_s} is not usable")
    common_mode = receiver.EYE_CENTRE * point.vddq if common_mode is None else common_mode
    lines = [f"vtap_top tap_top 0 {point.vddq}"]
    for name, device in pair_devices().items():
        nets = " ".join(NOISE_NETS.get(net, net) for net in device["nets"])
        lines.append(f"{name} {nets} {device['model']} {device['sizes']}")
    stop = max(NOISE_STOP_HZ, 50 / window_s)
    control = "\n".join([
        f"noise v(sense_d, sense_r) vdin dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {stop:g}",
        "print onoise_total inoise_total",
        "setplot previous",
        "print inoise_spectrum > spectrum.txt"])
    deck = receiver.fill((BENCH / "slicer_noise.sp").read_text(), {
        "preamble": spice.deck_preamble(folder), "vdd": point.vdd, "common_mode": f"{common_mode:.6f}",
        "pair": "\n".join(lines), "control": control})
    values = spice.run(deck, folder, expect=["onoise_total", "inoise_total"])
    frequency, density = read_spectrum(folder / "spectrum.txt")
    return {"noise_rms_v": input_noise_rms(frequency, density, window_s), "window_s": window_s,
            "density_v": float(np.interp(1e9, frequency, density)), "cpu_s": values.cpu_s}


# strobe jitter

def supply_noise(rms, step_s, start_s, stop_s, seed=SUPPLY_NOISE_SEED):
    """Seeded noise for VDD as PWL points: Gaussian samples every step_s, linearly joined, zero until start_s.

    The samples are scaled so that the joined waveform itself has the given
    rms over its noisy part. Its power is down 3 dB at about 0.32 / step_s.
    """
    if not (rms >= 0 and step_s > 0 and 0 <= start_s < stop_s):
        raise StatEyeError("supply noise needs rms >= 0, a positive step and start before stop")
    count = int(np.ceil((stop_s - start_s) / step_s)) + 1
    samples = np.random.default_rng(seed).normal(0.0, 1.0, count)
    samples[0] = 0.0
    # mean square of straight segments between a and b is (a^2 + ab + b^2) / 3
    mean_square = np.mean((samples[:-1] ** 2 + samples[:-1] * samples[1:] + samples[1:] ** 2) / 3)
    samples *= rms / np.sqrt(mean_square) if mean_square > 0 else 0.0
    times = start_s + np.arange(count) * step_s
    return np.concatenate(([0.0], times)), np.concatenate(([0.0], samples))


def edge_deviations(edges, period_s, quiet, noisy, first=2, spread_s=QUIET_SPREAD_S):
    """Shifts (s) of the noisy clock edges from the quiet phase of their own parity.

    Edge k is expected near k periods from edge 0. Edges first to quiet - 1 came
    before the supply noise and fix the quiet phase, one for even and one for
    odd edges, because div2 loads alternate edges differently. Edges of one
    parity must agree within spread_s, or the path had not settled. Edges from
    noisy on are compared with the quiet phase of their parity, so a shift of
    the mean counts as jitter. Edges in between were only partly under the
    noise and are left out.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise StatEyeError("edges must be a list of finite times")
    if not period_s > 0:
        raise StatEyeError("period must be positive")
    if not (0 <= first and quiet - first >= 3 and noisy >= quiet):
        raise StatEyeError(f"need three or more quiet edges before the noisy ones, got {first} to {quiet} and {noisy}")
    if edges.size < noisy + 2:
        raise StatEyeError(f"{edges.size} edges, need two or more from edge {noisy} on")
    gaps = np.diff(edges)
    if np.any(np.abs(gaps - period_s) > 0.25 * period_s):
        raise StatEyeError("an edge is missing or extra: gaps stray from the period by more than a quarter")
    phase = edges - np.arange(edges.size) * period_s
    reference = np.zeros(2)
    for parity in (0, 1):
        quiet_phase = phase[first:quiet][(np.arange(first, quiet) % 2) == parity]
        if quiet_phase.max() - quiet_phase.min() > spread_s:
            raise StatEyeError(f"quiet edges spread over {1e12 * (quiet_phase.max() - quiet_phase.min()):.2f} ps, "
                               "the path had not settled")
        reference[parity] = quiet_phase.mean()
    return phase[noisy:] - reference[np.arange(noisy, edges.size) % 2]


def edge_jitter(edges, period_s, quiet, noisy, first=2, spread_s=QUIET_SPREAD_S):
    """Rms (s) of the noisy clock edges against their quiet phase, and their count."""
    moved = edge_deviations(edges, period_s, quiet, noisy, first, spread_s)
    return float(np.sqrt(np.mean(moved ** 2))), int(moved.size)


def sigma_interval(rms_s, count, confidence=CONFIDENCE):
    """Two-sided interval (s) of a Gaussian sigma estimated as the rms of count zero-mean samples.

    count times the squared ratio of the rms to sigma is chi-square with count
    degrees of freedom. The samples are taken as independent.
    """
    if not (np.isfinite(rms_s) and rms_s >= 0):
        raise StatEyeError(f"rms {rms_s} is not usable")
    if isinstance(count, bool) or not float(count).is_integer() or count < 1:
        raise StatEyeError(f"edge count {count!r} must be a whole number of one or more")
    if not 0 < confidence < 1:
        raise StatEyeError(f"confidence {confidence} must lie between 0 and 1")
    tail = 0.5 * (1 - confidence)
    total = count * rms_s ** 2
    return float(np.sqrt(total / stats.chi2.isf(tail, count))), float(np.sqrt(total / stats.chi2.ppf(tail, count)))


def noisy_periods(edges):
    """Noisy periods of the jitter run that give at least edges noisy edges over both clocks.

    Each clock rises once a period, and the first noisy period of each is left out.
    """
    if isinstance(edges, bool) or not float(edges).is_integer() or edges < 2:
        raise StatEyeError(f"noisy edge count {edges!r} must be a whole number of two or more")
    return int(np.ceil(edges / 2)) + 1


def strobe_jitter(folder, pullup_code, setting=JITTER_SETTING, edges=NOISY_EDGES, rms=SUPPLY_NOISE_RMS,
                  quiet=QUIET_PERIODS, step_s=SUPPLY_NOISE_STEP_S, max_step=JITTER_MAX_STEP, seed=SUPPLY_NOISE_SEED):
    """Jitter of both slicer clocks' rising edges against their quiet phase, with seeded noise on VDD and VDDQ.

    The strobe runs at 600 MHz from the bench DRAM through 40 ohm into the
    terminated pads, with 200 ps edges, at one delay setting. VDD, which
    feeds the whole strobe path and its loads, and VDDQ, which feeds the
    termination, are quiet for the first periods and then carry noise of rms V
    each, VDD from seed and VDDQ from the next seed. The run is long enough for
    edges noisy edges of clk_r and clk_f together, or it fails.
    """
    folder = Path(folder).resolve()
    point = spice.corner()
    noisy = noisy_periods(edges)
    stop = (quiet + noisy + 0.5) * STROBE_PERIOD_S
    start = quiet * STROBE_PERIOD_S
    supplies = {}
    for name, level, rail_seed in (("vdd", point.vdd, seed), ("vddq", point.vddq, seed + VDDQ_SEED_OFFSET)):
        times, noise = supply_noise(rms, step_s, start, stop, rail_seed)
        supplies[name] = " ".join(f"{time:.6e} {level + value:.6f}" for time, value in zip(times, noise))
    bits = strobe.setting_bits(setting)
    codes = "\n".join(f"v{pin} {pin} 0 {bit * point.vdd:g}" for pin, bit in zip(strobe.PINS, bits))
    deck = (BENCH / "strobe_jitter.sp").read_text().format(
        preamble=spice.deck_preamble(folder), root=spice.ROOT, vdd=point.vdd, vddq=point.vddq,
        supply=supplies["vdd"], supply_q=supplies["vddq"],
        first_edge=f"{strobe.FIRST_EDGE:.6e}", edge=PAD_EDGE, width=PAD_WIDTH,
        period=f"{STROBE_PERIOD_S:.6e}", pullup=driver.code_nets(pullup_code, high="vdd_core"), code_sources=codes,
        vref=0.7 * point.vddq, din=0.7 * point.vddq + 0.05, taps=" ".join(["vref"] * 64),
        selects=receiver.select_nets(0, high="vdd_core", low="0"), options=JITTER_OPTIONS,
        stop=f"{stop:.6e}", max_step=max_step)
    values = spice.run(deck, folder)
    waves = spice.read_wrdata(folder / "edges.txt", ["clk_r", "clk_f", "vdd"])
    keep = np.concatenate(([True], np.diff(waves["time"]) > 0))
    result = clock_jitter({name: wave[keep] for name, wave in waves.items()}, point.vdd / 2, start)
    if result["jitter_edges"] < edges:
        raise StatEyeError(f"the jitter run gave {result['jitter_edges']} noisy edges, {edges} were asked for")
    result.update({"cpu_s": values.cpu_s, "supply_rms_v": rms, "supply_step_s": step_s, "setting": setting,
                   "seed": seed, "vddq_seed": seed + VDDQ_SEED_OFFSET, "noisy_periods": noisy})
    return result


def clock_jitter(waves, level, start, period_s=STROBE_PERIOD_S):
    """Edge jitter of clk_r and clk_f rising through level, noise from start on, each and pooled.

    Each clock's edges are taken against the quiet phase of their own parity,
    and the pooled rms counts the edges of both, with its interval. The
    correlation of each noisy edge with the next one in time tells whether the
    edges are close to independent, as the interval takes them.
    """
    result, found = {}, []
    for name in ("clk_r", "clk_f"):
        if name not in waves or "time" not in waves:
            raise StatEyeError(f"no {name} waveform")
        edges = measure.crossings(waves["time"], waves[name], level, "rise")
        quiet_edges = int(np.count_nonzero(edges < start))
        noisy_from = int(np.count_nonzero(edges < start + period_s))
        moved = edge_deviations(edges, period_s, quiet_edges, noisy_from, first=QUIET_FIRST)
        result[f"{name}_rms_s"] = float(np.sqrt(np.mean(moved ** 2)))
        result[f"{name}_edges"] = int(moved.size)
        found.append((edges[noisy_from:], moved))
    times = np.concatenate([edges for edges, _ in found])
    moved = np.concatenate([shifts for _, shifts in found])[np.argsort(times)]
    rms = float(np.sqrt(np.mean(moved ** 2)))
    low, high = sigma_interval(rms, moved.size)
    correlation = float(np.corrcoef(moved[:-1], moved[1:])[0, 1]) if moved.size > 2 and np.std(moved) > 0 else 0.0
    result.update({"jitter_rms_s": rms, "jitter_edges": int(moved.size), "jitter_low_s": low, "jitter_high_s": high,
                   "confidence": CONFIDENCE, "next_edge_correlation": correlation})
    return result
