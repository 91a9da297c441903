"""Slicer decisions 1 mV from the trip at the ends of the common-mode range (bench slicer_resolve)."""

import math
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, receiver, spice

BENCH = spice.ROOT / "bench"
SLICERS = ("r", "f")
PERIOD = receiver.CLOCK_PERIOD
EDGE = 100e-12
SPAN = 16e-3
ROUNDS = 7
OVERDRIVE = 1e-3
FIRST = receiver.WALK_FIRST
LOWEST_MODE = 0.5
TOP_BELOW_VDDQ = 0.1
# din must be on its level this long before the tested slicer's clock crossing
SETTLED_BEFORE = 100e-12
# q is read this far into the reset phase, while deser24 still holds its previous bit
LATCH_READ = 0.25 * PERIOD
# the reference is read this far ahead of the slicer's next clock crossing
KICK_READ = 50e-12
# At 50 ps the run at typical and -40 C stopped on a time step too small in the tail after the last test
MAX_STEP = 40e-12

# Each slicer's clock rises this many periods into the cycle, from the strobe's rise (r) or fall (f)
RISE_SHIFT = {"r": 0.5, "f": 1.0}


class ResolveError(RuntimeError):
    pass


def mode_codes(vddq):
    """Ladder codes at or below 0.5 V and at or above VDDQ less 0.1 V, so the range is covered."""
    units = receiver.UNITS
    low = math.floor(LOWEST_MODE / vddq * units - receiver.BOTTOM_UNITS)
    high = math.ceil((vddq - TOP_BELOW_VDDQ) / vddq * units - receiver.BOTTOM_UNITS - 1e-9)
    if not 0 <= low < high <= receiver.STEPS:
        raise ResolveError(f"VDDQ {vddq} V puts the common modes at codes {low} and {high}")
    return {"low": low, "high": high}


def decision_plan(rounds=ROUNDS):
    """Tests in order: for each slicer the bisection, then 1 mV below and above its bracket."""
    kinds = ["middle"] * rounds + ["minus", "plus"]
    return [(slicer, kind) for slicer in SLICERS for kind in kinds]


def din_window(slicer, cycle):
    """Times (s) at which din leaves the anchor for a test level and comes back, for a test in cycle.

    The level is held from a quarter period before the tested slicer's clock
    rises to a quarter period after it falls, so the slicer sees one level for
    the whole decision, however long it takes to resolve.
    """
    rise = (cycle + RISE_SHIFT[slicer]) * PERIOD
    return rise - 0.25 * PERIOD, rise + 0.75 * PERIOD


def stop_time(slicer, cycle):
    """Start of the strobe edge that ends the tested slicer's clock-high phase, before clkbuf's delay."""
    return (cycle + RISE_SHIFT[slicer] + 0.5) * PERIOD


def decision_cycles(count, first=FIRST):
    """Cycle of each test; each follows a cycle at the anchor, so every test decides from a zero."""
    if count < 1 or first < 1:
        raise ResolveError("need one test and one running cycle at least")
    return [first + 1 + 2 * index for index in range(count)], first + 2 * count + 2


