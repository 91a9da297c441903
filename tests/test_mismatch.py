from pathlib import Path

import numpy as np
import pytest

from birefdq import logic, mismatch, receiver, spice
from birefdq.model import LinkModel

VDDQ = 1.2
TAP_V = np.array([receiver.tap_voltage(code, VDDQ) for code in range(64)])


# seed and common modes

def test_seed_from_environment():
    assert mismatch.sample_seed({"SIGNOFF_SEED": "17"}) == 17
    assert mismatch.sample_seed({"SIGNOFF_SEED": " 3\n"}) == 3
    assert mismatch.sample_seed({}) is None
    assert mismatch.sample_seed({"SIGNOFF_SEED": ""}) is None


@pytest.mark.parametrize("text", ["x", "1.5", "0", "-2"])
def test_garbled_seed_fails(text):
    with pytest.raises(mismatch.BenchError):
        mismatch.sample_seed({"SIGNOFF_SEED": text})


def test_common_modes_follow_vddq_around_the_eye_centre():
    assert mismatch.common_modes(1.2, 0.856) == pytest.approx((0.55, 1.1))
    assert mismatch.common_modes(1.26, 0.9) == pytest.approx((0.55, 1.16))
    for centre in (0.5, 1.15, float("nan")):
        with pytest.raises(mismatch.BenchError):
            mismatch.common_modes(1.2, centre)


# pad table

def pad_sweep(ohm=60.0, vddq=VDDQ):
    volts = np.arange(-0.2, vddq + 0.3 + 1e-9, 0.02)
    return volts, -(vddq - volts) / ohm


def test_termination_known_answer():
    volts, amps = pad_sweep(60.0)
    assert mismatch.termination_ohm(volts, amps, VDDQ) == pytest.approx(60.0, rel=1e-9)
    volts, amps = pad_sweep(30.0)
    assert mismatch.termination_ohm(volts, amps, VDDQ) == pytest.approx(30.0, rel=1e-9)


def test_pad_table_checks():
    volts, amps = pad_sweep(60.0)
    table = mismatch.check_pad(volts, amps, [370e-15, 380e-15, 390e-15], VDDQ)
    assert table["ohm"] == pytest.approx(60.0)
    assert table["f"] == pytest.approx(380e-15)

    # a current of the wrong sign pushes the pad down instead of terminating it
    with pytest.raises(mismatch.BenchError):
        mismatch.check_pad(volts, -amps, [380e-15], VDDQ)
    with pytest.raises(mismatch.BenchError):
        mismatch.check_pad(*pad_sweep(120.0), [380e-15], VDDQ)
    with pytest.raises(mismatch.BenchError):
        mismatch.check_pad(volts[:5], amps[:5], [380e-15], VDDQ)
    with pytest.raises(mismatch.BenchError):
        mismatch.check_pad(volts[volts < 1.0], amps[volts < 1.0], [380e-15], VDDQ)
    with pytest.raises(mismatch.BenchError):
        mismatch.check_pad(volts, np.where(volts > 0.5, np.nan, amps), [380e-15], VDDQ)
    with pytest.raises(mismatch.BenchError):
        mismatch.check_pad(volts, amps, [-1e-15], VDDQ)
    with pytest.raises(mismatch.BenchError):
        mismatch.check_pad(volts, amps, [], VDDQ)


class FakeRun:
    """Stands in for spice.run: writes a file the deck would write and returns its printed values."""

    def __init__(self, name, text, values):
        self.name, self.text, self.values = name, text, values
        self.decks = []

    def __call__(self, deck, folder, expect=(), timeout=None):
        self.decks.append(deck)
        (folder / self.name).write_text(self.text)
        values = spice.Values(self.values)
        missing = [name for name in expect if name not in values]
        if missing:
            raise spice.SimulationError(f"no value printed for {missing}")
        values.cpu_s = 1.0
        return values


def test_pad_table_from_its_deck(tmp_path, monkeypatch):
    volts, amps = pad_sweep(48.0)
    text = "\n".join(f"{volt:.6e} {amp:.6e}" for volt, amp in zip(volts, amps))
    fake = FakeRun("iv.txt", text, {"pad_done": 1, "c_pad0": 3e-13, "c_pad1": 4e-13, "c_pad2": 5e-13})
    monkeypatch.setattr(spice, "run", fake)
    table = mismatch.pad_table(tmp_path)
    assert table["ohm"] == pytest.approx(48.0, rel=1e-6)
    assert table["f"] == pytest.approx(4e-13)
    assert "vpu_code4 pu_code4 0 1.2" in fake.decks[0] and "dc vpad -0.2 1.5 0.02" in fake.decks[0]


def test_pad_table_garbled_file_fails(tmp_path, monkeypatch):
    fake = FakeRun("iv.txt", "0.0 1.0 2.0\n0.1 1.0 2.0\n", {"pad_done": 1, "c_pad0": 3e-13, "c_pad1": 4e-13,
                                                         "c_pad2": 5e-13})
    monkeypatch.setattr(spice, "run", fake)
    with pytest.raises(spice.SimulationError):
        mismatch.pad_table(tmp_path)


