import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from birefdq import receiver, spice

PERIOD = receiver.CLOCK_PERIOD
DELAYS = {"r": 50e-12, "f": 55e-12}


@pytest.fixture(autouse=True)
def typical(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)


# Deck text and codes

def test_fill_leaves_no_field_open():
    assert receiver.fill("v1 a 0 {vdd}\n* {note}", {"vdd": 1.2, "note": "x"}) == "v1 a 0 1.2\n* x"
    with pytest.raises(ValueError, match="stop"):
        receiver.fill("tran 1p {stop}", {"vdd": 1.2})


def test_tap_voltages_span_35_to_100_percent():
    assert receiver.tap_voltage(0, 1.2) == pytest.approx(0.42062, abs=1e-5)
    assert receiver.tap_voltage(63, 1.2) == pytest.approx(1.2)
    assert receiver.tap_voltage(1, 1.2) - receiver.tap_voltage(0, 1.2) == pytest.approx(0.012371, abs=1e-6)
    assert receiver.tap_code(0.84, 1.2) == 34
    assert receiver.tap_code(0.55, 1.2) == 10
    assert receiver.tap_code(1.1, 1.14) == 60
    for voltage in (0.3, 1.3):
        with pytest.raises(ValueError):
            receiver.tap_code(voltage, 1.2)


def test_selects_are_one_hot_in_both_polarities():
    bits = receiver.select_bits(13)
    assert [len(bits[name]) for name in receiver.SELECT_BUSES] == [64, 64, 8, 8]
    assert bits["tap_on"].index(1) == 63 - 13 and sum(bits["tap_on"]) == 1
    assert bits["tap_off"].index(0) == 63 - 13 and sum(bits["tap_off"]) == 63
    assert bits["bank_on"] == [0, 0, 0, 0, 0, 0, 1, 0]
    assert bits["bank_off"] == [1, 1, 1, 1, 1, 1, 0, 1]
    assert receiver.select_bits(63)["bank_on"][0] == 1 and receiver.select_bits(0)["tap_on"][-1] == 1


def test_select_nets_follow_the_pin_order():
    nets = receiver.select_nets(8, high="hi", low="lo").split()
    assert len(nets) == 144
    assert nets[63 - 8] == "hi" and nets.count("hi") == 1 + 63 + 1 + 7
    assert nets[64 + 63 - 8] == "lo" and nets[128 + 7 - 1] == "hi" and nets[136 + 7 - 1] == "lo"
    assert receiver.select_nets(0, high="hi", low="0").split()[63] == "hi"
    for code in (-1, 64, 3.0, True):
        with pytest.raises(ValueError):
            receiver.select_nets(code, high="hi", low="lo")


def test_select_nets_refuse_parameter_names():
    for high, low in (("vdd", "vss"), ("VDDQ", "0"), ("hi", "vdd")):
        with pytest.raises(ValueError, match="parameter"):
            receiver.select_nets(5, high=high, low=low)


# Bisection

def test_bisect_brackets_the_change_either_way_round():
    low, high = receiver.bisect(lambda x: x > 0.3, 0.0, 1.0, 1e-3)
    assert low < 0.3 <= high and high - low <= 1e-3
    low, high = receiver.bisect(lambda x: x < -0.2, -1.0, 1.0, 1e-3)
    assert low < -0.2 <= high and high - low <= 1e-3


def test_bisect_refuses_bad_input():
    with pytest.raises(ValueError, match="both ends"):
        receiver.bisect(lambda x: True, 0.0, 1.0, 1e-3)
    for low, high, tolerance in ((1.0, 0.0, 1e-3), (0.0, math.nan, 1e-3), (0.0, 1.0, 0.0)):
        with pytest.raises(ValueError):
            receiver.bisect(lambda x: x > 0.5, low, high, tolerance)


# Trip point

def test_trip_level_in_either_order():
    levels = np.linspace(0.830, 0.850, 11)
    decisions = (levels > 0.8435).astype(int)
    assert receiver.trip_level(levels, decisions) == pytest.approx(0.8430)
    assert receiver.trip_level(levels[::-1], decisions[::-1]) == pytest.approx(0.8430)


def test_trip_level_tolerates_chatter_and_refuses_garbage():
    levels = [0.840, 0.841, 0.842, 0.843]
    assert receiver.trip_level(levels, [0, 1, 0, 1]) == pytest.approx(0.8415)
    with pytest.raises(ValueError, match="overlap"):
        receiver.trip_level(levels, [1, 1, 0, 0], chatter=1e-3)
    with pytest.raises(ValueError, match="never change"):
        receiver.trip_level(levels, [0, 0, 0, 0])
    for bad_levels, bad_decisions in (([0.84, np.nan], [0, 1]), ([0.84, 0.85], [0, 2]), ([0.84], [1]),
                                      ([0.84, 0.85, 0.86], [0, 1])):
        with pytest.raises(ValueError):
            receiver.trip_level(bad_levels, bad_decisions)


