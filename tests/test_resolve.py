import re
from pathlib import Path

import numpy as np
import pytest

from birefdq import receiver, resolve, spice

PERIOD = resolve.PERIOD
VDD = 1.2
# din, 64 taps, 128 tap selects, 16 bank selects, clk q qb vdd vddq vss
SLICER_PORTS = 1 + 64 + 128 + 16 + 6


@pytest.fixture(autouse=True)
def typical(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)


# the slicer's ports in every cell and deck

def slicer_instances(text):
    joined = re.sub(r"\n\+", " ", text)
    return [line.split() for line in joined.splitlines() if re.match(r"x\w*slicer\w*\s", line, re.I)]


def filled(text):
    names = " ".join(f"select{index}" for index in range(144))
    for field in ("selects", "sel_r", "sel_f"):
        text = text.replace("{" + field + "}", names)
    return text.replace("{taps}", receiver._taps())


def test_the_cell_has_the_vddq_pin_after_vdd():
    text = (spice.ROOT / "cells/slicer.spice").read_text()
    ports = re.search(r"^\.subckt slicer (.*?)\n(?!\+)", text, re.M | re.S).group(1).replace("\n+", " ").split()
    assert len(ports) == SLICER_PORTS and ports[-6:] == ["clk", "q", "qb", "vdd", "vddq", "vss"]
    assert re.search(r"^xc_ref_high ref vddq ", text, re.M) and re.search(r"^xc_ref_low ref vss ", text, re.M)


@pytest.mark.parametrize("path", sorted(str(path.relative_to(spice.ROOT)) for path in
                                        list((spice.ROOT / "bench").glob("*.sp")) + [spice.ROOT / "cells/dq_read.spice"]
                                        if "slicer " in path.read_text()))
def test_every_slicer_instance_ties_each_pin(path):
    instances = slicer_instances(filled((spice.ROOT / path).read_text()))
    assert instances
    for words in instances:
        assert len(words) == SLICER_PORTS + 2 and words[-1] == "slicer"
        vdd, vddq = words[-4], words[-3]
        assert vddq != vdd and "vddq" in vddq and vddq not in receiver.DECK_PARAMETERS


def test_the_python_decks_tie_slicer_f_to_the_ladders_supply(tmp_path):
    deck = receiver._tran_deck(tmp_path, 10e-9, [(0, 0.8)], 34, 20)
    instances = slicer_instances(deck)
    assert len(instances) == 2
    for words in instances:
        assert len(words) == SLICER_PORTS + 2 and words[-3] == "vddq_read"
    assert re.search(r"^xladder en .* vddq_read vss vref_ladder$", deck, re.M)


# schedule

def test_mode_codes_enclose_the_range():
    for vddq in (1.14, 1.2, 1.26):
        codes = resolve.mode_codes(vddq)
        low, high = (receiver.tap_voltage(codes[name], vddq) for name in ("low", "high"))
        assert low <= 0.5 < receiver.tap_voltage(codes["low"] + 1, vddq)
        assert high >= vddq - 0.1 > receiver.tap_voltage(codes["high"] - 1, vddq)
    assert resolve.mode_codes(1.2) == {"low": 6, "high": 55}
    for vddq in (0.55, 2.0):
        with pytest.raises(resolve.ResolveError):
            resolve.mode_codes(vddq)


@pytest.mark.parametrize("slicer", ["r", "f"])
def test_din_holds_through_the_tested_slicers_clock_high_phase(slicer):
    cycles, count = resolve.decision_cycles(4)
    assert cycles == [resolve.FIRST + 1 + 2 * index for index in range(4)] and count > cycles[-1] + 1
    for cycle in cycles:
        up, down = resolve.din_window(slicer, cycle)
        rise = (cycle + resolve.RISE_SHIFT[slicer]) * PERIOD
        assert up == pytest.approx(rise - PERIOD / 4) and down == pytest.approx(rise + 0.75 * PERIOD)
        assert resolve.stop_time(slicer, cycle) == pytest.approx(rise + PERIOD / 2) and rise + PERIOD / 2 < down
        # the cycle before is an anchor for the tested slicer
        assert resolve.din_window(slicer, cycle - 2)[1] + resolve.EDGE < rise - PERIOD
    assert resolve.RISE_SHIFT["f"] - resolve.RISE_SHIFT["r"] == 0.5