def test_pad_table_missing_capacitance_fails(tmp_path, monkeypatch):
    volts, amps = pad_sweep(60.0)
    text = "\n".join(f"{volt:.6e} {amp:.6e}" for volt, amp in zip(volts, amps))
    monkeypatch.setattr(spice, "run", FakeRun("iv.txt", text, {"pad_done": 1, "c_pad0": 3e-13}))
    with pytest.raises(spice.SimulationError):
        mismatch.pad_table(tmp_path)


# read pulses

def pulse_data(shift=0.0):
    time = np.linspace(0, mismatch.STOP, 4001)
    victim = 0.5 + 0.6 * np.exp(-0.5 * ((time - 1.5e-9 - shift) / 0.3e-9) ** 2)
    return {"time": time, "victim": victim, "neighbour1": 0.5 + 0.01 * (time > 2e-9) * (time < 3e-9),
            "neighbour3": np.full(time.size, 0.5)}


def test_pulse_channel_known_answer():
    channel = mismatch.pulse_channel(pulse_data(), launch=0.55e-9)
    assert channel["base_v"] == pytest.approx(0.5, abs=1e-5)
    assert channel["t"][0] == pytest.approx(-0.55e-9)
    assert np.allclose(np.diff(channel["t"]), mismatch.GRID)
    peak = channel["t"][np.argmax(channel["victim"])]
    assert peak == pytest.approx(1.5e-9 - 0.55e-9, abs=mismatch.GRID)
    assert channel["victim"].max() == pytest.approx(1.1, abs=1e-3)
    assert channel["neighbours"][0].max() == pytest.approx(0.01, abs=1e-5)
    assert np.abs(channel["neighbours"][1]).max() == pytest.approx(0.0, abs=1e-5)


def test_pulse_channel_short_run_fails():
    data = pulse_data()
    short = {name: values[:2000] for name, values in data.items()}
    with pytest.raises(mismatch.BenchError):
        mismatch.pulse_channel(short, launch=0.55e-9)


def test_read_pulses_through_the_deck(tmp_path, monkeypatch):
    data = pulse_data()
    text = "\n".join(" ".join(f"{data['time'][index]:.6e} {data[name][index]:.6e}"
                              for name in ("victim", "neighbour1", "neighbour3")) for index in range(data["time"].size))
    fake = FakeRun("pulses.txt", text, {"read_done": 1})
    monkeypatch.setattr(spice, "run", fake)
    volts, amps = pad_sweep(60.0)
    pad = {"v": volts, "a": amps, "f": 3.8e-13}
    channel = mismatch.read_pulses(tmp_path, pad)
    assert channel["t"][0] == pytest.approx(-(mismatch.LAUNCH + mismatch.EDGE / 2))
    deck = fake.decks[0]
    assert "chan3" in deck and "tran 1p 2.0000e-08 0 2.500e-11" in deck
    assert deck.count("pwl(v(") == 3 and "cend_v v_near2 0 3.8000e-13" in deck


# offsets over common mode

WALK = {"codes": {"r": [55, 10, 33], "f": [55, 10, 35]},
        "tap_v": {"r": [1.098, 0.542, 0.826], "f": [1.098, 0.542, 0.838]},
        "offset_mv": {"r": [12.0, -1.0, 3.0], "f": [6.0, 6.0, -4.0]}}


def test_offset_curve_sorts_and_shifts_by_half_the_offset():
    modes, offsets = mismatch.offset_curve(WALK, "r")
    assert modes == pytest.approx([0.542 - 0.0005, 0.826 + 0.0015, 1.098 + 0.006])
    assert list(offsets) == [-1.0, 3.0, 12.0]
    modes, offsets = mismatch.offset_curve(WALK, "f")
    assert modes == pytest.approx([0.542 + 0.003, 0.838 - 0.002, 1.098 + 0.003])
    assert list(offsets) == [6.0, -4.0, 6.0]


def test_offset_at_known_answers():
    curve = (np.array([0.5, 0.8, 1.1]), np.array([0.0, 3.0, 12.0]))
    assert mismatch.offset_at(curve, 0.65) == pytest.approx(1.5)
    assert mismatch.offset_at(curve, 0.95) == pytest.approx(7.5)
    assert mismatch.offset_at(curve, 0.8) == pytest.approx(3.0)
    # beyond the ends the end pieces go on
    assert mismatch.offset_at(curve, 0.4) == pytest.approx(-1.0)
    assert mismatch.offset_at(curve, 1.2) == pytest.approx(15.0)
    with pytest.raises(mismatch.BenchError):
        mismatch.offset_at(curve, float("nan"))


def test_offset_curve_refuses_one_common_mode():
    with pytest.raises(mismatch.BenchError):
        mismatch.offset_curve({"tap_v": {"r": [0.8]}, "offset_mv": {"r": [1.0]}}, "r")
    with pytest.raises(mismatch.BenchError):
        mismatch.offset_curve({"tap_v": {"r": [0.8, 0.8]}, "offset_mv": {"r": [1.0, 1.0]}}, "r")


