"""Strobe path benches: the DQS delay line table and the pad-to-slicer sampling instants."""

import re
from pathlib import Path

import numpy as np

from birefdq import driver, measure, receiver, spice

BENCH = spice.ROOT / "bench"
SETTINGS = 128
CODES = 32
COARSE = 4
PINS = ("coarse1", "coarse0", "code4", "code3", "code2", "code1", "code0")
CLOCK_LOAD = "20f"

# one-transient tables: code step after the measured pulse has left, its edge, and the wait before the next
CODE_DELAY = "50p"
CODE_EDGE = "50p"
SETTLE = 0.3e-9
SLOT_BOUND = 10e-9
# a pulse that has left dout can still be in the coarse chain past the selected tap
DRAIN = 3e-9
STROBE_PERIOD = 1 / 600e6
FIRST_EDGE = 100e-12
DRIVE_WIDTH = "633p"
PATH_TAIL = 1e-9
# clkbuf and the slicer clock pins lie behind the line's output
PATH_CODE_DELAY = "500p"
LINE_OPTIONS = "klu"
LINE_MAX_STEP = "10p"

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


def strobe_control(probe, half, levels, halts, strobe, stop, max_step, vectors, output, tail=0.0,
                   code_delay=CODE_DELAY):
    """Control script that steps the code sources of a continuously strobed part once per setting.

    probe is the net whose edges show a pulse leaving the part under test,
    levels maps each code source to its level at every setting, and strobe
    maps each strobe source to its two levels, edge and width. Pulses are
    numbered from 0 through the run. The code sources step once the measured
    pulse of a setting has left through probe, and the next measured pulse is
    the first that begins SETTLE after the step. Where halts asks for it, as
    at a coarse step, the strobe is held after the pulse in progress, the part
    is left to drain, and the strobe starts again SETTLE after the step, with
    one pulse ahead of the measured one. The strobe is held at the end too,
    until every pulse has left. code_delay leaves time for stages behind
    probe. Setting 0 is measured on pulse 1, after one pulse from the
    operating point.
    """
    count = len(halts)
    pulse_end = max(_seconds(edge) * 2 + _seconds(width) for _, _, edge, width in strobe.values())

    def wait(direction, indent):
        return [f"{indent}delete all", f"{indent}stop when v({probe}) {direction} {half:.6g}", f"{indent}resume"]

    def restart(at, indent):
        return [f"{indent}alter @{source}[pulse] = [ {first:g} {second:g} {at} {edge} {edge} {width} "
                f"{STROBE_PERIOD:.6e} ]" for source, (first, second, edge, width) in strobe.items()]

    def halt(indent, drain=True):
        lines = [f"{indent}* hold the strobe after the pulse in progress and let every pulse leave",
                 f"{indent}let now = time[length(time) - 1]",
                 f"{indent}let begun = floor((now - origin) / {STROBE_PERIOD:.6e}) + 1",
                 f"{indent}let last_end = origin + (begun - 1) * {STROBE_PERIOD:.6e} + {pulse_end:.6e}",
                 f"{indent}if last_end gt now", f"{indent}  delete all", f"{indent}  stop when time > last_end",
                 f"{indent}  resume", f"{indent}end"]
        lines += restart("1", indent)
        lines += [f"{indent}let base = base + begun", f"{indent}while fallen lt base"]
        lines += wait(">", indent + "  ") + wait("<", indent + "  ") + [f"{indent}  let fallen = fallen + 1",
                                                                        f"{indent}end"]
        if drain:
            lines += [f"{indent}let drain_at = time[length(time) - 1] + {DRAIN:.6e}", f"{indent}delete all",
                      f"{indent}stop when time > drain_at", f"{indent}resume"]
        return lines

    lines = [f"compose level_{source} values " + " ".join(f"{value:g}" for value in values)
             for source, values in levels.items()]
    lines.append("compose halt values " + " ".join(str(int(value)) for value in halts))
    lines += ["let index = 0", "let fallen = 0", "let base = 0", f"let origin = {FIRST_EDGE:.6e}",
              "let measured = 1", f"stop when v({probe}) > {half:.6g}", f"tran 10p {stop:.6e} 0 {max_step}",
              f"while index lt {count}", '  echo "measured$&index = $&measured"',
              "", "  * count pulses leaving until the measured one has left",
              "  while fallen lt measured + 1"]
    lines += wait("<", "    ") + ["    let fallen = fallen + 1", "    if fallen lt measured + 1"]
    lines += wait(">", "      ") + ["    end", "  end"]

    lines += ["", "  * next setting", f"  if index lt {count} - 1", "    if halt[index + 1]"]
    lines += halt("      ") + ["    end", "    let now = time[length(time) - 1]",
                                f"    let code_at = now + {code_delay}", '    echo "step$&index = $&code_at"']
    for source in levels:
        lines += [f"    let old = level_{source}[index]", f"    let new = level_{source}[index + 1]",
                  f"    alter @{source}[pulse] = [ $&old $&new $&code_at {CODE_EDGE} {CODE_EDGE} 1 2 ]"]
    lines += ["    if halt[index + 1]", f"      let origin = code_at + {SETTLE:.6e}"]
    lines += restart("$&origin", "      ") + ["      let measured = base + 1", "    else",
                                              f"      let measured = base + ceil((code_at + {SETTLE:.6e} - origin) / "
                                              f"{STROBE_PERIOD:.6e})", "    end"]
    lines += wait(">", "    ") + ["  end", "  let index = index + 1", "end", ""]
    lines += halt("", drain=False)
    if tail:
        lines += [f"let tail_at = time[length(time) - 1] + {tail:.6e}", "delete all", "stop when time > tail_at",
                  "resume"]
    lines += ["let stopped = time[length(time) - 1]", 'echo "stopped = $&stopped"',
              f"wrdata {output} {' '.join(vectors)}"]
    return "\n".join(lines)


