"""Strobe path benches: the DQS delay line table and the pad-to-slicer sampling instants."""

import re
from pathlib import Path

import numpy as np

from birefdq import driver, spice

BENCH = spice.ROOT / "bench"
SETTINGS = 128
CODES = 32
COARSE = 4
PINS = ("coarse1", "coarse0", "code4", "code3", "code2", "code1", "code0")
CLOCK_LOAD = "20f"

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


def delay_tables(folder, settings=None):
    """Delays from din to dout (ps) for rising and for falling din, each indexed [coarse, code].

    Settings not simulated (when a subset is given while designing) are NaN.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = list(range(SETTINGS)) if settings is None else sorted(settings)
    vdd = spice.corner().vdd
    compose, alters = _control_vectors(settings, vdd)
    deck = (BENCH / "dqs_delay.sp").read_text().format(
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


def _termination(folder, pullup_code):
    """Four drv_slice pull-ups at each pad, at the given code or the code nearest 240 ohm."""
    if pullup_code is None:
        ohms = driver.slice_impedance(Path(folder) / "slice")["pu_ohm"]
        pullup_code = int(np.argmin(np.abs(np.asarray(ohms) - 240.0)))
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
    other settings follow from the line's own table (an end-to-end run costs
    about a minute a setting). path_min_ps is the shorter pad-to-clk delay at
    setting 0, without the aperture.
    """
    folder = Path(folder)
    point = spice.corner()
    if tables is None:
        tables = delay_tables(folder / "line")
    termination, code = _termination(folder, pullup_code)
    anchors = sorted(anchors)
    compose, alters = _control_vectors(anchors, point.vdd)
    run = folder / "path"
    run.mkdir(parents=True, exist_ok=True)
    deck = (BENCH / "dqs_path.sp").read_text().format(
        preamble=spice.deck_preamble(run), root=spice.ROOT, vdd=point.vdd, vddq=point.vddq,
        half=point.vdd / 2, period="1667p", width="633p", termination=termination,
        vref=0.7 * point.vddq, din=0.7 * point.vddq + 0.05, taps=" ".join(["vref"] * 64),
        settings=compose, alters=alters, count=len(anchors), stop="7n")
    spice.run(deck, run)
    log = (run / "ngspice.log").read_text()
    rise = dict(zip(anchors, echoed(log, "rise", anchors) * 1e12))
    fall = dict(zip(anchors, echoed(log, "fall", anchors) * 1e12))
    path_r, spread_r = compose_path(tables[0], rise)
    path_f, spread_f = compose_path(tables[1], fall)
    aperture = 0.0 if aperture_ps is None else float(aperture_ps)
    return {"sample_r_ps": path_r + aperture, "sample_f_ps": path_f + aperture,
            "path_min_ps": float(min(path_r[0], path_f[0])), "aperture_ps": aperture,
            "pullup_code": code, "entry_offset_ps": max(abs(spread_r), abs(spread_f))}
