"""The logic (dq_logic) on the link model: training runs in Icarus through cocotb, and the logic bench."""

import argparse
import bisect
import json
import sys
import time
from pathlib import Path

import numpy as np

from .model import SETTINGS, TAP_CODES, UI_S, WORD_BITS, ZQ_CODES, Assumptions, LinkModel, ModelInputError
from .prbs import prbs7
from .sampler import PRBS_PERIOD, PRBS_SEED

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTBENCH = ROOT / "tb" / "logic"
MODEL_PARAMETERS = ROOT / "tb" / "logic" / "model_typical.json"
FAST_PARAMETERS = ROOT / "tb" / "logic" / "model_fast.json"
TOPLEVEL = "dq_logic"
CASE_VARIABLE = "BIREFDQ_LOGIC_CASE"

# register map of dq_logic
CONTROL, STATUS, TIMEOUTS, FAULTS, ZQ, TAPS, STROBE, IDLE_SETTLE = range(8)
COLD_WCLK, EXIT_WCLK, COUNTER, WINDOW, STEP_WCLK = range(8, 13)
REGISTERS = {"control": CONTROL, "status": STATUS, "timeouts": TIMEOUTS, "faults": FAULTS, "zq": ZQ, "taps": TAPS,
             "strobe": STROBE, "idle_settle": IDLE_SETTLE, "cold_wclk": COLD_WCLK, "exit_wclk": EXIT_WCLK,
             "counter": COUNTER, "window": WINDOW, "step_wclk": STEP_WCLK}
START = 1 << 0
IDLE_REQUEST = 1 << 8
ENABLE_BITS = {"zq_pd": 1, "zq_pu": 2, "dqs": 3, "align": 4, "threshold": 5, "recentre": 6, "check": 7}
RX_STEPS = ("dqs", "align", "threshold", "recentre", "check")
ALL_STEPS = ("zq_pd", "zq_pu", "rx")
STEP_NAMES = {0: "none", 1: "settle", 2: "zq_pd", 3: "zq_pu", 4: "dqs", 5: "align", 6: "threshold",
              7: "recentre", 8: "check", 9: "idle", 10: "idle_exit"}
STEP_CODES = {name: code for code, name in STEP_NAMES.items()}
TIMEOUT_FLAGS = ("zq_pd:timeout", "zq_pu:timeout", "dqs:timeout", "align:timeout", "threshold:timeout",
                 "recentre:timeout", "check:timeout", "idle_exit:timeout")
FAULT_FLAGS = ("zq_pd:trim_end", "zq_pu:trim_end", "dqs:no_window", "align:errors", "threshold:rail_r_upper",
               "threshold:rail_r_lower", "threshold:rail_f_upper", "threshold:rail_f_lower", "recentre:fail")
COUNTER_OWNERS = {0: "none", 1: "pd_code", 2: "pu_code", 3: "tap_r", 4: "tap_f"}
NO_COUNT = 0xFFFF
TAP_RESET_CODE = 34

# judgement of a training on the model
THRESHOLD_TOLERANCE_V = 15e-3
EYE_MARGIN_UI = 0.2
COLD_TRAINING_LIMIT_WCLK = 8192
IDLE_EXIT_LIMIT_WCLK = 128
MATCH_WINDOW_WORDS = 14
LANE_SETTLE_WCLK = 8
FLIP_FRACTION = 0.25
FLIP_SEED = 7
SKEWED_OFFSETS_MV = {"r": -30.0, "f": 20.0}
ZQ_OPEN_IN_WINDOW = 28
STROBE_SHIFTS_PS = (-40.0, -150.0)
FINE_CODES = 32

# the bench DRAM's strobe against the controller's termination
READ_DELAY_WORDS = 4
PREAMBLE_WORDS = 2
POSTAMBLE_WORDS = 2
GATE_LEAD_UI = 1
WRITE_WCLK = 32


class LogicRunError(RuntimeError):
    pass


def flag_names(timeouts, faults):
    names = [name for bit, name in enumerate(TIMEOUT_FLAGS) if timeouts >> bit & 1]
    return names + [name for bit, name in enumerate(FAULT_FLAGS) if faults >> bit & 1]


def step_enables(steps):
    bits = 0
    for name in steps:
        for step in (RX_STEPS if name == "rx" else (name,)):
            if step not in ENABLE_BITS:
                raise ValueError(f"unknown step {step!r}; use {', '.join(ENABLE_BITS)} or rx")
            bits |= 1 << ENABLE_BITS[step]
    return bits