def test_control_bisects_then_tests_a_millivolt_outside_the_bracket():
    plan = resolve.decision_plan(3)
    assert plan == [("r", "middle")] * 3 + [("r", "minus"), ("r", "plus")] + [("f", "middle")] * 3 + \
        [("f", "minus"), ("f", "plus")]
    cycles, count = resolve.decision_cycles(len(plan))
    script = resolve.control_script(plan, cycles, 0.8, 0.784, count * PERIOD, ["v(din)"], 34)
    lines = script.splitlines()
    assert lines[:4] == ["op", "let tap34_v = v(tap34)", "print tap34_v", "setplot const"]
    assert "let low_r = 0.784000" in lines and "let high_f = 0.816000" in lines
    assert sum(line.startswith("alter @vdin[pwl]") for line in lines) == len(plan)
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert "let level = low_r - 0.001000" in lines and "let level = high_f + 0.001000" in lines
    assert script.count("let high_r = level") == 3 and script.count("v(xslicer_f.out_r)") == 3
    assert lines[-1] == "wrdata waves.txt v(din)"


# resolve time

def latch_nodes(fall_d, fall_r):
    """out_d and out_r from VDD down to 0 over 1 ns from the given start times, on a 1 ps grid."""
    times = np.arange(0, 4e-9, 1e-12)
    node = {name: np.clip(VDD * (1 - (times - start) / 1e-9), 0, VDD) for name, start in
            (("d", fall_d), ("r", fall_r))}
    return times, node["d"], node["r"]


def test_resolve_time_known_answer_either_way_round():
    times, out_d, out_r = latch_nodes(1e-9, 10e-9)
    assert resolve.resolve_time(times, out_d, out_r, VDD, 1, 0.5e-9, 3e-9) == pytest.approx(1.5e-9, abs=1e-13)
    assert resolve.resolve_time(times, out_d, out_r, VDD, 0, 0.5e-9, 3e-9) is None
    assert resolve.resolve_time(times, out_r, out_d, VDD, 0, 0.5e-9, 3e-9) == pytest.approx(1.5e-9, abs=1e-13)
    # after the clock fell it does not count
    assert resolve.resolve_time(times, out_d, out_r, VDD, 1, 0.5e-9, 1.4e-9) is None
    # nodes that stop 0.5 V apart never resolve
    assert resolve.resolve_time(times, np.maximum(out_d, VDD - 0.5), out_r, VDD, 1, 0.5e-9, 3e-9) is None


def test_resolve_time_refuses_garbled_input():
    times, out_d, out_r = latch_nodes(1e-9, 10e-9)
    with pytest.raises(resolve.ResolveError):
        resolve.resolve_time(times, out_d, out_r[:-1], VDD, 1, 0.5e-9, 3e-9)
    with pytest.raises(resolve.ResolveError):
        resolve.resolve_time(times, out_d, out_r, VDD, 1, 3e-9, 0.5e-9)
    with pytest.raises(ValueError):
        resolve.resolve_time(times, np.full_like(out_d, np.nan), out_r, VDD, 1, 0.5e-9, 3e-9)


def test_clock_phase_takes_the_tested_cycles_edges():
    times = np.arange(0, 20 * PERIOD, 1e-12)
    clock = np.where(((times / PERIOD) - 0.6) % 1 < 0.5, VDD, 0.0)
    rise, fall = resolve.clock_phase(times, clock, VDD, "r", 9)
    assert rise == pytest.approx(9.6 * PERIOD, abs=2e-12) and fall == pytest.approx(10.1 * PERIOD, abs=2e-12)
    with pytest.raises(resolve.ResolveError):
        resolve.clock_phase(times, np.zeros_like(times), VDD, "r", 9)


# figures

def entries(slicer, trip, levels, minus=None, plus=None, latched=(0, 1)):
    """Bisection entries deciding on a trip, then the two 1 mV tests with their resolve times (s) or None."""
    found = [{"slicer": slicer, "kind": "middle", "level_v": level, "sign": int(level > trip),
              "next_ref_v": 0.8 + 0.4e-3 * (level > trip)} for level in levels]
    for kind, resolved, bit, level in (("minus", minus, 0, max(v for v in levels if v < trip) - 1e-3),
                                       ("plus", plus, 1, min(v for v in levels if v > trip) + 1e-3)):
        found.append({"slicer": slicer, "kind": kind, "level_v": level, "sign": bit, "bit": bit,
                      "next_ref_v": 0.8 + 0.4e-3 * bit, "rise_s": 1e-9,
                      "fall_s": 1.8e-9, "resolve_s": None if resolved is None else 1e-9 + resolved,
                      "latched": latched[bit]})
    return found


