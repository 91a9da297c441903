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


# Offset walk over common modes

def test_walk_schedule_tests_follow_anchors_and_stop_clocks_between_common_modes():
    phases, cycles = receiver.walk_schedule(3, 7)
    assert [len(phase["tests"]) for phase in phases] == [7, 7, 7]
    quiet = math.ceil(receiver.QUIET_TAUS * receiver.TAP_LIMIT / PERIOD)
    running = math.ceil(receiver.RUNNING_TAUS * receiver.TAP_LIMIT / PERIOD)
    assert running > receiver.WARM_UP
    assert phases[0]["stopped"] == [] and phases[0]["tests"][0] == (running, running + 1)
    for before, after in zip(phases, phases[1:]):
        assert after["start"] == before["tests"][-1][1] + 1
        assert after["stopped"] == list(range(after["start"], after["start"] + quiet))
        assert after["tests"][0][0] == after["start"] + quiet + running
    assert all(test == anchor + 1 for phase in phases for anchor, test in phase["tests"])
    assert cycles == phases[-1]["tests"][-1][1] + 2
    with pytest.raises(ValueError):
        receiver.walk_schedule(0, 7)


def test_walk_schedule_runs_the_first_cycles_asked():
    phases, cycles = receiver.walk_schedule(2, 5, first=6)
    assert phases[0]["tests"][0] == (6, 7) and len(phases[0]["tests"]) == 5
    assert phases[1]["tests"][0][0] == receiver.walk_schedule(2, 5)[0][1]["tests"][0][0] - (
        receiver.walk_schedule(2, 5)[0][0]["tests"][0][0] - 6)
    assert cycles == phases[1]["tests"][-1][1] + 2
    with pytest.raises(ValueError):
        receiver.walk_schedule(1, 7, first=0)


def test_walk_selects_switch_only_the_nets_that_change():
    nets, switched = receiver.walk_selects([10, 34, 60], "r")
    nets = nets.split()
    assert len(nets) == 144
    assert set(switched) == {f"r_{bus}{index}" for bus in ("tap_on", "tap_off") for index in (10, 34, 60)} | {
        f"r_{bus}{index}" for bus in ("bank_on", "bank_off") for index in (1, 4, 7)}
    assert switched["r_tap_on34"] == [0, 1, 0] and switched["r_tap_off34"] == [1, 0, 1]
    assert switched["r_bank_on7"] == [0, 0, 1]
    assert nets[63 - 34] == "r_tap_on34" and nets[63 - 33] == "vss" and nets[64 + 63 - 33] == "vdd_core"
    same_bank, switched = receiver.walk_selects([10, 12], "f")
    assert "f_bank_on1" not in switched and same_bank.split()[128 + 7 - 1] == "vdd_core"


def test_select_sources_break_before_make():
    text = receiver._select_sources({"r_tap_on5": [1, 0], "r_tap_on9": [0, 1]}, [0.0, 10e-9], 1.2)
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    falling = [float(word) for word in lines["vr_tap_on5"].split("pwl(")[1].rstrip(")").split()]
    rising = [float(word) for word in lines["vr_tap_on9"].split("pwl(")[1].rstrip(")").split()]
    assert falling[::2] == pytest.approx([0.0, 10e-9, 10e-9 + receiver.EDGE])
    assert falling[1::2] == pytest.approx([1.2, 1.2, 0.0])
    assert rising[2] == pytest.approx(10e-9 + receiver.SELECT_BREAK) and rising[1::2] == pytest.approx([0, 0, 1.2])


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


def walk_waves(trips, phases, slicers=("r", "f"), step=5e-12):
    """Clocks and decisions of an ideal walk: din takes each bisection level, q follows din against the trip."""
    vdd = 1.2
    cycles = phases[-1]["tests"][-1][1] + 2
    time = np.arange(0, cycles * PERIOD, step)
    waves = {"time": time, "v(din)": np.zeros_like(time)}
    shifts = {"r": 0.5, "f": 1.0}
    for slicer in slicers:
        # the buffered clock crosses half supply 30 ps after its nominal edge
        phase_of_time = ((time - 30e-12) / PERIOD - shifts[slicer]) % 1.0
        waves[f"v(clk_{slicer})"] = np.where(phase_of_time < 0.5, vdd, 0.0)
        waves[f"v(q_{slicer})"] = np.zeros_like(time)
        waves[f"v(xslicer_{slicer}.ref)"] = np.full_like(time, 0.8)
    for index, phase in enumerate(phases):
        for slicer in slicers:
            low, high = 0.8 - 24e-3, 0.8 + 24e-3
            for anchor, test in phase["tests"]:
                level = 0.5 * (low + high)
                edge = (test + shifts[slicer]) * PERIOD
                window = (time > edge - 0.25 * PERIOD) & (time < edge + 0.25 * PERIOD)
                waves["v(din)"][window] = level
                decided = level > trips[slicer][index]
                held = (time > edge + 0.1 * PERIOD) & (time < edge + 1.1 * PERIOD)
                waves[f"v(q_{slicer})"][held] = vdd * decided
                high, low = (level, low) if decided else (high, level)
    return waves