def code_writes(codes):
    """Register writes that preload held codes, as (address, data)."""
    codes = dict(codes)
    writes = []
    for address, fields in ((ZQ, (("pd_code", 0, ZQ_CODES), ("pu_code", 8, ZQ_CODES))),
                            (TAPS, (("tap_r", 0, TAP_CODES), ("tap_f", 8, TAP_CODES))),
                            (STROBE, (("setting", 0, SETTINGS), ("slip", 8, 8)))):
        present = [name for name, _, _ in fields if name in codes]
        if not present:
            continue
        if len(present) != len(fields):
            raise ValueError(f"codes {', '.join(name for name, _, _ in fields)} go together")
        data = 0
        for name, shift, top in fields:
            value = int(codes.pop(name))
            if not 0 <= value < top:
                raise ValueError(f"{name} = {value} outside 0..{top - 1}")
            data |= value << shift
        writes.append((address, data))
    if codes:
        raise ValueError(f"unknown codes {sorted(codes)}")
    return writes


def decode_codes(registers):
    return {"pd_code": registers["zq"] & 0x1F, "pu_code": registers["zq"] >> 8 & 0x1F,
            "tap_r": registers["taps"] & 0x3F, "tap_f": registers["taps"] >> 8 & 0x3F,
            "setting": registers["strobe"] & 0x7F, "slip": registers["strobe"] >> 8 & 0x7}


# break-before-make selects

class SelectChecker:
    """One slicer's tap and bank selects, judged once a word clock.

    Each clock shows either no tap and no bank, or exactly tap k with bank
    k // 8, with the off vectors the exact complements. A new code must follow
    a clock with nothing selected. The last code shown is what the slicer's
    reference holds.
    """

    def __init__(self, name, code=None):
        self.name = name
        self.code = code
        self.gap = True
        self.violations = []

    def check(self, clock, tap_on, tap_off, bank_on, bank_off):
        problems = []
        if tap_off != ~tap_on & (1 << 64) - 1:
            problems.append("tap_off is not the complement of tap_on")
        if bank_off != ~bank_on & 0xFF:
            problems.append("bank_off is not the complement of bank_on")
        taps, banks = bin(tap_on).count("1"), bin(bank_on).count("1")
        if taps > 1:
            problems.append(f"{taps} taps on")
        if banks > 1:
            problems.append(f"{banks} banks on")
        if taps == 1 and banks == 1:
            code = tap_on.bit_length() - 1
            if bank_on != 1 << code // 8:
                problems.append(f"tap {code} with bank {bank_on.bit_length() - 1}")
            elif self.code is not None and code != self.code and not self.gap:
                problems.append(f"tap {self.code} to {code} with no clock between")
            self.code, self.gap = code, False
        elif taps == 0 and banks == 0:
            self.gap = True
        elif not problems:
            problems.append(f"{taps} tap and {banks} bank on")
        for problem in problems:
            self.violations.append(f"wclk {clock}: slicer_{self.name} {problem}")
        return not problems


# the strobe gate against the DRAM's bursts

class StrobeBursts:
    """The bench DRAM's strobe, driven while it sees the controller's termination on.

    The DRAM looks at odt when it launches a word. Word w carries data and a
    toggling strobe when odt was on at the launch of word w - delay. Up to
    two words before a burst hold the preamble and up to two words after it
    the postamble (DQS_t driven low); the pads are parked otherwise. Word w
    starts at (boundary + 8 w) UI, and odt is known from the samples given
    to record, each valid from its time on.
    """

    def __init__(self, boundary, ui_ps, delay=READ_DELAY_WORDS):
        if not 0 <= boundary < WORD_BITS:
            raise ValueError(f"word boundary {boundary} must lie in 0..{WORD_BITS - 1}")
        if ui_ps <= 0 or delay < PREAMBLE_WORDS:
            raise ValueError("the DRAM must see odt at least a preamble ahead of its data")
        self.boundary, self.ui_ps, self.delay = int(boundary), ui_ps, int(delay)
        self.odt = StepTrace("odt")

    def record(self, time_ps, odt):
        self.odt.record(time_ps, odt)

    def odt_at(self, time_ps):
        return self.odt.at(time_ps)

    def launch_ps(self, word):
        return (self.boundary + WORD_BITS * word) * self.ui_ps

    def word_of(self, edge):
        return (edge - self.boundary) // WORD_BITS

    def data(self, word):
        return word >= self.delay and self.odt_at(self.launch_ps(word - self.delay))

    def status(self, word):
        if self.data(word):
            return "data"
        if any(self.data(word + ahead) for ahead in range(1, PREAMBLE_WORDS + 1)):
            return "preamble"
        if any(self.data(word - back) for back in range(1, POSTAMBLE_WORDS + 1)):
            return "postamble"
        return "parked"

    def toggling(self, edge):
        return self.status(self.word_of(edge)) == "data"