def test_cancelled_offset_is_the_mean_at_the_inner_levels():
    curve = (np.array([0.5, 0.8, 1.1]), np.array([0.0, 3.0, 12.0]))
    assert mismatch.training_offset(curve, 1.1, 0.5) == pytest.approx(6.0)
    assert mismatch.training_offset(curve, 0.5, 1.1) == pytest.approx(6.0)
    line = (np.array([0.5, 1.1]), np.array([0.0, 6.0]))
    assert mismatch.training_offset(line, 1.0, 0.6) == pytest.approx(mismatch.offset_at(line, 0.8))


def test_ladder_must_match_the_walk():
    tap_v = np.array(TAP_V)
    walk = {"codes": {"r": [10, 33], "f": [10, 36]},
            "tap_v": {"r": [tap_v[10] + 0.05e-3, tap_v[33] - 0.05e-3], "f": [tap_v[10] + 0.05e-3, tap_v[36]]}}
    mismatch.check_ladder(tap_v, walk)
    for slicer in mismatch.SLICERS:
        off = {name: list(values) for name, values in walk["tap_v"].items()}
        off[slicer][1] += 0.5e-3
        with pytest.raises(mismatch.BenchError):
            mismatch.check_ladder(tap_v, {"codes": walk["codes"], "tap_v": off})


def walk_result(codes, offsets, cpu_s=1.0):
    """What offset_walk returns for one common mode, each slicer at its own code."""
    return {"codes": [codes["r"]], "tap_v": [float(TAP_V[codes["r"]])], "cpu_s": cpu_s,
            "slicer_codes": {slicer: [code] for slicer, code in codes.items()},
            "slicer_tap_v": {slicer: [float(TAP_V[code])] for slicer, code in codes.items()},
            "offset_mv": {slicer: [value] for slicer, value in offsets.items()}}


def test_walk_delays_come_from_the_corners_parameters(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "MODEL_PARAMETERS", tmp_path / "model_typical.json")
    (tmp_path / "model_typical.json").write_text('{"slicer": {"delay_ps": 49.5}}')
    (tmp_path / "model_fast.json").write_text('{"slicer": {"delay_ps": 35.0}}')
    assert mismatch.walk_delays("typical") == {"r": pytest.approx(49.5e-12), "f": pytest.approx(49.5e-12)}
    assert mismatch.walk_delays("fast") == {"r": pytest.approx(35e-12), "f": pytest.approx(35e-12)}
    (tmp_path / "model_odd.json").write_text('{"slicer": {"delay_ps": "fifty"}}')
    (tmp_path / "model_late.json").write_text('{"slicer": {"delay_ps": 400.0}}')
    (tmp_path / "model_none.json").write_text('{"slicer": {}}')
    for name in ("slow", "odd", "late", "none"):
        with pytest.raises(mismatch.BenchError, match="delay"):
            mismatch.walk_delays(name)


def test_walks_take_the_delays_of_the_corner(monkeypatch):
    asked = []
    monkeypatch.setattr(mismatch, "walk_delays", lambda name: asked.append(name) or {"r": 61e-12, "f": 61e-12})

    def walk(folder, common_modes, both, options, codes, delays, **search):
        assert delays == {"r": 61e-12, "f": 61e-12}
        return walk_result({"r": codes["r"][0], "f": codes["f"][0]}, {"r": 1.0, "f": 2.0})
    monkeypatch.setattr(receiver, "offset_walk", walk)
    mismatch.walk_codes("unused", [10], {})
    assert asked == ["typical"]


def test_walk_without_both_slicers_fails(monkeypatch):
    monkeypatch.setattr(receiver, "offset_walk", lambda folder, common_modes, both, options, **search: walk_result(
        {"r": 10, "f": 10}, {"r": 1.0}))
    with pytest.raises(mismatch.BenchError):
        mismatch.walk_codes("unused", [10], {})


def test_walk_at_another_code_fails(monkeypatch):
    for codes in ({"r": 11, "f": 11}, {"r": 10, "f": 11}, {"r": 11, "f": 10}):
        monkeypatch.setattr(receiver, "offset_walk", lambda folder, common_modes, both, options, **search: walk_result(
            codes, {"r": 1.0, "f": 2.0}))
        with pytest.raises(mismatch.BenchError):
            mismatch.walk_codes("unused", [10], {})


# trips at the stored taps

def fake_walks(calls, searches=None):
    def walk(folder, common_modes, both, options, codes, **search):
        code = receiver.tap_code(common_modes[0], VDDQ)
        assert codes == {"r": [code], "f": [code]}
        calls.append(code)
        if searches is not None:
            searches.append(search)
        return walk_result({"r": code, "f": code}, {"r": 1.0 + code, "f": -1.0 - code}, 2.0)
    return walk


def test_walks_gathered_in_the_order_asked(monkeypatch):
    calls, walks = [], {}
    monkeypatch.setattr(receiver, "offset_walk", fake_walks(calls))
    assert mismatch.walk_codes("unused", [55, 10, 33], walks) == 6.0
    table = mismatch.gathered(walks, {"r": [55, 10, 33], "f": [10, 55]})
    assert table["codes"] == {"r": [55, 10, 33], "f": [10, 55]}
    assert table["tap_v"]["r"][1] == pytest.approx(TAP_V[10]) and table["tap_v"]["f"][1] == pytest.approx(TAP_V[55])
    assert table["offset_mv"] == {"r": [56.0, 11.0, 34.0], "f": [-11.0, -56.0]}
    with pytest.raises(mismatch.BenchError):
        mismatch.gathered(walks, {"r": [55, 12], "f": [10]})


