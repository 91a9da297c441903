"""Measurements on ngspice waveforms (seconds, volts, amperes)."""

import math
from numbers import Integral

import numpy as np

PHASE_STEP = 1e-12
PRBS7_PERIOD = 127
ALIGNMENT_WINDOW = 16


# Input checks

def waveform(t, v, least=2):
    """Time and value arrays, checked: one-dimensional, equal length, finite, time rising."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"waveform must be one-dimensional, got shapes {t.shape} and {v.shape}")
    if t.size != v.size:
        raise ValueError(f"{t.size} time points for {v.size} values")
    if t.size < least:
        raise ValueError(f"waveform needs at least {least} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _bit(value, allow_none):
    if value is None and allow_none:
        return -1
    if isinstance(value, (Integral, np.integer)) and value in (0, 1):
        return int(value)
    raise ValueError(f"bit must be 0, 1{' or None' if allow_none else ''}, got {value!r}")


# Bit decisions and comparison

def decide(voltages, vdd):
    """0 below 10 % of vdd, 1 above 90 %, None in between."""
    vdd = _positive(vdd, "vdd")
    voltages = np.asarray(voltages, dtype=float)
    if voltages.ndim != 1 or voltages.size == 0:
        raise ValueError(f"voltages must be a non-empty sequence, got shape {voltages.shape}")
    if not np.all(np.isfinite(voltages)):
        raise ValueError("voltages hold NaN or infinite values")
    bits = []
    for value in voltages:
        if value <= 0.1 * vdd:
            bits.append(0)
        elif value >= 0.9 * vdd:
            bits.append(1)
        else:
            bits.append(None)
    return bits


def compare_bits(received, sent, offsets):
    """Errors of a received stream against the periodic PRBS7 sent, at the best alignment in a window.

    Received bit k is compared with sent[(k + offset) % 127], for each offset
    from offsets[0] to offsets[1] inclusive. The window must come from the
    bench's path, because every second or fourth bit of PRBS7 is PRBS7 again,
    so a search over all 127 offsets reads a stream at the wrong rate as
    error-free. An undecided bit (None) is always an error and no inverted
    match is tried, so a stuck or inverted receiver shows about half its bits
    in error. Returns (errors, bits_compared, offset).
    """
    if isinstance(received, (str, bytes)) or isinstance(sent, (str, bytes)):
        raise ValueError("bits must be a sequence of 0, 1 or None, not text")
    if np.ndim(sent) != 1 or len(sent) != PRBS7_PERIOD:
        raise ValueError(f"sent must be one PRBS7 period of {PRBS7_PERIOD} bits")
    sent = np.array([_bit(value, allow_none=False) for value in sent], dtype=int)
    received = list(received)
    if not received:
        raise ValueError("received stream is empty")
    codes = np.array([_bit(value, allow_none=True) for value in received], dtype=int)
    first, last = _window(offsets)

    count = codes.size
    errors = {offset: np.count_nonzero(np.resize(np.roll(sent, -offset), count) != codes)
              for offset in range(first, last + 1)}
    best = min(errors, key=errors.get)
    return int(errors[best]), count, best


def _window(offsets):
    if isinstance(offsets, (str, bytes)) or np.ndim(offsets) != 1 or len(offsets) != 2:
        raise ValueError(f"offsets must be a (first, last) pair, got {offsets!r}")
    for value in offsets:
        if isinstance(value, bool) or not isinstance(value, (Integral, np.integer)):
            raise ValueError(f"offsets must be integers, got {offsets!r}")
    first, last = int(offsets[0]), int(offsets[1])
    if not 0 <= last - first < ALIGNMENT_WINDOW:
        raise ValueError(f"alignment window {first} to {last} must hold 1 to {ALIGNMENT_WINDOW} offsets")
    return first, last


# Sampling and crossings

def sample(t, v, times):
    """Linear interpolation of the waveform at the given instants."""
    t, v = waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no instants to sample")
    if not np.all(np.isfinite(times)):
        raise ValueError("sampling instants hold NaN or infinite values")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"instants {times.min():.4e} to {times.max():.4e} s fall outside "
                         f"the waveform's {t[0]:.4e} to {t[-1]:.4e} s")
    return np.interp(times, t, v)


def crossings(t, v, level, edge="rise"):
    """Interpolated times at which the waveform crosses level."""
    t, v = waveform(t, v)
    level = _finite(level, "level")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, got {edge!r}")

    above = v > level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.flatnonzero(chosen)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# Eye

def _phase_grid(ui):
    count = max(int(round(ui / PHASE_STEP)), 8)
    return np.arange(count) * (ui / count)


def _runs(mask):
    """(start, length) of each run of True."""
    edges = np.diff(np.concatenate(([0], mask.astype(np.int8), [0])))
    starts = np.flatnonzero(edges == 1)
    ends = np.flatnonzero(edges == -1)
    return list(zip(starts.tolist(), (ends - starts).tolist()))


def _span(values, start, length):
    """Ends of a run of positive values, in grid steps, with the zero crossings interpolated."""
    end = start + length - 1
    left, right = float(start), float(end)
    if start > 0:
        left -= values[start] / (values[start] - values[start - 1])
    if end < values.size - 1:
        right += values[end] / (values[end] - values[end + 1])
    return left, right


def _fold(values, ones, shift):
    """Lowest one and highest zero, with the samples of interval n + shift given the bit of interval n."""
    if shift > 0:
        values, ones = values[shift:], ones[:-shift]
    elif shift < 0:
        values, ones = values[:shift], ones[-shift:]
    if ones.all() or not ones.any():
        raise ValueError("the eye needs ones and zeros among the bits after t_start")
    return values[ones].min(axis=0), values[~ones].max(axis=0)


def eye(t, v, ui, t_ref, bits, t_start):
    """Eye of a waveform with bits[n] in the interval from t_ref + n*ui.

    Intervals that start before t_start are left out. Returns height_v,
    centre_phase_s (from t_ref, in [0, ui)), centre_level_v and width_ui, and
    the arrays phase_s, lowest_one_v, highest_zero_v and height_per_phase_v
    over one UI, taken around the eye so that an eye across the interval
    boundary shows whole.
    """
    t, v = waveform(t, v)
    ui = _positive(ui, "ui")
    t_ref = _finite(t_ref, "t_ref")
    t_start = _finite(t_start, "t_start")
    if isinstance(bits, (str, bytes)):
        raise ValueError("bits must be a sequence of 0 and 1, not text")
    bits = np.array([_bit(value, allow_none=False) for value in bits], dtype=int)
    if bits.size == 0:
        raise ValueError("bits are empty")

    first = max(math.ceil((t_start - t_ref) / ui - 1e-9), 0)
    used = np.arange(first, bits.size)
    if used.size < 3:
        raise ValueError("fewer than three bit intervals start after t_start")
    ones = bits[used] == 1
    starts = t_ref + used * ui
    phases = _phase_grid(ui)
    size = phases.size
    step = phases[1]
    values = sample(t, v, starts[:, None] + phases[None, :])

    # Opening from half a UI before each interval to half a UI after it
    # t_ref need not sit on a bit boundary, so each bit's eye is searched over two UI.
    # The neighbouring eyes carry the wrong bits there and stay closed.
    half = size // 2
    lows, highs = zip(*(_fold(values, ones, shift) for shift in (-1, 0, 1)))
    lowest_one = np.concatenate((lows[0][size - half:], lows[1], lows[2][:half]))
    highest_zero = np.concatenate((highs[0][size - half:], highs[1], highs[2][:half]))
    height = lowest_one - highest_zero

    # Horizontal centre
    runs = _runs(height > 0)
    if runs:
        left, right = _span(height, *max(runs, key=lambda run: run[1]))
        centre = (left + right) / 2
    else:
        centre = float(np.argmax(height))
    offset = (centre - half) * step
    centre_phase = offset % ui
    if centre_phase >= ui:
        centre_phase = 0.0
    shift = int(round((offset - centre_phase) / ui))
    low, high = _fold(sample(t, v, starts + centre_phase)[:, None], ones, shift)
    centre_height = float(low[0] - high[0])
    centre_level = float(low[0] + high[0]) / 2

    # Width at the centre level
    width = 0.0
    if centre_height > 0:
        margin = np.minimum(lowest_one - centre_level, centre_level - highest_zero)
        position = int(round(centre))
        for start, length in _runs(margin > 0):
            if start <= position < start + length:
                left, right = _span(margin, start, length)
                width = min((right - left) * step / ui, 1.0)

    # One UI of phases around the centre
    index = np.arange(size)
    picked = index + size * np.ceil((centre - half - size / 2 - index) / size).astype(int) + half
    picked = np.where(picked < 0, picked + size, picked)
    picked = np.where(picked >= height.size, picked - size, picked)

    return {
        "height_v": centre_height,
        "centre_phase_s": float(centre_phase),
        "centre_level_v": centre_level,
        "width_ui": float(width),
        "phase_s": phases,
        "lowest_one_v": lowest_one[picked],
        "highest_zero_v": highest_zero[picked],
        "height_per_phase_v": height[picked],
    }


def sampled_height(levels, bits):
    """Lowest level taken on a one less the highest taken on a zero."""
    levels = np.asarray(levels, dtype=float)
    if isinstance(bits, (str, bytes)):
        raise ValueError("bits must be a sequence of 0 and 1, not text")
    bits = np.array([_bit(value, allow_none=False) for value in bits], dtype=int)
    if levels.ndim != 1 or levels.shape != bits.shape:
        raise ValueError(f"{levels.size} levels for {bits.size} bits")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold NaN or infinite values")
    if bits.all() or not bits.any():
        raise ValueError("the height needs ones and zeros")
    return float(levels[bits == 1].min() - levels[bits == 0].max())


def sampling_offset(t_sample, t_centre, ui):
    """t_sample - t_centre wrapped into [-ui/2, ui/2), positive when sampling late."""
    ui = _positive(ui, "ui")
    t_sample = _finite(t_sample, "t_sample")
    t_centre = _finite(t_centre, "t_centre")
    offset = (t_sample - t_centre + ui / 2) % ui - ui / 2
    return float(offset) if offset < ui / 2 else float(offset - ui)


# Energy

def _supply_energy(t, v_supply, i_source, t0, t1):
    t, i_source = waveform(t, i_source)
    v_supply = np.asarray(v_supply, dtype=float)
    if v_supply.ndim == 0:
        v_supply = np.full_like(i_source, float(v_supply))
    elif v_supply.shape != i_source.shape:
        raise ValueError(f"supply voltage of shape {v_supply.shape} for current of shape {i_source.shape}")
    if not np.all(np.isfinite(v_supply)):
        raise ValueError("supply voltage holds NaN or infinite values")
    t0, t1 = _finite(t0, "t0"), _finite(t1, "t1")
    if not t0 < t1:
        raise ValueError(f"window {t0:.4e} to {t1:.4e} s is empty or reversed")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0:.4e} to {t1:.4e} s falls outside the waveform's {t[0]:.4e} to {t[-1]:.4e} s")

    # ngspice gives the current into the source's + node, so a supply that delivers reads negative
    power = -v_supply * i_source
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate((np.interp([t0], t, power), power[inside], np.interp([t1], t, power)))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))


def _bit_count(bits):
    if isinstance(bits, bool) or not isinstance(bits, (Integral, np.integer)) or bits <= 0:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    return int(bits)


def energy_per_bit(t, v_supply, i_source, t0, t1, bits):
    """Energy a supply delivers over [t0, t1] per bit, in joules (positive when delivering)."""
    bits = _bit_count(bits)
    return _supply_energy(t, v_supply, i_source, t0, t1) / bits


def energy_total(t, supplies, t0, t1, bits):
    """Energy per bit summed over supplies given as (v_supply, i_source) pairs."""
    bits = _bit_count(bits)
    supplies = list(supplies)
    if not supplies:
        raise ValueError("no supplies given")
    total = 0.0
    for supply in supplies:
        if len(supply) != 2:
            raise ValueError("each supply must be a (v_supply, i_source) pair")
        total += _supply_energy(t, supply[0], supply[1], t0, t1)
    return total / bits


# Write sampler of the bench DRAM

def write_eye_decisions(t, v, ui, t_first, count):
    """Decides count bits from t_first on at the centre of the received eye.

    The sample of bit n is taken at t_first + n*ui + phase. Returns (bits, phase_s).
    """
    t, v = waveform(t, v)
    ui = _positive(ui, "ui")
    t_first = _finite(t_first, "t_first")
    if isinstance(count, bool) or not isinstance(count, (Integral, np.integer)) or count < 4:
        raise ValueError(f"count must be an integer of at least 4, got {count!r}")
    starts = t_first + np.arange(count) * ui
    phases = _phase_grid(ui)
    step = phases[1]
    values = sample(t, v, starts[:, None] + phases[None, :])

    # Rough centre, from the gap between the two clusters at each phase
    mean = values.mean(axis=0)
    upper = values > mean[None, :]
    has_both = upper.any(axis=0) & (~upper).any(axis=0)
    if not has_both.any():
        raise ValueError("the waveform holds a single level, so there is no eye")
    low_of_upper = np.where(upper, values, np.inf).min(axis=0)
    high_of_lower = np.where(upper, -np.inf, values).max(axis=0)
    gap = np.where(has_both, low_of_upper - high_of_lower, -np.inf)
    best = int(np.argmax(gap))
    level = (low_of_upper[best] + high_of_lower[best]) / 2
    wide = gap >= 0.75 * gap[best]
    if wide.all():
        centre = phases[best]
    else:
        turn = int(np.argmin(wide))
        start, length = max(_runs(np.roll(wide, -turn)), key=lambda run: run[1])
        centre = ((start + turn + (length - 1) / 2) * step) % ui

    # Eye centre, with the bits read at the rough centre
    frame = t_first + (centre - ui / 2) % ui
    labels = (sample(t, v, frame + np.arange(count - 1) * ui + ui / 2) > level).astype(int)
    found = eye(t, v, ui, frame, labels, frame)
    centre = (found["centre_phase_s"] + frame - t_first) % ui
    level = found["centre_level_v"]

    decided = sample(t, v, starts + centre)
    bits = [1 if value > level else 0 if value < level else None for value in decided]
    return bits, float(centre)