class StepTrace:
    """A logic signal as a step function of time, from its value after each change."""

    def __init__(self, name="gate"):
        self.name = name
        self.times, self.values = [], []

    def record(self, time_ps, value):
        if self.times and time_ps < self.times[-1]:
            raise ValueError(f"{self.name} samples must come in time order")
        if not self.values or self.values[-1] != bool(value):
            self.times.append(time_ps)
            self.values.append(bool(value))

    def at(self, time_ps):
        index = bisect.bisect_right(self.times, time_ps) - 1
        return index >= 0 and self.values[index]

    def since(self, time_ps):
        """Time of the last change at or before time_ps, None before the first."""
        index = bisect.bisect_right(self.times, time_ps) - 1
        return self.times[index] if index >= 0 else None

    def steady(self, start_ps, stop_ps):
        """The gate's value if it holds one value over [start, stop), else None."""
        value = self.at(start_ps)
        inside = bisect.bisect_right(self.times, start_ps), bisect.bisect_left(self.times, stop_ps)
        return value if all(item == value for item in self.values[inside[0]:inside[1]]) else None


def gate_timing(bursts, gate, last_word, lead_ui=GATE_LEAD_UI):
    """Bursts of the DRAM up to last_word, and where the gate failed them.

    The gate must stay closed over every parked word, and be open from
    lead_ui before the first strobe edge of each burst to that edge. A burst
    cut short by last_word still counts. Returns the counts, the shortest
    lead of an open gate over a burst's first edge (UI, None without one)
    and a note on each miss.
    """
    found = {"bursts": 0, "late": 0, "parked_open": 0, "lead_min_ui": None, "misses": []}
    lead_ps = lead_ui * bursts.ui_ps
    for word in range(0, last_word + 1):
        status = bursts.status(word)
        start, stop = bursts.launch_ps(word), bursts.launch_ps(word + 1)
        if status == "parked" and gate.steady(start, stop) is not False:
            found["parked_open"] += 1
            found["misses"].append(f"the gate is open while the strobe pads are parked ({start} to {stop} ps)")
        elif status == "data" and not bursts.data(word - 1):
            found["bursts"] += 1
            if gate.at(start):
                lead = (start - gate.since(start)) / bursts.ui_ps
                found["lead_min_ui"] = lead if found["lead_min_ui"] is None else min(found["lead_min_ui"], lead)
            if not gate.steady(start - lead_ps, start + 1):
                found["late"] += 1
                found["misses"].append(f"the gate is not open {lead_ui} UI before the burst at {start} ps")
    return found


# read words against the words sent

def error_free_run(reads, words, window=MATCH_WINDOW_WORDS):
    """Start of the final run of valid words that all equal the words sent, at one latency.

    reads holds (wclk, word, newest) for each valid word read, in order,
    where newest is the index in words of the last word the DRAM had sent by
    then. A word matches a sent word at most window words back; a stream off
    by one to seven bits equals a sent word only 15 or more words away.
    Returns (first wclk of the run, latency in words, words in the run), or
    (None, None, 0) when the last word read was not one sent.
    """
    start, latency, count = None, None, 0
    candidates = None
    for clock, word, newest in reversed(reads):
        here = {clock - index for index in range(max(newest - window, 0), newest + 1) if words[index] == word}
        candidates = here if candidates is None else candidates & here
        if not candidates:
            break
        start, count = clock, count + 1
        latency = newest - (clock - min(candidates))
    if start is None:
        return None, None, 0
    return start, latency, count


def first_error_free(reads, words, trained_from, window=MATCH_WINDOW_WORDS):
    """First error-free word of a segment, as the logic must report it.

    The segment's valid words must end in a run that all equal the words
    sent, and trained must be high from trained_from to the end. The answer is
    the later of the run's start and trained_from, with the words in the run
    and the valid words read while trained that are not in it.
    """
    start, latency, count = error_free_run(reads, words, window)
    if start is None or trained_from is None:
        wrong = sum(1 for clock, _, _ in reads if trained_from is not None and clock >= trained_from)
        return {"wclk": None, "latency_words": latency, "words": count, "wrong_while_trained": wrong}
    wrong = sum(1 for clock, _, _ in reads if trained_from <= clock < start)
    return {"wclk": max(start, trained_from), "latency_words": latency, "words": count,
            "wrong_while_trained": wrong}


# what the model says is right

def nearest_codes(model):
    """ZQ codes whose pull-up, pull-down and termination lie nearest 40, 40 and 60 ohm."""
    pull_down = int(np.argmin(np.abs(model.pd_ohm / 6 - 40.0)))
    pull_up = int(np.argmin(np.abs(model.pu_ohm / 6 - 40.0)))
    termination = int(np.argmin(np.abs(model.pu_ohm / 4 - 60.0)))
    return {"pd_code": pull_down, "pu_code_pull_up": pull_up, "pu_code_termination": termination}