def test_slicer_figures_give_the_offset_and_each_test():
    tap = 0.8
    levels = [0.8, 0.792, 0.796, 0.794, 0.795]
    found = resolve.slicer_figures(entries("r", 0.7947, levels, 400e-12, 300e-12), "r", tap, 8e-3, 1e-3)
    assert found["offset_mv"] == pytest.approx(-5.5) and found["kickback_mv"] == pytest.approx(0.4)
    assert found["tests"]["minus"]["resolve_ps"] == pytest.approx(400) and found["tests"]["plus"]["margin_ps"] == \
        pytest.approx(500)
    assert found["tests"]["minus"]["resolved"] and found["tests"]["plus"]["resolved"]


def test_slicer_figures_count_a_slow_or_wrongly_latched_test_as_unresolved():
    levels = [0.8, 0.804, 0.802, 0.803]
    slow = resolve.slicer_figures(entries("f", 0.8025, levels, None, 300e-12), "f", 0.8, 8e-3, 1e-3)
    assert not slow["tests"]["minus"]["resolved"] and slow["tests"]["minus"]["margin_ps"] is None
    wrong = resolve.slicer_figures(entries("f", 0.8025, levels, 200e-12, 300e-12, latched=(1, 1)), "f", 0.8,
                                   8e-3, 1e-3)
    assert not wrong["tests"]["minus"]["resolved"] and wrong["tests"]["plus"]["resolved"]


def test_slicer_figures_refuse_a_trip_outside_the_span_or_a_wide_bracket():
    below = entries("r", 0.7947, [0.8, 0.792, 0.796, 0.794, 0.795], 1e-10, 1e-10)
    for entry in below:
        entry["sign"] = 1
    with pytest.raises(resolve.ResolveError, match="outside"):
        resolve.slicer_figures(below, "r", 0.8, 16e-3, 1e-3)
    with pytest.raises(resolve.ResolveError, match="wide"):
        resolve.slicer_figures(entries("r", 0.795, [0.8, 0.79], 1e-10, 1e-10), "r", 0.8, 16e-3, 1e-3)
    found = entries("r", 0.7947, [0.8, 0.792, 0.796, 0.794, 0.795], 1e-10, 1e-10)
    found[-1]["level_v"] -= 0.5e-3
    with pytest.raises(resolve.ResolveError, match="off its bracket"):
        resolve.slicer_figures(found, "r", 0.8, 8e-3, 1e-3)


def mode(margins, kicks=(0.2, -0.3)):
    tests = {kind: {"resolved": margin is not None, "margin_ps": margin, "resolve_ps": None if margin is None
                    else 800 - margin} for kind, margin in zip(("minus", "plus"), margins)}
    return {"slicers": {slicer: {"tests": tests, "kickback_mv": kick} for slicer, kick in zip("rf", kicks)}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_takes_the_smallest_margin_in_either_order(order):
    modes = [mode((300.0, 250.0)), mode((420.0, 410.0), (0.1, 0.7))]
    found = resolve.summary({"low": modes[order[0]], "high": modes[order[1]]})
    assert found == {"unresolved": 0, "tests": 8, "margin_ps": 250.0, "resolve_ps": 550.0, "kickback_mv": 0.7}


def test_summary_counts_unresolved_tests_and_gives_no_margin():
    found = resolve.summary({"low": mode((None, 250.0)), "high": mode((420.0, 410.0))})
    assert found == {"unresolved": 2, "tests": 8, "kickback_mv": 0.3}
    with pytest.raises(resolve.ResolveError):
        resolve.summary({"low": mode((300.0, 250.0))} | {"high": {"slicers": {"r": {"tests": {}}}}})


@pytest.mark.parametrize("bits", [(0, 1), (1, 0)])
def test_kickback_is_the_reference_after_a_one_less_after_a_zero(bits):
    found = [{"slicer": "r", "sign": bit, "next_ref_v": 0.8 + 0.6e-3 * bit} for bit in bits * 3]
    found += [{"slicer": "f", "sign": 1, "next_ref_v": 0.9}]
    assert resolve.kickback(found, "r") == pytest.approx(0.6)
    with pytest.raises(resolve.ResolveError):
        resolve.kickback(found, "f")
    found[0]["next_ref_v"] = float("nan")
    with pytest.raises(resolve.ResolveError):
        resolve.kickback(found, "r")
