import math

import numpy as np
import pytest

from birefdq import receiver, spice

PERIOD = receiver.CLOCK_PERIOD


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

def test_aperture_tests_take_both_ends_first_then_alternate():
    tests = receiver.aperture_tests(2)
    assert tests[:4] == [("rise", "low"), ("fall", "low"), ("rise", "high"), ("fall", "high")]
    assert tests[4:] == [("rise", "middle"), ("fall", "middle")] * 2


def bracket(polarity, instant, offsets):
    return [(polarity, offset, offset < instant) for offset in offsets]


@pytest.mark.parametrize("rise, fall", [(20e-12, 30e-12), (30e-12, 20e-12)])
def test_aperture_is_the_mean_of_both_brackets(rise, fall):
    results = bracket("rise", rise, [-300e-12, 300e-12, rise - 1e-12, rise + 0.5e-12])
    results += bracket("fall", fall, [300e-12, -300e-12, fall + 1e-12, fall - 0.5e-12])
    assert receiver.aperture_from_tests(results, 2e-12) == pytest.approx((rise + fall) / 2 + 0.125e-12)


def test_aperture_refuses_decisions_against_the_step_time():
    results = bracket("rise", 20e-12, [-300e-12, 300e-12, 19e-12, 21e-12]) + bracket("fall", 20e-12, [-300e-12, 300e-12])
    results[2] = ("rise", 19e-12, False)
    results[3] = ("rise", 21e-12, True)
    with pytest.raises(ValueError, match="do not follow"):
        receiver.aperture_from_tests(results, 2e-12)


def test_aperture_refuses_an_open_or_wide_bracket():
    with pytest.raises(ValueError, match="never brackets"):
        receiver.aperture_from_tests(bracket("rise", 20e-12, [19e-12, 21e-12]), 2e-12)
    wide = bracket("rise", 20e-12, [-300e-12, 300e-12]) + bracket("fall", 20e-12, [-300e-12, 300e-12])
    with pytest.raises(ValueError, match="wide"):
        receiver.aperture_from_tests(wide, 2e-12)
    only_taken = bracket("rise", 400e-12, [-300e-12, 300e-12]) + bracket("fall", 20e-12, [19e-12, 21e-12])
    with pytest.raises(ValueError, match="never brackets"):
        receiver.aperture_from_tests(only_taken, 2e-12)