def test_common_modes_search_the_whole_span(monkeypatch):
    searches = []
    monkeypatch.setattr(receiver, "offset_walk", fake_walks([], searches))
    mismatch.walk_codes("unused", [10, 33], {})
    assert [search["span"] for search in searches] == [mismatch.WALK_SPAN] * 2
    assert all("centre_mv" not in search for search in searches)


def test_walks_skip_codes_walked_for_both_slicers(monkeypatch):
    calls, walks = [], {}
    monkeypatch.setattr(receiver, "offset_walk", fake_walks(calls))
    mismatch.walk_codes("unused", [10, 55], walks)
    walks[33] = {"tap_v": float(TAP_V[33]), "offset_mv": {"r": 2.0}, "kickback_mv": None, "cpu_s": 0.0,
                 "retried": False}
    assert mismatch.walk_codes("unused", [10, 33, 55], walks) == 2.0
    assert calls == [10, 55, 33] and walks[33]["offset_mv"] == {"r": 2.0, "f": -34.0}


# inner levels

class PatternModel:
    """Levels 0.5 + 0.4 b[n] + 0.1 b[n - 1] at each slicer's own edges, taking bit n."""

    def sampling(self, slicer, setting):
        return {"bit_offset": 0}

    def levels(self, bits, slicer, setting, periodic=False):
        edges = np.arange(0 if slicer == "r" else 1, bits.size, 2)
        return 0.5 + 0.4 * bits[edges] + 0.1 * bits[(edges - 1) % bits.size]


@pytest.mark.parametrize("slicer", ["r", "f"])
def test_inner_levels_known_answer(slicer):
    upper, lower = mismatch.inner_levels(PatternModel(), slicer, 0)
    assert upper == pytest.approx(0.9)
    assert lower == pytest.approx(0.6)


def test_held_setting_lies_in_the_typical_eye():
    model = LinkModel.from_dict(logic.load_parameters())
    mismatch.check_setting(model, mismatch.HELD["setting"])
    with pytest.raises(mismatch.BenchError):
        mismatch.check_setting(model, mismatch.HELD["setting"] - 24)


def test_model_inputs_replace_only_the_sample_parts():
    typical = logic.load_parameters()
    channel = {"t": [0.0, 1.0], "victim": [0.5, 0.6], "base_v": 0.5, "neighbours": [[0.0, 0.0]], "cpu_s": 3.0}
    curves = {"r": (np.array([0.5, 1.1]), np.array([1.0, 2.0])), "f": (np.array([0.6, 1.0]), np.array([-1.0, 0.0]))}
    inputs = mismatch.model_inputs(typical, channel, TAP_V, curves)
    assert inputs["channel"]["victim"] == [0.5, 0.6] and "cpu_s" not in inputs["channel"]
    assert inputs["channel"]["strobe_arrival_s"] == typical["channel"]["strobe_arrival_s"]
    assert inputs["dqs_path"] == typical["dqs_path"] and inputs["driver"] == typical["driver"]
    assert inputs["slicer"]["offset_mv"]["f"] == {"common_mode_v": [0.6, 1.0], "offset_mv": [-1.0, 0.0]}
    assert inputs["ladder"]["tap_v"][34] == pytest.approx(TAP_V[34])
    assert "generated_by" not in inputs and typical["channel"]["victim"] != [0.5, 0.6]
    kept = mismatch.model_inputs(typical, channel, TAP_V)
    assert kept["slicer"]["offset_mv"] == typical["slicer"]["offset_mv"]
    broken = dict(typical)
    del broken["ladder"]
    with pytest.raises(mismatch.BenchError):
        mismatch.model_inputs(broken, channel, TAP_V, curves)


def test_flagged_training_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "train", lambda *args, **kwargs: {"flags": ["threshold:rail_r_upper"], "failures": []})
    with pytest.raises(mismatch.BenchError, match="rail_r_upper"):
        mismatch.train({}, tmp_path, 3)


# figures

def test_larger_magnitude_in_both_orders():
    assert mismatch.larger_magnitude([3.0, -5.0]) == 5.0
    assert mismatch.larger_magnitude([-5.0, 3.0]) == 5.0
    assert mismatch.larger_magnitude([4.0, 2.0]) == 4.0
    assert mismatch.larger_magnitude([2.0, 4.0]) == 4.0
    with pytest.raises(mismatch.BenchError):
        mismatch.larger_magnitude([])
    with pytest.raises(mismatch.BenchError):
        mismatch.larger_magnitude([1.0, float("nan")])


def test_ladder_volts_between_taps():
    assert mismatch.ladder_volts(TAP_V, 34) == pytest.approx(TAP_V[34])
    assert mismatch.ladder_volts(TAP_V, 34.25) == pytest.approx(0.75 * TAP_V[34] + 0.25 * TAP_V[35])