def control_script(plan, cycles, centre, anchor, stop, vectors, code, span=SPAN, overdrive=OVERDRIVE,
                   max_step=MAX_STEP):
    """Bisection of each slicer's trip from the sign of its latch nodes at the end of the clock-high phase.

    The sign is taken where the outputs have got to, resolved or not, so a
    slow slicer still has a trip. The last two tests of each slicer sit 1 mV
    below and above the bracket, so each is at least 1 mV from the trip.
    """
    lines = ["op", f"let tap{code}_v = v(tap{code})", f"print tap{code}_v", "setplot const"]
    for slicer in SLICERS:
        lines += [f"let low_{slicer} = {centre - span:.6f}", f"let high_{slicer} = {centre + span:.6f}"]
    levels = {"middle": "(low_{s} + high_{s}) / 2", "minus": f"low_{{s}} - {overdrive:.6f}",
              "plus": f"high_{{s}} + {overdrive:.6f}"}
    for index, ((slicer, kind), cycle) in enumerate(zip(plan, cycles)):
        up, down = din_window(slicer, cycle)
        lines.append(f"* test {index}, slicer_{slicer} {kind}")
        lines.append(f"let level = {levels[kind].format(s=slicer)}")
        lines.append(f"alter @vdin[pwl] = [ 0 {anchor:.6f} {up:.6e} {anchor:.6f} {up + EDGE:.6e} $&level "
                     f"{down:.6e} $&level {down + EDGE:.6e} {anchor:.6f} ]")
        lines.append("delete all")
        lines.append(f"stop when time > {stop_time(slicer, cycle):.6e}")
        lines.append(f"tran 2p {stop:.6e} 0 {max_step:.3e}" if index == 0 else "resume")
        if kind == "middle":
            last = "[length(time) - 1]"
            lines.append(f"let decided = v(xslicer_{slicer}.out_r){last} gt v(xslicer_{slicer}.out_d){last}")
            lines.append(f"if decided\n  let high_{slicer} = level\nelse\n  let low_{slicer} = level\nend")
    lines.append("delete all\nresume")
    lines.append(f"wrdata waves.txt {' '.join(vectors)}")
    return "\n".join(lines)


def waves_vectors():
    names = ["v(din)"]
    for slicer in SLICERS:
        names += [f"v(clk_{slicer})", f"v(q_{slicer})", f"v(xslicer_{slicer}.out_d)", f"v(xslicer_{slicer}.out_r)",
                  f"v(xslicer_{slicer}.ref)"]
    return names


def clock_phase(times, clock, vdd, slicer, cycle):
    """Rising crossing of the tested slicer's clock in its cycle and the falling crossing after it."""
    nominal = (cycle + RISE_SHIFT[slicer]) * PERIOD
    rises = measure.crossings(times, clock, 0.5 * vdd, "rise")
    rises = rises[(rises > nominal) & (rises < nominal + 0.25 * PERIOD)]
    if rises.size != 1:
        raise ResolveError(f"slicer_{slicer}: {rises.size} rising clock edges at cycle {cycle}")
    falls = measure.crossings(times, clock, 0.5 * vdd, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[0] + 0.75 * PERIOD)]
    if falls.size < 1:
        raise ResolveError(f"slicer_{slicer}: no falling clock edge after cycle {cycle}")
    return float(rises[0]), float(falls[0])


def resolve_time(times, out_d, out_r, vdd, bit, start, end):
    """First time in start to end at which the latch nodes lie VDD/2 apart in the direction of bit, or None.

    A 1 pulls out_d down, so out_r - out_d must reach VDD/2; a 0 the other way.
    """
    times, out_d = measure.waveform(times, out_d)
    out_r = np.asarray(out_r, dtype=float)
    if out_r.shape != out_d.shape:
        raise ResolveError("latch node waveforms differ in length")
    if not start < end:
        raise ResolveError(f"clock-high phase {start} to {end} is empty")
    difference = (out_r - out_d) if bit else (out_d - out_r)
    inside = (times >= start) & (times <= end)
    reached = np.flatnonzero(inside & (difference >= 0.5 * vdd))
    if reached.size == 0:
        return None
    index = reached[0]
    if index == 0 or times[index - 1] < start:
        return float(times[index])
    before, after = difference[index - 1], difference[index]
    share = (0.5 * vdd - before) / (after - before)
    return float(times[index - 1] + share * (times[index] - times[index - 1]))