def test_nonlinear_offset_is_distance_from_the_chord():
    assert receiver.nonlinear_offset([0.55, 0.84, 1.1], [1.0, 2.0, 2.9]) == pytest.approx(0.0018, abs=1e-4)
    assert receiver.nonlinear_offset([0.5, 0.8, 1.1], [0.0, 3.0, 0.0]) == pytest.approx(3.0)
    assert receiver.nonlinear_offset([1.1, 0.5, 0.8], [0.0, 0.0, -3.0]) == pytest.approx(3.0)
    assert receiver.nonlinear_offset([0.5, 0.8, 1.1], [2.0, 3.0, 6.0]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        receiver.nonlinear_offset([0.5, 0.8], [1.0, 2.0])
    with pytest.raises(ValueError):
        receiver.nonlinear_offset([0.5, 0.5, 1.1], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        receiver.nonlinear_offset([0.5, 0.8, 1.1], [1.0, np.nan, 3.0])


# Settling

def test_settling_of_a_known_exponential_from_below_and_above():
    times = np.arange(60) * PERIOD
    tau, step = 4e-9, 0.84
    expected = times[np.argmax(step * np.exp(-times / tau) < 0.5e-3)]
    rising = 0.84 - step * np.exp(-times / tau)
    falling = 0.84 + 0.5 * step * np.exp(-times / tau)
    assert receiver.settling(times, rising) == pytest.approx(expected)
    assert expected == pytest.approx(30.0e-9, abs=PERIOD)
    assert receiver.settling(times, falling) < expected
    assert receiver.settling(times + 5e-9, rising, start=5e-9) == pytest.approx(expected)


def test_time_constant_of_known_exponentials():
    times = np.arange(60) * PERIOD
    for tau in (3e-9, 6e-9):
        rising = 0.58 - 0.3 * np.exp(-times / tau)
        falling = 0.58 + 0.1 * np.exp(-times / tau)
        assert receiver.time_constant(times, rising) == pytest.approx(tau, rel=1e-6)
        assert receiver.time_constant(times + 5e-9, falling) == pytest.approx(tau, rel=1e-6)


def test_time_constant_fits_the_tail_after_an_overshoot():
    times = np.arange(80) * PERIOD
    values = 0.58 + 0.05 * np.exp(-times / 4e-9) - np.where(times < 10e-9, 0.08, 0.0)
    assert receiver.time_constant(times, values) == pytest.approx(4e-9, rel=1e-6)


def test_time_constant_refuses_bad_runs():
    times = np.arange(40) * PERIOD
    with pytest.raises(ValueError, match="last quarter"):
        receiver.time_constant(times, 0.58 - 0.3 * np.exp(-times / 30e-9))
    with pytest.raises(ValueError, match="need three"):
        receiver.time_constant(times, np.where(times < 5e-9, 0.3, 0.58))
    with pytest.raises(ValueError):
        receiver.time_constant(times, np.where(times > 1e-8, np.nan, 0.58))
    with pytest.raises(ValueError):
        receiver.time_constant(times[::-1], 0.58 - 0.3 * np.exp(-times / 3e-9))
    with pytest.raises(ValueError):
        receiver.time_constant(times, 0.58 - 0.3 * np.exp(-times / 3e-9), upper=1e-3, lower=2e-3)


def test_settling_refuses_an_unsettled_or_garbled_run():
    times = np.arange(20) * PERIOD
    with pytest.raises(ValueError, match="still moving"):
        receiver.settling(times, 0.84 * (1 - np.exp(-times / 20e-9)))
    with pytest.raises(ValueError):
        receiver.settling(times, np.full(19, 0.84))
    with pytest.raises(ValueError):
        receiver.settling(times[::-1], np.full(20, 0.84))
    with pytest.raises(ValueError):
        receiver.settling(times, np.where(times > 1e-8, np.nan, 0.84))


def test_word_clocks_round_up():
    assert receiver.word_clocks(27.5e-9) == 5
    assert receiver.word_clocks(1 / 150e6) == 1
    assert receiver.word_clocks(0.0) == 0
    for bad in (-1e-9, math.nan):
        with pytest.raises(ValueError):
            receiver.word_clocks(bad)


# Decisions at clock edges

def square_waves(bits, level_before=0.84):
    """Clock rising at (n + 0.5) periods with 50 ps edges, q following bits a quarter period later."""
    time = np.arange(0, (len(bits) + 1) * PERIOD, 5e-12)
    phase = (time / PERIOD) % 1.0
    clock = np.clip((phase - 0.5) / (50e-12 / PERIOD) + 0.5, 0, 1) * 1.2
    clock[phase < 0.25] = 1.2 * np.clip(1 - (phase[phase < 0.25]) / (50e-12 / PERIOD) + 0.5, 0, 1)
    cycle = np.floor(time / PERIOD - 0.75).astype(int)
    q = np.where(cycle >= 0, 1.2 * np.asarray(bits)[np.clip(cycle, 0, len(bits) - 1)], 0.0)
    ref = np.full_like(time, level_before)
    return {"time": time, "v(clk_r)": clock, "v(q_r)": q, "ref": ref + 1e-3 * (phase > 0.5)}


def test_decision_samples_follow_the_rising_edges():
    bits = [1, 0, 0, 1, 1]
    samples = receiver.decision_samples(square_waves(bits), signals=["ref"])
    assert list(samples["decisions"]) == bits[:len(samples["decisions"])]
    assert len(samples["decisions"]) >= 4
    assert np.allclose(samples["edges"] % PERIOD, 0.5 * PERIOD, atol=2e-12)
    assert np.allclose(samples["ref"], 0.84)


def test_decision_samples_refuse_an_incomplete_decision():
    waves = square_waves([1, 0, 1, 1])
    waves["v(q_r)"] = np.full_like(waves["time"], 0.6)
    with pytest.raises(ValueError, match="not complete"):
        receiver.decision_samples(waves)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        receiver._waves(tmp_path, ["v(clk_r)"])


# Aperture search in one transient

def test_aperture_tests_run_rise_then_fall_then_the_quartiles():
    assert receiver.aperture_tests(3, 2, 1) == ["rise", "rise", "rise", "fall", "fall", "late", "early"]
    shares = {name: -start / (end - start) for name, (start, end) in receiver.APERTURE_STEPS.items()}
    assert shares == {"rise": 0.5, "fall": 0.5, "late": 0.25, "early": 0.75}


def test_aperture_control_opens_fall_from_rise_and_the_quartiles_from_the_middle():
    tests = receiver.aperture_tests(2, 2, 2)
    text = receiver._aperture_control(tests, 0.84, 0.05, 20 * PERIOD, (-100e-12, 300e-12), 50e-12, 150e-12,
                                      20e-12, ["v(din)"], 20e-12)
    lines = text.splitlines()
    assert "let low_rise = -1.000000e-10" in lines and "let high_rise = 3.000000e-10" in lines
    opened_fall = lines.index("let low_fall = low_rise - 2.500000e-11")
    assert lines[opened_fall + 1] == "let high_fall = low_rise + 2.500000e-11"
    assert lines.index("* test 1, rise") < opened_fall < lines.index("* test 2, fall")
    assert lines.count("let middle = (low_rise + high_rise + low_fall + high_fall) / 4") == 1
    opened = lines.index("let middle = (low_rise + high_rise + low_fall + high_fall) / 4")
    assert lines.index("* test 3, fall") < opened < lines.index("* test 4, late")
    assert "let high_late = middle + 1.500000e-10" in lines and "let low_early = middle - 1.500000e-10" in lines
    alters = [line.split() for line in lines if line.startswith("alter")]
    levels = [float(level) for words in alters for level in words[4:6]]
    assert levels == pytest.approx([0.74, 0.94] * 2 + [0.94, 0.74] * 2 + [0.79, 0.99, 0.69, 0.89] * 2)
    assert sum(line == "tran 2p 3.333333e-08 0 2.000e-11" for line in lines) == 1
    assert lines.count("resume") == len(tests)

    # every step counts from slicer_r's crossing at edge 0, measured before the first test
    measured = lines.index("meas tran crossing_r when v(clk_r)=0.600000 rise=1")
    assert lines.index("tran 2p 3.333333e-08 0 2.000e-11") < measured < lines.index("* test 0, rise")
    steps = [line for line in lines if line.startswith("let step_at")]
    assert steps[0] == f"let step_at = crossing_r + {PERIOD - 10e-12:.6e} + shift"
    assert steps[3] == f"let step_at = crossing_r + {7 * PERIOD - 10e-12:.6e} + shift"


def uniform_edge_cdf(weight_cdf, edge, time):
    """Share of the weight before a step at time, the step a linear ramp of edge."""
    shifts = np.linspace(-edge / 2, edge / 2, 401)
    return float(np.mean(weight_cdf(time + shifts)))


def box_cdf(centre, width):
    return lambda time: np.clip((time - centre) / width + 0.5, 0.0, 1.0)


def triangle_cdf(centre, half):
    def cdf(time):
        x = np.clip((time - centre) / half, -1.0, 1.0)
        return np.where(x < 0, 0.5 * (1 + x) ** 2, 1 - 0.5 * (1 - x) ** 2)
    return cdf


def known_tests(weight_cdf, edge, skew=0.0):
    """Bracketing tests of each search for a slicer of known window, the fall search skew later than the rise."""
    results = []
    for name, (start, end) in receiver.APERTURE_STEPS.items():
        after = -start / (end - start)
        flip = brentq(lambda time: 1 - uniform_edge_cdf(weight_cdf, edge, time) - after, -1e-9, 1e-9, xtol=1e-16)
        flip += skew if name == "fall" else 0.0
        for offset in (flip - 100e-12, flip - 0.6e-12, flip + 0.5e-12, flip + 100e-12):
            results.append((name, offset, offset < flip, edge / 2))
    return results


@pytest.mark.parametrize("width", [30e-12, 60e-12, 120e-12])
def test_aperture_recovers_a_known_box_window(width):
    found = receiver.aperture_from_tests(known_tests(box_cdf(40e-12, width), 20e-12), 2e-12)
    assert found["window_s"] == pytest.approx(width, rel=0.1)
    assert found["delay_s"] == pytest.approx(40e-12, abs=0.5e-12)
    assert found["edge_s"] == pytest.approx(20e-12)
    if width >= 40e-12:
        assert (found["early_s"], found["late_s"]) == pytest.approx((40e-12 - width / 4, 40e-12 + width / 4),
                                                                    abs=0.5e-12)
    # half the window gives half the answer, or a refusal where the edge hides it
    if width / 2 >= 20e-12:
        half = receiver.aperture_from_tests(known_tests(box_cdf(40e-12, width / 2), 20e-12), 2e-12)
        assert half["window_s"] == pytest.approx(width / 2, rel=0.1)
    else:
        with pytest.raises(ValueError, match="cannot be told"):
            receiver.aperture_from_tests(known_tests(box_cdf(40e-12, width / 2), 20e-12), 2e-12)


def test_aperture_gives_a_triangle_the_box_of_its_quartiles():
    # quartiles of a triangle of half base h lie 0.586 h apart, those of a box of width w half w apart
    found = receiver.aperture_from_tests(known_tests(triangle_cdf(40e-12, 50e-12), 20e-12), 2e-12)
    assert found["window_s"] == pytest.approx(2 * (2 - math.sqrt(2)) * 50e-12, rel=0.1)


@pytest.mark.parametrize("skew", [10e-12, -10e-12])
def test_aperture_delay_is_the_mean_of_rise_and_fall(skew):
    found = receiver.aperture_from_tests(known_tests(box_cdf(40e-12, 60e-12), 20e-12, skew=skew), 2e-12)
    assert found["fall_s"] - found["rise_s"] == pytest.approx(skew, abs=0.5e-12)
    assert found["delay_s"] == pytest.approx(40e-12 + skew / 2, abs=0.5e-12)
    assert found["window_s"] == pytest.approx(60e-12, rel=0.1)


def test_aperture_refuses_swapped_quartiles():
    swap = {"late": "early", "early": "late"}
    results = [(swap.get(name, name), *rest) for name, *rest in known_tests(box_cdf(40e-12, 60e-12), 20e-12)]
    with pytest.raises(ValueError, match="either side"):
        receiver.aperture_from_tests(results, 2e-12)


def test_aperture_refuses_decisions_against_the_step_time():
    results = known_tests(box_cdf(40e-12, 60e-12), 20e-12)
    missed = min(offset for name, offset, taken, _ in results if name == "late" and not taken)
    results.append(("late", missed + 1e-12, True, 10e-12))
    with pytest.raises(ValueError, match="do not follow"):
        receiver.aperture_from_tests(results, 2e-12)


def test_aperture_refuses_a_missing_search_an_open_or_wide_bracket_and_bad_values():
    results = known_tests(box_cdf(40e-12, 60e-12), 20e-12)
    with pytest.raises(ValueError, match="early search never brackets"):
        receiver.aperture_from_tests([test for test in results if test[0] != "early"], 2e-12)
    with pytest.raises(ValueError, match="never brackets"):
        receiver.aperture_from_tests([test for test in results if test[0] != "rise" or test[2]], 2e-12)
    wide = [test for test in results if test[0] != "fall" or abs(test[1] - 40e-12) > 50e-12]
    with pytest.raises(ValueError, match="wide"):
        receiver.aperture_from_tests(wide, 2e-12)
    garbled = [(name, float("nan") if name == "late" else offset, taken, spread)
               for name, offset, taken, spread in results]
    with pytest.raises(ValueError):
        receiver.aperture_from_tests(garbled, 2e-12)


def test_box_window_takes_the_edge_out_and_refuses_a_window_it_hides():
    assert receiver.box_window(30e-12, 20e-12) == pytest.approx(60e-12)
    # a box as long as the edge gives a triangle, whose quartiles lie (2 - sqrt 2) of it apart
    assert receiver.box_window((2 - math.sqrt(2)) * 20e-12 + 1e-18, 20e-12) == pytest.approx(20e-12, rel=1e-3)
    # between one and two edges the quartiles sit on the trapezoid's ends
    width = receiver.box_window(15e-12, 20e-12)
    assert 20e-12 < width < 40e-12
    quartiles = [brentq(lambda time: uniform_edge_cdf(box_cdf(0.0, width), 20e-12, time) - share, -1e-9, 1e-9,
                        xtol=1e-16) for share in (0.25, 0.75)]
    assert quartiles[1] - quartiles[0] == pytest.approx(15e-12, rel=1e-3)
    for spread, edge in ((10e-12, 20e-12), (0.0, 20e-12), (float("nan"), 20e-12), (20e-12, -1e-12)):
        with pytest.raises(ValueError):
            receiver.box_window(spread, edge)


def step_waves(tests, offsets, decisions, centre=0.84, overdrive=0.05, edge=20e-12):
    """Clock rising at (n + 0.5) periods, q holding decision n from a quarter period after edge n, and din
    stepping for test j at offsets[j] after edge 2j + 1 from the level it took 0.05 period after edge 2j."""
    time = np.arange(0, (2 * len(tests) + 1) * PERIOD, 1e-12)
    waves = square_waves(decisions)
    clock = np.interp(time, waves["time"], waves["v(clk_r)"])
    cycle = np.floor(time / PERIOD - 0.75).astype(int)
    q = np.where(cycle >= 0, 1.2 * np.asarray(decisions)[np.clip(cycle, 0, len(decisions) - 1)], 0.0)
    din = np.full_like(time, centre)
    for index, (name, offset) in enumerate(zip(tests, offsets)):
        start, end = (centre + overdrive * level for level in receiver.APERTURE_STEPS[name])
        step = (2 * index + 1.5) * PERIOD + offset
        inside = time >= (2 * index + 0.55) * PERIOD
        din[inside] = (start + (end - start) * np.clip((time - step) / edge + 0.5, 0, 1))[inside]
    return {"time": time, "v(clk_r)": clock, "v(q_r)": q, "v(din)": din}


def test_aperture_offsets_read_each_step_against_its_clock_edge():
    tests, offsets = ["rise", "fall", "late", "early"], [30e-12, -20e-12, 70e-12, 5e-12]
    decisions = [0, 1, 1, 1, 0, 0, 0, 1]
    found = receiver.aperture_offsets(step_waves(tests, offsets, decisions), tests, 0.84, 0.05)
    assert [test[0] for test in found] == tests
    assert [test[2] for test in found] == [True, False, False, True]
    assert [test[1] for test in found] == pytest.approx(offsets, abs=0.2e-12)
    assert [test[3] for test in found] == pytest.approx([10e-12] * 4, abs=0.2e-12)


def test_aperture_offsets_refuse_a_wrong_start_or_a_missing_step():
    tests, offsets = ["rise", "fall"], [30e-12, -20e-12]
    with pytest.raises(ValueError, match="starting level"):
        receiver.aperture_offsets(step_waves(tests, offsets, [1, 1, 1, 1]), tests, 0.84, 0.05)
    waves = step_waves(tests, offsets, [0, 1, 1, 1])
    waves["v(din)"][waves["time"] > 2.2 * PERIOD] = 0.84
    with pytest.raises(ValueError, match="crossed"):
        receiver.aperture_offsets(waves, tests, 0.84, 0.05)
    with pytest.raises(ValueError, match="edges"):
        receiver.aperture_offsets(step_waves(tests, offsets, [0, 1, 1, 1]), tests * 2, 0.84, 0.05)
    garbled = step_waves(tests, offsets, [0, 1, 1, 1])
    garbled["v(din)"][4000] = float("nan")
    with pytest.raises(ValueError):
        receiver.aperture_offsets(garbled, tests, 0.84, 0.05)


COMPARATOR = """* behavioural slicer whose window is a known box or triangle
vclk clk_r 0 pulse(0 {vdd} {clock_delay} 60p 60p {clock_high} {clock_period})
vdin din_source 0 {din_source}
rdin din_source din 24
cpad din 0 200f
vweight weight 0 pulse(0 1 {weight_delay} {weight_rise} {weight_rise} {weight_top} {clock_period})
bsum 0 sum i = (v(din) - {threshold}) * v(weight)
csum sum 0 1p
sclear sum 0 clear 0 gate
vclear clear 0 pulse(0 1 {clear_delay} 5p 5p 200p {clock_period})
bsign sign 0 v = {vdd} * (0.5 + 0.5 * tanh(1e4 * v(sum)))
shold sign q_r hold 0 gate
vhold hold 0 pulse(0 1 {hold_delay} 5p 5p 20p {clock_period})
cq q_r 0 1p
.model gate sw vt=0.5 vh=0.2 ron=1 roff=1e12
.control
{control}
.endc
.end
"""


def comparator_deck(delay, rise, top, lag=100e-12):
    """Deck maker in place of the slicer's, the window's weight rising over rise, flat for top and falling.

    The clock lags its nominal edge by lag, as it does behind the bench's clock buffer.
    """
    def deck(folder, stop, din, code_r, both=False, control=None):
        crossing = PERIOD / 2 + lag + 30e-12
        start = crossing + delay - rise - top / 2
        end = start + 2 * rise + top
        return receiver.fill(COMPARATOR, {
            "vdd": 1.2, "clock_delay": f"{PERIOD / 2 + lag:.6e}", "clock_high": f"{PERIOD / 2 - receiver.EDGE:.6e}",
            "clock_period": f"{PERIOD:.6e}", "din_source": din, "weight_delay": f"{start:.6e}",
            "weight_rise": f"{rise:.6e}", "weight_top": f"{top:.6e}",
            "threshold": f"{receiver.tap_voltage(code_r, 1.2):.6f}", "hold_delay": f"{end + 10e-12:.6e}",
            "clear_delay": f"{end + 60e-12:.6e}", "control": control})
    return deck


@pytest.mark.parametrize("rise, top, window", [(1e-12, 59e-12, 60e-12), (50e-12, 0.01e-12, 58.6e-12)])
def test_aperture_bench_finds_a_behavioural_window(tmp_path, monkeypatch, rise, top, window):
    monkeypatch.setattr(receiver, "_tran_deck", comparator_deck(70e-12, rise, top))
    found = receiver.slicer_aperture(tmp_path)
    assert found["window_ps"] == pytest.approx(1e12 * window, rel=0.1)
    assert found["delay_ps"] == pytest.approx(70.0, abs=2.0)
    assert found["early_ps"] < found["delay_ps"] < found["late_ps"]


@pytest.mark.parametrize("lag", [-50e-12, 250e-12])
def test_aperture_search_follows_the_measured_clock_crossing(tmp_path, monkeypatch, lag):
    # 70 ps after a clock 250 ps late lay past the end of the old span from the nominal edge
    monkeypatch.setattr(receiver, "_tran_deck", comparator_deck(70e-12, 1e-12, 59e-12, lag=lag))
    found = receiver.slicer_aperture(tmp_path)
    assert found["delay_ps"] == pytest.approx(70.0, abs=2.0)


def test_aperture_bench_refuses_a_flip_before_its_span(tmp_path, monkeypatch):
    monkeypatch.setattr(receiver, "_tran_deck", comparator_deck(-70e-12, 1e-12, 59e-12))
    with pytest.raises(ValueError, match="rise search never brackets"):
        receiver.slicer_aperture(tmp_path)


# Offset walk

def test_walk_schedule_tests_follow_anchors_after_the_first_cycles():
    tests, cycles = receiver.walk_schedule(5, 6)
    assert tests == [(6, 7), (8, 9), (10, 11), (12, 13), (14, 15)]
    assert cycles == tests[-1][1] + 2
    for rounds, first in ((0, 6), (5, 0)):
        with pytest.raises(ValueError):
            receiver.walk_schedule(rounds, first)


NETLIST = """* cells
.subckt other a b
xm_in_d a b a a sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt slicer din clk q vdd vss
xm_in_d mid_d din tail vss sg13_lv_nmos w=6u l=0.13u ; note
xm_big a b c vss sg13_lv_nmos w=6u l=0.13u ng=2
xc_cancel clk ref cap_cmim w=2u l=2u
.ends slicer
"""


def test_edits_touch_only_the_slicer():
    removed = receiver.without_device("xc_cancel")(NETLIST)
    assert "xc_cancel" not in removed and removed.count("xm_in_d") == 2
    shifted = receiver.shifted_device("xm_in_d", 0.01)(NETLIST)
    assert "xm_in_d mid_d din tail vss sg13_lv_nmos_shifted w=6u l=0.13u delvto=0.01" in shifted
    assert "xm_in_d a b a a sg13_lv_nmos w=1u" in shifted
    assert ".subckt sg13_lv_nmos_shifted" in shifted and "sg13g2_lv_nmos_psp" in shifted
    copied = receiver.chained(receiver.copied_cell("slicer_nominal"), receiver.shifted_device("xm_in_d", 0.01))(NETLIST)
    assert ".subckt slicer_nominal" in copied and copied.count("sg13_lv_nmos_shifted w=6u") == 1


def test_edits_refuse_missing_or_unsuitable_devices():
    with pytest.raises(ValueError, match="not found"):
        receiver.without_device("xm_none")(NETLIST)
    with pytest.raises(ValueError, match="one-finger"):
        receiver.shifted_device("xm_big", 0.01)(NETLIST)
    with pytest.raises(ValueError, match="slicer subcircuit"):
        receiver.without_device("xm_in_d")(NETLIST.replace(".ends slicer", ".ends"))


def walk_waves(trips, tests, slicers=("r", "f"), step=5e-12):
    """Clocks and decisions of an ideal walk: din takes each bisection level, q follows din against the trip."""
    vdd = 1.2
    cycles = tests[-1][1] + 2
    time = np.arange(0, cycles * PERIOD, step)
    waves = {"time": time, "v(din)": np.zeros_like(time)}
    shifts = {"r": 0.5, "f": 1.0}
    for slicer in slicers:
        # the buffered clock crosses half supply 30 ps after its nominal edge
        phase_of_time = ((time - 30e-12) / PERIOD - shifts[slicer]) % 1.0
        waves[f"v(clk_{slicer})"] = np.where(phase_of_time < 0.5, vdd, 0.0)
        waves[f"v(q_{slicer})"] = np.zeros_like(time)
        waves[f"v(xslicer_{slicer}.ref)"] = np.full_like(time, 0.8)
    for slicer in slicers:
        low, high = 0.8 - 24e-3, 0.8 + 24e-3
        for anchor, test in tests:
            level = 0.5 * (low + high)
            edge = (test + shifts[slicer]) * PERIOD
            window = (time > edge - 0.25 * PERIOD) & (time < edge + 0.25 * PERIOD)
            waves["v(din)"][window] = level
            decided = level > trips[slicer]
            held = (time > edge + 0.1 * PERIOD) & (time < edge + 1.1 * PERIOD)
            waves[f"v(q_{slicer})"][held] = vdd * decided
            high, low = (level, low) if decided else (high, level)
    return waves


def test_walk_trips_find_each_slicers_trip():
    tests, _ = receiver.walk_schedule(7, 8)
    for trips in ({"r": 0.8031, "f": 0.7952}, {"r": 0.7952, "f": 0.8031}):
        waves = walk_waves(trips, tests)
        for slicer in ("r", "f"):
            found, drift = receiver.walk_trips(waves, tests, slicer, 0.4e-3)
            assert found == pytest.approx(trips[slicer], abs=0.4e-3)
            assert drift == pytest.approx(0.0, abs=1e-9)


def test_walk_trips_give_the_reference_drift_over_the_bisection():
    tests, _ = receiver.walk_schedule(7, 8)
    waves = walk_waves({"r": 0.8031}, tests, slicers=("r",))
    ramp = 0.8 + 1e-3 * waves["time"] / 10e-9
    _, drift = receiver.walk_trips({**waves, "v(xslicer_r.ref)": ramp}, tests, "r", 0.4e-3)
    assert drift == pytest.approx(1e-3 * 12 * PERIOD / 10e-9, rel=1e-3)

    # a residue that alternates from one anchor to the next is scatter, not drift
    alternating = 0.8 + 0.4e-3 * np.cos(np.pi * np.floor(waves["time"] / (2 * PERIOD)))
    _, drift = receiver.walk_trips({**waves, "v(xslicer_r.ref)": alternating}, tests, "r", 0.4e-3)
    assert drift < 0.2e-3


def test_walk_trips_refuse_a_decision_against_the_input_or_a_missing_edge():
    tests, _ = receiver.walk_schedule(7, 8)
    waves = walk_waves({"r": 0.8031}, tests, slicers=("r",))
    anchor, test = tests[2]
    edge = (anchor + 0.5) * PERIOD
    wrong = waves["v(q_r)"].copy()
    wrong[(waves["time"] > edge + 0.1 * PERIOD) & (waves["time"] < edge + 1.1 * PERIOD)] = 1.2
    with pytest.raises(ValueError, match="anchor"):
        receiver.walk_trips({**waves, "v(q_r)": wrong}, tests, "r", 0.4e-3)
    clock = waves["v(clk_r)"].copy()
    clock[(waves["time"] > (test + 0.4) * PERIOD) & (waves["time"] < (test + 1.05) * PERIOD)] = 0.0
    with pytest.raises(ValueError, match="clock edges"):
        receiver.walk_trips({**waves, "v(clk_r)": clock}, tests, "r", 0.4e-3)
    flipped = waves["v(q_r)"].copy()
    second = (tests[1][1] + 0.5) * PERIOD
    span = (waves["time"] > second + 0.1 * PERIOD) & (waves["time"] < second + 1.1 * PERIOD)
    flipped[span] = 1.2 - flipped[span]
    with pytest.raises(ValueError, match="overlap"):
        receiver.walk_trips({**waves, "v(q_r)": flipped}, tests, "r", 0.4e-3)


def test_bow_common_modes_follow_vddq():
    assert receiver.bow_common_modes(1.2) == pytest.approx((0.55, 0.825, 1.1))
    assert receiver.bow_common_modes(1.14) == pytest.approx((0.55, 0.795, 1.04))
    with pytest.raises(ValueError):
        receiver.bow_common_modes(0.6)


def test_clock_points_rise_every_cycle_at_their_shift():
    points = receiver._clock_points(4, 0.5)
    rises = [time for (time, value), (_, before) in zip(points[1:], points[:-1]) if value == "vdd" and before == 0.0]
    assert rises == pytest.approx([(cycle + 0.5) * PERIOD + receiver.EDGE for cycle in range(4)])
    late = receiver._clock_points(2, 1.0)
    assert late[2][0] == pytest.approx(PERIOD + receiver.EDGE)
    text = receiver._pwl_text(points, 1.14).split()
    assert text[:2] == ["0.000000e+00", "0.000000"] and "1.140000" in text
    assert all(b >= a for a, b in zip([float(x) for x in text[::2]], [float(x) for x in text[2::2]]))


def corner_times(corners, crossings):
    """Times and levels of din's corners, given each clock's crossing at the reference cycle."""
    return [(sum(weight * crossings[slicer] for slicer, weight in weights.items()) + seconds, level)
            for weights, seconds, level in corners]


def level_at(points, time):
    """The level din holds at a time between its corners, or None on a ramp."""
    for (start, level), (end, next_level) in zip(points[:-1], points[1:]):
        if start <= time < end:
            return level if level == next_level else None
    return points[-1][1]


def slot(points, level):
    """First and last time at which din holds level."""
    times = [time for time, value in points if value == level]
    return times[0], times[-1]


# the clocks' crossings at cycle 5 as the walk measures them, slicer_f's half a period after slicer_r's
CROSSINGS = {"r": 5.5 * PERIOD + 95e-12, "f": 6.0 * PERIOD + 97e-12}


@pytest.mark.parametrize("delays", [{"r": 40e-12, "f": 90e-12}, {"r": 90e-12, "f": 40e-12}])
def test_walk_din_centres_each_level_on_its_own_sampling_instant(delays):
    points = corner_times(receiver.walk_din(7, 5, delays, ("r", "f"), 0.772), CROSSINGS)
    assert all(later[0] > earlier[0] for earlier, later in zip(points[:-1], points[1:]))
    quarter = PERIOD / 4
    instants = {slicer: CROSSINGS[slicer] + 2 * PERIOD + delays[slicer] for slicer in ("r", "f")}
    # the two levels meet halfway, which takes half of any overlap from each
    overlap = max(0.0, instants["r"] + quarter - (instants["f"] - quarter))
    for slicer in ("r", "f"):
        instant = instants[slicer]
        assert level_at(points, instant) == f"level_{slicer}"
        start, end = slot(points, f"level_{slicer}")
        assert min(instant - start, end - instant) == pytest.approx(quarter - 50e-12 - overlap / 2, abs=1e-15)
        assert level_at(points, instant - PERIOD) == 0.772

    # each slot's outer edge is a quarter period from its own instant
    assert points[2][0] == pytest.approx(CROSSINGS["r"] + 2 * PERIOD + delays["r"] - quarter + 50e-12, abs=1e-15)
    assert points[-2][0] == pytest.approx(CROSSINGS["f"] + 2 * PERIOD + delays["f"] + quarter - 50e-12, abs=1e-15)


def test_walk_din_follows_each_sampling_delay():
    delays = {"r": 40e-12, "f": 60e-12}
    before = corner_times(receiver.walk_din(7, 5, delays, ("r", "f"), 0.772), CROSSINGS)
    later = {slicer: value + 100e-12 for slicer, value in delays.items()}
    moved = corner_times(receiver.walk_din(7, 5, later, ("r", "f"), 0.772), CROSSINGS)
    assert [b - a for (a, _), (b, _) in zip(before[1:], moved[1:])] == pytest.approx([100e-12] * 6, abs=1e-15)

    # one slicer's delay moves its own outer edge, and the shared edge by half
    for slicer, outer in (("r", slice(1, 3)), ("f", slice(5, 7))):
        alone = corner_times(receiver.walk_din(7, 5, {**delays, slicer: delays[slicer] + 100e-12}, ("r", "f"),
                                               0.772), CROSSINGS)
        shifts = [b - a for (a, _), (b, _) in zip(before, alone)]
        assert shifts[outer] == pytest.approx([100e-12] * 2, abs=1e-15)
        assert shifts[3:5] == pytest.approx([50e-12] * 2, abs=1e-15)
        other = slice(5, 7) if slicer == "r" else slice(1, 3)
        assert shifts[other] == pytest.approx([0.0] * 2, abs=1e-15)


def test_walk_din_without_slicer_f_returns_to_the_anchor():
    points = corner_times(receiver.walk_din(7, 5, {"r": 60e-12}, ("r",), 0.772), CROSSINGS)
    assert [level for _, level in points] == [0.772, 0.772, "level_r", "level_r", 0.772]
    start, end = slot(points, "level_r")
    instant = CROSSINGS["r"] + 2 * PERIOD + 60e-12
    assert instant - start == pytest.approx(PERIOD / 4 - 50e-12) and end - instant == pytest.approx(PERIOD / 4 - 50e-12)


def test_trip_din_holds_the_level_a_period_around_the_sampling_instant():
    for delay in (30e-12, 130e-12):
        points = corner_times(receiver.trip_din(4, 2, delay, 0.5), CROSSINGS)
        instant = CROSSINGS["r"] + 2 * PERIOD + delay
        start, end = slot(points, "level")
        assert instant - start == pytest.approx(PERIOD / 2 - 50e-12) and end - instant == pytest.approx(
            PERIOD / 2 - 50e-12)
    early = corner_times(receiver.trip_din(4, 2, 30e-12, 0.5), CROSSINGS)
    late = corner_times(receiver.trip_din(4, 2, 130e-12, 0.5), CROSSINGS)
    assert [b - a for (a, _), (b, _) in zip(early[1:], late[1:])] == pytest.approx([100e-12] * 4, abs=1e-15)


def test_sampling_delays_refuse_a_missing_or_garbled_delay():
    assert receiver.sampling_delays({"r": 50e-12, "f": 0.0}, ("r", "f")) == {"r": 50e-12, "f": 0.0}
    assert receiver.sampling_delays({"r": np.float64(50e-12)}, ("r",)) == {"r": 50e-12}
    for delays in (None, {"r": 50e-12}, {"r": 50e-12, "f": float("nan")}, {"r": 50e-12, "f": "50p"},
                   {"r": 50e-12, "f": True}, {"r": -1e-12, "f": 50e-12}, {"r": 50e-12, "f": 260e-12}):
        with pytest.raises(ValueError):
            receiver.sampling_delays(delays, ("r", "f"))


def test_corner_expressions_name_the_crossings():
    assert receiver.corner_expression({}, 0.0) == "0.000000e+00"
    assert receiver.corner_expression({"f": 1.0}, 1e-9) == "crossing_f + 1.000000e-09"
    assert receiver.corner_expression({"r": 0.5, "f": 0.5}, -2e-10) == "(crossing_r + crossing_f) / 2 + -2.000000e-10"
    for weights in ({"r": 2.0}, {"r": 0.3, "f": 0.7}, {"x": 1.0}):
        with pytest.raises(ValueError):
            receiver.corner_expression(weights, 0.0)


def test_walk_control_searches_each_slicer_within_its_own_bounds():
    tests, cycles = receiver.walk_schedule(5, 6)
    bounds = {"r": (0.781, 0.789), "f": (0.772, 0.780)}
    text = receiver._walk_control(tests, bounds, 0.772, ("r", "f"), cycles * PERIOD, 50e-12, ["v(din)"], [35], 1.2,
                                  {"r": 40e-12, "f": 90e-12})
    lines = text.splitlines()
    assert "let low_r = 0.781000" in lines and "let high_r = 0.789000" in lines
    assert "let low_f = 0.772000" in lines and "let high_f = 0.780000" in lines
    alters = [line for line in lines if line.startswith("alter")]
    assert len(alters) == 5 and all(line.split()[5] == "0.772000" and line.split()[-2] == "0.772000"
                                    for line in alters)
    assert alters[0].split()[4:18:2] == [f"$&corner{index}" for index in range(7)]

    # the crossings of cycle 5 are measured after both clocks' edges there and before the first alter
    measures = ["meas tran crossing_r when v(clk_r)=0.600000 rise=6",
                "meas tran crossing_f when v(clk_f)=0.600000 rise=6"]
    assert [lines.index(line) for line in measures] == sorted(lines.index(line) for line in measures)
    assert lines.index("tran 2p 2.833333e-08 0 5.000e-11") < lines.index(measures[0])
    assert lines.index(measures[1]) < lines.index(alters[0])
    assert f"stop when time > {6.5 * PERIOD:.6e}" in lines
    assert f"let corner2 = crossing_r + {2 * PERIOD + 40e-12 - PERIOD / 4 + 50e-12:.6e}" in lines
    assert f"let corner4 = (crossing_r + crossing_f) / 2 + {2 * PERIOD + 65e-12 + 50e-12:.6e}" in lines
    assert f"let corner6 = crossing_f + {2 * PERIOD + 90e-12 + PERIOD / 4 + 50e-12:.6e}" in lines

    stops = [float(line.split(">")[1]) for line in lines if line.startswith("stop when")]
    assert stops[1] == pytest.approx((7 + 0.5) * PERIOD + receiver.READ_DELAY)
    assert stops[2] == pytest.approx((7 + 1.0) * PERIOD + receiver.READ_DELAY)
    assert sum(line.startswith("tran ") for line in lines) == 1 and lines.count("resume") == 11

    # without slicer_f, din holds the anchor level in its slot
    alone = receiver._walk_control(tests, {"r": bounds["r"]}, 0.772, ("r",), cycles * PERIOD, 50e-12, ["v(din)"],
                                   [35], 1.2, {"r": 40e-12})
    assert "level_f" not in alone and "q_f" not in alone and "crossing_f" not in alone


def test_trip_control_places_each_test_from_the_measured_crossing():
    text, count = receiver._trip_control(0.5, 0.55, 0.5, 3, 30 * PERIOD, 50e-12, ["v(din)"], 60e-12)
    lines = text.splitlines()
    assert count == 5 and lines.count("resume") == 5 and sum(line.startswith("tran ") for line in lines) == 1
    measured = lines.index("meas tran crossing_r when v(clk_r)=0.600000 rise=3")
    assert lines.index(f"stop when time > {3 * PERIOD:.6e}") < measured < lines.index("* test 0, low")
    # test 1 sits in cycle 6, four periods after the measured one
    test = lines.index("* test 1, high")
    assert lines[test + 4] == f"let corner2 = crossing_r + {4 * PERIOD + 60e-12 - PERIOD / 2 + 50e-12:.6e}"
    assert lines[test + 6] == f"let corner4 = crossing_r + {4 * PERIOD + 60e-12 + PERIOD / 2 + 50e-12:.6e}"


def test_walk_kickback_reads_the_reference_ahead_of_each_anchor():
    tests, _ = receiver.walk_schedule(7, 3)
    waves = walk_waves({"r": 0.8031}, tests, slicers=("r",))
    # 5 mV of steady kickback on the tap, with 2 mV left at the start that halves every cycle
    cycle = np.floor(waves["time"] / PERIOD - 0.5)
    waves["v(xslicer_r.ref)"] = 0.8 + 5e-3 - 2e-3 * 0.5 ** np.clip(cycle, 0, None)
    held = receiver.walk_kickback(waves, tests, "r", 0.8)
    anchors = [anchor for anchor, _ in tests]
    assert held == pytest.approx([5.0 - 2.0 * 0.5 ** (anchor - 1) for anchor in anchors], abs=1e-6)
    later = [2.0 * 0.5 ** (anchor - 1) for anchor in anchors[1:]]
    assert receiver.preset_departure(held) == pytest.approx(0.5 - np.mean(later), abs=1e-6)
    assert receiver.preset_departure([1.0, 0.0, 0.0, 0.0]) == pytest.approx(1.0)
    assert receiver.preset_departure([0.0, 1.0, 1.0]) == pytest.approx(1.0)
    for garbled in ([1.0, 2.0], [1.0, float("nan"), 2.0]):
        with pytest.raises(ValueError):
            receiver.preset_departure(garbled)


def test_kickback_estimate_follows_the_table_and_the_nearest_walk():
    tap_v = {code: receiver.tap_voltage(code, 1.2) for code in range(64)}
    shares, values = zip(*receiver.KICKBACK_MV)
    at = {code: float(np.interp(tap_v[code] / 1.2, shares, values)) for code in (10, 35, 36, 55)}
    assert at[10] == pytest.approx(10.52, abs=0.01) and at[55] == pytest.approx(10.75, abs=0.01)
    assert receiver.kickback_estimate(36, 1.2, {}) == pytest.approx(at[36])
    walks = {10: {"kickback_mv": 2 * at[10]}, 55: {"kickback_mv": 0.5 * at[55]}, 35: {"kickback_mv": None}}
    assert receiver.kickback_estimate(20, 1.2, walks) == pytest.approx(2 * float(
        np.interp(tap_v[20] / 1.2, shares, values)))
    assert receiver.kickback_estimate(36, 1.2, walks) == pytest.approx(0.5 * at[36])
    # a tie goes to the lower tap, whichever order the walks came in
    tied = {40: {"kickback_mv": 1.0}, 30: {"kickback_mv": 2.0}}
    assert receiver.kickback_estimate(35, 1.2, tied) == pytest.approx(receiver.kickback_estimate(
        35, 1.2, {30: {"kickback_mv": 2.0}, 40: {"kickback_mv": 1.0}}))
    assert receiver.kickback_estimate(35, 1.2, tied) == pytest.approx(
        at[35] * 2.0 / float(np.interp(tap_v[30] / 1.2, shares, values)))


def test_walk_cpu_reads_a_finished_walk_or_gives_zero(tmp_path):
    (tmp_path / "done").mkdir()
    (tmp_path / "done" / "cpu_s").write_text("12.5\n")
    (tmp_path / "garbled").mkdir()
    (tmp_path / "garbled" / "cpu_s").write_text("twelve\n")
    assert receiver.walk_cpu(tmp_path / "done") == 12.5
    assert receiver.walk_cpu(tmp_path / "garbled") == 0.0 and receiver.walk_cpu(tmp_path / "none") == 0.0


def fake_walk_run(monkeypatch, calls, miss):
    """offset_walk on a fake ngspice: tap voltages, waves and trips, with a miss when miss(folder) holds."""
    def run(deck, folder, expect=()):
        calls.append((Path(folder).name, deck))
        values = spice.Values({name: 0.5 + 0.01 * index for index, name in enumerate(expect)})
        values.cpu_s = 10.0
        return values

    def trips(waves, tests, slicer, resolution):
        if miss(waves["folder"]):
            raise ValueError("decisions never change, so the trip lies outside the ramp")
        return 0.502, 0.0

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(receiver, "_waves", lambda folder, vectors: {"folder": Path(folder).name})
    monkeypatch.setattr(receiver, "walk_trips", trips)
    monkeypatch.setattr(receiver, "walk_kickback", lambda waves, tests, slicer, tap: [5.0, 5.1, 4.9, 5.0])


def test_offset_walk_gives_each_slicers_offset_and_fails_on_a_miss(tmp_path, monkeypatch):
    calls = []
    fake_walk_run(monkeypatch, calls, lambda folder: folder == "miss")
    found = receiver.offset_walk(tmp_path / "walk", (0.55,), delays=DELAYS)
    deck = calls[0][1]
    assert found["codes"] == [10] and found["tap_v"] == [pytest.approx(0.5)] and found["cpu_s"] == 10.0
    assert found["offset_mv"] == {"r": pytest.approx([2.0]), "f": pytest.approx([2.0])}
    assert found["kickback_mv"]["f"] == pytest.approx([5.0])
    first_read = PERIOD * (receiver.WALK_FIRST + 1.5) + receiver.READ_DELAY
    assert f"stop when time > {first_read:.6e}" in deck and "xslicer_f " in deck
    level = receiver.tap_voltage(10, 1.2)
    assert f"let low_r = {level - 24e-3:.6f}" in deck and f"let high_f = {level + 24e-3:.6f}" in deck
    with pytest.raises(ValueError, match="never change"):
        receiver.offset_walk(tmp_path / "miss", (0.55,), delays=DELAYS)
    with pytest.raises(ValueError, match="one common mode"):
        receiver.offset_walk(tmp_path / "two", (0.55, 0.85), delays=DELAYS)
    assert len(calls) == 2


def test_offset_walk_centres_a_narrow_search_and_keeps_the_anchor_deep(tmp_path, monkeypatch):
    calls = []
    fake_walk_run(monkeypatch, calls, lambda folder: False)
    receiver.offset_walk(tmp_path / "walk", (0.55,), span=4e-3, resolution=0.25e-3, anchor_below=24e-3,
                         centre_mv={"r": [1.5], "f": [-2.5]}, delays=DELAYS)
    deck = calls[0][1]
    level = receiver.tap_voltage(10, 1.2)
    assert f"let low_r = {level + 1.5e-3 - 4e-3:.6f}" in deck and f"let high_f = {level - 2.5e-3 + 4e-3:.6f}" in deck
    assert deck_line(deck, "vdin ") == f"vdin din_source 0 pwl(0 {level - 24e-3:.6f})"
    assert sum(line.startswith("alter ") for line in deck.splitlines()) == 5
    for centre in ({"r": [1.5], "f": [float("nan")]}, {"r": [1.5], "f": [1.0, 2.0]}):
        with pytest.raises(ValueError):
            receiver.offset_walk(tmp_path / "bad", (0.55,), centre_mv=centre, delays=DELAYS)


def test_offset_walk_presets_the_first_tap(tmp_path, monkeypatch):
    calls = []
    fake_walk_run(monkeypatch, calls, lambda folder: False)
    receiver.offset_walk(tmp_path / "walk", (0.55,), preset_v=0.5467, first=3, delays=DELAYS)
    assert ".ic v(tap10)=0.546700" in calls[0][1]
    receiver.offset_walk(tmp_path / "none", (0.55,), delays=DELAYS)
    assert ".ic v(" not in calls[1][1]
    monkeypatch.setattr(receiver, "walk_kickback", lambda waves, tests, slicer, tap: [4.0, 5.1, 4.9, 5.0])
    with pytest.raises(ValueError, match="preset"):
        receiver.offset_walk(tmp_path / "off", (0.55,), preset_v=0.5467, first=3, delays=DELAYS)


def deck_line(deck, start):
    return next(line for line in deck.splitlines() if line.startswith(start))


def test_slicer_offset_walks_each_common_mode_in_a_transient_of_its_own(tmp_path, monkeypatch):
    calls = []
    fake_walk_run(monkeypatch, calls, lambda folder: False)
    modes = (0.55, 0.85, 1.1)
    codes = [receiver.tap_code(level, 1.2) for level in modes]
    levels = [receiver.tap_voltage(code, 1.2) for code in codes]
    found = receiver.common_mode_walks(tmp_path / "walk", modes, delays=DELAYS)
    assert [name for name, _ in calls] == ["mode_0", "mode_1", "mode_2"]
    assert found["codes"] == codes and found["slicer_codes"] == {"r": codes, "f": codes}
    assert found["offset_mv"] == {"r": pytest.approx([2.0] * 3), "f": pytest.approx([2.0] * 3)}
    assert found["cpu_s"] == 30.0 and not found["retried"]

    # each deck selects its own tap from the start, preset to the kickback, the first from the table
    for (_, deck), code in zip(calls, codes):
        assert receiver.select_nets(code, high="vdd_core", low="vss") in deck_line(deck, "xslicer_f ")
        assert "vr_tap_on" not in deck and "vf_tap_on" not in deck
    expected = receiver.kickback_estimate(codes[0], 1.2, {})
    assert f".ic v(tap{codes[0]})={levels[0] + 1e-3 * expected:.6f}" in calls[0][1]
    first_read = PERIOD * (receiver.PRESET_FIRST + 1.5) + receiver.READ_DELAY
    assert all(f"stop when time > {first_read:.6e}" in deck for _, deck in calls)
    # the later ones scale it by the 5 mV the fake measured
    expected = receiver.kickback_estimate(codes[2], 1.2, {codes[1]: {"kickback_mv": 5.0}})
    assert f".ic v(tap{codes[2]})={levels[2] + 1e-3 * expected:.6f}" in calls[2][1]

    # the first over the whole span, the later ones around the 2 mV found before, anchored as deep
    assert f"let low_r = {levels[0] - 24e-3:.6f}" in calls[0][1]
    for (_, deck), level in zip(calls[1:], levels[1:]):
        assert f"let low_r = {level + 2e-3 - receiver.FOLLOW_SPAN:.6f}" in deck
        assert f"let high_f = {level + 2e-3 + receiver.FOLLOW_SPAN:.6f}" in deck
        assert deck_line(deck, "vdin ") == f"vdin din_source 0 pwl(0 {level - 24e-3:.6f})"

    # common modes on one tap are refused
    with pytest.raises(ValueError, match="share a tap"):
        receiver.common_mode_walks(tmp_path / "shared", (0.55, 0.545), delays=DELAYS)


def test_common_mode_walks_walk_a_missed_common_mode_again_from_the_dc_tap(tmp_path, monkeypatch):
    calls = []
    fake_walk_run(monkeypatch, calls, lambda folder: folder == "mode_1")
    (tmp_path / "walk" / "mode_1").mkdir(parents=True)
    (tmp_path / "walk" / "mode_1" / "cpu_s").write_text("10.0\n")
    found = receiver.common_mode_walks(tmp_path / "walk", (0.55, 0.85, 1.1), delays=DELAYS)
    assert [name for name, _ in calls] == ["mode_0", "mode_1", "mode_1_whole", "mode_2"]
    level = receiver.tap_voltage(receiver.tap_code(0.85, 1.2), 1.2)
    whole = calls[2][1]
    assert "* no preset" in whole and f"let high_r = {level + 24e-3:.6f}" in whole
    first_read = (receiver.CLOCK_PERIOD * (receiver.WALK_FIRST + 1.5) + receiver.READ_DELAY)
    assert f"stop when time > {first_read:.6e}" in whole
    assert found["retried"] and found["cpu_s"] == 40.0
    assert found["offset_mv"]["r"] == pytest.approx([2.0] * 3)

    # one that misses over the whole span too runs over twice the span, and a miss there is an error
    calls.clear()
    fake_walk_run(monkeypatch, calls, lambda folder: folder in ("mode_1", "mode_1_whole"))
    found = receiver.common_mode_walks(tmp_path / "wide", (0.55, 0.85, 1.1), delays=DELAYS)
    assert [name for name, _ in calls] == ["mode_0", "mode_1", "mode_1_whole", "mode_1_wide", "mode_2"]
    wide = calls[3][1]
    assert f"let low_r = {level - 48e-3:.6f}" in wide and f"let high_f = {level + 48e-3:.6f}" in wide
    assert f"stop when time > {first_read:.6e}" in wide and "* no preset" in wide
    assert found["retried"] and found["offset_mv"]["f"] == pytest.approx([2.0] * 3)
    fake_walk_run(monkeypatch, calls, lambda folder: folder.startswith("mode_1"))
    with pytest.raises(ValueError, match="never change"):
        receiver.common_mode_walks(tmp_path / "again", (0.55, 0.85, 1.1), delays=DELAYS)


def test_slicer_offset_gives_the_offsets_of_one_or_both_slicers(monkeypatch):
    asked = {}

    def walks(folder, common_modes, both=True, *, delays):
        asked.update(both=both, delays=delays)
        return {"offset_mv": {"r": [1.0, 2.0], "f": [3.0, 4.0]}}
    monkeypatch.setattr(receiver, "common_mode_walks", walks)
    assert receiver.slicer_offset("unused", (0.55, 0.84), delays=DELAYS) == [1.0, 2.0]
    assert asked == {"both": False, "delays": DELAYS}
    assert receiver.slicer_offset("unused", (0.55, 0.84), both=True, delays=DELAYS) == {"r": [1.0, 2.0],
                                                                                        "f": [3.0, 4.0]}


# each slicer at its own tap

def test_walked_codes_are_the_common_modes_or_each_slicers_own():
    assert receiver.walked_codes((0.55,), ("r", "f"), 1.2) == {"r": [10], "f": [10]}
    assert receiver.walked_codes((1.1,), ("r",), 1.2) == {"r": [55]}
    assert receiver.walked_codes((0.55,), ("r", "f"), 1.2, {"r": [35], "f": [37]}) == {"r": [35], "f": [37]}
    assert receiver.walked_codes((0.55,), ("r",), 1.2, {"r": [36]}) == {"r": [36]}
    for codes in ({"r": [35]}, {"r": [35], "f": [37, 38]}, {"r": [35], "f": []}, {"r": [35], "f": [64]},
                  {"r": [35], "f": [True]}, [35, 37]):
        with pytest.raises(ValueError):
            receiver.walked_codes((0.55,), ("r", "f"), 1.2, codes)
    for modes in ((), (0.55, 1.1)):
        with pytest.raises(ValueError, match="one common mode"):
            receiver.walked_codes(modes, ("r", "f"), 1.2)


def test_preset_lines_start_each_tap():
    assert receiver.preset_lines({"r": [35], "f": [37]}, None) == "* no preset"
    assert receiver.preset_lines({"r": [10], "f": [10]}, 0.5467) == ".ic v(tap10)=0.546700"
    assert receiver.preset_lines({"r": [37], "f": [35]}, {"r": 0.87, "f": 0.85}).splitlines() == [
        ".ic v(tap35)=0.850000", ".ic v(tap37)=0.870000"]
    for preset in ({"r": 0.85}, {"r": 0.85, "f": float("nan")}):
        with pytest.raises(ValueError):
            receiver.preset_lines({"r": [35], "f": [37]}, preset)
    with pytest.raises(ValueError):
        receiver.preset_lines({"r": [35], "f": [35]}, {"r": 0.85, "f": 0.86})


@pytest.mark.parametrize("codes", [{"r": 35, "f": 37}, {"r": 37, "f": 35}])
def test_offset_walk_holds_each_slicer_at_its_own_code(tmp_path, monkeypatch, codes):
    calls = []
    fake_walk_run(monkeypatch, calls, lambda folder: False)
    found = receiver.offset_walk(tmp_path / "walk", (0.55,), codes={slicer: [code] for slicer, code in codes.items()},
                                 preset_v={"r": 0.861, "f": 0.872}, first=6, delays=DELAYS)
    deck = calls[0][1]
    for slicer, code in codes.items():
        line = next(line for line in deck.splitlines() if line.startswith(f"xslicer_{slicer} "))
        assert line.split()[66:210] == receiver.select_nets(code, high="vdd_core", low="vss").split()
    assert f".ic v(tap{codes['r']})=0.861000" in deck and f".ic v(tap{codes['f']})=0.872000" in deck
    assert "print tap35_v" in deck and "print tap37_v" in deck
    # the fake prints tap35_v then tap37_v at 0.50 and 0.51 V, each trip at 0.502 V
    taps = {35: 0.5, 37: 0.51}
    assert found["slicer_codes"] == {slicer: [code] for slicer, code in codes.items()}
    assert found["slicer_tap_v"] == {slicer: [pytest.approx(taps[code])] for slicer, code in codes.items()}
    assert found["codes"] == [codes["r"]] and found["tap_v"] == [pytest.approx(taps[codes["r"]])]
    assert found["offset_mv"]["r"] == pytest.approx([1e3 * (0.502 - taps[codes["r"]])])
    assert found["offset_mv"]["f"] == pytest.approx([1e3 * (0.502 - taps[codes["f"]])])


def test_offset_walk_refuses_missing_or_wrong_length_codes(tmp_path, monkeypatch):
    calls = []
    fake_walk_run(monkeypatch, calls, lambda folder: False)
    for codes in ({"r": [35]}, {"r": [35], "f": [36, 37]}, {"r": [35, 36], "f": [36, 37], "x": [1, 2]}):
        with pytest.raises(ValueError):
            receiver.offset_walk(tmp_path / "walk", (0.55,), codes=codes, delays=DELAYS)
    assert calls == []