def test_slicer_figures_known_answer_and_parts():
    step = TAP_V[1] - TAP_V[0]
    curve = (np.array([0.55, 0.85, 1.1]), np.array([0.0, 4.0, 6.0]))
    inner = (1.0, 0.7)
    cancelled = 0.5 * (mismatch.offset_at(curve, 1.0) + mismatch.offset_at(curve, 0.7))
    centre = TAP_V[34] + 0.3 * step
    trip = TAP_V[34] + 0.5e-3 + 1e-3 * mismatch.offset_at(curve, centre)
    tracks = {"upper": 53.4, "lower": 15.0}
    figures = mismatch.slicer_figures(trip, centre, 34, tracks, TAP_V, curve, inner)
    assert figures["threshold_error_mv"] == pytest.approx(1e3 * (trip - centre))
    assert figures["raw_offset_mv"] == pytest.approx(mismatch.offset_at(curve, centre))
    assert figures["cancelled_offset_mv"] == pytest.approx(cancelled)
    assert figures["midpoint_code"] == pytest.approx(34.2)
    assert figures["rounding_mv"] == pytest.approx(-0.2e3 * step)
    assert figures["pattern_mv"] == pytest.approx(1e3 * (0.85 - centre))
    assert figures["estimate_mv"] == pytest.approx(1e3 * (TAP_V[34] + 0.2 * step - 0.85) + cancelled)
    assert figures["offset_bow_mv"] == pytest.approx(mismatch.offset_at(curve, centre) - cancelled)
    assert figures["transistor_mv"] == pytest.approx(0.5)
    parts = sum(figures[name] for name in ("rounding_mv", "estimate_mv", "pattern_mv", "offset_bow_mv",
                                           "transistor_mv"))
    assert parts == pytest.approx(figures["threshold_error_mv"])
    assert figures["bow_mv"] == pytest.approx(receiver.nonlinear_offset(*curve))
    assert figures["rail"] == 0
    upper = np.interp(1.0 - 1e-3 * mismatch.offset_at(curve, 1.0), TAP_V, np.arange(64))
    assert figures["upper_median_code"] == pytest.approx(upper)
    assert figures["lower_median_code"] < figures["upper_median_code"]


def test_slicer_figures_count_rails_and_go_without_tracks():
    curve = (np.array([0.55, 0.85, 1.1]), np.array([0.0, 0.0, 0.0]))
    figures = mismatch.slicer_figures(0.85, 0.85, 34, {"upper": 61.5, "lower": 1.8}, TAP_V, curve, (1.0, 0.7))
    assert figures["rail"] == 2
    figures = mismatch.slicer_figures(0.85, 0.85, 34, None, TAP_V, curve, (1.0, 0.7))
    assert "rounding_mv" not in figures and figures["threshold_error_mv"] == pytest.approx(0.0)


def outcome(error_r, error_f, offset_r=1.0, offset_f=-2.0):
    curve = (np.array([0.55, 0.85, 1.1]), np.array([0.0, 0.0, 0.0]))
    figures = {}
    for slicer, error, offset in (("r", error_r, offset_r), ("f", error_f, offset_f)):
        figures[slicer] = mismatch.slicer_figures(0.85 + 1e-3 * error, 0.85, 34, {"upper": 53.0, "lower": 15.0},
                                                  TAP_V, (curve[0], curve[1] + offset), (1.0, 0.7))
    walk = {"tap_v": {"r": [0.542, 0.826, 1.098], "f": [0.542, 0.838, 1.098]},
            "offset_mv": {"r": [0.0, 1.0, 2.0], "f": [0.0, -1.0, -2.0]}}
    return {"figures": figures, "pad": {"ohm": 60.0}, "walk": walk, "centres": {"r": 0.85, "f": 0.85},
            "middle": {"r": 34, "f": 35},
            "trip_v": {"r": 0.85, "f": 0.85}, "cpu": {"read": 1.0, "walk": 2.0}, "simulated": {"read": 0.5}}


def printed(found):
    lines = []
    mismatch.report(found, say=lines.append)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


@pytest.mark.parametrize("errors", [(-12.0, 4.0), (4.0, -12.0)])
def test_report_prints_the_worse_slicer_as_a_magnitude(errors):
    values = printed(outcome(*errors))
    assert values["threshold_error_mv"] == pytest.approx(12.0)
    assert values["r_threshold_error_mv"] == pytest.approx(errors[0])
    assert values["f_threshold_error_mv"] == pytest.approx(errors[1])
    assert values["raw_offset_mv"] == pytest.approx(2.0)
    assert values["cpu_s"] == pytest.approx(3.0)
    assert values["rail_count"] == 0
    assert values["moved_taps"] == 1


# searches around expectations and preset starts

def offset_walks(calls, searches, offsets):
    """Fake walks whose offsets come from offsets[code], with the kickback each measured."""
    def walk(folder, common_modes, both, options, codes, **search):
        calls.append(codes["r"][0] if codes["r"] == codes["f"] else (codes["r"][0], codes["f"][0]))
        searches.append(search)
        result = walk_result({slicer: codes[slicer][0] for slicer in mismatch.SLICERS},
                             {slicer: offsets[codes[slicer][0]][slicer] for slicer in mismatch.SLICERS}, 3.0)
        result["kickback_mv"] = {"r": [5.0], "f": [5.2]}
        return result
    return walk


