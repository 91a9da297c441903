"""Strobe path benches: the DQS delay line table and the launch-to-slicer sampling instants."""

import re
from pathlib import Path

import numpy as np

from birefdq import driver, measure, receiver, spice

BENCH = spice.ROOT / "bench"
SETTINGS = 128
CODES = 32
COARSE = 4
PINS = ("coarse1", "coarse0", "code4", "code3", "code2", "code1", "code0")
# every fine code at coarse 0, and both ends and the middle of each other coarse value
OFFSET_CODES = (0, 16, 31)
TABLE_SETTINGS = tuple(range(CODES)) + tuple(CODES * coarse + code for coarse in (1, 2, 3) for code in OFFSET_CODES)
SUPPLY_STEP = 0.02
# whole-path anchors: both ends of coarse 0 and the last setting
PATH_ANCHORS = (0, CODES - 1, SETTINGS - 1)

# one-transient tables: code step after the measured pulse has left, its edge, and the wait before the next
CODE_DELAY = "50p"
CODE_EDGE = "50p"
# the code nets carry the channel charge of their loads, so a measured pulse waits for them
SETTLE = 0.8e-9
SLOT_BOUND = 10e-9
# a pulse that has left dout can still be in the coarse chain past the selected tap
DRAIN = 3e-9
STROBE_PERIOD = 1 / 600e6
FIRST_EDGE = 100e-12
DRAM_EDGE = "100p"
# low pad level of the bench DRAM's 40 ohm against the 60 ohm termination
THEVENIN_LOW = 0.4
DRIVE_WIDTH = "733p"
# the last clk_f edge rises behind the last falling edge out of the line
TAIL_PROBE = "clk_f"
# The gate moves about mid-way through the receiver output's low half period,
# counted from a pulse's start at the bench DRAM; the path deck adds the channel.
LINE_GATE_OFFSET = -0.2e-9
PATH_GATE_OFFSET = 0.15e-9
# the path deck's bench DRAM starts at 0.45 and 0.55 VDDQ, which leaves the pads within 1 ps of their running spacing
PATH_LEAD = 0.45
# clkbuf and the slicer clock pins lie behind the line's output
PATH_CODE_DELAY = "500p"
# Newton stops at 1 % and 1 nA, which saves an eighth of the iterations. trtol comes down by the same factor
# as reltol is raised, so the time steps are those of the default tolerances. Most steps sit at the maximum,
# and each 2 ps on it lengthens the delay through the whole line by about 0.7 ps at typical.
LINE_OPTIONS = "klu reltol=1e-2 trtol=0.7 abstol=1e-9"
LINE_MAX_STEP = "12p"

# Decision delay of each slicer on the path deck: din steps 4 overdrives tall across the slicers' tap,
# as in the aperture bench, so that the two delays mean the same thing. The first searches (a rising step
# for slicer_r, a falling one for slicer_f) open over SPAN and are the coarse pass, and the opposite steps
# follow over FOLLOW_SPAN around what they found.
DECISION_OVERDRIVE = 0.025
DECISION_EDGE = 20e-12
DECISION_SPAN = (-40e-12, 216e-12)
DECISION_FOLLOW_SPAN = 48e-12
DECISION_ROUNDS = (7, 5)
DECISION_TOLERANCE = 2e-12
# din moves to an anchor level this long before the anchor's clock edge, and q is read this long after a
# test's clock edge
DECISION_LEAD = STROBE_PERIOD / 8
DECISION_READ = 0.85 * STROBE_PERIOD

_ECHO = re.compile(r"^(\w+?)(\d+) = ([-+0-9.eE]+)\s*$", re.M)


def setting_bits(setting):
    """Pin levels (0 or 1) for one setting, setting = 32*coarse + code, in the order of PINS."""
    if not 0 <= setting < SETTINGS:
        raise ValueError(f"setting {setting} outside 0 to {SETTINGS - 1}")
    return [(setting >> (len(PINS) - 1 - index)) & 1 for index in range(len(PINS))]


def _control_vectors(settings, vdd):
    bits = np.array([setting_bits(setting) for setting in settings])
    lines = ["compose settings values " + " ".join(str(setting) for setting in settings)]
    alters = []
    for column, pin in enumerate(PINS):
        lines.append(f"compose level_{pin} values " + " ".join(f"{bit * vdd:g}" for bit in bits[:, column]))
        alters.append(f"  let level = level_{pin}[index]\n  alter v{pin} dc = level")
    return "\n".join(lines), "\n".join(alters)


def echoed(log, name, settings):
    """Values echoed as NAMEk = value, one for each setting k, from an ngspice log."""
    found = {}
    for label, setting, value in _ECHO.findall(log):
        if label == name:
            found[int(setting)] = float(value)
    missing = [setting for setting in settings if setting not in found]
    if missing:
        raise spice.SimulationError(f"no {name} value for settings {missing[:8]}")
    return np.array([found[setting] for setting in settings])