def test_walk_trips_find_each_slicers_trip_at_each_common_mode():
    phases, _ = receiver.walk_schedule(3, 7)
    trips = {"r": [0.8031, 0.7952, 0.8100], "f": [0.7952, 0.8100, 0.8031]}
    waves = walk_waves(trips, phases)
    for slicer in ("r", "f"):
        found, drifts = receiver.walk_trips(waves, phases, slicer, 0.4e-3)
        assert found == pytest.approx(trips[slicer], abs=0.4e-3)
        assert drifts == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)


def test_walk_trips_give_the_reference_drift_over_each_bisection():
    phases, _ = receiver.walk_schedule(2, 7)
    waves = walk_waves({"r": [0.8031, 0.7952]}, phases, slicers=("r",))
    ramp = 0.8 + 1e-3 * waves["time"] / 10e-9
    _, drifts = receiver.walk_trips({**waves, "v(xslicer_r.ref)": ramp}, phases, "r", 0.4e-3)
    assert drifts == pytest.approx([1e-3 * 12 * PERIOD / 10e-9] * 2, rel=1e-3)

    # a residue that alternates from one anchor to the next is scatter, not drift
    alternating = 0.8 + 0.4e-3 * np.cos(np.pi * np.floor(waves["time"] / (2 * PERIOD)))
    _, drifts = receiver.walk_trips({**waves, "v(xslicer_r.ref)": alternating}, phases, "r", 0.4e-3)
    assert max(drifts) < 0.2e-3


def test_walk_trips_refuse_a_decision_against_the_input_or_a_missing_edge():
    phases, _ = receiver.walk_schedule(1, 7)
    waves = walk_waves({"r": [0.8031]}, phases, slicers=("r",))
    anchor, test = phases[0]["tests"][2]
    edge = (anchor + 0.5) * PERIOD
    wrong = waves["v(q_r)"].copy()
    wrong[(waves["time"] > edge + 0.1 * PERIOD) & (waves["time"] < edge + 1.1 * PERIOD)] = 1.2
    with pytest.raises(ValueError, match="anchor"):
        receiver.walk_trips({**waves, "v(q_r)": wrong}, phases, "r", 0.4e-3)
    clock = waves["v(clk_r)"].copy()
    clock[(waves["time"] > (test + 0.4) * PERIOD) & (waves["time"] < (test + 1.05) * PERIOD)] = 0.0
    with pytest.raises(ValueError, match="clock edges"):
        receiver.walk_trips({**waves, "v(clk_r)": clock}, phases, "r", 0.4e-3)
    flipped = waves["v(q_r)"].copy()
    second = (phases[0]["tests"][1][1] + 0.5) * PERIOD
    span = (waves["time"] > second + 0.1 * PERIOD) & (waves["time"] < second + 1.1 * PERIOD)
    flipped[span] = 1.2 - flipped[span]
    with pytest.raises(ValueError, match="overlap"):
        receiver.walk_trips({**waves, "v(q_r)": flipped}, phases, "r", 0.4e-3)


def test_bow_common_modes_follow_vddq():
    assert receiver.bow_common_modes(1.2) == pytest.approx((0.55, 0.825, 1.1))
    assert receiver.bow_common_modes(1.14) == pytest.approx((0.55, 0.795, 1.04))
    with pytest.raises(ValueError):
        receiver.bow_common_modes(0.6)


def test_clock_points_skip_the_stopped_cycles():
    points = receiver._clock_points(4, {1, 2}, 0.5)
    rises = [time for (time, value), (_, before) in zip(points[1:], points[:-1]) if value == "vdd" and before == 0.0]
    assert rises == pytest.approx([0.5 * PERIOD + receiver.EDGE, 3.5 * PERIOD + receiver.EDGE])
    text = receiver._pwl_text(points, 1.14).split()
    assert text[:2] == ["0.000000e+00", "0.000000"] and "1.140000" in text
    assert all(b >= a for a, b in zip([float(x) for x in text[::2]], [float(x) for x in text[2::2]]))


def test_walk_control_searches_each_slicer_within_its_own_bounds():
    phases, cycles = receiver.walk_schedule(1, 5, first=6)
    bounds = [{"r": (0.781, 0.789), "f": (0.772, 0.780)}]
    text = receiver._walk_control(phases, bounds, [0.772], ("r", "f"), cycles * PERIOD, 50e-12, ["v(din)"], [35],
                                  1.2)
    lines = text.splitlines()
    assert "let low_r = 0.781000" in lines and "let high_r = 0.789000" in lines
    assert "let low_f = 0.772000" in lines and "let high_f = 0.780000" in lines
    alters = [line for line in lines if line.startswith("alter")]
    assert len(alters) == 5 and all(line.split()[5] == "0.772000" for line in alters)
    stops = [float(line.split(">")[1]) for line in lines if line.startswith("stop when")]
    assert stops[0] == pytest.approx((7 + 0.5) * PERIOD + receiver.READ_DELAY)