def test_common_modes_start_from_the_expected_kickback(monkeypatch):
    calls, searches, walks = [], [], {}
    offsets = {10: {"r": 2.0, "f": -3.0}, 35: {"r": 4.0, "f": -4.0}, 55: {"r": 9.0, "f": -6.0}}
    monkeypatch.setattr(receiver, "offset_walk", offset_walks(calls, searches, offsets))
    assert mismatch.walk_codes("unused", [10, 35, 55], walks, tap_v=TAP_V) == 9.0
    assert calls == [10, 35, 55]
    assert [search["span"] for search in searches] == [mismatch.WALK_SPAN] * 3
    assert [search["first"] for search in searches] == [receiver.PRESET_FIRST] * 3
    assert all("centre_mv" not in search for search in searches)
    # the first preset comes from the table, the next ones from the table scaled by what the walks measured
    table = {code: receiver.kickback_estimate(code, VDDQ, {}) for code in (10, 35, 55)}
    assert searches[0]["preset_v"] == pytest.approx(TAP_V[10] + 1e-3 * table[10])
    assert searches[1]["preset_v"] == pytest.approx(TAP_V[35] + 1e-3 * table[35] * 5.1 / table[10])
    assert searches[2]["preset_v"] == pytest.approx(TAP_V[55] + 1e-3 * table[55] * 5.1 / table[35])
    assert walks[10]["kickback_mv"] == pytest.approx(5.1) and not walks[10]["retried"]


def test_a_preset_walk_that_starts_off_is_walked_again_from_the_dc_tap(monkeypatch):
    calls, searches = [], []
    found = offset_walks(calls, searches, {34: {"r": 1.0, "f": -2.0}})

    def walk(folder, common_modes, both, options, **search):
        result = found(folder, common_modes, both, options, **search)
        if "preset_v" in search:
            raise ValueError("the preset reference was 0.50 mV from its steady kickback at the first anchor")
        return result
    monkeypatch.setattr(receiver, "offset_walk", walk)
    walks = {}
    assert mismatch.walk_codes("unused", [34], walks, tap_v=TAP_V) == 3.0
    assert calls == [34, 34] and "preset_v" not in searches[1]
    assert searches[1]["first"] == receiver.WALK_FIRST and searches[1]["span"] == mismatch.WALK_SPAN
    assert walks[34]["retried"]


# middle common mode at each slicer's own tap, and the retrained taps

MIDDLE = {34: {"r": 1.5, "f": -2.5}, 35: {"r": 1.0, "f": -2.0}, 36: {"r": 0.5, "f": -1.0}, 37: {"r": 0.2, "f": -0.6}}


@pytest.mark.parametrize("taps", [{"r": 35, "f": 37}, {"r": 37, "f": 35}])
def test_own_taps_in_one_walk_from_each_slicers_alone_kickback(monkeypatch, taps):
    calls, searches = [], []
    monkeypatch.setattr(receiver, "offset_walk", offset_walks(calls, searches, {**MIDDLE, 10: {"r": 2.0, "f": -3.0}}))
    walks = {}
    mismatch.walk_codes("unused", [10], walks, tap_v=TAP_V)
    assert mismatch.walk_own_taps("unused", taps, walks, TAP_V) == 3.0
    assert calls == [10, (taps["r"], taps["f"])]
    for slicer, code in taps.items():
        assert walks[code]["offset_mv"] == {slicer: MIDDLE[code][slicer]}
        assert walks[code]["kickback_mv"] is None and walks[code]["tap_v"] == pytest.approx(TAP_V[code])
        alone = mismatch.ALONE_KICKBACK[slicer] * receiver.kickback_estimate(code, VDDQ, {10: walks[10]})
        assert searches[1]["preset_v"][slicer] == pytest.approx(TAP_V[code] + 1e-3 * alone)
    assert searches[1]["first"] == receiver.PRESET_FIRST and searches[1]["span"] == mismatch.WALK_SPAN
    assert "centre_mv" not in searches[1]


def test_one_own_tap_takes_the_whole_kickback(monkeypatch):
    calls, searches, walks = [], [], {}
    monkeypatch.setattr(receiver, "offset_walk", offset_walks(calls, searches, MIDDLE))
    mismatch.walk_own_taps("unused", {"r": 36, "f": 36}, walks, TAP_V)
    assert calls == [36] and walks[36]["offset_mv"] == MIDDLE[36] and walks[36]["kickback_mv"] == pytest.approx(5.1)
    assert searches[0]["preset_v"]["r"] == pytest.approx(TAP_V[36] + 1e-3 * receiver.kickback_estimate(36, VDDQ, {}))


def test_own_taps_walked_again_from_the_dc_taps_when_the_preset_is_off(monkeypatch):
    calls, searches = [], []
    found = offset_walks(calls, searches, MIDDLE)

    def walk(folder, common_modes, both, options, **search):
        if "preset_v" in search:
            raise ValueError("the preset reference was 0.50 mV from its steady kickback at the first anchor")
        return found(folder, common_modes, both, options, **search)
    monkeypatch.setattr(receiver, "offset_walk", walk)
    walks = {}
    mismatch.walk_own_taps("unused", {"r": 34, "f": 36}, walks, TAP_V)
    assert calls == [(34, 36)] and searches[0]["first"] == receiver.WALK_FIRST
    assert walks[34]["retried"] and walks[36]["retried"]