def strobe_control(probe, half, levels, halts, gate, stop, max_step, vectors, output, tail_probe=None,
                   code_delay=CODE_DELAY, drains=None, extra=None):
    """Control script that steps the code sources of a continuously strobed part once per setting.

    probe is the net whose edges show a pulse leaving the part under test and
    levels maps each code source to its level at every setting. The strobe
    source runs from FIRST_EDGE at STROBE_PERIOD throughout. Pulses are
    numbered from 0 as they pass the strobe gate. The code sources step once
    the measured pulse of a setting has left through probe, and the next
    measured pulse is the first that begins SETTLE after the step. Where
    halts asks for it, as at a coarse step, the gate closes before the next
    pulse once the measured pulse has left, div2 is held in reset, every
    pulse that passed leaves, and the gate opens again SETTLE after the
    step, with one pulse ahead of the measured one. Where drains asks for
    it too (by default at every halt), the part is left DRAIN to empty
    before the step. The gate closes in the same way after the last
    setting, and the run goes on until tail_probe, if given, rises.

    gate holds the gate's and the divider reset's sources, the high level,
    and the gate's time against a pulse's start at the strobe source, chosen
    so that the gate moves while the receiver's output is low. code_delay
    leaves time for stages behind probe. The first setting is measured on
    pulse 1, after one pulse from the operating point.

    extra maps a setting's index to control lines that run once its measured
    pulse has left. They may let the strobe run on at that setting, and
    must add the pulses that left meanwhile to fallen.
    """
    count = len(halts)
    drains = halts if drains is None else drains
    if len(drains) != count:
        raise ValueError(f"{len(drains)} drain flags for {count} settings")
    period = f"{STROBE_PERIOD:.6e}"
    offset = f"{gate['offset']:.6e}"
    high = f"{gate['high']:g}"

    def wait(direction, indent):
        return [f"{indent}delete all", f"{indent}stop when v({probe}) {direction} {half:.6g}", f"{indent}resume"]

    def switch(source, first, second, at, indent):
        return [f"{indent}alter @{source}[pulse] = [ {first} {second} {at} {CODE_EDGE} {CODE_EDGE} 1 2 ]"]

    def pause(at, indent):
        return [f"{indent}delete all", f"{indent}stop when time > {at}", f"{indent}resume"]

    def close(indent):
        # We let every pulse that has left the source pass, even one that the path deck's gate could still
        # hold back. The clock loads remember the pulses they saw, and one pulse fewer moved the path anchors
        # by 1.5 ps.
        lines = [f"{indent}* close the gate before the next pulse and let every pulse leave",
                 f"{indent}let now = time[length(time) - 1]",
                 f"{indent}let begun = floor((now - origin) / {period}) + 1",
                 f"{indent}let close_at = origin + begun * {period} + {offset}",
                 f"{indent}if close_at lt now + {CODE_EDGE}", f"{indent}  let begun = begun + 1",
                 f"{indent}  let close_at = close_at + {period}", f"{indent}end",
                 f"{indent}let shut_at = close_at + {CODE_EDGE}"]
        lines += switch(gate["source"], high, 0, "$&close_at", indent)
        lines += switch(gate["reset"], high, 0, "$&close_at", indent)
        lines += [f"{indent}let base = base + begun", f"{indent}while fallen lt base"]
        lines += wait(">", indent + "  ") + wait("<", indent + "  ") + [f"{indent}  let fallen = fallen + 1",
                                                                        f"{indent}end"]
        return lines

    lines = [f"compose level_{source} values " + " ".join(f"{value:g}" for value in values)
             for source, values in levels.items()]
    lines.append("compose halt values " + " ".join(str(int(value)) for value in halts))
    lines.append("compose drain values " + " ".join(str(int(value)) for value in drains))
    lines += ["let index = 0", "let fallen = 0", "let base = 0", f"let origin = {FIRST_EDGE:.6e}",
              "let measured = 1", f"stop when v({probe}) > {half:.6g}", f"tran 10p {stop:.6e} 0 {max_step}",
              f"while index lt {count}", '  echo "measured$&index = $&measured"',
              "", "  * count pulses leaving until the measured one has left",
              "  while fallen lt measured + 1"]
    lines += wait("<", "    ") + ["    let fallen = fallen + 1", "    if fallen lt measured + 1"]
    lines += wait(">", "      ") + ["    end", "  end"]
    for index, block in sorted((extra or {}).items()):
        lines += ["", f"  if index eq {index}"] + [f"    {line}" if line else "" for line in block] + ["  end"]

    lines += ["", "  * next setting", f"  if index lt {count} - 1", "    if halt[index + 1]"]
    lines += close("      ")
    lines += ["      if drain[index + 1]", f"        let drain_at = time[length(time) - 1] + {DRAIN:.6e}"]
    lines += pause("drain_at", "        ") + ["      end", "      * the gate must be shut before it is told to open",
                                             "      if time[length(time) - 1] lt shut_at"]
    lines += pause("shut_at", "        ") + ["      end", "    end"]
    lines += ["    let now = time[length(time) - 1]", f"    let code_at = now + {code_delay}",
              '    echo "step$&index = $&code_at"']
    for source in levels:
        lines += [f"    let old = level_{source}[index]", f"    let new = level_{source}[index + 1]"]
        lines += switch(source, "$&old", "$&new", "$&code_at", "    ")
    lines += ["    if halt[index + 1]",
              f"      let skip = ceil((code_at + {SETTLE:.6e} - origin - {offset}) / {period})",
              f"      let origin = origin + skip * {period}", f"      let open_at = origin + {offset}",
              f"      let release_at = open_at + 2 * {period}"]
    lines += switch(gate["source"], 0, high, "$&open_at", "      ")
    lines += switch(gate["reset"], 0, high, "$&release_at", "      ")
    lines += ["      let measured = base + 1", "    else",
              f"      let measured = base + ceil((code_at + {SETTLE:.6e} - origin) / {period})", "    end"]
    lines += wait(">", "    ") + ["  end", "  let index = index + 1", "end", ""]
    lines += close("")
    if tail_probe:
        lines += ["delete all", f"stop when v({tail_probe}) > {half:.6g}", "resume"]
    lines += ["let stopped = time[length(time) - 1]", 'echo "stopped = $&stopped"',
              f"wrdata {output} {' '.join(vectors)}"]
    return "\n".join(lines)