def _seconds(text):
    """A time written with a SPICE unit prefix (30p, 0.8n) or plain, in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = str(text)
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def halts(settings):
    """1 where the strobe must be held for a setting: a coarse step switches the tap mux, which can pass a glitch."""
    coarse = [setting // CODES for setting in settings]
    return [0] + [int(now != before) for before, now in zip(coarse, coarse[1:])]


def _code_schedule(settings, vdd):
    """Code pin sources and their level at every setting."""
    levels = np.array([setting_bits(setting) for setting in settings]) * vdd
    sources, schedule = [], {}
    for column, pin in enumerate(PINS):
        first = f"{levels[0, column]:g}"
        sources.append(f"v{pin} {pin} 0 pulse({first} {first} 0 {CODE_EDGE} {CODE_EDGE} 1 2)")
        schedule[f"v{pin}"] = levels[:, column]
    return "\n".join(sources), schedule


def _schedule(values, count):
    """Measured pulse numbers and code step times echoed by the control script."""
    measured = np.array([int(values[f"measured{index}"]) for index in range(count)])
    steps = np.array([values[f"step{index}"] for index in range(count - 1)])
    return measured, steps


def delay_tables(folder, settings=None, options=LINE_OPTIONS, max_step=LINE_MAX_STEP):
    """Delays from din to dout (ps) for rising and for falling din, each indexed [coarse, code].

    Every setting is measured in one transient on a running strobe, as in a
    run of one setting from its operating point, which threw its first pulse
    away. The code pins step once the measured pulse has left dout. Settings
    not simulated (when a subset is given while designing) are NaN.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = list(range(SETTINGS)) if settings is None else sorted(settings)
    if not settings:
        raise ValueError("no settings to simulate")
    vdd = spice.corner().vdd
    code_sources, levels = _code_schedule(settings, vdd)
    control = strobe_control("dout", vdd / 2, levels, halts(settings), {"vsrc": (0.0, vdd, "30p", "803p")},
                             len(settings) * SLOT_BOUND, max_step, ["v(din)", "v(dout)"], "edges.txt")
    deck = (BENCH / "dqs_delay.sp").read_text().format(
        preamble=spice.deck_preamble(folder), vdd=vdd, clock_load=CLOCK_LOAD, code_sources=code_sources,
        first_edge=f"{FIRST_EDGE:.6e}", period=f"{STROBE_PERIOD:.6e}", options=options, control=control)
    names = [f"measured{index}" for index in range(len(settings))]
    names += [f"step{index}" for index in range(len(settings) - 1)]
    values = spice.run(deck, folder, expect=["stopped"] + names)
    waves = spice.read_wrdata(folder / "edges.txt", ["din", "dout"])
    measured, steps = _schedule(values, len(settings))
    level = vdd / 2
    rise, fall = strobe_delays(*(measure.crossings(waves["time"], waves[name], level, edge)
                                 for name in ("din", "dout") for edge in ("rise", "fall")), measured, steps)
    tables = []
    for delays in (rise, fall):
        table = np.full(SETTINGS, np.nan)
        table[settings] = 1e12 * delays
        tables.append(table.reshape(COARSE, CODES))
    return tables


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
    vdd = spice.corner().vdd
    compose, alters = _control_vectors(settings, vdd)
    deck = (BENCH / "dqs_delay_each.sp").read_text().format(
        preamble=spice.deck_preamble(folder), vdd=vdd, half=vdd / 2, clock_load=CLOCK_LOAD,
        settings=compose, alters=alters, count=len(settings), stop="7n")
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
    """Four drv_slice pull-ups at each pad, at the given code or the code nearest 240 ohm."""
    if pullup_code is None:
        pullup_code = termination_code(driver.slice_impedance(Path(folder) / "slice")["pu_ohm"])
    nets = driver.code_nets(pullup_code, high="hi")
    lines = ["vhi hi 0 {vddq}".format(vddq=spice.corner().vddq)]
    for pad in ("pad_t", "pad_c"):
        for index in range(4):
            lines.append(f"xodt_{pad}{index} hi hi {nets} 0 0 0 0 0 {pad} vddq 0 drv_slice")
    return "\n".join(lines), pullup_code