def test_own_taps_at_the_wrong_code_fail(monkeypatch):
    found = offset_walks([], [], MIDDLE)

    def swapped(folder, common_modes, both, options, codes, **search):
        return found(folder, common_modes, both, options, {"r": codes["f"], "f": codes["r"]}, **search)
    monkeypatch.setattr(receiver, "offset_walk", swapped)
    with pytest.raises(mismatch.BenchError):
        mismatch.walk_own_taps("unused", {"r": 35, "f": 37}, {})


def test_retrained_taps_that_stay_need_no_walk(monkeypatch):
    calls, searches, walks = [], [], {}
    monkeypatch.setattr(receiver, "offset_walk", offset_walks(calls, searches, MIDDLE))
    mismatch.walk_own_taps("unused", {"r": 35, "f": 37}, walks)
    trips, cpu = mismatch.trip_levels("unused", {"r": 35, "f": 37}, {"r": 35, "f": 37}, TAP_V, walks, None)
    assert len(calls) == 1 and cpu == 0.0
    assert trips == {"r": pytest.approx(TAP_V[35] + 1e-3), "f": pytest.approx(TAP_V[37] - 0.6e-3)}


CURVES = {"r": (np.array([0.5, 1.0]), np.array([-4.0, 6.0])), "f": (np.array([0.5, 1.0]), np.array([3.0, -7.0]))}


@pytest.mark.parametrize("moved", [{"r": 36, "f": 37}, {"r": 35, "f": 34}, {"r": 37, "f": 35}])
def test_retrained_taps_that_moved_are_walked_again_together(monkeypatch, moved):
    calls, searches, walks = [], [], {}
    again = {code: {"r": 10.0 + code, "f": -10.0 - code} for code in MIDDLE}
    monkeypatch.setattr(receiver, "offset_walk", offset_walks(calls, searches, MIDDLE))
    mismatch.walk_own_taps("unused", {"r": 35, "f": 37}, walks)
    monkeypatch.setattr(receiver, "offset_walk", offset_walks(calls, searches, again))
    trips, cpu = mismatch.trip_levels("unused", moved, {"r": 35, "f": 37}, TAP_V, walks, CURVES)
    assert calls == [(35, 37), (moved["r"], moved["f"])] and cpu == 3.0
    search = searches[1]
    assert search["span"] == mismatch.TRIP_SPAN and search["anchor_below"] == mismatch.WALK_SPAN
    assert search["centre_mv"]["r"] == pytest.approx([-4.0 + 20 * (TAP_V[moved["r"]] - 0.5)])
    assert search["centre_mv"]["f"] == pytest.approx([3.0 - 20 * (TAP_V[moved["f"]] - 0.5)])
    # both trips come from the walk at the stored taps, and the curve's middle walk stays as it was
    for slicer in mismatch.SLICERS:
        assert trips[slicer] == pytest.approx(TAP_V[moved[slicer]] + 1e-3 * again[moved[slicer]][slicer])
    assert walks[35]["offset_mv"] == {"r": 1.0} and walks[37]["offset_mv"] == {"f": -0.6}


def test_retrained_taps_on_one_code_walk_with_the_shared_kickback(monkeypatch):
    calls, searches, walks = [], [], {}
    monkeypatch.setattr(receiver, "offset_walk", offset_walks(calls, searches, {**MIDDLE, 34: {"r": 1.5, "f": -2.5}}))
    mismatch.walk_codes("unused", [34], walks)
    mismatch.walk_own_taps("unused", {"r": 35, "f": 37}, walks)
    mismatch.trip_levels("unused", {"r": 36, "f": 36}, {"r": 35, "f": 37}, TAP_V, walks, CURVES)
    assert calls == [34, (35, 37), 36]
    estimate = receiver.kickback_estimate(36, VDDQ, {34: walks[34]})
    assert searches[2]["preset_v"] == {slicer: pytest.approx(TAP_V[36] + 1e-3 * estimate) for slicer in "rf"}


def test_a_narrow_walk_at_the_stored_taps_that_misses_is_walked_again(monkeypatch):
    calls, searches = [], []
    found = offset_walks(calls, searches, MIDDLE)

    def walk(folder, common_modes, both, options, **search):
        result = found(folder, common_modes, both, options, **search)
        if search["span"] == mismatch.TRIP_SPAN:
            raise ValueError("decisions never change, so the trip lies outside the ramp")
        return result
    monkeypatch.setattr(receiver, "offset_walk", walk)
    trips, cpu = mismatch.trip_levels("unused", {"r": 34, "f": 36}, {"r": 35, "f": 36}, TAP_V, {}, CURVES)
    assert calls == [(34, 36), (34, 36)] and cpu == 3.0
    assert [search["span"] for search in searches] == [mismatch.TRIP_SPAN, mismatch.WALK_SPAN]
    assert searches[1]["first"] == receiver.WALK_FIRST and "preset_v" not in searches[1]
    assert trips["r"] == pytest.approx(TAP_V[34] + 1.5e-3)

    # a walk that fails over twice the span too stops the bench
    monkeypatch.setattr(receiver, "offset_walk", lambda *args, **search: (_ for _ in ()).throw(ValueError("no trip")))
    with pytest.raises(ValueError):
        mismatch.trip_levels("unused", {"r": 34, "f": 36}, {"r": 35, "f": 36}, TAP_V, {}, CURVES)


