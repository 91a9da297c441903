"""Vref ladder and data slicer benches (typical, or the corner signoff runs us at)."""

import math
import re
from pathlib import Path

import numpy as np

from birefdq import measure, spice
from birefdq.prbs import prbs7

BENCH = spice.ROOT / "bench"
KIT_MODELS = spice.KIT / "libs.tech/ngspice/models"
STEPS = 63
BANKS = 8
BANK_SIZE = 8
SELECT_BUSES = ("tap_on", "tap_off", "bank_on", "bank_off")
DECK_PARAMETERS = ("vdd", "vddq")
BOTTOM_UNITS = 34
UNITS = STEPS + BOTTOM_UNITS
CLOCK_PERIOD = 1 / 600e6
WORD_CLOCK = 1 / 150e6
EDGE = 60e-12
SETTLE_TOLERANCE = 0.5e-3
EYE_CENTRE = 0.7
SLICER = "xslicer_r"
TRAN_OPTIONS = "method=gear maxord=2 reltol=1e-4 vntol=1u abstol=1p klu"
# The offset walk at reltol 1e-3 gave both slicers' offsets within 0.02 mV of a
# run at 1e-4 at typical, and within one bisection step (0.38 mV) at slow, for
# less than half the CPU time.
WALK_OPTIONS = "method=gear maxord=2 reltol=1e-3 vntol=1u abstol=1p klu"

# The first decisions after the operating point start from a tail node left
# at the input common mode, so they are thrown away.
WARM_UP = 3

# The offsets at the later common modes are searched over 6 mV around the one
# before, in 5 rounds instead of 7. That moved them by 0.19 mV at typical and
# 0.28 mV at slow. A 400 ps maximum step moved them by up to 0.76 mV at slow,
# so the walk keeps 50 ps.
FOLLOW_SPAN = 6e-3

# The operating point has the walked tap selected, so the reference only has
# to take up the clocks' steady kickback. That is about 4.5 mV, and what is
# left of it halves every cycle. With 6 cycles ahead of the first anchor,
# slicer_f's offset at mismatch sample 9 came out 0.46 mV low at 0.55 V, so 8
# are run.
WALK_FIRST = 8

# The reference's steady kickback (mV) against the tap's share of VDDQ, typical,
# with the 12u x 0.4u input pair. The ends are means over the walks of 20
# mismatch samples (spread 0.1 to 0.3 mV), the middle is the model bench's
# nominal walk. The estimate is scaled by what the earlier walks already
# measured. A walk whose first tap starts there is within 0.2 mV of its steady
# kickback after 6 first cycles, as a walk from the DC tap is after 8. Fewer are
# not enough, because the first edges out of the operating point still pull the
# reference down by 1.6 mV.
KICKBACK_MV = ((0.4536, 10.52), (0.7010, 13.85), (0.9175, 10.75))
PRESET_FIRST = 6

# Sampling delays (s after the clock's 50 % crossing) that the walks take.
# walk_trips reads din 100 ps ahead of each test's clock edge, and a longer
# delay would put that point on the test level's opening edge.
DELAY_RANGE = (0.0, 250e-12)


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