def eye_centre(model, slicer, setting):
    """Eye centre level at one slicer's sampling instant, and the bit it takes.

    The centre is the midpoint of the lowest one and the highest zero of
    PRBS7 at that instant. Crosstalk moves both by the same worst amount in
    opposite directions, so the victim alone gives the same midpoint.
    """
    sampling = model.sampling(slicer, setting)
    bits = np.tile(prbs7(PRBS_PERIOD, PRBS_SEED), 2)
    levels = model.levels(bits, slicer, setting, periodic=True)
    edges = np.arange(0 if slicer == "r" else 1, bits.size, 2)
    taken = bits[(edges + sampling["bit_offset"]) % bits.size]
    lowest_one, highest_zero = levels[taken == 1].min(), levels[taken == 0].max()
    return {"centre_v": 0.5 * (lowest_one + highest_zero), "height_v": lowest_one - highest_zero,
            "less_centre_s": sampling["less_centre_s"], "bit_offset": sampling["bit_offset"]}


def judge_codes(model, codes):
    """What is wrong with trained codes by the model, as text (an empty list when they are right)."""
    misses = []
    nearest = nearest_codes(model)
    if abs(codes["pd_code"] - nearest["pd_code"]) > 1:
        misses.append(f"pd_code {codes['pd_code']}, nearest 40 ohm is {nearest['pd_code']}")
    for key, what in (("pu_code_pull_up", "pull-up nearest 40 ohm"), ("pu_code_termination",
                                                                        "termination nearest 60 ohm")):
        if abs(codes["pu_code"] - nearest[key]) > 1:
            misses.append(f"pu_code {codes['pu_code']}, {what} is {nearest[key]}")
    eye = model.pattern_eye()
    limit_s = 0.5 * eye["width_s"] - EYE_MARGIN_UI * UI_S
    for slicer in ("r", "f"):
        centre = eye_centre(model, slicer, codes["setting"])
        if abs(centre["less_centre_s"]) > limit_s:
            misses.append(f"slicer_{slicer} samples {centre['less_centre_s'] * 1e12:+.0f} ps from the eye centre, "
                          f"limit {limit_s * 1e12:.0f} ps")
        code = codes[f"tap_{slicer}"]
        threshold = float(model.threshold_v(slicer, code, centre["centre_v"]))
        if abs(threshold - centre["centre_v"]) > THRESHOLD_TOLERANCE_V:
            misses.append(f"slicer_{slicer} threshold {1e3 * threshold:.1f} mV at tap {code}, eye centre "
                          f"{1e3 * centre['centre_v']:.1f} mV")
    return misses


def shift_strobe(inputs, shift_ps):
    """Model inputs with every sampling instant of both slicers moved by shift_ps (later when positive)."""
    shifted = json.loads(json.dumps(_plain(inputs)))
    path = shifted.get("dqs_path")
    if not isinstance(path, dict) or not all(f"sample_{slicer}_ps" in path for slicer in ("r", "f")):
        raise ModelInputError("dqs_path: sampling instants are missing")
    for slicer in ("r", "f"):
        path[f"sample_{slicer}_ps"] = [float(value) + float(shift_ps) for value in path[f"sample_{slicer}_ps"]]
    return shifted


def sweep_bound_misses(window, measured):
    """What is wrong with the two ends of a sweep window, as text.

    measured holds (setting, passed, step) for every setting the sweep
    measured, in order. Each end must be bounded inside the edge's own coarse
    value: the setting just outside it lies in the same coarse value, and
    either it failed when last measured, or the setting beyond the boundary
    (the left edge, or the one above the right edge) was last measured right
    after its neighbour and showed a one-bit step.
    """
    if window is None or len(window) != 2 or measured is None:
        return ["no window or no measured settings"]
    left, right = int(window[0]), int(window[1])
    if not 0 <= left <= right < SETTINGS:
        return [f"window {left} to {right} is not a window"]
    last = {}
    for index, (setting, passed, step) in enumerate(measured):
        previous = measured[index - 1][0] if index else None
        last[int(setting)] = (bool(passed), bool(step), previous)
    misses = []
    for edge, outer, beyond, name in ((left, left - 1, left, "left"), (right, right + 1, right + 1, "right")):
        if not 0 <= outer < SETTINGS or outer // FINE_CODES != edge // FINE_CODES:
            misses.append(f"{name} edge {edge} is bounded by a coarse change")
            continue
        failed = outer in last and not last[outer][0]
        stepped = beyond in last and last[beyond][0] and last[beyond][1] and last[beyond][2] == beyond - 1
        if not failed and not stepped:
            misses.append(f"{name} edge {edge}: setting {outer} neither failed nor was a step")
    return misses