def decision_results(waves, plan, cycles, vdd):
    """For each test: its slicer and kind, level (V), clock crossings, sign decided, resolve time and latched bit."""
    times = waves["time"]
    results = []
    for (slicer, kind), cycle in zip(plan, cycles):
        rise, fall = clock_phase(times, waves[f"v(clk_{slicer})"], vdd, slicer, cycle)
        up, down = din_window(slicer, cycle)
        if up + EDGE > rise - SETTLED_BEFORE or down < fall:
            raise ResolveError(f"slicer_{slicer}: din is not held from {1e12 * SETTLED_BEFORE:.0f} ps before its "
                               f"clock rises to its fall at cycle {cycle}")
        out_d, out_r = waves[f"v(xslicer_{slicer}.out_d)"], waves[f"v(xslicer_{slicer}.out_r)"]
        stop = stop_time(slicer, cycle)
        sign = int(measure.sample(times, out_r, [stop])[0] > measure.sample(times, out_d, [stop])[0])
        level = float(measure.sample(times, waves["v(din)"], [rise - SETTLED_BEFORE / 2])[0])
        after, _ = clock_phase(times, waves[f"v(clk_{slicer})"], vdd, slicer, cycle + 1)
        reference = float(measure.sample(times, waves[f"v(xslicer_{slicer}.ref)"], [after - KICK_READ])[0])
        entry = {"slicer": slicer, "kind": kind, "cycle": cycle, "level_v": level, "rise_s": rise,
                 "fall_s": fall, "sign": sign, "next_ref_v": reference}
        if kind in ("minus", "plus"):
            bit = 1 if kind == "plus" else 0
            entry["bit"] = bit
            entry["resolve_s"] = resolve_time(times, out_d, out_r, vdd, bit, rise, fall)
            entry["latched"] = measure.decide(measure.sample(times, waves[f"v(q_{slicer})"], [fall + LATCH_READ]),
                                              vdd)[0]
        results.append(entry)
    return results


def kickback(results, slicer):
    """Reference ahead of the slicer's next decision after a 1 less after a 0 (mV), means over its tests.

    Steady kickback shifts the trip alike after either bit and training takes
    it out, so only this difference reaches the next decision.
    """
    mine = [entry for entry in results if entry["slicer"] == slicer]
    after = {bit: [entry["next_ref_v"] for entry in mine if entry["sign"] == bit] for bit in (0, 1)}
    if not after[0] or not after[1]:
        raise ResolveError(f"slicer_{slicer}: its tests did not decide both ways")
    values = after[0] + after[1]
    if not np.all(np.isfinite(values)):
        raise ResolveError(f"slicer_{slicer}: the reference ahead of a decision is not finite")
    return 1e3 * (float(np.mean(after[1])) - float(np.mean(after[0])))


def slicer_figures(results, slicer, tap_v, span, resolution):
    """Trip (V) and the two 1 mV tests of one slicer, from a bisection that must end inside its span."""
    mine = [entry for entry in results if entry["slicer"] == slicer]
    middle = [entry for entry in mine if entry["kind"] == "middle"]
    zeros = [entry["level_v"] for entry in middle if entry["sign"] == 0]
    ones = [entry["level_v"] for entry in middle if entry["sign"] == 1]
    if not zeros or not ones:
        raise ResolveError(f"slicer_{slicer}: its trip lies outside {1e3 * span:g} mV of the tap")
    low, high = max(zeros), min(ones)
    if not 0 < high - low <= 2 * resolution:
        raise ResolveError(f"slicer_{slicer}: trip search ended {1e3 * (high - low):.3f} mV wide")
    figures = {"offset_mv": 1e3 * (0.5 * (low + high) - tap_v), "kickback_mv": kickback(results, slicer),
               "tests": {}}
    for entry in mine:
        kind = entry["kind"]
        if kind not in ("minus", "plus"):
            continue
        overdrive = entry["level_v"] - (high if kind == "plus" else low)
        if abs(overdrive) < 0.9 * OVERDRIVE or (kind == "plus") != (overdrive > 0):
            raise ResolveError(f"slicer_{slicer}: the {kind} test sat {1e3 * overdrive:+.3f} mV off its bracket")
        resolved = entry["resolve_s"] is not None and entry["latched"] == entry["bit"]
        figures["tests"][kind] = {"resolved": resolved, "latched": entry["latched"],
                                  "resolve_ps": None if entry["resolve_s"] is None
                                  else 1e12 * (entry["resolve_s"] - entry["rise_s"]),
                                  "margin_ps": 1e12 * (entry["fall_s"] - entry["resolve_s"]) if resolved else None}
    if set(figures["tests"]) != {"minus", "plus"}:
        raise ResolveError(f"slicer_{slicer}: the 1 mV tests did not both run")
    return figures