def compose_path(table, anchors):
    """Pad-to-clk delay (ps, 128 settings) from a [coarse, code] line table and end-to-end anchors.

    anchors maps a setting to its measured pad-to-clk delay. Coarse 0 takes its
    offset over the table from an anchor at coarse 0, and coarse 1 to 3, which
    all enter the line through the first chain stage, from an anchor above
    coarse 0.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (COARSE, CODES) or not np.all(np.isfinite(table)):
        raise ValueError("line table must be a finite 4 by 32 array")
    flat = table.reshape(-1)
    low = [setting for setting in anchors if setting < CODES]
    high = [setting for setting in anchors if setting >= CODES]
    if not low or not high:
        raise ValueError("need an anchor at coarse 0 and one above it")
    offset_low = np.mean([anchors[setting] - flat[setting] for setting in low])
    offset_high = np.mean([anchors[setting] - flat[setting] for setting in high])
    offsets = np.where(np.arange(SETTINGS) < CODES, offset_low, offset_high)
    return flat + offsets, float(offset_high - offset_low)


def dqs_path(folder, aperture_ps=None, pullup_code=None, tables=None, anchors=(0, SETTINGS - 1)):
    """Pad crossing to each slicer's sampling instant (ps) for every setting.

    sample_r_ps runs from DQS_t rising through DQS_c to clk_r rising at slicer_r,
    sample_f_ps from DQS_t falling through DQS_c to clk_f rising at slicer_f, and
    both add the slicer's aperture offset. The whole path, with both slicers,
    deser24 and div2 as loads, is simulated at the anchor settings, and the
    other settings follow from the line's own table. path_min_ps is the
    shorter pad-to-clk delay at setting 0, without the aperture.
    """
    folder = Path(folder)
    if tables is None:
        tables = delay_tables(folder / "line")
    return path_samples(tables, path_anchors(folder, pullup_code, anchors), aperture_ps)


def path_anchors(folder, pullup_code=None, anchors=(0, SETTINGS - 1), options=LINE_OPTIONS,
                 max_step=LINE_MAX_STEP):
    """Pad-to-clk delays (ps) of the whole strobe path at the anchor settings, in one transient.

    The strobe runs as for the line table, with a whole pulse at each
    anchor's own code ahead of the measured one. Returns the rise and fall
    delays, each a dict from setting to ps, and the termination code.
    """
    folder = Path(folder)
    point = spice.corner()
    termination, code = _termination(folder, pullup_code)
    anchors = sorted(anchors)
    run = folder / "path"
    run.mkdir(parents=True, exist_ok=True)
    code_sources, levels = _code_schedule(anchors, point.vdd)
    vectors = ["v(pad_t)", "v(pad_c)", "v(clk_r)", "v(clk_f)"]
    strobe = {"vdrive_t": (0.0, point.vddq, "200p", DRIVE_WIDTH), "vdrive_c": (point.vddq, 0.0, "200p", DRIVE_WIDTH)}
    control = strobe_control("xpath.delayed", point.vdd / 2, levels, [0] + [1] * (len(anchors) - 1), strobe,
                             (len(anchors) + 1) * SLOT_BOUND, max_step, vectors, "path.txt", tail=PATH_TAIL,
                             code_delay=PATH_CODE_DELAY)
    deck = (BENCH / "dqs_path.sp").read_text().format(
        preamble=spice.deck_preamble(run), root=spice.ROOT, vdd=point.vdd, vddq=point.vddq,
        first_edge=f"{FIRST_EDGE:.6e}", width=DRIVE_WIDTH, period=f"{STROBE_PERIOD:.6e}",
        termination=termination, code_sources=code_sources,
        vref=0.7 * point.vddq, din=0.7 * point.vddq + 0.05, taps=" ".join(["vref"] * 64),
        selects=receiver.select_nets(0, high="vdd_core", low="0"), options=options, control=control)
    names = [f"measured{index}" for index in range(len(anchors))] + [f"step{index}" for index in range(len(anchors) - 1)]
    values = spice.run(deck, run, expect=["stopped"] + names)
    waves = spice.read_wrdata(run / "path.txt", ["pad_t", "pad_c", "clk_r", "clk_f"])
    time, pads, half = waves["time"], waves["pad_t"] - waves["pad_c"], point.vdd / 2
    measured, steps = _schedule(values, len(anchors))
    rise, fall = strobe_delays(measure.crossings(time, pads, 0.0, "rise"), measure.crossings(time, pads, 0.0, "fall"),
                               measure.crossings(time, waves["clk_r"], half, "rise"),
                               measure.crossings(time, waves["clk_f"], half, "rise"), measured, steps)
    return {"rise": dict(zip(anchors, 1e12 * rise)), "fall": dict(zip(anchors, 1e12 * fall)), "pullup_code": code}


def path_samples(tables, anchors, aperture_ps=None):
    """Each slicer's sampling instant for every setting, from the line tables and the path anchors."""
    path_r, spread_r = compose_path(tables[0], anchors["rise"])
    path_f, spread_f = compose_path(tables[1], anchors["fall"])
    aperture = 0.0 if aperture_ps is None else float(aperture_ps)
    return {"sample_r_ps": path_r + aperture, "sample_f_ps": path_f + aperture,
            "path_min_ps": float(min(path_r[0], path_f[0])), "aperture_ps": aperture,
            "pullup_code": anchors["pullup_code"], "entry_offset_ps": max(abs(spread_r), abs(spread_f))}