def judge_sweep_bounds(result):
    """A sweep must end on a window bounded inside one coarse value at each end, or raise dqs:no_window."""
    misses = list(result["failures"])
    if "dqs:no_window" in result["flags"]:
        return misses
    _check(misses, not result["flags"], f"flags {', '.join(result['flags'])}")
    return misses + sweep_bound_misses(result["sweep_window"], result["sweep_measured"])


# one simulation

def _plain(value, where="model input"):
    if isinstance(value, dict):
        return {str(key): _plain(item, f"{where}.{key}") for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_plain(item, where) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    if callable(value):
        raise ModelInputError(f"{where} is a function; give the logic bench a table")
    return value


def _sources(rtl=None):
    rtl = Path(RTL if rtl is None else rtl)
    sources = sorted(rtl.glob("*.sv"))
    if not any(path.stem == TOPLEVEL for path in sources):
        raise LogicRunError(f"{rtl / (TOPLEVEL + '.sv')} is missing")
    return sources


def train(model_inputs, folder, steps=ALL_STEPS, codes=None, idle_settle_wclk=None, idle_exit=False, flip=0.0,
          seed=1, lane_settle_wclk=None, noise_rms_v=0.0, stuck=None, zq_open=False, zq_open_after=0,
          dram_boundary=0, div2_phases=None, slip_at_coarse=None, observe_wclk=64, idle_wclk=32, max_wclk=12000,
          write_wclk=0, strobe_shift_ps=0.0, rtl=None):
    """Runs dq_logic in Icarus on the model and returns what it trained.

    steps are enabled through the control register (rx stands for the strobe
    sweep, alignment, threshold, re-centre and check), codes are written to
    the registers first, and idle_settle_wclk goes to the idle-exit settling
    register. The lane returns unsettled decisions for lane_settle_wclk word
    clocks after its ladder, termination and strobe receiver come on (the
    register value unless given). With zq_open the ZQ resistor opens after
    zq_open_after pull-down decisions. With write_wclk the lane then writes for
    that many word clocks and returns to reads, ahead of any idle exit.
    strobe_shift_ps moves every sampling instant of both slicers (later when
    positive), and rtl is the folder of the logic's sources (RTL unless
    given). One simulation runs in folder, and an error of the simulator or
    of the model input raises.

    The result holds the final codes (pd_code, pu_code, tap_r, tap_f,
    setting, slip), the selects as driven, the flags by name, steps_wclk,
    trained_wclk (word clocks with trained high over the whole run),
    cold_training_wclk (reset to first error-free word), idle_exit_wclk,
    failures the environment saw (select or unknown-output violations), the
    sweep's setting, window and measured settings, and the path of the trace
    (counter, register served and flags against word clocks). A missing
    value is None.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not 0.0 <= flip < 0.5:
        raise ValueError("flip must lie in [0, 0.5)")
    enables = step_enables(steps)
    writes = code_writes(codes or {})
    inputs = _plain(model_inputs)
    if strobe_shift_ps:
        inputs = shift_strobe(inputs, strobe_shift_ps)
    needs_lane = enables & ~(1 << ENABLE_BITS["zq_pd"] | 1 << ENABLE_BITS["zq_pu"])
    if needs_lane or idle_exit:
        LinkModel.from_dict(inputs)
    elif not isinstance(inputs, dict) or "zq" not in inputs:
        raise ModelInputError("model input lacks zq")
    settle = LANE_SETTLE_WCLK if idle_settle_wclk is None else int(idle_settle_wclk)
    case = {"model_inputs": inputs, "lane": bool(needs_lane or idle_exit), "enables": enables, "writes": writes,
            "idle_settle_wclk": settle, "lane_settle_wclk": settle if lane_settle_wclk is None else lane_settle_wclk,
            "idle_exit": bool(idle_exit), "flip": float(flip), "seed": int(seed), "noise_rms_v": float(noise_rms_v),
            "stuck": stuck, "zq_open": bool(zq_open), "zq_open_after": int(zq_open_after),
            "dram_boundary": int(dram_boundary),
            "div2_phases": list(div2_phases or []), "slip_at_coarse": slip_at_coarse,
            "observe_wclk": int(observe_wclk), "idle_wclk": int(idle_wclk), "max_wclk": int(max_wclk),
            "write_wclk": int(write_wclk), "strobe_shift_ps": float(strobe_shift_ps)}
    case_path = folder / "case.json"
    case_path.write_text(json.dumps(case))
    result_path = folder / "result.json"
    result_path.unlink(missing_ok=True)
    _simulate(folder, case_path, rtl)
    if not result_path.exists():
        raise LogicRunError(f"{folder}: the testbench wrote no result (see {folder / 'sim.log'})")
    result = json.loads(result_path.read_text())
    if result.get("model_error"):
        raise ModelInputError(result["model_error"])
    if result.get("error"):
        raise LogicRunError(f"{folder}: {result['error']}")
    result["cold_training_wclk"] = result["training"]["from_origin"]
    result["idle_exit_wclk"] = result["idle_exit"]["from_origin"] if idle_exit else None
    result["after_write_wclk"] = result["after_write"]["from_origin"] if write_wclk else None
    return result


def _simulate(folder, case_path, rtl=None):
    from cocotb_tools.runner import get_runner

    sources = _sources(rtl)
    if str(TESTBENCH) not in sys.path:
        sys.path.insert(0, str(TESTBENCH))
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    build = folder / "build"
    try:
        runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=build, always=True,
                     timescale=("1ns", "1ps"), build_args=["-g2012"], log_file=folder / "build.log")
        runner.test(test_module="closed_loop", hdl_toplevel=TOPLEVEL, build_dir=build, test_dir=folder,
                    results_xml=str(folder / "results.xml"), extra_env={CASE_VARIABLE: str(case_path)},
                    log_file=folder / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise LogicRunError(f"{folder}: Icarus could not build or run the logic ({error}); "
                            f"see build.log and sim.log there") from error


# the logic bench

def _check(misses, condition, text):
    if not condition:
        misses.append(text)


def _segment_misses(misses, segment, limit, what):
    if segment["wclk"] is None:
        misses.append(f"{what}: no error-free word with trained high")
        return
    _check(misses, segment["from_origin"] <= limit, f"{what}: first error-free word after {segment['from_origin']} "
                                                     f"word clocks, limit {limit}")
    _check(misses, segment["wrong_while_trained"] == 0,
           f"{what}: {segment['wrong_while_trained']} words read while trained differ from the words sent")
    _check(misses, segment["words"] >= 32, f"{what}: only {segment['words']} error-free words before the end")


def judge_training(model, result, limit=COLD_TRAINING_LIMIT_WCLK):
    misses = list(result["failures"])
    _check(misses, not result["flags"], f"flags {', '.join(result['flags'])}")
    _segment_misses(misses, result["training"], limit, "cold training")
    misses += judge_codes(model, result["codes"])
    return misses


def judge_idle_exit(result, limit=IDLE_EXIT_LIMIT_WCLK):
    misses = list(result["failures"])
    if "idle_exit" not in result:
        return misses + ["no idle exit was run"]
    _check(misses, "idle_exit:timeout" not in result["flags"], "the idle exit timed out")
    _segment_misses(misses, result["idle_exit"], limit, "idle exit")
    return misses


def judge_zq_open(result):
    misses = list(result["failures"])
    _check(misses, "zq_pd:timeout" in result["flags"], "no pull-down time-out")
    # an open resistor asks for lower codes at every code, so the code must end at the bottom of its trim
    _check(misses, "zq_pd:trim_end" in result["flags"], "no flag for a pull-down code at the end of its trim")
    _check(misses, result["codes"]["pd_code"] == 0, f"pd_code {result['codes']['pd_code']}, expected 0")
    _check(misses, result["registers"]["status"] & 0x3 == 0, "still busy or trained")
    return misses


def _flagged_training(misses, result, wanted, unwanted=()):
    """A training that goes through every step yet must end untrained with the wanted flags."""
    for name in wanted:
        _check(misses, name in result["flags"], f"no {name} flag")
    for name in unwanted:
        _check(misses, name not in result["flags"], f"{name} flag")
    _check(misses, "check" in result["steps_wclk"], "the training stopped before the check step")
    _check(misses, result["trained_wclk"] == 0, f"trained high for {result['trained_wclk']} word clocks")
    _check(misses, result["registers"]["cold_wclk"] == NO_COUNT,
           f"an error-free word counted after {result['registers']['cold_wclk']} word clocks")
    _check(misses, result["registers"]["status"] & 0x3 == 0, "still busy or trained")


def judge_zq_open_every_step(result):
    # every decision asks for a lower code, so the step never reverses, times out and leaves pd_code at 0
    misses = list(result["failures"])
    _flagged_training(misses, result, ("zq_pd:timeout", "zq_pd:trim_end"))
    _check(misses, result["codes"]["pd_code"] == 0, f"pd_code {result['codes']['pd_code']}, expected 0")
    return misses


def judge_zq_open_in_window(result):
    # once open, every decision asks for a lower code, so the counter walks to 0 inside the window
    misses = list(result["failures"])
    _flagged_training(misses, result, ("zq_pd:trim_end",), ("zq_pd:timeout",))
    return misses


def judge_dead_lane(result):
    misses = list(result["failures"])
    _check(misses, not result["trained"] and result["training"]["trained_from_wclk"] is None,
           "trained on a dead lane")
    _check(misses, result["registers"]["cold_wclk"] == NO_COUNT,
           f"an error-free word counted after {result['registers']['cold_wclk']} word clocks")
    _check(misses, bool(result["flags"]), "no flag")
    return misses


def judge_aligned(result):
    misses = list(result["failures"])
    _check(misses, not result["flags"], f"flags {', '.join(result['flags'])}")
    _segment_misses(misses, result["training"], COLD_TRAINING_LIMIT_WCLK, "alignment")
    return misses


def judge_strobe_gate(result):
    """Reads, a write and an idle between them: the gate around every burst, and the words after each return."""
    misses = judge_idle_exit(result)
    gate = result["gate"]
    _check(misses, gate["bursts"] >= 3, f"{gate['bursts']} strobe bursts, expected one before the write, one after "
                                        f"it and one after the idle exit")
    _check(misses, gate["late"] == 0 and gate["parked_open"] == 0,
           f"gate late at {gate['late']} bursts and open over {gate['parked_open']} parked words")
    if "after_write" not in result:
        return misses + ["no write was run"]
    _check(misses, "align:timeout" not in result["flags"], "the return to reads timed out")
    _segment_misses(misses, result["after_write"], IDLE_EXIT_LIMIT_WCLK, "return to reads")
    return misses


def judge_coarse_slip(result, clean):
    misses = list(result["failures"])
    _check(misses, any(entry["injected"] for entry in result["restarts"]), "no div2 restart at the coarse step")
    _check(misses, not result["flags"], f"flags {', '.join(result['flags'])}")
    _check(misses, result["sweep_setting"] == clean["sweep_setting"],
           f"setting {result['sweep_setting']} after the sweep, {clean['sweep_setting']} without the slip")
    _check(misses, result["sweep_window"] == clean["sweep_window"],
           f"window {result['sweep_window']} after the sweep, {clean['sweep_window']} without the slip")
    return misses


def nearest_coarse_step(setting):
    """The coarse step (new coarse value 1 to 3) closest to a setting."""
    return min(range(1, SETTINGS // 32), key=lambda coarse: abs(32 * coarse - setting))


def held(codes, slip=True):
    keys = ("pd_code", "pu_code", "tap_r", "tap_f", "setting", "slip") if slip else ("pd_code", "pu_code")
    return {key: codes[key] for key in keys}


def load_parameters(path=MODEL_PARAMETERS):
    inputs = json.loads(Path(path).read_text())
    inputs.pop("generated_by", None)
    return inputs


def cold_training(inputs, folder):
    """Cold training from reset with every step, then an idle exit with the held codes."""
    return train(inputs, folder, idle_exit=True, noise_rms_v=Assumptions().noise_rms_v)


def bench(folder, path=MODEL_PARAMETERS, say=print, fast_path=FAST_PARAMETERS):
    """Every case of the logic bench. Returns the figures and the cold run's result."""
    inputs = load_parameters(path)
    model = LinkModel.from_dict(inputs)
    noise = Assumptions().noise_rms_v
    outcomes = {}

    def case(name, misses):
        outcomes[name] = misses
        say(f"# {name}: {'pass' if not misses else 'FAIL: ' + '; '.join(misses)}")

    runs = []

    def run(name, model_inputs=inputs, **options):
        options.setdefault("noise_rms_v", noise)
        result = train(model_inputs, Path(folder) / name, **options)
        runs.append(result)
        return result

    figures = {}
    cold = cold_training(inputs, Path(folder) / "cold")
    runs.append(cold)
    case("cold_training", judge_training(model, cold))
    case("idle_exit", judge_idle_exit(cold))
    if cold["training"]["from_origin"] is not None:
        figures["cold_training_wclk"] = cold["training"]["from_origin"]
    if cold.get("idle_exit", {}).get("from_origin") is not None:
        figures["idle_exit_wclk"] = cold["idle_exit"]["from_origin"]

    zq_open = run("zq_open", steps=("zq_pd",), zq_open=True)
    case("zq_open", judge_zq_open(zq_open))
    figures["zq_open_flagged"] = int("zq_pd:timeout" in zq_open["flags"] and zq_open["flag"])

    # The pull-up step then trains at whatever pd_code the open resistor
    # left, so these cases need pull-up tables far from the typical code.
    for name, judge, opened_after in (("zq_open_every_step", judge_zq_open_every_step, 0),
                                      ("zq_open_in_window", judge_zq_open_in_window, ZQ_OPEN_IN_WINDOW)):
        try:
            case(name, judge(run(name, zq_open=True, zq_open_after=opened_after)))
        except ModelInputError as error:
            case(name, [f"cannot run: {error}"])

    flipped = run("flipped", flip=FLIP_FRACTION, seed=FLIP_SEED)
    case("flipped_decisions", judge_training(model, flipped))
    if flipped["training"]["from_origin"] is not None:
        figures["flipped_cold_training_wclk"] = flipped["training"]["from_origin"]

    # slicers far apart in offset: each tap must cancel its own slicer's offset
    skewed = json.loads(json.dumps(inputs))
    skewed["slicer"]["offset_mv"] = dict(SKEWED_OFFSETS_MV)
    offsets = train(skewed, Path(folder) / "slicer_offsets", steps=("rx",), codes=held(cold["codes"], slip=False),
                    noise_rms_v=noise)
    runs.append(offsets)
    case("slicer_offsets", judge_training(LinkModel.from_dict(skewed), offsets))

    dead = run("dead_lane", stuck=0)
    case("dead_lane", judge_dead_lane(dead))

    slips = set()
    for boundary in range(8):
        aligned = run(f"slip_{boundary}", steps=("align", "check"), codes=held(cold["codes"]), dram_boundary=boundary)
        slips.add(aligned["codes"]["slip"])
        case(f"word_slip_{boundary}", judge_aligned(aligned))
    case("all_eight_slips", [] if slips == set(range(8)) else [f"slips reached {sorted(slips)}"])

    # the sweep twice without noise, so that the slip is the only difference
    sweep = {"steps": ("dqs",), "codes": held(cold["codes"], slip=False), "noise_rms_v": 0.0}
    clean = run("coarse_clean", **sweep)
    step = nearest_coarse_step(clean["sweep_setting"] if clean["sweep_setting"] is not None else 0)
    slipped = run("coarse_slip", slip_at_coarse=step, **sweep)
    case("coarse_slip", judge_coarse_slip(slipped, clean))

    # fast parameters with an earlier strobe path, where a coarse step can land in a crossing
    fast = load_parameters(fast_path) if Path(fast_path).exists() else None
    for shift in STROBE_SHIFTS_PS:
        name = f"fast_strobe_{-shift:.0f}ps_early"
        if fast is None:
            case(name, [f"no fast model parameters at {fast_path}"])
            continue
        at_fast = dict(sweep, codes={key: fast["zq_codes"][key] for key in ("pd_code", "pu_code")})
        case(name, judge_sweep_bounds(run(name, model_inputs=fast, strobe_shift_ps=shift, **at_fast)))

    gated = run("strobe_gate", steps=("align", "check"), codes=held(cold["codes"]), write_wclk=WRITE_WCLK,
                idle_exit=True)
    case("strobe_gate", judge_strobe_gate(gated))
    figures["strobe_bursts"] = gated["gate"]["bursts"]

    for phase in (0, 1):
        woken = run(f"div2_phase_{phase}", steps=("align", "check"), codes=held(cold["codes"]), idle_exit=True,
                    div2_phases=[1 - phase, phase])
        misses = judge_idle_exit(woken)
        last = woken["restarts"][-1]["phase"]
        _check(misses, last == phase, f"div2 restarted in phase {last}")
        case(f"div2_phase_{phase}", misses)

    # the gate over every run, the word boundaries 0 to 7 included
    figures["gate_misses"] = sum(result["gate"]["late"] + result["gate"]["parked_open"] for result in runs)
    leads = [result["gate"]["lead_min_ui"] for result in runs if result["gate"]["lead_min_ui"] is not None]
    if leads:
        figures["gate_lead_min_ui"] = min(leads)
    figures["failures"] = sum(1 for misses in outcomes.values() if misses)
    figures["passed"] = sum(1 for misses in outcomes.values() if not misses)
    return figures, cold


def main(argv=None):
    parser = argparse.ArgumentParser(description="The logic on the link model")
    parser.add_argument("command", choices=("bench",))
    parser.add_argument("--model", default=str(MODEL_PARAMETERS), help="model parameters (JSON)")
    parser.add_argument("--fast-model", default=str(FAST_PARAMETERS), help="fast-corner model parameters (JSON)")
    arguments = parser.parse_args(argv)
    from .spice import process_cpu_s, run_folder

    started = time.time()
    try:
        figures, _ = bench(run_folder("logic"), arguments.model, fast_path=arguments.fast_model)
    except (LogicRunError, ModelInputError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("failures", "passed", "zq_open_flagged", "flipped_cold_training_wclk", "cold_training_wclk",
                 "idle_exit_wclk", "strobe_bursts", "gate_misses", "gate_lead_min_ui"):
        if name in figures:
            print(f"{name} = {figures[name]}", flush=True)
        else:
            print(f"# {name} not reached", flush=True)
    print(f"cpu_s = {process_cpu_s():.1f}", flush=True)
    print(f"# wall {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