def select_bits(code):
    """One-hot tap and bank selects of a tap code in the slicer's pin order.

    Returns the bits of tap_on[63:0], tap_off[63:0], bank_on[7:0] and
    bank_off[7:0], each bus listed from its highest bit down.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= STEPS:
        raise ValueError(f"tap code {code!r} out of range")
    tap_on = [int(index == code) for index in range(STEPS, -1, -1)]
    bank_on = [int(index == code // BANK_SIZE) for index in range(BANKS - 1, -1, -1)]
    return {"tap_on": tap_on, "tap_off": [1 - bit for bit in tap_on],
            "bank_on": bank_on, "bank_off": [1 - bit for bit in bank_on]}


def select_nets(code, *, high, low):
    """The slicer's select pins for a tap code, tied to the high or low net.

    The pins lie past the hundredth node of the instance, where ngspice-45
    turns a net named like a parameter (vdd, vddq) into an expression and so
    leaves it unconnected, so such names are refused.
    """
    for net in (high, low):
        if net.lower() in DECK_PARAMETERS:
            raise ValueError(f"select net {net!r} shares its name with a deck parameter")
    bits = select_bits(code)
    return " ".join(high if bit else low for name in SELECT_BUSES for bit in bits[name])


def _taps():
    return " ".join(f"tap{index}" for index in range(STEPS, -1, -1))


def _pwl(points):
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def _tran_deck(folder, stop, din, code_r, code_f=None, enable=None, vectors=(), max_step=50e-12, both=True,
               control=None, options=TRAN_OPTIONS, edit=None):
    """Deck of the ladder and slicers; din is a list of PWL points or a whole source specification."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    point = spice.corner()
    if control is None:
        control = f"tran 2p {stop:.6e} 0 {max_step:.3e}\nwrdata waves.txt {' '.join(vectors)}"
    code_f = code_r if code_f is None else code_f
    fields = {
        "preamble": edited_preamble(folder, edit) if edit else spice.deck_preamble(folder),
        "vdd": point.vdd,
        "vddq": point.vddq,
        "taps": _taps(),
        "sel_r": select_nets(code_r, high="vdd_core", low="vss"),
        "slicer_f": (f"xslicer_f din {_taps()} {select_nets(code_f, high='vdd_core', low='vss')} "
                     "clk_f q_f qb_f vdd_core vddq_read vss slicer") if both else "* slicer_f left out to save run time",
        "enable": point.vdd if enable is None else f"pwl({_pwl(enable)})",
        "clock_period": f"{CLOCK_PERIOD:.6e}",
        "clock_high": f"{CLOCK_PERIOD / 2 - EDGE:.6e}",
        "clock_delay": f"{CLOCK_PERIOD / 2:.6e}",
        "clock_delay_f": f"{CLOCK_PERIOD:.6e}",
        "din_source": din if isinstance(din, str) else f"pwl({_pwl(din)})",
        "options": options,
        "control": control,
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
    times, values = measure.waveform(times, values, least=8)
    tail = values[-(values.size // 4):]
    final = tail.mean()
    if np.abs(tail - final).max() > tolerance:
        raise ValueError("still moving in the last quarter of the run")
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if outside.size == 0:
        return max(times[0] - start, 0.0)
    return times[outside[-1] + 1] - start


def time_constant(times, values, upper=20e-3, lower=1e-3):
    """Time constant of the tail of a settling waveform.

    The final value is taken as in settling(), and ln|v - final| is fitted by
    a straight line over the samples whose error lies between lower and upper.
    """
    times, values = measure.waveform(times, values, least=8)
    if not 0 < lower < upper:
        raise ValueError(f"bad error window {lower} to {upper}")
    tail = values[-(values.size // 4):]
    final = tail.mean()
    if np.abs(tail - final).max() > lower:
        raise ValueError("still moving in the last quarter of the run")

    # fit only the last entry into the window, so an early overshoot is left out
    error = np.abs(values - final)
    above = np.flatnonzero(error > upper)
    first = above[-1] + 1 if above.size else 0
    inside = np.flatnonzero((error[first:] <= upper) & (error[first:] >= lower)) + first
    if inside.size < 3:
        raise ValueError(f"{inside.size} samples between {1e3 * lower:g} and {1e3 * upper:g} mV, need three")
    slope = np.polyfit(times[inside], np.log(error[inside]), 1)[0]
    if not slope < 0:
        raise ValueError("the error does not decay")
    return -1.0 / slope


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
              "taps": _taps(), "sel_r": select_nets(codes[0], high="vdd_core", low="vss"),
              "sel_f": select_nets(codes[1], high="vdd_core", low="vss"),
              "din": EYE_CENTRE * point.vddq, "prints": "\n".join(prints)}
    values = spice.run(fill((BENCH / "ladder_dc.sp").read_text(), fields), folder,
                       expect=names + ["current_ua"])
    return {"tap_v": np.array([values[name] for name in names]), "current_ua": values["current_ua"]}


def ladder_settling(folder, code=34, enable_at=5e-9, stop=100e-9, both=True):
    """Clocks and ns for the selected reference to reach 0.5 mV of its final value after the ladder is enabled
    from idle, and the time constant of the last part of that settling."""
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
    times, reference = samples["edges"][after], samples[f"v({SLICER}.ref)"][after]
    seconds = settling(times, reference, start=enabled[0])
    return {"clocks": word_clocks(seconds), "ns": float(1e9 * seconds),
            "tau_ns": float(1e9 * time_constant(times, reference))}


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


def slicer_kickback(folder, cycles=40, both=True, edit=None):
    """Largest disturbance (mV) of the selected reference at a decision, against its value before clocking, for PRBS data."""
    folder = Path(folder).resolve()
    point = spice.corner()
    code = tap_code(EYE_CENTRE * point.vddq, point.vddq)
    centre = tap_voltage(code, point.vddq)
    stop = (cycles + 1) * CLOCK_PERIOD
    vectors = ["v(clk_r)", "v(q_r)", f"v({SLICER}.ref)"]
    din = _stepped_din(_prbs_levels(centre, 0.15, cycles + 2))
    spice.run(_tran_deck(folder, stop, din, code, vectors=vectors, both=both, edit=edit), folder)
    waves = _waves(folder, vectors)
    samples = decision_samples(waves, signals=[f"v({SLICER}.ref)"])
    quiet = waves[f"v({SLICER}.ref)"][0]
    return 1e3 * float(np.abs(samples[f"v({SLICER}.ref)"] - quiet).max())


def sampling_delays(delays, slicers):
    """Each walked slicer's sampling delay (s), refused unless finite and inside DELAY_RANGE."""
    if not isinstance(delays, dict) or not set(slicers) <= set(delays):
        raise ValueError(f"a sampling delay must be given for slicers {', '.join(slicers)}")
    found = {}
    for slicer in slicers:
        value = delays[slicer]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise ValueError(f"slicer {slicer}: sampling delay {value!r} is not a number")
        if not DELAY_RANGE[0] <= value <= DELAY_RANGE[1]:
            raise ValueError(f"slicer {slicer}: sampling delay {1e12 * value:.1f} ps lies outside "
                             f"{1e12 * DELAY_RANGE[0]:.0f} to {1e12 * DELAY_RANGE[1]:.0f} ps")
        found[slicer] = float(value)
    return found


def crossing_lines(slicers, reference, vdd):
    """Control lines that measure each slicer's clock crossing at cycle reference into crossing_r and crossing_f."""
    return [f"meas tran crossing_{slicer} when v(clk_{slicer})={0.5 * vdd:.6f} rise={reference + 1}"
            for slicer in slicers]


def corner_expression(weights, seconds):
    """ngspice expression of a PWL corner that lies seconds after the weighted clock crossings."""
    bases = {(): "", ("r",): "crossing_r + ", ("f",): "crossing_f + ", ("f", "r"): "(crossing_r + crossing_f) / 2 + "}
    key = tuple(sorted(weights))
    if key not in bases or list(weights.values()) not in ([], [1.0], [0.5, 0.5]):
        raise ValueError(f"no expression for corner weights {weights}")
    return f"{bases[key]}{seconds:.6e}"


def din_lines(corners, name="vdin"):
    """let lines for each corner's time and the alter that puts them into din's PWL."""
    lines, points = [], []
    for index, (weights, seconds, level) in enumerate(corners):
        lines.append(f"let corner{index} = {corner_expression(weights, seconds)}")
        value = f"$&{level}" if isinstance(level, str) else f"{level:.6f}"
        points.append(f"$&corner{index} {value}")
    lines.append(f"alter @{name}[pwl] = [ {' '.join(points)} ]")
    return lines


def trip_din(cycle, reference, delay, anchor, edge=100e-12):
    """Corners of din for a trip test at cycle: the level held a period, centred on slicer_r's sampling instant.

    Each corner is (weights, seconds, level), its time seconds after the
    weighted sum of the clocks' crossings at cycle reference. slicer_r samples
    at its crossing plus delay, and its clock crosses once every period.
    """
    instant = (cycle - reference) * CLOCK_PERIOD + delay
    opening, closing = instant - CLOCK_PERIOD / 2, instant + CLOCK_PERIOD / 2
    return [({}, 0.0, anchor), ({"r": 1.0}, opening - edge / 2, anchor), ({"r": 1.0}, opening + edge / 2, "level"),
            ({"r": 1.0}, closing - edge / 2, "level"), ({"r": 1.0}, closing + edge / 2, anchor)]


def _trip_control(low, high, anchor, rounds, stop, max_step, vectors, delay, edge=100e-12):
    """Control script that bisects the trip level in one transient.

    Cycles 0 to WARM_UP - 1 and the cycle before each test hold din at
    anchor, so every test decides from the same latch state. Test j holds
    its level for a period centred on slicer_r's sampling instant in cycle
    WARM_UP + 1 + 2j, and its decision is read 0.85 period after that
    cycle's clock edge, when the next level is chosen. The clock crossing is
    measured in the last warm-up cycle.
    """
    vdd = spice.corner().vdd
    reference = WARM_UP - 1
    tests = [("low", "low"), ("high", "high")] + [("middle", "(low + high) / 2")] * rounds
    lines = [f"let low = {low:.6f}", f"let high = {high:.6f}", f"stop when time > {WARM_UP * CLOCK_PERIOD:.6e}",
             f"tran 2p {stop:.6e} 0 {max_step:.3e}"] + crossing_lines(("r",), reference, vdd)
    for index, (kind, level) in enumerate(tests):
        cycle = WARM_UP + 1 + 2 * index
        lines.append(f"* test {index}, {kind}")
        lines.append(f"let level = {level}")
        lines += din_lines(trip_din(cycle, reference, delay, anchor, edge))
        lines.append("delete all")
        lines.append(f"stop when time > {(cycle + 0.5) * CLOCK_PERIOD + READ_DELAY:.6e}")
        lines.append("resume")
        lines.append(f"let decided = v(q_r)[length(time) - 1] gt {0.5 * vdd:.6f}")
        if kind == "middle":
            lines.append("if decided\n  let high = level\nelse\n  let low = level\nend")
    lines.append(f"wrdata waves.txt {' '.join(vectors)}")
    return "\n".join(lines), len(tests)


def slicer_trip(folder, code, delay, span=24e-3, resolution=0.4e-3, both=False):
    """Din level (V) at which slicer_r's decision flips with the given tap, bisected in one transient.

    Each test level follows a cycle at the bottom of the span, so the slicer
    decides from a zero, as on a rising staircase. delay is slicer_r's
    sampling delay (s) at the corner, from the aperture bench.
    """
    folder = Path(folder).resolve()
    point = spice.corner()
    delay = sampling_delays({"r": delay}, ("r",))["r"]
    centre = tap_voltage(code, point.vddq)
    low, high = centre - span, centre + span
    rounds = math.ceil(math.log2(2 * span / resolution))
    stop = (WARM_UP + 2 * (rounds + 2) + 2) * CLOCK_PERIOD
    vectors = ["v(clk_r)", "v(q_r)", "v(din)"]
    control, count = _trip_control(low, high, low, rounds, stop, 50e-12, vectors, delay)
    din = f"pwl(0 {low:.6f} {stop:.6e} {low:.6f})"
    spice.run(_tran_deck(folder, stop, din, code, both=both, control=control), folder, expect=["crossing_r"])
    samples = decision_samples(_waves(folder, vectors), signals=["v(din)"], before=0.0)
    tests = WARM_UP + 1 + 2 * np.arange(count)
    if samples["edges"].size <= tests[-1]:
        raise ValueError(f"{samples['edges'].size} clock edges for {count} trip tests")
    if np.any(samples["decisions"][tests - 1] != 0):
        raise ValueError("a trip test did not start from a zero")
    levels, decisions = samples["v(din)"][tests], samples["decisions"][tests]
    trip = trip_level(levels, decisions)
    gap = levels[decisions == 1].min() - levels[decisions == 0].max()
    if gap > 2 * resolution:
        raise ValueError(f"trip search ended {1e3 * gap:.2f} mV wide")
    return trip


def slicer_offset(folder, common_modes=(0.55, 0.84, 1.1), both=False, *, delays):
    """Offset (mV) at each common mode, trip level less the selected tap's DC voltage, one transient each.

    Each common mode after the first is searched around the offset found at
    the one before (FOLLOW_SPAN). With both, a dict of slicer_r's and
    slicer_f's offsets ('r', 'f'), each clocked on its own edge. Without,
    slicer_r's list, with slicer_f left out of the deck. That is cheaper but
    misses what slicer_f's clocking does to slicer_r, which moved slicer_r's
    offset by 5.3 mV at 0.825 V at typical. delays holds each slicer's
    sampling delay (s), as offset_walk takes it.
    """
    result = common_mode_walks(folder, common_modes, both=both, delays=delays)
    return result["offset_mv"] if both else result["offset_mv"]["r"]


def kickback_estimate(code, vddq, walks):
    """Expected steady kickback (mV) at a tap, from the typical table scaled at the nearest walked tap."""
    shares, values = zip(*KICKBACK_MV)

    def table(tap):
        return float(np.interp(tap_voltage(tap, vddq) / vddq, shares, values))

    measured = [walked for walked in walks if walks[walked].get("kickback_mv") is not None]
    if not measured:
        return table(code)
    nearest = min(measured, key=lambda walked: (abs(walked - code), walked))
    return table(code) * walks[nearest]["kickback_mv"] / table(nearest)


def walk_cpu(folder):
    """CPU seconds of a walk that ran but gave no trip, or 0 when ngspice did not finish."""
    try:
        return float((Path(folder) / "cpu_s").read_text())
    except (OSError, ValueError):
        return 0.0


# Walks of their own at each common mode moved the offsets by up to 0.40 mV
# at slow, 0.18 mV at typical and 0.09 mV at fast against one walk that moved
# the tap between common modes, for about three quarters of its CPU time. At
# slow, both kinds lay within 0.26 mV of walks at 0.1 mV resolution, so the
# difference is the bisection's.
def common_mode_walks(folder, common_modes, both=True, span=24e-3, resolution=0.4e-3, *, delays):
    """Walks of both slicers at each common mode in a transient of its own, gathered like one offset_walk result.

    Each transient starts from an operating point with its tap selected and
    the tap preset to the reference's expected steady kickback, so a few
    first cycles are enough. The later common modes are
    searched over FOLLOW_SPAN around the offset found at the one before,
    with the anchor as far below the tap as the whole span puts it. A walk
    that misses its trip, or whose first anchor lies off its steady
    kickback, is run again over the whole span from the DC tap after
    WALK_FIRST cycles, and then over twice the span, as the slicer bench
    does.
    """
    folder = Path(folder).resolve()
    point = spice.corner()
    slicers = ("r", "f") if both else ("r",)
    delays = sampling_delays(delays, slicers)
    codes = [tap_code(level, point.vddq) for level in common_modes]
    if len(set(codes)) != len(codes):
        raise ValueError(f"common modes share a tap code in {codes}")
    result = {"codes": [], "tap_v": [], "slicer_codes": {slicer: [] for slicer in slicers},
              "slicer_tap_v": {slicer: [] for slicer in slicers}, "offset_mv": {slicer: [] for slicer in slicers},
              "reference_drift_mv": {slicer: [] for slicer in slicers},
              "kickback_mv": {slicer: [] for slicer in slicers}, "cpu_s": 0.0, "retried": False}
    measured = {}
    for index, (level, code) in enumerate(zip(common_modes, codes)):
        kickback = kickback_estimate(code, point.vddq, measured)
        quick = {"span": span, "first": PRESET_FIRST,
                 "preset_v": tap_voltage(code, point.vddq) + 1e-3 * kickback}
        if index:
            quick.update(span=FOLLOW_SPAN, anchor_below=span,
                         centre_mv={slicer: [result["offset_mv"][slicer][-1]] for slicer in slicers})
        searches = [("", quick), ("_whole", {"span": span, "first": WALK_FIRST}),
                    ("_wide", {"span": 2 * span, "first": WALK_FIRST})]
        for attempt, (suffix, search) in enumerate(searches):
            here = folder / f"mode_{index}{suffix}"
            try:
                walk = offset_walk(here, (level,), both, resolution=resolution, delays=delays, **search)
            except ValueError:
                if attempt == len(searches) - 1:
                    raise
                result["cpu_s"] += walk_cpu(here)
                result["retried"] = True
                continue
            break

        result["codes"] += walk["codes"]
        result["tap_v"] += walk["tap_v"]
        for slicer in slicers:
            for name in ("slicer_codes", "slicer_tap_v", "offset_mv", "reference_drift_mv", "kickback_mv"):
                result[name][slicer] += walk[name][slicer]
        result["cpu_s"] += walk["cpu_s"]
        measured[code] = {"kickback_mv": float(np.mean([walk["kickback_mv"][slicer][0] for slicer in slicers]))}
    return result


def bow_common_modes(vddq):
    """The three common modes of the offset bow: 0.55 V, VDDQ less 0.1 V and the middle."""
    top = vddq - 0.1
    if not top > 0.55:
        raise ValueError(f"VDDQ {vddq} V leaves no common-mode range")
    return (0.55, 0.5 * (0.55 + top), top)


# Offset walk, both slicers in one transient

READ_DELAY = 0.85 * CLOCK_PERIOD + 150e-12
REFERENCE_DRIFT = 1e-3
PRESET_DEPARTURE_MV = 0.3


def walk_schedule(rounds, first):
    """Cycles of the tests (anchor, test) of an offset walk after first running cycles, and the cycle count.

    Every test follows an anchor cycle that holds din below the tap, so that
    each test decides from a zero.
    """
    if rounds < 1 or first < 1:
        raise ValueError("need one round and one running cycle at least")
    tests = [(first + 2 * test, first + 2 * test + 1) for test in range(rounds)]
    return tests, first + 2 * rounds + 1


def _clock_points(cycles, shift):
    """PWL of a bench clock that rises at (m + shift) periods."""
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = (cycle + shift) * CLOCK_PERIOD
        points += [(rise, 0.0), (rise + EDGE, "vdd"), (rise + CLOCK_PERIOD / 2, "vdd"),
                   (rise + CLOCK_PERIOD / 2 + EDGE, 0.0)]
    return points


def _pwl_text(points, vdd):
    return " ".join(f"{time:.6e} {vdd if value == 'vdd' else value:.6f}" for time, value in points)


def edited_preamble(folder, edit):
    """Preamble whose leaf-cell netlist is a copy passed through edit (text to text), for sensitivity runs."""
    folder = Path(folder).resolve()
    lines = spice.deck_preamble(folder).splitlines()
    source = Path(lines[1].split(None, 1)[1])
    copy = folder / "cells_edited.spice"
    edited = edit(source.read_text())
    if edited == source.read_text():
        raise ValueError("the edit left the netlist unchanged")
    copy.write_text(edited)
    lines[1] = f".include {copy}"
    return "\n".join(lines) + "\n"


def _slicer_lines(text):
    """Index range of the slicer subcircuit's body in a netlist."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+slicer\b", line, re.I)]
    ends = [index for index, line in enumerate(lines) if re.match(r"\.ends\s+slicer\b", line, re.I)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("no single slicer subcircuit in the netlist")
    return lines, starts[0], ends[0]


def without_device(device):
    """Edit that removes one device line of the slicer subcircuit."""
    def edit(text):
        lines, start, end = _slicer_lines(text)
        found = [index for index in range(start, end) if lines[index].split()[:1] == [device]]
        if len(found) != 1:
            raise ValueError(f"device {device} not found once in the slicer")
        del lines[found[0]]
        return "\n".join(lines) + "\n"
    return edit


def shifted_device(device, delvto):
    """Edit that gives one slicer MOS device a threshold shift (V) through a local copy of its kit wrapper.

    The kit's sg13_lv_nmos and sg13_lv_pmos hold delvto at zero, so the device
    is pointed at a one-finger wrapper that passes it on.
    """
    models = KIT_MODELS

    def edit(text):
        lines, start, end = _slicer_lines(text)
        found = [index for index in range(start, end) if lines[index].split()[:1] == [device]]
        if len(found) != 1:
            raise ValueError(f"device {device} not found once in the slicer")
        words = lines[found[0]].split(";")[0].split()
        kind = words[5]
        if kind not in ("sg13_lv_nmos", "sg13_lv_pmos") or any(word.startswith("ng=") for word in words):
            raise ValueError(f"{device} is not a one-finger sg13_lv device")
        words[5] = f"{kind}_shifted"
        lines[found[0]] = " ".join(words + [f"delvto={delvto:.6g}"])
        model = "sg13g2_lv_nmos_psp" if kind == "sg13_lv_nmos" else "sg13g2_lv_pmos_psp"
        # the kit's parameter file reads the wrapper's own parameters, so they are all declared
        lines += [f".subckt {kind}_shifted d g s b w=1u l=0.13u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 trise=0 "
                  "z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0 pre_layout=1 delvto=0",
                  f".include {models}/sg13g2_moslv_parm.lib",
                  f"n1 d g s b {model} w=w l=l nf=1 mult=1 as='w*0.34e-6' ad='w*0.34e-6' ps='2*(w+0.34e-6)' "
                  "pd='2*(w+0.34e-6)' dta=0 ngcon=2 delvto=delvto factuo=1",
                  f".ends {kind}_shifted"]
        return "\n".join(lines) + "\n"
    return edit


def copied_cell(name):
    """Edit that adds a copy of the slicer subcircuit under another name, taken before any later edit."""
    def edit(text):
        lines, start, end = _slicer_lines(text)
        copy = [re.sub(r"^(\.(?:subckt|ends)\s+)slicer\b", rf"\g<1>{name}", line, flags=re.I)
                for line in lines[start:end + 1]]
        return "\n".join(lines + copy) + "\n"
    return edit


def chained(*edits):
    def edit(text):
        for step in edits:
            text = step(text)
        return text
    return edit


def walk_din(test_cycle, reference, delays, slicers, anchor, edge=100e-12):
    """Corners of din for one walk test, each (weights, seconds, level) as in trip_din.

    Each slicer's level is centred on its sampling instant, its clock's
    crossing in the test cycle plus its delay, and its outer edge lies a
    quarter period from that instant. slicer_f's clock crosses half a period
    after slicer_r's, and the change from slicer_r's level to slicer_f's
    lies halfway between their instants, so with unequal delays each level
    is held half their difference longer or shorter on that side. Without
    slicer_f, din returns to the anchor a quarter period after slicer_r's
    instant.
    """
    cycles = test_cycle - reference
    quarter = CLOCK_PERIOD / 4
    instant_r = cycles * CLOCK_PERIOD + delays["r"]
    opening = instant_r - quarter
    corners = [({}, 0.0, anchor), ({"r": 1.0}, opening - edge / 2, anchor), ({"r": 1.0}, opening + edge / 2, "level_r")]
    if "f" not in slicers:
        closing = instant_r + quarter
        return corners + [({"r": 1.0}, closing - edge / 2, "level_r"), ({"r": 1.0}, closing + edge / 2, anchor)]
    instant_f = cycles * CLOCK_PERIOD + delays["f"]
    middle, closing = 0.5 * (instant_r + instant_f), instant_f + quarter
    both = {"r": 0.5, "f": 0.5}
    return corners + [(both, middle - edge / 2, "level_r"), (both, middle + edge / 2, "level_f"),
                      ({"f": 1.0}, closing - edge / 2, "level_f"), ({"f": 1.0}, closing + edge / 2, anchor)]


def _walk_control(tests, bounds, anchor, slicers, stop, max_step, vectors, codes, vdd, delays, edge=100e-12):
    """Control script of the walk: op for the DC taps, then one bisection a slicer.

    The transient first runs to the anchor cycle of the first test and
    measures each slicer's clock crossing in the cycle before it. Before
    each test's cycle, din is rewritten with the test levels between anchor
    levels, placed by walk_din from those crossings and the sampling delays.
    """
    half = 0.5 * vdd
    reference = tests[0][0] - 1
    lines = ["op"] + [f"let tap{code}_v = v(tap{code})\nprint tap{code}_v" for code in sorted(set(codes))]
    # the bisection's variables go into the constant plot, which stays in view once tran starts
    lines.append("setplot const")
    for slicer in slicers:
        low, high = bounds[slicer]
        lines.append(f"let low_{slicer} = {low:.6f}")
        lines.append(f"let high_{slicer} = {high:.6f}")
    lines.append(f"stop when time > {(reference + 1.5) * CLOCK_PERIOD:.6e}")
    lines.append(f"tran 2p {stop:.6e} 0 {max_step:.3e}")
    lines += crossing_lines(slicers, reference, vdd)
    for _, test_cycle in tests:
        for slicer in slicers:
            lines.append(f"let level_{slicer} = (low_{slicer} + high_{slicer}) / 2")
        lines += din_lines(walk_din(test_cycle, reference, delays, slicers, anchor, edge))
        for slicer, shift in (("r", 0.5), ("f", 1.0)):
            if slicer not in slicers:
                continue
            lines.append("delete all")
            lines.append(f"stop when time > {(test_cycle + shift) * CLOCK_PERIOD + READ_DELAY:.6e}")
            lines.append("resume")
            lines.append(f"let decided = v(q_{slicer})[length(time) - 1] gt {half:.6f}")
            lines.append(f"if decided\n  let high_{slicer} = level_{slicer}\n"
                         f"else\n  let low_{slicer} = level_{slicer}\nend")
    lines.append("delete all\nresume")
    lines.append(f"wrdata waves.txt {' '.join(vectors)}")
    return "\n".join(lines)


def walk_trips(waves, tests, slicer, resolution):
    """Trip level (V), and the reference's drift over the bisection, from a walk's waves.

    The drift is the straight-line fit through the reference just before
    each anchor edge, taken over the bisection. It shows a tap that had not
    settled, while the scatter that each test decision leaves is averaged out.
    """
    vdd = spice.corner().vdd
    shift = {"r": 0.5, "f": 1.0}[slicer]
    edges = measure.crossings(waves["time"], waves[f"v(clk_{slicer})"], 0.5 * vdd, "rise")
    reference = f"v(xslicer_{slicer}.ref)"

    def edge_of(cycle):
        nominal = (cycle + shift) * CLOCK_PERIOD
        near = edges[(edges > nominal) & (edges < nominal + 0.25 * CLOCK_PERIOD)]
        if near.size != 1:
            raise ValueError(f"slicer {slicer}: {near.size} clock edges at cycle {cycle}")
        return near[0]

    anchors = np.array([edge_of(anchor) for anchor, _ in tests])
    test_edges = np.array([edge_of(test) for _, test in tests])
    output = waves[f"v(q_{slicer})"]
    before = measure.decide(measure.sample(waves["time"], output, anchors + READ_DELAY - 150e-12), vdd)
    if any(bit != 0 for bit in before):
        raise ValueError(f"slicer {slicer}: an anchor cycle did not decide 0")
    after = measure.decide(measure.sample(waves["time"], output, test_edges + READ_DELAY - 150e-12), vdd)
    if any(bit is None for bit in after):
        raise ValueError(f"slicer {slicer}: a test decision was not complete")

    # din as driven, ahead of the kick that the clock edge puts on it
    levels = measure.sample(waves["time"], waves["v(din)"], test_edges - 100e-12)
    decisions = np.array(after)
    trip = trip_level(levels, decisions)
    gap = levels[decisions == 1].min() - levels[decisions == 0].max()
    if gap > 2 * resolution:
        raise ValueError(f"slicer {slicer}: trip search ended {1e3 * gap:.2f} mV wide")
    held = measure.sample(waves["time"], waves[reference], anchors - 100e-12)
    slope = np.polyfit(anchors - anchors[0], held, 1)[0]
    return trip, float(abs(slope) * (anchors[-1] - anchors[0]))


def walk_kickback(waves, tests, slicer, tap):
    """Reference less its DC tap (mV) just ahead of each anchor edge.

    Their mean is the reference's steady kickback at that tap.
    """
    shift = {"r": 0.5, "f": 1.0}[slicer]
    at = np.array([(anchor + shift) * CLOCK_PERIOD - 100e-12 for anchor, _ in tests])
    held = measure.sample(waves["time"], waves[f"v(xslicer_{slicer}.ref)"], at)
    return [1e3 * (value - tap) for value in held]


def walked_codes(common_modes, slicers, vddq, codes=None):
    """Tap code of each walked slicer at the one common mode: its own, or codes as given ({slicer: [code]})."""
    if len(common_modes) != 1:
        raise ValueError(f"a walk takes one common mode, not {len(common_modes)}")
    if codes is None:
        codes = {slicer: [tap_code(common_modes[0], vddq)] for slicer in slicers}
    if not isinstance(codes, dict) or set(codes) != set(slicers):
        raise ValueError(f"codes must be given for exactly slicers {', '.join(slicers)}")
    own = {slicer: list(codes[slicer]) for slicer in slicers}
    for slicer, values in own.items():
        if len(values) != 1:
            raise ValueError(f"slicer {slicer}: {len(values)} codes where the walk has one common mode")
        select_bits(values[0])
    return own


def preset_lines(codes, preset_v):
    """.ic lines that start each slicer's tap at its preset voltage (one for all, or {slicer: V})."""
    if preset_v is None:
        return "* no preset"
    if not isinstance(preset_v, dict):
        preset_v = {slicer: preset_v for slicer in codes}
    if set(preset_v) != set(codes):
        raise ValueError(f"preset voltages must be given for exactly slicers {', '.join(codes)}")
    found = {}
    for slicer, volts in preset_v.items():
        code = codes[slicer][0]
        if not math.isfinite(float(volts)) or abs(found.get(code, volts) - volts) > 1e-9:
            raise ValueError(f"tap {code} is preset to {volts} and {found.get(code)} V")
        found[code] = float(volts)
    return "\n".join(f".ic v(tap{code})={volts:.6f}" for code, volts in sorted(found.items()))


def preset_departure(held):
    """How far the first anchor's reference lies from the mean of the later ones (mV)."""
    held = np.asarray(held, dtype=float)
    if held.size < 3 or not np.all(np.isfinite(held)):
        raise ValueError("need three or more finite reference samples")
    return float(abs(held[0] - held[1:].mean()))


def offset_walk(folder, common_modes, both=True, span=24e-3, resolution=0.4e-3, edit=None, cell_f="slicer",
                options=WALK_OPTIONS, max_step=50e-12, centre_mv=None, first=WALK_FIRST, anchor_below=None,
                preset_v=None, codes=None, *, delays):
    """Offsets (mV) of both slicers at one common mode from one transient, trip less the tap's DC voltage.

    Each slicer bisects its own trip from a zero every time, while the other
    slicer does the same half a period later. The operating point has the
    taps selected, and first sets the running cycles ahead of the first
    anchor. Returns the codes, DC tap voltages, offsets, reference drifts
    and steady kickback per slicer, each a list of one, and the run's CPU
    seconds. For sensitivity runs, edit passes the leaf-cell netlist through
    a function, and cell_f names slicer_f's subcircuit in that copy.

    centre_mv centres each slicer's search on an expected offset ({slicer:
    [value]}), so a narrower span keeps the resolution in fewer rounds.
    anchor_below (V) then holds the anchor as far below the tap as a wider
    search would. preset_v starts the transient with the tap at that
    voltage, its DC voltage plus the reference's expected steady kickback,
    so that fewer first cycles are needed. The first anchor's reference
    must then lie within PRESET_DEPARTURE_MV of the later ones.

    codes ({slicer: [code]}) puts each slicer on its own tap in place of the
    common mode's, and preset_v may then give each slicer's tap ({slicer:
    V}). The result holds each slicer's codes and DC tap voltages
    (slicer_codes, slicer_tap_v), and codes and tap_v are slicer_r's.

    delays gives each walked slicer's sampling delay (s) at the corner
    ({slicer: s}), from which din's test levels are placed.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    point = spice.corner()
    slicers = ("r", "f") if both else ("r",)
    own = walked_codes(common_modes, slicers, point.vddq, codes)
    delays = sampling_delays(delays, slicers)
    centres = {slicer: 0.0 for slicer in slicers}
    if centre_mv is not None:
        for slicer in slicers:
            values = [float(value) for value in centre_mv[slicer]]
            if len(values) != 1 or not math.isfinite(values[0]):
                raise ValueError(f"slicer {slicer}: expected offsets {values} do not match one common mode")
            centres[slicer] = values[0]
    rounds = math.ceil(math.log2(2 * span / resolution))
    tests, cycles = walk_schedule(rounds, first)
    stop = cycles * CLOCK_PERIOD
    levels = {slicer: tap_voltage(own[slicer][0], point.vddq) for slicer in slicers}
    bounds = {slicer: (levels[slicer] + 1e-3 * centres[slicer] - span, levels[slicer] + 1e-3 * centres[slicer] + span)
              for slicer in slicers}
    # a zero decided closer to the trip leaves the latch in another state and moved trips by up to 0.8 mV
    depth = span if anchor_below is None else anchor_below
    anchor = min([levels[slicer] - depth for slicer in slicers] + [low for low, _ in bounds.values()])
    vectors = ["v(din)"] + [f"v({name})" for slicer in slicers
                            for name in (f"clk_{slicer}", f"q_{slicer}", f"xslicer_{slicer}.ref")]
    every = sorted({values[0] for values in own.values()})
    control = _walk_control(tests, bounds, anchor, slicers, stop, max_step, vectors, every, point.vdd, delays)
    sel_f = select_nets(own.get("f", own["r"])[0], high="vdd_core", low="vss")
    fields = {
        "preamble": edited_preamble(folder, edit) if edit else spice.deck_preamble(folder),
        "vdd": point.vdd, "vddq": point.vddq, "taps": _taps(),
        "sel_r": select_nets(own["r"][0], high="vdd_core", low="vss"),
        "slicer_f": f"xslicer_f din {_taps()} {sel_f} clk_f q_f qb_f vdd_core vddq_read vss {cell_f}" if both
        else "* slicer_f left out",
        "clock_r": _pwl_text(_clock_points(cycles, 0.5), point.vdd),
        "clock_f": _pwl_text(_clock_points(cycles, 1.0), point.vdd),
        "din": f"{anchor:.6f}",
        "preset": preset_lines(own, preset_v),
        "options": options,
        "control": control,
    }
    values = spice.run(fill((BENCH / "slicer_offset.sp").read_text(), fields), folder,
                       expect=[f"tap{code}_v" for code in every] + [f"crossing_{slicer}" for slicer in slicers])
    waves = _waves(folder, vectors)
    taps = {slicer: [values[f"tap{own[slicer][0]}_v"]] for slicer in slicers}
    result = {"codes": own["r"], "tap_v": taps["r"], "slicer_codes": own, "slicer_tap_v": taps, "offset_mv": {},
              "reference_drift_mv": {}, "kickback_mv": {}, "cpu_s": values.cpu_s}
    for slicer in slicers:
        trip, drift = walk_trips(waves, tests, slicer, resolution)
        if drift > REFERENCE_DRIFT:
            raise ValueError(f"slicer {slicer}: reference drifted {1e3 * drift:.2f} mV over a bisection")
        held = walk_kickback(waves, tests, slicer, taps[slicer][0])
        if preset_v is not None and preset_departure(held) > PRESET_DEPARTURE_MV:
            raise ValueError(f"slicer {slicer}: the preset reference was {preset_departure(held):.2f} mV from "
                             "its steady kickback at the first anchor")
        result["offset_mv"][slicer] = [1e3 * (trip - taps[slicer][0])]
        result["reference_drift_mv"][slicer] = [1e3 * drift]
        result["kickback_mv"][slicer] = [float(np.mean(held))]
    return result


# Din steps of the aperture bench in units of the overdrive, the tap at zero. A
# decision flips when the share of the window after the step is -start / (end - start),
# so the rise and fall searches find the middle of the window, late its third
# quartile and early its first.
APERTURE_STEPS = {"rise": (-2, 2), "fall": (2, -2), "late": (-1, 3), "early": (-3, 1)}


def aperture_tests(rounds, follow_rounds, quartile_rounds):
    """Order of the aperture tests by search: rise, then fall, then late and early in turn."""
    quartiles = [name for _ in range(quartile_rounds) for name in ("late", "early")]
    return ["rise"] * rounds + ["fall"] * follow_rounds + quartiles


def _aperture_control(tests, centre, overdrive, stop, span, follow_span, quartile_span, edge, vectors, max_step):
    """Control script that walks the four bisections in one transient.

    The transient first runs through clock edge 0 and measures its crossing.
    Test j then puts a din step near clock edge 2j + 1, after a period at
    the step's starting level, and reads the decision 0.95 period after
    that edge's nominal time before it chooses the next shift. A step early
    enough is always taken, so no test is spent on the ends of a search.
    The rise search runs over span, the earliest and latest step shift from
    the measured clock crossing. The fall search runs over follow_span
    centred on the rise bracket's lower end, and the quartile searches open
    from the middle of both.
    """
    half = 0.5 * spice.corner().vdd
    lines = [f"let low_rise = {span[0]:.6e}\nlet high_rise = {span[1]:.6e}",
             f"stop when time > {CLOCK_PERIOD:.6e}", f"tran 2p {stop:.6e} 0 {max_step:.3e}"]
    lines += crossing_lines(("r",), 0, 2 * half)
    opened = set()
    for index, name in enumerate(tests):
        if name == "fall" and "fall" not in opened:
            lines.append(f"let low_fall = low_rise - {follow_span / 2:.6e}")
            lines.append(f"let high_fall = low_rise + {follow_span / 2:.6e}")
            opened.add("fall")
        if name in ("late", "early") and "quartiles" not in opened:
            lines.append("let middle = (low_rise + high_rise + low_fall + high_fall) / 4")
            lines.append(f"let low_late = middle\nlet high_late = middle + {quartile_span:.6e}")
            lines.append(f"let low_early = middle - {quartile_span:.6e}\nlet high_early = middle")
            opened.add("quartiles")
        nominal = CLOCK_PERIOD / 2 + EDGE / 2 + (2 * index + 1) * CLOCK_PERIOD
        start, end = (centre + overdrive * level for level in APERTURE_STEPS[name])
        lines.append(f"* test {index}, {name}")
        lines.append(f"let shift = (low_{name} + high_{name}) / 2")
        lines.append(f"let step_at = crossing_r + {(2 * index + 1) * CLOCK_PERIOD - edge / 2:.6e} + shift")
        lines.append(f"alter @vdin[pulse] = [ {start:.6f} {end:.6f} $&step_at {edge:.3e} {edge:.3e} 1 2 ]")
        lines.append("delete all")
        lines.append(f"stop when time > {nominal + 0.95 * CLOCK_PERIOD:.6e}")
        lines.append("resume")
        compare = "gt" if end > start else "lt"
        lines.append(f"let taken = v(q_r)[length(time) - 1] {compare} {half:.6f}")
        lines.append(f"if taken\n  let low_{name} = shift\nelse\n  let high_{name} = shift\nend")
    lines.append(f"wrdata waves.txt {' '.join(vectors)}")
    return "\n".join(lines)


def aperture_offsets(waves, tests, centre, overdrive):
    """Per test: search name, step time after the clock crossing (s), whether the new level was taken, and
    the step's 25 to 75 % time (s).

    The step time is din's crossing of the step's middle level. The decision
    at the edge before each test must hold the step's starting level, so
    that every test starts from the same latch state.
    """
    samples = decision_samples(waves)
    edges, decisions = samples["edges"], samples["decisions"]
    if edges.size < 2 * len(tests):
        raise ValueError(f"{edges.size} clock edges for {len(tests)} aperture tests")
    result = []
    for index, name in enumerate(tests):
        start, end = (centre + overdrive * level for level in APERTURE_STEPS[name])
        rising = end > start
        if decisions[2 * index] != (0 if rising else 1):
            raise ValueError(f"test {index} did not start from its {name} starting level")
        clock = edges[2 * index + 1]
        times = []
        for share in (0.25, 0.5, 0.75):
            crossing = measure.crossings(waves["time"], waves["v(din)"], start + share * (end - start),
                                         "rise" if rising else "fall")
            crossing = crossing[np.abs(crossing - clock) < CLOCK_PERIOD / 2]
            if crossing.size != 1:
                raise ValueError(f"din crossed {share:.0%} of its step {crossing.size} times in test {index}")
            times.append(float(crossing[0]))
        taken = bool(decisions[2 * index + 1] == (1 if rising else 0))
        result.append((name, times[1] - clock, taken, times[2] - times[0]))
    return result


def aperture_flips(results, tolerance):
    """Step time (s after the clock crossing) at which each search's decision flips.

    For each search the flip lies between the latest step that was taken
    and the earliest that was not, which must be in that order and closer
    than twice the tolerance.
    """
    if not all(math.isfinite(offset) and math.isfinite(spread) for _, offset, _, spread in results):
        raise ValueError("an aperture test has no usable step time")
    flips = {}
    for name in APERTURE_STEPS:
        taken = [offset for search, offset, new, _ in results if search == name and new]
        missed = [offset for search, offset, new, _ in results if search == name and not new]
        if not taken or not missed:
            raise ValueError(f"the {name} search never brackets its flip")
        early, late = max(taken), min(missed)
        if not early < late:
            raise ValueError(f"{name} decisions do not follow the step time ({1e12 * early:.2f} ps taken, "
                             f"{1e12 * late:.2f} ps missed)")
        if late - early > 2 * tolerance:
            raise ValueError(f"{name} search ended {1e12 * (late - early):.2f} ps wide")
        flips[name] = 0.5 * (early + late)
    return flips


def box_window(spread, edge):
    """Width (s) of the box window whose quartiles lie spread apart when seen through a linear din edge.

    The quartiles of a box of width w under a ramp of length e lie w / 2
    apart while w is at least 2e. Between e and 2e they move in onto the
    ends of the trapezoid, and below e the edge hides the window.
    """
    if not (math.isfinite(spread) and math.isfinite(edge)) or spread <= 0 or edge < 0:
        raise ValueError(f"quartile spread {spread} or edge {edge} is not usable")
    if spread >= edge:
        return 2 * spread
    if spread < (2 - math.sqrt(2)) * edge:
        raise ValueError(f"quartiles {1e12 * spread:.2f} ps apart cannot be told from a {1e12 * edge:.2f} ps edge")
    return 0.25 * (math.sqrt(2 * edge) + math.sqrt(4 * spread - 2 * edge)) ** 2


def aperture_from_tests(results, tolerance):
    """Sampling delay, window and quartiles (s after the clock crossing) from the aperture tests.

    The delay is the mean of the rise and fall flips. The quartiles come from
    rising steps alone, so that an offset of the slicer moves both alike and
    leaves their spread.
    """
    flips = aperture_flips(results, tolerance)
    delay = 0.5 * (flips["rise"] + flips["fall"])
    early, late = flips["early"], flips["late"]
    if not early < delay < late:
        raise ValueError(f"quartiles {1e12 * early:.2f} and {1e12 * late:.2f} ps do not lie either side of "
                         f"the sampling delay {1e12 * delay:.2f} ps")
    # a linear ramp's quartiles lie half its length apart
    edge = 2 * float(np.median([spread for *_, spread in results]))
    return {"delay_s": delay, "window_s": box_window(late - early, edge), "early_s": early, "late_s": late,
            "rise_s": flips["rise"], "fall_s": flips["fall"], "edge_s": edge}


def slicer_aperture(folder, tolerance=2e-12, span=(-40e-12, 216e-12), follow_span=50e-12, quartile_span=40e-12,
                    overdrive=0.025, edge=20e-12, max_step=20e-12):
    """Sampling delay and window (ps) of slicer_r after the 50 % crossing of its clock, with the window's quartiles.

    Four bisections run in one transient, the control loop choosing each
    din step from the decisions so far. Every step is 4 overdrives tall and
    placed against the tap so that the decision flips with a half, a quarter
    or three quarters of the window after it.

    The overdrive is kept small because the window narrows as the input
    grows and the latch takes over sooner. At typical the quartiles at 12.5
    and 25 mV agreed within 2 ps, while at 50 and 100 mV the window came
    out 15 and 35 % shorter than at 25 mV.

    The step shifts count from slicer_r's clock crossing, measured at the
    first edge of the same transient, so the clock buffer's delay stays out
    of the span. The slicers built so far decided 31 to 109 ps after their
    clock crossing, and span keeps 70 ps below and 100 ps above that range
    at 2 ps in 7 rounds. The fall flip lay
    within 3 ps of the rise flip and the quartiles 17 to 22 ps from the
    middle, which leaves follow_span and quartile_span 18 ps or more to
    spare.
    """
    folder = Path(folder).resolve()
    point = spice.corner()
    code = tap_code(EYE_CENTRE * point.vddq, point.vddq)
    centre = tap_voltage(code, point.vddq)
    rounds = math.ceil(math.log2((span[1] - span[0]) / tolerance))
    follow_rounds = math.ceil(math.log2(follow_span / tolerance))
    quartile_rounds = math.ceil(math.log2(quartile_span / tolerance))
    tests = aperture_tests(rounds, follow_rounds, quartile_rounds)
    stop = (2 * len(tests) + 2) * CLOCK_PERIOD
    vectors = ["v(clk_r)", "v(q_r)", "v(din)"]
    start, end = (centre + overdrive * level for level in APERTURE_STEPS[tests[0]])
    din = f"pulse({start:.6f} {end:.6f} 1 {edge:.3e} {edge:.3e} 1 2)"
    control = _aperture_control(tests, centre, overdrive, stop, span, follow_span, quartile_span, edge, vectors,
                                max_step)
    values = spice.run(_tran_deck(folder, stop, din, code, both=False, control=control), folder,
                       expect=["crossing_r"])
    found = aperture_from_tests(aperture_offsets(_waves(folder, vectors), tests, centre, overdrive), tolerance)
    result = {name[:-2] + "_ps": 1e12 * value for name, value in found.items()}
    result["cpu_s"] = values.cpu_s
    return result