def run_mode(folder, code, rounds=ROUNDS):
    """One transient at one tap code: both slicers' trips and their 1 mV tests."""
    folder = Path(folder).resolve()
    point = spice.corner()
    centre = receiver.tap_voltage(code, point.vddq)
    anchor = centre - SPAN
    plan = decision_plan(rounds)
    cycles, count = decision_cycles(len(plan))
    stop = count * PERIOD
    vectors = waves_vectors()
    fields = {"preamble": spice.deck_preamble(folder), "vdd": point.vdd, "vddq": point.vddq,
              "taps": receiver._taps(), "selects": receiver.select_nets(code, high="vdd_core", low="vss"),
              "strobe_delay": f"{0.5 * PERIOD:.6e}", "strobe_high": f"{0.5 * PERIOD - 60e-12:.6e}",
              "period": f"{PERIOD:.6e}", "anchor": f"{anchor:.6f}", "options": receiver.WALK_OPTIONS,
              "control": control_script(plan, cycles, centre, anchor, stop, vectors, code)}
    values = spice.run(receiver.fill((BENCH / "slicer_resolve.sp").read_text(), fields), folder,
                       expect=[f"tap{code}_v"])
    waves = receiver._waves(folder, vectors)
    results = decision_results(waves, plan, cycles, point.vdd)
    resolution = 2 * SPAN / 2 ** rounds
    tap_v = values[f"tap{code}_v"]
    return {"code": code, "tap_v": tap_v, "cpu_s": values.cpu_s,
            "slicers": {slicer: slicer_figures(results, slicer, tap_v, SPAN, resolution) for slicer in SLICERS}}


def summary(modes):
    """Unresolved count, and the smallest margin and slowest resolve time when every test resolved."""
    tests = [test for mode in modes.values() for slicer in mode["slicers"].values()
             for test in slicer["tests"].values()]
    if len(tests) != 2 * len(SLICERS) * len(modes):
        raise ResolveError(f"{len(tests)} 1 mV tests where {2 * len(SLICERS) * len(modes)} were planned")
    unresolved = sum(1 for test in tests if not test["resolved"])
    kicks = [slicer["kickback_mv"] for mode in modes.values() for slicer in mode["slicers"].values()]
    result = {"unresolved": unresolved, "tests": len(tests), "kickback_mv": max(abs(value) for value in kicks)}
    if unresolved == 0:
        result["margin_ps"] = min(test["margin_ps"] for test in tests)
        result["resolve_ps"] = max(test["resolve_ps"] for test in tests)
    return result


def bench(say=print):
    point = spice.corner()
    folder = spice.run_folder("resolve")
    say(f"# {point.name}, VDD {point.vdd} V, VDDQ {point.vddq} V, {point.temp:g} C")
    modes = {}
    for name, code in mode_codes(point.vddq).items():
        modes[name] = run_mode(folder / f"code_{code}", code)
    found = summary(modes)
    say(f"unresolved = {found['unresolved']}")
    say(f"tests = {found['tests']}")
    say(f"kickback_mv = {found['kickback_mv']:.3f}")
    if found["unresolved"] == 0:
        say(f"resolve_margin_ps = {found['margin_ps']:.2f}")
        say(f"resolve_ps = {found['resolve_ps']:.2f}")
    else:
        say("# resolve_margin_ps not printed: some 1 mV test did not resolve before its clock fell")
    for name, mode in modes.items():
        say(f"# {name} common mode: tap {mode['code']} at {1e3 * mode['tap_v']:.1f} mV")
        for slicer, figures in mode["slicers"].items():
            say(f"{slicer}_{name}_offset_mv = {figures['offset_mv']:.3f}")
            say(f"{slicer}_{name}_kickback_mv = {figures['kickback_mv']:.3f}")
            for kind, test in figures["tests"].items():
                label = f"{slicer}_{name}_{kind}"
                if test["resolved"]:
                    say(f"{label}_resolve_ps = {test['resolve_ps']:.2f}")
                else:
                    reached = "never came VDD/2 apart" if test["resolve_ps"] is None else "came apart"
                    say(f"# {label}: latch nodes {reached} before the clock fell, latched {test['latched']}")
    say(f"cpu_s = {sum(mode['cpu_s'] for mode in modes.values()):.1f}")


def main():
    started = time.time()
    try:
        bench()
    except (ResolveError, spice.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"# wall {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