def test_a_trip_below_the_anchors_is_walked_again_over_twice_the_span(monkeypatch):
    calls, searches, folders = [], [], []
    found = offset_walks(calls, searches, {55: {"r": -3.0, "f": -30.0}})

    def walk(folder, common_modes, both, options, **search):
        folders.append(Path(folder).name)
        result = found(folder, common_modes, both, options, **search)
        if search["span"] < 1e-3 * 30.0:
            raise ValueError("slicer f: an anchor cycle did not decide 0")
        return result
    monkeypatch.setattr(receiver, "offset_walk", walk)
    walks = {}
    assert mismatch.walk_codes("unused", [55], walks, tap_v=TAP_V) == 3.0
    assert folders == ["tap_55_near", "tap_55", "tap_55_wide"]
    assert [search["span"] for search in searches] == [mismatch.WALK_SPAN, mismatch.WALK_SPAN, mismatch.WIDE_SPAN]
    assert searches[2]["first"] == receiver.WALK_FIRST and "preset_v" not in searches[2]
    assert searches[2]["resolution"] == mismatch.WALK_RESOLUTION and "anchor_below" not in searches[2]
    assert walks[55]["offset_mv"] == {"r": -3.0, "f": -30.0} and walks[55]["retried"]


def test_trips_on_a_ladder_of_another_draw_fail(monkeypatch):
    monkeypatch.setattr(receiver, "offset_walk", offset_walks([], [], MIDDLE))
    with pytest.raises(mismatch.BenchError):
        mismatch.trip_levels("unused", {"r": 34, "f": 36}, {"r": 35, "f": 36}, TAP_V + 1e-3, {}, CURVES)
    walks = {}
    mismatch.walk_own_taps("unused", {"r": 35, "f": 37}, walks)
    with pytest.raises(mismatch.BenchError):
        mismatch.trip_levels("unused", {"r": 35, "f": 37}, {"r": 35, "f": 37}, TAP_V - 1e-3, walks, None)


# the whole sample, on fakes

@pytest.mark.parametrize("retrained", [{"r": 35, "f": 37}, {"r": 36, "f": 37}])
def test_bench_trains_on_the_outer_walks_then_walks_the_trained_taps(monkeypatch, tmp_path, retrained):
    calls, searches, trained = [], [], []
    offsets = {10: {"r": 2.0, "f": -3.0}, 55: {"r": 9.0, "f": -6.0}, **MIDDLE}
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_SEED", "5")
    monkeypatch.setattr(receiver, "offset_walk", offset_walks(calls, searches, offsets))
    monkeypatch.setattr(spice, "run_folder", lambda name: tmp_path / name)
    monkeypatch.setattr(mismatch, "pad_table", lambda folder: {"cpu_s": 1.0, "ohm": 60.0})
    monkeypatch.setattr(mismatch, "read_pulses", lambda folder, pad: {"cpu_s": 1.0})
    monkeypatch.setattr(logic, "load_parameters", lambda: {})
    monkeypatch.setattr(receiver, "ladder_taps", lambda folder: {"tap_v": TAP_V})
    monkeypatch.setattr(mismatch, "model_inputs", lambda typical, channel, tap_v, curves=None: curves)
    monkeypatch.setattr(LinkModel, "from_dict", staticmethod(lambda inputs: inputs))
    monkeypatch.setattr(mismatch, "check_setting", lambda model, setting: None)
    monkeypatch.setattr(logic, "eye_centre", lambda model, slicer, setting: {"centre_v": 0.852})
    monkeypatch.setattr(mismatch, "inner_levels", lambda model, slicer, setting: (0.9, 0.8))

    def train(curves, folder, seed):
        points = {len(curves[slicer][0]) for slicer in mismatch.SLICERS}
        trained.append((points, folder.name))
        taps = {"r": 35, "f": 37} if points == {2} else retrained
        return {"codes": {f"tap_{slicer}": code for slicer, code in taps.items()}}, {}
    monkeypatch.setattr(mismatch, "train", train)

    found = mismatch.bench(say=lambda line: None)
    assert trained == [({2}, "logic_outer"), ({3}, "logic")]
    assert calls[:3] == [10, 55, (35, 37)]
    assert calls[3:] == ([] if retrained == {"r": 35, "f": 37} else [(36, 37)])
    assert found["walk"]["codes"] == {"r": [10, 35, 55], "f": [10, 37, 55]}
    assert found["walk"]["offset_mv"]["f"] == [-3.0, MIDDLE[37]["f"], -6.0]
    assert found["middle"] == {"r": 35, "f": 37}
    assert found["trip_v"]["r"] == pytest.approx(TAP_V[retrained["r"]] + 1e-3 * MIDDLE[retrained["r"]]["r"])
    assert found["figures"]["r"]["tap"] == retrained["r"]
    lines = []
    mismatch.report(found, say=lines.append)
    assert f"moved_taps = {int(retrained['r'] != 35)}" in lines