def halts(settings):
    """1 where the strobe must be held for a setting: a coarse step switches the tap mux, which can pass a glitch."""
    coarse = [setting // CODES for setting in settings]
    return [0] + [int(now != before) for before, now in zip(coarse, coarse[1:])]


def drains(settings):
    """1 where a coarse step selects a later tap, which the last pulse may not have passed yet."""
    coarse = [setting // CODES for setting in settings]
    return [0] + [int(now > before) for before, now in zip(coarse, coarse[1:])]


def run_order(settings):
    """Settings in the order one transient runs them: coarse values from the top, codes upwards.

    A pulse that leaves through a tap has passed every earlier tap, so a step
    down in coarse value needs no drain.
    """
    return sorted(settings, key=lambda setting: (-(setting // CODES), setting % CODES))


def _code_schedule(settings, vdd):
    """Code pin sources and their level at every setting."""
    levels = np.array([setting_bits(setting) for setting in settings]) * vdd
    sources, schedule = [], {}
    for column, pin in enumerate(PINS):
        first = f"{levels[0, column]:g}"
        sources.append(f"v{pin} {pin} 0 pulse({first} {first} 0 {CODE_EDGE} {CODE_EDGE} 1 2)")
        schedule[f"v{pin}"] = levels[:, column]
    return "\n".join(sources), schedule


def _supply_schedule(levels, supplies):
    """VDD sources of the strobe path and its loads, stepped with the codes to the given level at each slot."""
    sources = []
    for source, net in (("vstrobe", "vdd_strobe"), ("vcore", "vdd_core")):
        sources.append(f"{source} {net} 0 pulse({supplies[0]:g} {supplies[0]:g} 0 {CODE_EDGE} {CODE_EDGE} 1 2)")
        levels[source] = np.array(supplies, dtype=float)
    return "\n".join(sources)


def _schedule(values, count):
    """Measured pulse numbers and code step times echoed by the control script."""
    measured = np.array([int(values[f"measured{index}"]) for index in range(count)])
    steps = np.array([values[f"step{index}"] for index in range(count - 1)])
    return measured, steps


def delay_tables(folder, settings=None, options=LINE_OPTIONS, max_step=LINE_MAX_STEP):
    """Delays through the line (ps) for a rising and for a falling strobe, each indexed [coarse, code].

    The line is driven by dqs_rx from terminated pads and loaded by clkbuf and
    div2, and the strobe gate is closed at each coarse step as the logic does.
    Every setting is measured in one transient on a running strobe, as in a
    run of one setting from its operating point, which threw its first pulses
    away. The settings run in run_order, and the code pins step once the
    measured pulse has left the line. By default the settings of
    TABLE_SETTINGS are simulated and the rest of each coarse value follows
    from coarse 0 (see filled_table); a given subset is simulated as it is,
    with NaN elsewhere.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    whole = settings is None
    settings = run_order(TABLE_SETTINGS if whole else settings)
    if not settings:
        raise ValueError("no settings to simulate")
    point = spice.corner()
    vectors = ["v(xpath.strobe)", "v(xpath.delayed)"]
    values, waves = _line_run(folder, settings, [point.vdd] * len(settings), vectors, options, max_step,
                              tail_probe=None)
    measured, steps = _schedule(values, len(settings))
    level = point.vdd / 2
    rise, fall = strobe_delays(*(measure.crossings(waves["time"], waves[name], level, edge)
                                 for name in ("strobe", "delayed") for edge in ("rise", "fall")), measured, steps)
    tables = []
    for delays in (rise, fall):
        table = np.full(SETTINGS, np.nan)
        table[settings] = 1e12 * delays
        table = table.reshape(COARSE, CODES)
        tables.append(filled_table(table) if whole else table)
    return tables


def _line_run(folder, settings, supplies, vectors, options=LINE_OPTIONS, max_step=LINE_MAX_STEP,
              tail_probe=TAIL_PROBE):
    """One transient of the line's deck over the given settings, in that order, and VDD levels.

    Returns the printed values and the waves. The run ends once tail_probe
    has risen after the last pulse has left the line.
    """
    point = spice.corner()
    code_sources, levels = _code_schedule(settings, point.vdd)
    supply_sources = _supply_schedule(levels, supplies)
    gate = {"source": "vgate", "reset": "vreset", "high": point.vdd, "offset": LINE_GATE_OFFSET}
    control = strobe_control("xpath.delayed", point.vdd / 2, levels, halts(settings), gate,
                             len(settings) * SLOT_BOUND, max_step, vectors, "edges.txt", tail_probe=tail_probe,
                             drains=drains(settings))
    deck = (BENCH / "dqs_delay.sp").read_text().format(
        preamble=spice.deck_preamble(folder), root=spice.ROOT, vdd=point.vdd, vddq=point.vddq,
        low=THEVENIN_LOW * point.vddq, supply_sources=supply_sources, code_sources=code_sources,
        first_edge=f"{FIRST_EDGE:.6e}", width=DRIVE_WIDTH, period=f"{STROBE_PERIOD:.6e}", options=options,
        control=control)
    names = [f"measured{index}" for index in range(len(settings))]
    names += [f"step{index}" for index in range(len(settings) - 1)]
    values = spice.run(deck, folder, expect=["stopped"] + names)
    waves = spice.read_wrdata(folder / "edges.txt", [vector[2:-1].split(".")[-1] for vector in vectors])
    return values, waves


def path_sensitivity(folder, setting=0, step=SUPPLY_STEP):
    """Change of the pad-to-clk delay at a setting (ps per % of VDD), on the line's deck.

    The setting runs twice in one transient, the second time with VDD on the
    whole strobe path and its loads raised by step. The mean over the clk_r
    and clk_f edges is returned.
    """
    point = spice.corner()
    vectors = ["v(drive_t)", "v(drive_c)", "v(xpath.strobe)", "v(xpath.delayed)", "v(clk_r)", "v(clk_f)"]
    values, waves = _line_run(Path(folder), [setting, setting], [point.vdd, point.vdd * (1 + step)], vectors)
    measured, steps = _schedule(values, 2)
    time, half = waves["time"], point.vdd / 2
    edges = {(name, edge): measure.crossings(time, waves[name], half, edge)
             for name in ("strobe", "delayed") for edge in ("rise", "fall")}
    strobe_delays(*edges.values(), measured, steps)
    launch = waves["drive_t"] - waves["drive_c"]
    rise = launch_delays(measure.crossings(time, launch, 0.0, "rise"), edges["strobe", "rise"],
                         measure.crossings(time, waves["clk_r"], half, "rise"), measured)
    fall = launch_delays(measure.crossings(time, launch, 0.0, "fall"), edges["strobe", "fall"],
                         measure.crossings(time, waves["clk_f"], half, "rise"), measured)
    return supply_sensitivity((rise[0], fall[0]), (rise[1], fall[1]), step)


def filled_table(table):
    """A [coarse, code] table whose coarse values 1 to 3 are known at OFFSET_CODES only.

    The fine line sits ahead of the coarse chain, so a coarse value adds a
    delay that depends on the code only through the edge that the fine line
    hands on. Each coarse value takes coarse 0's codes plus its own offset,
    a parabola in code through the measured codes.
    """
    table = np.array(table, dtype=float)
    if table.shape != (COARSE, CODES):
        raise ValueError(f"delay table must be {COARSE} by {CODES}, got {table.shape}")
    known = list(OFFSET_CODES)
    if not np.all(np.isfinite(table[0])) or not np.all(np.isfinite(table[1:, known])):
        raise ValueError(f"need every code of coarse 0 and codes {known} of each other coarse value")
    codes = np.arange(CODES)
    for coarse in range(1, COARSE):
        fit = np.polyfit(known, table[coarse, known] - table[0, known], 2)
        table[coarse] = table[0] + np.polyval(fit, codes)
    return table


def strobe_delays(rise_in, fall_in, rise_out, fall_out, measured, steps, settle=SETTLE):
    """Delay (s) of each measured pulse, rising and falling edge, on a running strobe.

    The edges are crossing times at the input and the output, in pulse
    order, measured holds the number of the pulse measured at each setting,
    and steps the times the code stepped between settings. The k-th output
    edge belongs to the k-th input edge, so every pulse must have left, and
    a glitch or a lost pulse fails on the counts. A measured pulse must begin
    at least settle after the step before it and leave before the step after
    it, or the run is refused.
    """
    measured = np.asarray(measured, dtype=int)
    steps = np.asarray(steps, dtype=float)
    if measured.ndim != 1 or measured.size == 0 or np.any(np.diff(measured) <= 0) or measured[0] < 1:
        raise ValueError("measured pulses must rise strictly from pulse 1 on")
    if steps.shape != (measured.size - 1,) or np.any(np.diff(steps) <= 0):
        raise ValueError(f"need {measured.size - 1} rising step times")
    edges = [np.asarray(found, dtype=float) for found in (rise_in, fall_in, rise_out, fall_out)]
    if len({found.size for found in edges}) != 1:
        raise ValueError(f"edge counts in and out differ: {[found.size for found in edges]}")
    rise_in, fall_in, rise_out, fall_out = edges
    if rise_in.size <= measured[-1]:
        raise ValueError(f"measured pulse {measured[-1]} of {rise_in.size}")
    if not (np.all(rise_in < fall_in) and np.all(rise_in < rise_out) and np.all(fall_in < fall_out)
            and np.all(rise_out < fall_out)):
        raise ValueError("output edges do not follow input edges in order")
    if np.any(rise_in[measured[1:]] < steps + settle):
        raise ValueError("a measured pulse began before its code had settled")
    if np.any(fall_out[measured[:-1]] >= steps):
        raise ValueError("the code stepped before a measured pulse had left")
    return rise_out[measured] - rise_in[measured], fall_out[measured] - fall_in[measured]


def delay_tables_each(folder, settings=None):
    """The same tables from one run per setting, each from its own operating point (kept for comparison)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = list(range(SETTINGS)) if settings is None else sorted(settings)
    point = spice.corner()
    compose, alters = _control_vectors(settings, point.vdd)
    deck = (BENCH / "dqs_delay_each.sp").read_text().format(
        preamble=spice.deck_preamble(folder), root=spice.ROOT, vdd=point.vdd, vddq=point.vddq,
        half=point.vdd / 2, low=THEVENIN_LOW * point.vddq, settings=compose, alters=alters, count=len(settings), stop="12n")
    spice.run(deck, folder)
    log = (folder / "ngspice.log").read_text()
    tables = []
    for name in ("delay", "delay_fall"):
        table = np.full(SETTINGS, np.nan)
        table[settings] = echoed(log, name, settings) * 1e12
        tables.append(table.reshape(COARSE, CODES))
    return tables


def dqs_delay_table(folder, settings=None):
    """Delay from din to dout (ps, rising din) as an array indexed [coarse, code]."""
    return delay_tables(folder, settings)[0]


def dqs_delay_figures(table):
    """Step, range, reversals, coarse overlaps and sweep span of a [coarse, code] table in ps."""
    table = np.asarray(table, dtype=float)
    if table.shape != (COARSE, CODES):
        raise ValueError(f"delay table must be {COARSE} by {CODES}, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("delay table holds missing or infinite values")
    steps = np.diff(table, axis=1)
    overlaps = table[:-1, -1] - table[1:, 0]
    return {
        "step_max_ps": float(steps.max()),
        "range_ps": float((table[:, -1] - table[:, 0]).min()),
        "reversals": int(np.count_nonzero(steps <= 0)),
        "coarse_overlap_ps": [float(value) for value in overlaps],
        "sweep_span_ps": float(table.max() - table.min()),
    }


def termination_code(pullup_ohm):
    """Pull-up code nearest 240 ohm, the slice's own target, from a table of 32 codes."""
    ohms = np.asarray(pullup_ohm, dtype=float)
    if ohms.shape != (CODES,) or not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise ValueError("need 32 finite positive pull-up resistances")
    return int(np.argmin(np.abs(ohms - 240.0)))


def _termination(folder, pullup_code):
    """dqs_odt's code pins, at the given pull-up code or the code nearest 240 ohm."""
    if pullup_code is None:
        pullup_code = termination_code(driver.slice_impedance(Path(folder) / "slice")["pu_ohm"])
    return driver.code_nets(pullup_code, high="vdd_core"), pullup_code


def compose_path(table, anchors):
    """Pad-to-clk delay (ps, 128 settings) from a [coarse, code] line table and end-to-end anchors.

    anchors maps a setting to its measured pad-to-clk delay. Coarse 0 takes its
    offset over the table from the anchors at coarse 0, and coarse 1 to 3, which
    all enter the line through the first chain stage, from the anchors above
    coarse 0. Between two anchors on one side the offset runs linearly with the
    setting, because clkbuf's delay follows the edge that the fine line hands
    on, and at fine code 29 it was 19 ps off the offset at code 0.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (COARSE, CODES) or not np.all(np.isfinite(table)):
        raise ValueError("line table must be a finite 4 by 32 array")
    flat = table.reshape(-1)
    low = sorted(setting for setting in anchors if setting < CODES)
    high = sorted(setting for setting in anchors if setting >= CODES)
    if not low or not high:
        raise ValueError("need an anchor at coarse 0 and one above it")
    settings = np.arange(SETTINGS)
    offset_low = np.interp(settings, low, [anchors[setting] - flat[setting] for setting in low])
    offset_high = np.interp(settings, high, [anchors[setting] - flat[setting] for setting in high])
    offsets = np.where(settings < CODES, offset_low, offset_high)
    return flat + offsets, float(offset_high[CODES] - offset_low[0])


def dqs_path(folder, aperture_ps=None, pullup_code=None, tables=None, anchors=PATH_ANCHORS):
    """Strobe launch at the bench DRAM to each slicer's sampling instant (ps) for every setting.

    sample_r_ps runs from a rising DQS_t launch through the channel and the
    pads to clk_r rising at slicer_r, sample_f_ps from a falling launch to
    clk_f rising at slicer_f, and both add the slicer's aperture offset. The
    whole path, with both slicers, deser24 and div2 as loads, is simulated
    at the anchor settings, and the other settings follow from the line's
    own table. path_min_ps is the shorter launch-to-clk delay at setting 0,
    without the aperture.
    """
    folder = Path(folder)
    if tables is None:
        tables = delay_tables(folder / "line")
    return path_samples(tables, path_anchors(folder, pullup_code, anchors), aperture_ps)


def path_anchors(folder, pullup_code=None, anchors=PATH_ANCHORS, options=LINE_OPTIONS,
                 max_step=LINE_MAX_STEP, decisions=False):
    """Launch-to-clk delays (ps) of the whole strobe path at the anchor settings, in one transient.

    The strobe runs as for the line table, with a whole pulse at each
    anchor's own code ahead of the measured one. Returns the rise and fall
    delays, each a dict from setting to ps, the termination code, the line's
    own delays in this deck at each anchor, and the shorter pad-to-clk delay
    at the first anchor.

    With decisions, the strobe runs on at the last anchor's setting after its
    measured pulse while din steps across the slicers' tap
    (decision_control), which adds each slicer's decision delay after its own
    clock crossing on the real clkbuf. The search comes last because the
    clock loads remember the pulses they saw, and the anchors must not.
    """
    folder = Path(folder)
    point = spice.corner()
    termination, code = _termination(folder, pullup_code)
    slots = sorted(anchors)
    cycles = decision_cycles() if decisions else []
    run = folder / "path"
    run.mkdir(parents=True, exist_ok=True)
    code_sources, levels = _code_schedule(slots, point.vdd)
    supply_sources = _supply_schedule(levels, [point.vdd] * len(slots))
    vectors = ["v(drive_t)", "v(drive_c)", "v(clk_r)", "v(clk_f)", "v(xpath.strobe)", "v(xpath.delayed)",
               "v(pad_t)", "v(pad_c)", "v(din)", "v(q_r)", "v(q_f)"]
    centre = 0.7 * point.vddq
    extra = {len(slots) - 1: decision_control(cycles, centre, point.vdd / 2)} if decisions else None
    gate = {"source": "vgate", "reset": "vreset", "high": point.vdd, "offset": PATH_GATE_OFFSET}
    stop = (len(slots) + 1) * SLOT_BOUND + (2 * len(cycles) + 3) * STROBE_PERIOD
    control = strobe_control("xpath.delayed", point.vdd / 2, levels, halts(slots), gate, stop, max_step, vectors,
                             "path.txt", tail_probe=TAIL_PROBE, code_delay=PATH_CODE_DELAY, drains=drains(slots),
                             extra=extra)
    deck = (BENCH / "dqs_path.sp").read_text().format(
        preamble=spice.deck_preamble(run), root=spice.ROOT, vdd=point.vdd, vddq=point.vddq,
        first_edge=f"{FIRST_EDGE:.6e}", width=DRIVE_WIDTH, period=f"{STROBE_PERIOD:.6e}",
        lead=f"{PATH_LEAD * point.vddq:g}", pullup=termination, code_sources=code_sources,
        supply_sources=supply_sources,
        vref=centre, din=centre + 2 * DECISION_OVERDRIVE, taps=" ".join(["vref"] * 64),
        selects=receiver.select_nets(0, high="vdd_core", low="0"), options=options, control=control)
    names = [f"measured{index}" for index in range(len(slots))] + [f"step{index}" for index in range(len(slots) - 1)]
    expect = ["stopped"] + names + (["decision_from", "decision_to"] if decisions else [])
    values = spice.run(deck, run, expect=expect)
    waves = spice.read_wrdata(run / "path.txt", ["drive_t", "drive_c", "clk_r", "clk_f", "din", "dout", "pad_t",
                                                 "pad_c", "data", "q_r", "q_f"])
    found = path_figures(waves, values, slots, point.vdd)
    found["pullup_code"] = code
    if decisions:
        delays, _ = decision_delays(waves, cycles, centre, point.vdd, values["decision_from"],
                                    values["decision_to"])
        found.update({"decision_setting": slots[-1], "decision_r_ps": 1e12 * delays["r"],
                      "decision_f_ps": 1e12 * delays["f"]})
    return found


def path_figures(waves, values, slots, vdd):
    """Launch-to-clk and line delays (ps) at each anchor, and the shorter pad-to-clk delay at the first."""
    time, launch, half = waves["time"], waves["drive_t"] - waves["drive_c"], vdd / 2
    measured, steps = _schedule(values, len(slots))
    edges = {(name, edge): measure.crossings(time, waves[name], half, edge)
             for name in ("din", "dout") for edge in ("rise", "fall")}
    line = strobe_delays(*edges.values(), measured, steps)
    rise = launch_delays(measure.crossings(time, launch, 0.0, "rise"), edges["din", "rise"],
                         measure.crossings(time, waves["clk_r"], half, "rise"), measured)
    fall = launch_delays(measure.crossings(time, launch, 0.0, "fall"), edges["din", "fall"],
                         measure.crossings(time, waves["clk_f"], half, "rise"), measured)
    pads = waves["pad_t"] - waves["pad_c"]
    pad_edges = {edge: measure.crossings(time, pads, 0.0, edge) for edge in ("rise", "fall")}
    from_pads = [launch_delays(pad_edges[edge], edges["din", edge],
                               measure.crossings(time, waves[clock], half, "rise"), measured)
                 for edge, clock in (("rise", "clk_r"), ("fall", "clk_f"))]
    to_line_out = [launch_delays(pad_edges[edge], edges["din", edge], edges["dout", edge], measured)
                   for edge in ("rise", "fall")]
    stages = [("dqs_rx", to_line_out[0] - line[0], to_line_out[1] - line[1]),
              ("dqs_delay", to_line_out[0], to_line_out[1]), ("clkbuf", from_pads[0], from_pads[1])]
    shares = spacing_shares([(name, 1e12 * rise_s, 1e12 * fall_s) for name, rise_s, fall_s in stages])
    return {"rise": dict(zip(slots, 1e12 * rise)), "fall": dict(zip(slots, 1e12 * fall)),
            "line_rise": dict(zip(slots, 1e12 * line[0])), "line_fall": dict(zip(slots, 1e12 * line[1])),
            "shares": {setting: {name: float(share[index]) for name, share in shares.items()}
                       for index, setting in enumerate(slots)},
            "pad_min_ps": 1e12 * float(min(found[0] for found in from_pads)), "reference": "launch"}


def decision_cycles(rounds=DECISION_ROUNDS):
    """Step direction of slicer_r and of slicer_f in each cycle of the decision search, coarse pass first."""
    first, follow = rounds
    return [("rise", "fall")] * first + [("fall", "rise")] * follow


def _edge_time(clock, half, name):
    """Control lines that wait for the next rising crossing of clock and interpolate its time into name."""
    lines = []
    for direction in ("<", ">"):
        lines += ["delete all", f"stop when v({clock}) {direction} {half:.6g}", "resume"]
    return lines + ["let last = length(time) - 1",
                    f"let slope = (v({clock})[last] - v({clock})[last - 1]) / (time[last] - time[last - 1])",
                    f"let {name} = time[last] - (v({clock})[last] - {half:.6g}) / slope"]


def _pwl(points):
    return "alter @vdin[pwl] = [ " + " ".join(f"{at} {level:.6f}" for at, level in points) + " ]"


def decision_control(cycles, centre, half, overdrive=DECISION_OVERDRIVE, edge=DECISION_EDGE,
                     span=DECISION_SPAN, follow_span=DECISION_FOLLOW_SPAN):
    """Control lines that bisect both slicers' decision delays on the strobe pulses after a measured one.

    Each cycle takes two strobe periods. In the first, each slicer decides
    the level its step will start from (its anchor). In the second, din steps
    across the tap at the middle of each slicer's search after that slicer's
    clock edge, placed one period on from the anchor edge because the
    period still drifts by a few ps after a setting change. Each decision is
    read just before the slicer's next edge, since a step near the flip can
    leave the latch undecided for 0.5 ns, and it moves the search by the
    step's offset from the edge as it came out.
    din ends where it began, and the pulses that left are added to fallen.
    """
    period = STROBE_PERIOD
    low, high = centre - 2 * overdrive, centre + 2 * overdrive
    start_level = {"rise": low, "fall": high}
    end_level = {"rise": high, "fall": low}
    lines = ["* decision delay of each slicer, din steps bisected on this setting's pulses",
             "let decision_from = time[length(time) - 1]", 'echo "decision_from = $&decision_from"']
    lines += _edge_time("clk_r", half, "last_r") + _edge_time("clk_f", half, "last_f")
    searches = {"r": cycles[0][0], "f": cycles[0][1]}
    for slicer, direction in searches.items():
        lines += [f"let low_{direction}_{slicer} = {span[0]:.6e}", f"let high_{direction}_{slicer} = {span[1]:.6e}"]

    def read(slicer, direction):
        compare = "gt" if direction == "rise" else "lt"
        return ["delete all", f"let read_at = test_{slicer} + {DECISION_READ:.6e}", "stop when time > read_at",
                "resume", f"let taken = v(q_{slicer})[length(time) - 1] {compare} {half:.6g}",
                f"let moved = step_at_{slicer} + {edge / 2:.6e} - test_{slicer}",
                "if taken", f"  if moved gt low_{direction}_{slicer}", f"    let low_{direction}_{slicer} = moved",
                "  end", "else", f"  if moved lt high_{direction}_{slicer}",
                f"    let high_{direction}_{slicer} = moved", "  end", "end"]

    level, previous = high, None
    for index, (rising, falling) in enumerate(cycles):
        lines += ["", f"* cycle {index}, slicer_r {rising}, slicer_f {falling}: anchors"]
        # the last falling step may still be ahead
        anchors = [(0, end_level[previous[0]]), ("$&step_at_f", end_level[previous[0]])] if previous else [(0, level)]
        anchors += [("$&step_end_f", level)] if previous else []
        anchors += [("$&lead_r", level), ("$&lead_r_end", start_level[rising]), ("$&lead_f", start_level[rising]),
                    ("$&lead_f_end", start_level[falling])]
        lines += [f"let lead_r = last_r + {period - DECISION_LEAD:.6e}", f"let lead_r_end = lead_r + {edge:.6e}",
                  f"let lead_f = last_f + {period - DECISION_LEAD:.6e}", f"let lead_f_end = lead_f + {edge:.6e}",
                  _pwl(anchors)]
        if previous:
            lines += read("r", previous[0])
        lines += _edge_time("clk_r", half, "anchor_r")
        if previous:
            lines += read("f", previous[1])
        lines += _edge_time("clk_f", half, "anchor_f")

        lines += [f"* cycle {index}: steps"]
        for slicer, direction in (("r", rising), ("f", falling)):
            if direction != searches[slicer]:
                found = searches[slicer]
                lines += [f"let middle = (low_{found}_{slicer} + high_{found}_{slicer}) / 2",
                          f"let low_{direction}_{slicer} = middle - {follow_span / 2:.6e}",
                          f"let high_{direction}_{slicer} = middle + {follow_span / 2:.6e}"]
                searches[slicer] = direction
            lines += [f"let shift = (low_{direction}_{slicer} + high_{direction}_{slicer}) / 2",
                      f"let step_at_{slicer} = 2 * anchor_{slicer} - last_{slicer} + shift - {edge / 2:.6e}",
                      f"let step_end_{slicer} = step_at_{slicer} + {edge:.6e}"]
        lines += [f"let lead_r = 2 * anchor_r - last_r - {DECISION_LEAD:.6e}", f"let lead_r_end = lead_r + {edge:.6e}"]
        steps = [(0, start_level[falling]), ("$&lead_r", start_level[falling]), ("$&lead_r_end", start_level[rising]),
                 ("$&step_at_r", start_level[rising]), ("$&step_end_r", end_level[rising]),
                 ("$&step_at_f", end_level[rising]), ("$&step_end_f", end_level[falling])]
        lines.append(_pwl(steps))
        lines += _edge_time("clk_r", half, "test_r") + _edge_time("clk_f", half, "test_f")
        lines += ["let last_r = test_r", "let last_f = test_f"]
        previous = (rising, falling)
        level = end_level[falling]
    if level != high:
        raise ValueError("the decision cycles must leave din where it began")
    lines += ["", "* last decisions"] + read("r", previous[0]) + read("f", previous[1])
    lines += ["", "* the strobe ran on, so count the pulses that left",
              "let now = time[length(time) - 1]", 'echo "decision_to = $&now"',
              f"let passed = ceil((now - decision_from) / {period:.6e})",
              f"let resync_at = decision_from + (passed + 0.25) * {period:.6e}",
              "delete all", "stop when time > resync_at", "resume", "let fallen = fallen + passed"]
    return lines


def decision_delays(waves, cycles, centre, vdd, start, stop, tolerance=DECISION_TOLERANCE):
    """Each slicer's decision delay (s after its clock crossing) from the waves of decision_control.

    Every anchor must have decided its step's starting level and every test
    must be decided when read. A search's flip lies between its latest step
    that was taken and its earliest that was not, which must be in that order
    and no more than twice the tolerance apart. A slicer's delay is the mean
    of its rising and falling flips, so that its offset moves the two alike
    and drops out.
    """
    time, din = waves["time"], waves["data"]
    half = vdd / 2
    first_r = measure.crossings(time, waves["clk_r"], half, "rise")
    first_r = first_r[(first_r > start) & (first_r < stop)]
    if first_r.size == 0:
        raise ValueError("no clk_r edge in the decision search")
    delays, flips = {}, {}
    for slicer in "rf":
        edges = measure.crossings(time, waves[f"clk_{slicer}"], half, "rise")
        edges = edges[(edges >= first_r[0]) & (edges < stop)]
        if edges.size < 2 * len(cycles) + 1:
            raise ValueError(f"clk_{slicer} has {edges.size} edges for {len(cycles)} decision cycles")
        tests = []
        for index, pair in enumerate(cycles):
            direction = pair[0 if slicer == "r" else 1]
            anchor, clock = edges[2 * index + 1], edges[2 * index + 2]
            held, decided = measure.decide(measure.sample(time, waves[f"q_{slicer}"],
                                                          [anchor + DECISION_READ, clock + DECISION_READ]), vdd)
            starting = 0 if direction == "rise" else 1
            if held != starting:
                raise ValueError(f"slicer {slicer}: the anchor of decision cycle {index} decided {held}, "
                                 f"not {starting}")
            if decided is None:
                raise ValueError(f"slicer {slicer}: decision cycle {index} was not decided when read")
            steps = measure.crossings(time, din, centre, direction)
            steps = steps[(steps > clock - 0.15 * STROBE_PERIOD) & (steps < clock + 0.2 * STROBE_PERIOD)]
            if steps.size != 1:
                raise ValueError(f"slicer {slicer}: din crossed the tap {steps.size} times near decision cycle {index}")
            tests.append((direction, float(steps[0] - clock), decided != starting))
        for direction in ("rise", "fall"):
            taken = [offset for name, offset, new in tests if name == direction and new]
            missed = [offset for name, offset, new in tests if name == direction and not new]
            if not taken or not missed:
                raise ValueError(f"slicer {slicer}: the {direction} search never brackets its flip")
            early, late = max(taken), min(missed)
            if not early < late:
                raise ValueError(f"slicer {slicer}: {direction} decisions do not follow the step time")
            if late - early > 2 * tolerance:
                raise ValueError(f"slicer {slicer}: the {direction} search ended {1e12 * (late - early):.2f} ps wide")
            flips[f"{direction}_{slicer}"] = 0.5 * (early + late)
        delays[slicer] = 0.5 * (flips[f"rise_{slicer}"] + flips[f"fall_{slicer}"])
    return delays, flips


def spacing_shares(stages):
    """Each stage's share (ps) of the clk_r to clk_f spacing error, pulse by pulse.

    stages lists (name, rise, fall) in path order, where rise and fall are
    the delays (ps) from the pads to that stage's output for a rising and a
    falling strobe. A stage's share is what it adds to the fall delay less
    the rise delay, so the shares sum to the error from the pads.
    """
    if not stages:
        raise ValueError("no stages")
    shares, before = {}, 0.0
    for name, rise, fall in stages:
        rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
        if rise.shape != fall.shape or rise.size == 0 or not np.all(np.isfinite(rise + fall)):
            raise ValueError(f"{name}: need finite delays of the same pulses for both edges")
        if name in shares:
            raise ValueError(f"stage {name} given twice")
        shares[name] = fall - rise - before
        before = fall - rise
    return shares


def launch_delays(launch, gated, clock, measured):
    """Delay (s) from the launch of each measured pulse to its slicer clock edge.

    launch holds the strobe source's edges, which run throughout, gated the
    same edges past the strobe gate and clock the slicer clock's rising
    edges, one for each gated edge. A measured pulse is launched by the last
    launch edge before its gated edge, which must lie within half a strobe
    period.
    """
    launch, gated, clock = (np.asarray(found, dtype=float) for found in (launch, gated, clock))
    measured = np.asarray(measured, dtype=int)
    if gated.size != clock.size:
        raise ValueError(f"{clock.size} clock edges for {gated.size} strobe edges")
    if measured.size == 0 or measured.min() < 0 or measured.max() >= gated.size:
        raise ValueError("measured pulses lie outside the strobe edges")
    if np.any(clock <= gated):
        raise ValueError("a clock edge comes before its strobe edge")
    picked = gated[measured]
    before = np.searchsorted(launch, picked) - 1
    if np.any(before < 0):
        raise ValueError("a measured edge has no launch before it")
    source = launch[before]
    if np.any(picked - source >= STROBE_PERIOD / 2):
        raise ValueError("a measured edge lies more than half a period after its launch")
    return clock[measured] - source


def spacing_errors(anchors):
    """clk_r to clk_f spacing less the launch's own (ps) at each anchor setting.

    anchors holds the launch-to-clk delays of path_anchors, clk_r from the
    rising launch and clk_f from the falling one, so the error is the fall
    delay less the rise delay. A negative error brings clk_f in early.
    """
    rise, fall = anchors["rise"], anchors["fall"]
    if not rise or set(rise) != set(fall):
        raise ValueError(f"rise anchors {sorted(rise)} and fall anchors {sorted(fall)} differ")
    errors = {setting: float(fall[setting]) - float(rise[setting]) for setting in sorted(rise)}
    if not np.all(np.isfinite(list(errors.values()))):
        raise ValueError("an anchor delay is missing or infinite")
    return errors


def supply_sensitivity(base_s, raised_s, step):
    """Mean delay change (ps) per % of supply, from the delays (s) of each edge before and after a relative step."""
    base_s, raised_s = np.asarray(base_s, dtype=float), np.asarray(raised_s, dtype=float)
    if base_s.shape != raised_s.shape or base_s.size == 0 or not np.all(np.isfinite(base_s + raised_s)):
        raise ValueError("need finite delays of the same edges before and after the step")
    if not 0 < abs(step) < 0.2:
        raise ValueError(f"supply step {step} is not a small relative step")
    return float(1e12 * np.mean(raised_s - base_s) / (100 * step))


def path_samples(tables, anchors, aperture_ps=None):
    """Each slicer's sampling instant for every setting, from the line tables and the path anchors.

    reference says where the instants are counted from: "launch" for the
    strobe edge leaving the bench DRAM, "pad" for the edge at the pads.
    """
    path_r, spread_r = compose_path(tables[0], anchors["rise"])
    path_f, spread_f = compose_path(tables[1], anchors["fall"])
    aperture = 0.0 if aperture_ps is None else float(aperture_ps)
    reference = anchors.get("reference", "pad")
    if reference not in ("launch", "pad"):
        raise ValueError(f"unknown reference {reference!r}")
    samples = {"sample_r_ps": path_r + aperture, "sample_f_ps": path_f + aperture,
               "path_min_ps": float(min(path_r[0], path_f[0])), "aperture_ps": aperture,
               "pullup_code": anchors["pullup_code"], "entry_offset_ps": max(abs(spread_r), abs(spread_f)),
               "reference": reference}
    # the lane's own sampling instants, which the model does not use
    for name in ("decision_r_ps", "decision_f_ps", "decision_setting"):
        if name in anchors:
            samples[name] = anchors[name]
    return samples


def load_shift(tables, anchors):
    """Largest difference (ps) between the line's delay in the path deck and in the table at the anchors."""
    shifts = []
    for edge, table in (("rise", tables[0]), ("fall", tables[1])):
        flat = np.asarray(table, dtype=float).reshape(-1)
        for setting, delay in anchors[f"line_{edge}"].items():
            shifts.append(delay - flat[setting])
    if not shifts or not np.all(np.isfinite(shifts)):
        raise ValueError("no line delays to compare at the anchors")
    return float(max(shifts, key=abs))
