"""Vref ladder and data slicer benches (typical, or the corner signoff runs us at)."""

import math
import re
from pathlib import Path

import numpy as np

from birefdq import measure, spice
from birefdq.prbs import prbs7

BENCH = spice.ROOT / "bench"
STEPS = 63
BOTTOM_UNITS = 34
UNITS = STEPS + BOTTOM_UNITS
CLOCK_PERIOD = 1 / 600e6
WORD_CLOCK = 1 / 150e6
EDGE = 60e-12
SETTLE_TOLERANCE = 0.5e-3
EYE_CENTRE = 0.7
SLICER = "xslicer_r"

# The first decisions after the operating point start from a tail node left
# at the input common mode, so they are thrown away.
WARM_UP = 3


# Deck text

def fill(template, fields):
    """Puts each field into its {name} slot, leaving SPICE braces alone."""
    text = template
    for name, value in fields.items():
        text = text.replace("{" + name + "}", str(value))
    left = re.findall(r"\{[a-z_]+\}", text)
    if left:
        raise ValueError(f"unfilled fields {', '.join(sorted(set(left)))}")
    return text


def tap_code(voltage, vddq):
    """Nearest ladder code to a voltage, tap k sitting at (34 + k) / 97 of VDDQ."""
    code = round(voltage / vddq * UNITS - BOTTOM_UNITS)
    if not 0 <= code <= STEPS:
        raise ValueError(f"{voltage} V lies outside the ladder at VDDQ {vddq} V")
    return code


def tap_voltage(code, vddq):
    return (BOTTOM_UNITS + code) / UNITS * vddq


def select_nets(code):
    if not 0 <= code <= STEPS:
        raise ValueError(f"tap code {code} out of range")
    return " ".join("vdd" if (code >> bit) & 1 else "vss" for bit in range(5, -1, -1))


def _taps():
    return " ".join(f"tap{index}" for index in range(STEPS, -1, -1))


def _pwl(points):
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def _tran_deck(folder, stop, din, code_r, code_f=None, enable=None, vectors=(), max_step=50e-12, both=True):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    point = spice.corner()
    fields = {
        "preamble": spice.deck_preamble(folder),
        "vdd": point.vdd,
        "vddq": point.vddq,
        "taps": _taps(),
        "sel_r": select_nets(code_r),
        "slicer_f": (f"xslicer_f din {_taps()} {select_nets(code_r if code_f is None else code_f)} "
                     "clk_f q_f qb_f vdd vss slicer") if both else "* slicer_f left out to save run time",
        "enable": point.vdd if enable is None else f"pwl({_pwl(enable)})",
        "clock_period": f"{CLOCK_PERIOD:.6e}",
        "clock_high": f"{CLOCK_PERIOD / 2 - EDGE:.6e}",
        "clock_delay": f"{CLOCK_PERIOD / 2:.6e}",
        "clock_delay_f": f"{CLOCK_PERIOD:.6e}",
        "din": _pwl(din),
        "stop": f"{stop:.6e}",
        "max_step": f"{max_step:.3e}",
        "vectors": " ".join(vectors),
    }
    return fill((BENCH / "slicer_tran.sp").read_text(), fields)


def _waves(folder, vectors):
    data = spice.read_wrdata(Path(folder) / "waves.txt", vectors)
    keep = np.concatenate(([True], np.diff(data["time"]) > 0))
    return {name: values[keep] for name, values in data.items()}


# Arithmetic

def bisect(decide, low, high, tolerance, limit=40):
    """Point between low and high where decide(x) changes, within tolerance.

    decide must give different answers at the two ends. Returns the pair of
    points that bracket the change, the first on low's side.
    """
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise ValueError(f"bad interval {low} to {high}")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    at_low = bool(decide(low))
    if bool(decide(high)) == at_low:
        raise ValueError(f"decision is {at_low} at both ends of {low} to {high}")
    for _ in range(limit):
        if high - low <= tolerance:
            return low, high
        middle = 0.5 * (low + high)
        if bool(decide(middle)) == at_low:
            low = middle
        else:
            high = middle
    raise ValueError(f"no convergence to {tolerance} in {limit} steps")


def trip_level(levels, decisions, chatter=2e-3):
    """Input level where decisions turn from 0 to 1, from samples in any order.

    The trip is halfway between the highest level decided 0 and the lowest
    decided 1. Overlap of the two beyond chatter means the decisions do not
    follow the input and raises ValueError.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 2:
        raise ValueError("levels and decisions must be matching sequences of two or more")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold NaN or infinite values")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    ones = levels[decisions == 1]
    zeros = levels[decisions == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("decisions never change, so the trip lies outside the ramp")
    highest_zero, lowest_one = zeros.max(), ones.min()
    if highest_zero - lowest_one > chatter:
        raise ValueError(f"decisions overlap by {1e3 * (highest_zero - lowest_one):.2f} mV")
    return 0.5 * (highest_zero + lowest_one)


def settling(times, values, tolerance=SETTLE_TOLERANCE, start=0.0):
    """Time from start until every later sample stays within tolerance of the final value.

    The final value is the mean of the last quarter of the samples, which must
    itself lie within tolerance, or the run was too short.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 8:
        raise ValueError("need matching sequences of at least eight samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("samples hold NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise ValueError("sample times must rise strictly")
    tail = values[-(values.size // 4):]
    final = tail.mean()
    if np.abs(tail - final).max() > tolerance:
        raise ValueError("still moving in the last quarter of the run")
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if outside.size == 0:
        return max(times[0] - start, 0.0)
    return times[outside[-1] + 1] - start


def word_clocks(seconds):
    """Whole word clocks covering a time, rounded up."""
    if not (math.isfinite(seconds) and seconds >= 0):
        raise ValueError(f"bad time {seconds}")
    return math.ceil(seconds / WORD_CLOCK - 1e-6)


def nonlinear_offset(common_modes, offsets):
    """Largest distance of an offset from the chord through the lowest and highest common modes.

    Training sets the threshold halfway between two tracked levels, which
    cancels the straight part of the offset and leaves this part.
    """
    x = np.asarray(common_modes, dtype=float)
    y = np.asarray(offsets, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3 or np.unique(x).size != x.size:
        raise ValueError("need three or more distinct common modes with one offset each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("NaN or infinite input")
    low, high = np.argmin(x), np.argmax(x)
    chord = y[low] + (y[high] - y[low]) * (x - x[low]) / (x[high] - x[low])
    return float(np.abs(y - chord).max())


def decision_samples(waves, clock="v(clk_r)", output="v(q_r)", signals=(), before=100e-12, settle=0.8):
    """At each rising clock crossing: the listed signals just before it and the decision a settle fraction of a period later."""
    level = 0.5 * spice.corner().vdd
    edges = measure.crossings(waves["time"], waves[clock], level, "rise")
    edges = edges[(edges - before > waves["time"][0]) & (edges + settle * CLOCK_PERIOD < waves["time"][-1])]
    if edges.size == 0:
        raise ValueError("no complete clock period in the run")
    result = {"edges": edges}
    for name in signals:
        result[name] = measure.sample(waves["time"], waves[name], edges - before)
    q = measure.sample(waves["time"], waves[output], edges + settle * CLOCK_PERIOD)
    decisions = measure.decide(q, spice.corner().vdd)
    if any(value is None for value in decisions):
        raise ValueError("a decision was not complete after the settle time")
    result["decisions"] = np.array(decisions)
    return result


# Benches

def ladder_taps(folder, codes=(34, 10)):
    """DC tap voltages (V) and VDDQ current (uA) with the ladder on and two slicers selecting codes."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    point = spice.corner()
    names = [f"tap{index}_v" for index in range(STEPS + 1)]
    prints = [f"let tap{index}_v = v(tap{index})" for index in range(STEPS + 1)]
    prints += [f"print {' '.join(names[start:start + 8])}" for start in range(0, len(names), 8)]
    fields = {"preamble": spice.deck_preamble(folder), "vdd": point.vdd, "vddq": point.vddq,
              "taps": _taps(), "sel_r": select_nets(codes[0]), "sel_f": select_nets(codes[1]),
              "din": EYE_CENTRE * point.vddq, "prints": "\n".join(prints)}
    values = spice.run(fill((BENCH / "ladder_dc.sp").read_text(), fields), folder,
                       expect=names + ["current_ua"])
    return {"tap_v": np.array([values[name] for name in names]), "current_ua": values["current_ua"]}


def ladder_settling(folder, code=34, enable_at=5e-9, stop=100e-9, both=True):
    """Clocks and ns for the selected reference to reach 0.5 mV of its final value after the ladder is enabled from idle."""
    folder = Path(folder).resolve()
    point = spice.corner()
    centre = tap_voltage(code, point.vddq)
    din = _stepped_din([centre + (0.1 if cycle % 2 else -0.1) for cycle in range(int(stop / CLOCK_PERIOD) + 2)])
    enable = [(0, 0), (enable_at, 0), (enable_at + EDGE, point.vdd)]
    vectors = ["v(clk_r)", "v(q_r)", f"v({SLICER}.ref)", "v(en)"]
    spice.run(_tran_deck(folder, stop, din, code, enable=enable, vectors=vectors, both=both), folder)
    waves = _waves(folder, vectors)
    enabled = measure.crossings(waves["time"], waves["v(en)"], 0.5 * point.vdd, "rise")
    if enabled.size != 1:
        raise ValueError(f"expected one enable edge, found {enabled.size}")
    samples = decision_samples(waves, signals=[f"v({SLICER}.ref)"])
    after = samples["edges"] > enabled[0]
    seconds = settling(samples["edges"][after], samples[f"v({SLICER}.ref)"][after], start=enabled[0])
    return {"clocks": word_clocks(seconds), "ns": float(1e9 * seconds)}


def _prbs_levels(centre, swing, count, seed=0x5A):
    bits = prbs7(count, seed)
    return [centre + (swing if bit else -swing) for bit in bits]


def _stepped_din(levels, edge=100e-12):
    """One level a clock period, changing half a period after each rising clk_r edge."""
    points = [(0.0, levels[0])]
    for cycle, level in enumerate(levels[1:], start=1):
        start = cycle * CLOCK_PERIOD
        points += [(start, points[-1][1]), (start + edge, level)]
    return points


def slicer_kickback(folder, cycles=40, both=True):
    """Largest disturbance (mV) of the selected reference at a decision, against its value before clocking, for PRBS data."""
    folder = Path(folder).resolve()
    point = spice.corner()
    code = tap_code(EYE_CENTRE * point.vddq, point.vddq)
    centre = tap_voltage(code, point.vddq)
    stop = (cycles + 1) * CLOCK_PERIOD
    vectors = ["v(clk_r)", "v(q_r)", f"v({SLICER}.ref)"]
    din = _stepped_din(_prbs_levels(centre, 0.15, cycles + 2))
    spice.run(_tran_deck(folder, stop, din, code, vectors=vectors, both=both), folder)
    waves = _waves(folder, vectors)
    samples = decision_samples(waves, signals=[f"v({SLICER}.ref)"])
    quiet = waves[f"v({SLICER}.ref)"][0]
    return 1e3 * float(np.abs(samples[f"v({SLICER}.ref)"] - quiet).max())


def _staircase(folder, levels, code, both):
    """Decisions of slicer_r for din held at each level for a clock period."""
    din = _stepped_din([levels[0]] * WARM_UP + list(levels))
    stop = (len(levels) + WARM_UP) * CLOCK_PERIOD
    vectors = ["v(clk_r)", "v(q_r)", "v(din)"]
    spice.run(_tran_deck(folder, stop, din, code, vectors=vectors, both=both), folder)
    samples = decision_samples(_waves(folder, vectors), signals=["v(din)"], before=0.0)
    return samples["v(din)"][WARM_UP:], samples["decisions"][WARM_UP:]


def slicer_trip(folder, code, span=24e-3, steps=16, both=False):
    """Din level (V) at which slicer_r's decision flips with the given tap, from a coarse and then a fine staircase."""
    folder = Path(folder).resolve()
    point = spice.corner()
    centre = tap_voltage(code, point.vddq)
    low, high = centre - span, centre + span
    for attempt in ("coarse", "fine"):
        levels = np.linspace(low, high, steps)
        din, decisions = _staircase(folder / attempt, levels, code, both)
        trip = trip_level(din, decisions)
        step = (high - low) / (steps - 1)
        low, high = trip - step, trip + step
    return trip


def slicer_offset(folder, common_modes=(0.55, 0.84, 1.1), both=False):
    """Offset (mV) at each common mode: trip level less the selected tap's DC voltage."""
    folder = Path(folder).resolve()
    point = spice.corner()
    codes = [tap_code(level, point.vddq) for level in common_modes]
    taps = ladder_taps(folder / "taps", codes=(codes[0], codes[0]))["tap_v"]
    offsets = []
    for level, code in zip(common_modes, codes):
        trip = slicer_trip(folder / f"cm_{level:.3f}", code, both=both)
        offsets.append(1e3 * (trip - taps[code]))
    return offsets


def _aperture_run(folder, code, shift, rising, swing=0.1, edge=100e-12):
    """Decision at the second rising clk_r edge with a din step centred shift after its nominal 50 % crossing."""
    point = spice.corner()
    centre = tap_voltage(code, point.vddq)
    start, end = (centre - swing, centre + swing) if rising else (centre + swing, centre - swing)
    nominal = 1.5 * CLOCK_PERIOD + EDGE / 2
    middle = nominal + shift
    din = [(0.0, start), (middle - edge / 2, start), (middle + edge / 2, end)]
    stop = 2.5 * CLOCK_PERIOD
    vectors = ["v(clk_r)", "v(q_r)", "v(din)"]
    spice.run(_tran_deck(folder, stop, din, code, vectors=vectors, both=False, max_step=20e-12), folder)
    waves = _waves(folder, vectors)
    samples = decision_samples(waves)
    clock = samples["edges"][-1]
    crossing = measure.crossings(waves["time"], waves["v(din)"], centre, "rise" if rising else "fall")
    if crossing.size != 1:
        raise ValueError(f"din crossed the tap {crossing.size} times")
    decided = samples["decisions"][-1] == (1 if rising else 0)
    return decided, crossing[0] - clock


def slicer_aperture(folder, tolerance=2e-12):
    """Sampling instant (ps) of slicer_r after the 50 % crossing of its clock, mean of rising and falling din steps."""
    folder = Path(folder).resolve()
    point = spice.corner()
    code = tap_code(EYE_CENTRE * point.vddq, point.vddq)
    apertures = []
    for rising in (True, False):
        offsets = {}

        def decide(shift):
            run = folder / f"{'rise' if rising else 'fall'}_{1e12 * shift:+.2f}"
            decided, offsets[shift] = _aperture_run(run, code, shift, rising)
            return decided

        early, late = bisect(decide, -300e-12, 300e-12, tolerance)
        apertures.append(0.5 * (offsets[early] + offsets[late]))
    return 1e12 * float(np.mean(apertures))
