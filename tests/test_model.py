import json
from pathlib import Path

import numpy as np
import pytest

from birefdq.model import UI_S, Assumptions, LinkModel, ModelInputError
from birefdq.prbs import prbs7

CASES = Path(__file__).parent / "cases"
STEP = 5e-12
BASE = 0.48
SWING = 0.72
ARRIVAL = 1.0e-9


def ideal_inputs(crosstalk=0.0):
    """Lossless pulse of one UI with 20 ps edges, arriving with the strobe at 1 ns."""
    t = np.arange(0, 8e-9, STEP)
    rise = np.clip((t - ARRIVAL) / 20e-12, 0, 1)
    fall = np.clip((t - ARRIVAL - UI_S) / 20e-12, 0, 1)
    pulse = SWING * (rise - fall)
    code = np.arange(32)
    return {
        "driver": {"pu_ohm": (345 - 5.8 * code).tolist(), "pd_ohm": (330 - 5.6 * code).tolist()},
        "zq": {"pd": (code < 17).astype(int).tolist(), "pu": lambda pd_code: (code < 19).astype(int), "sense": 1},
        "ladder": {"tap_v": (1.2 * (0.35 + 0.65 * np.arange(64) / 63)).tolist()},
        "slicer": {"offset_mv": {"r": 0.0, "f": 0.0}, "aperture_ps": 0.0},
        # bit n's centre (427 ps after the pad edge) at setting 16, bit n+1 near setting 49
        "dqs_path": {"sample_r_ps": (27 + 25.0 * np.arange(128)).tolist(),
                     "sample_f_ps": (27 + 25.0 * np.arange(128)).tolist()},
        "channel": {"t": t, "victim": BASE + pulse, "base_v": BASE,
                    "neighbours": [crosstalk * pulse / SWING, -0.5 * crosstalk * pulse / SWING],
                    "strobe_arrival_s": ARRIVAL},
    }


def ideal(**options):
    return LinkModel.from_dict(ideal_inputs(**options))


def test_waveform_superposes_pulses():
    model = ideal(crosstalk=0.02)
    bits = [1, 0, 1, 1, 0]
    centres = ARRIVAL + (np.arange(5) + 0.5) * UI_S
    level = model.waveform(bits, centres)
    assert level == pytest.approx(BASE + SWING * np.array(bits), abs=1e-9)
    noisy = model.waveform(bits, centres, aggressors=[[1, 1, 0, 0, 0], [0, 1, 0, 0, 0]])
    assert noisy - level == pytest.approx([0.02, 0.02 - 0.01, 0, 0, 0], abs=1e-9)


def test_rise_slicer_takes_even_bits_and_fall_slicer_odd():
    model = ideal()
    bits = np.random.default_rng(3).integers(0, 2, 64)
    assert np.array_equal(model.decide(bits, "r", 16, 31), bits[0::2])
    assert np.array_equal(model.decide(bits, "f", 16, 31), bits[1::2])

    # one UI later each slicer takes the next bit
    assert np.array_equal(model.decide(bits, "r", 49, 31), bits[1::2])
    assert np.array_equal(model.decide(bits, "f", 49, 31)[:-1], bits[2::2])


def test_offset_moves_threshold():
    inputs = ideal_inputs()
    bits = np.random.default_rng(4).integers(0, 2, 32)
    top = int(np.searchsorted(inputs["ladder"]["tap_v"], BASE + SWING)) - 1
    inputs["slicer"]["offset_mv"] = {"r": 20.0, "f": lambda common_mode: -20.0}
    model = LinkModel.from_dict(inputs)
    assert not model.decide(bits, "r", 16, top).any()
    assert np.array_equal(model.decide(bits, "f", 16, top), bits[1::2])


def test_sampling_instant_and_bit_chosen():
    model = ideal()
    centre = model.sampling("r", 16)
    assert centre["bit"] == "n"
    assert centre["less_centre_s"] == pytest.approx(0.0, abs=3e-12)
    late = model.sampling("r", 49)
    assert late["bit"] == "n+1"
    assert late["less_centre_s"] == pytest.approx(-8.3e-12, abs=3e-12)
    assert model.sampling("f", 8)["less_centre_s"] == pytest.approx(-200e-12, abs=3e-12)


def test_pattern_eye_of_ideal_pulse():
    model = ideal()
    eye = model.pattern_eye()
    assert eye["height_v"] == pytest.approx(SWING, abs=1e-3)
    assert eye["centre_v"] == pytest.approx(BASE + SWING / 2, abs=1e-3)
    assert eye["centre_s"] == pytest.approx(ARRIVAL + 0.5 * UI_S + 10e-12, abs=3e-12)
    assert eye["width_s"] == pytest.approx(UI_S, abs=4e-12)
    assert model.eye_height() == pytest.approx(SWING, abs=1e-3)
    assert model.eye_height(16) == pytest.approx(SWING, abs=1e-3)


def test_statistical_eye_subtracts_noise_tails():
    model = ideal()
    noise = 5e-3
    eye = model.statistical_eye(Assumptions(noise_rms_v=noise, jitter_rms_s=0.0, ber=1e-12))
    assert eye["estimate"] and eye["source"] == "model estimate"
    # 0.5 * Q(x) = 1e-12 at x = 6.94 on each side
    assert eye["height_v"] == pytest.approx(SWING - 2 * 6.94 * noise, abs=2e-3)
    assert eye["noise_rms_v"] == noise


def test_statistical_eye_counts_crosstalk_and_jitter():
    quiet = ideal().statistical_eye(Assumptions(jitter_rms_s=0.0))
    crosstalk = ideal(crosstalk=0.03).statistical_eye(Assumptions(jitter_rms_s=0.0))
    assert quiet["height_v"] - crosstalk["height_v"] == pytest.approx(0.03 + 0.015, abs=2e-3)
    jittery = ideal().statistical_eye(Assumptions(jitter_rms_s=20e-12))
    assert jittery["width_s"] < quiet["width_s"] - 150e-12


def test_typical_case_eye():
    model = LinkModel.load(CASES / "model_typical.json")
    eye = model.pattern_eye()
    assert 0.25 < eye["height_v"] < 0.45
    assert 0.6 < eye["width_ui"] < 0.95
    estimate = model.statistical_eye()
    assert estimate["height_v"] < eye["height_v"]
    assert estimate["width_ui"] < eye["width_ui"]
    assert estimate["peak_distortion_height_v"] < eye["height_v"] + 1e-3
    assert model.eye_height(62) == pytest.approx(eye["height_v"], abs=0.03)
    assert model.eye_height(44) < model.eye_height(62) - 0.1


def test_decide_matches_waveform():
    model = LinkModel.load(CASES / "model_typical.json")
    bits = prbs7(64)
    level = model.levels(bits, "r", 60)
    instants = np.arange(0, 64, 2) * UI_S + model.sample_delay("r", 60)
    assert level == pytest.approx(model.waveform(bits, instants), abs=2e-3)


def garble(path, value):
    inputs = ideal_inputs()
    target = inputs
    for key in path[:-1]:
        target = target[key]
    if value is KeyError:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    return inputs


@pytest.mark.parametrize("path, value", [
    (("driver", "pu_ohm"), KeyError),
    (("driver", "pd_ohm"), [240.0] * 31),
    (("zq", "pd"), [0, 2] * 16),
    (("zq", "sense"), 3),
    (("ladder", "tap_v"), (0.35 + 0.65 * np.arange(64) / 63).tolist()),
    (("ladder", "tap_v"), [0.5] * 64),
    (("slicer", "offset_mv"), {"r": 1.0}),
    (("slicer", "aperture_ps"), "wide"),
    (("slicer", "delay_ps"), 900.0),
    (("slicer", "delay_ps"), "late"),
    (("channel", "strobe_fall_arrival_s"), -1e-9),
    (("dqs_path", "sample_f_ps"), [float("nan")] * 128),
    (("channel", "t"), np.arange(0, 8e-9, 5e-12) ** 1.01),
    (("channel", "base_v"), 0.0),
    (("channel", "neighbours"), None),
    (("channel", "strobe_arrival_s"), KeyError),
])
def test_garbled_inputs_raise(path, value):
    with pytest.raises(ModelInputError):
        LinkModel.from_dict(garble(path, value))


def test_missing_block_and_bad_file_raise(tmp_path):
    inputs = ideal_inputs()
    del inputs["dqs_path"]
    with pytest.raises(ModelInputError):
        LinkModel.from_dict(inputs)
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps({"driver": {}})[:-2])
    with pytest.raises(ModelInputError):
        LinkModel.load(broken)


def test_bad_bits_and_settings_raise():
    model = ideal()
    with pytest.raises(ValueError):
        model.decide([0, 1, 2], "r", 0, 10)
    with pytest.raises(ValueError):
        model.decide([0, 1], "x", 0, 10)
    with pytest.raises(ValueError):
        model.decide([0, 1], "r", 128, 10)
    with pytest.raises(ValueError):
        model.waveform([1, 0], [0.0], aggressors=[[1, 0]])
    inputs = ideal_inputs()
    inputs["zq"]["pu"] = {"0": [1] * 32}
    with pytest.raises(ModelInputError):
        LinkModel.from_dict(inputs).zq_decision("pu", 5, 3)


# slicer timing, offsets and the eye each slicer sees

TAP34_V = 1.2 * (0.35 + 0.65 * 34 / 63)
SLOPED = {"common_mode_v": [0.5, 1.0], "offset_mv": [40.0, -40.0]}


def test_offset_table_is_taken_at_the_common_mode_the_slicer_sees():
    inputs = ideal_inputs()
    inputs["slicer"]["offset_mv"] = {"r": SLOPED, "f": {"common_mode_v": [0.5, 1.0], "offset_mv": [-40.0, 40.0]}}
    model = LinkModel.from_dict(inputs)
    # a zero at 0.48 V puts the slicer at 0.6605 V, a one at 1.2 V at 1.0205 V, beyond the table
    low, high = model.threshold_v("r", 34, np.array([BASE, BASE + SWING])) - TAP34_V
    assert low == pytest.approx(14.32e-3, abs=0.05e-3)
    assert high == pytest.approx(-40e-3, abs=1e-9)
    assert model.threshold_v("f", 34, BASE) - TAP34_V == pytest.approx(-14.32e-3, abs=0.05e-3)


def test_garbled_offset_tables_raise():
    for table in ({"common_mode_v": [1.0, 0.5], "offset_mv": [0.0, 1.0]},
                  {"common_mode_v": [0.5, 1.0], "offset_mv": [0.0]},
                  {"common_mode_v": [0.5, 1.0], "offset_mv": [0.0, 300.0]},
                  {"offset_mv": [1.0]}):
        inputs = ideal_inputs()
        inputs["slicer"]["offset_mv"]["f"] = table
        with pytest.raises(ModelInputError):
            LinkModel.from_dict(inputs)


def test_slicer_eye_counts_the_offset_with_its_sign():
    bits = prbs7(64)
    inputs = ideal_inputs()
    assert LinkModel.from_dict(inputs).slicer_eye("r", 16, 34, bits)["height_v"] == pytest.approx(SWING, abs=1e-6)

    # the one sees -40 mV, the zero +14.32 mV, so the slicer's own eye is 54.32 mV taller
    inputs["slicer"]["offset_mv"]["r"] = SLOPED
    assert LinkModel.from_dict(inputs).slicer_eye("r", 16, 34, bits)["height_v"] == pytest.approx(
        SWING + 54.32e-3, abs=0.1e-3)
    inputs["slicer"]["offset_mv"]["r"] = {"common_mode_v": [0.5, 1.0], "offset_mv": [-40.0, 40.0]}
    assert LinkModel.from_dict(inputs).slicer_eye("r", 16, 34, bits)["height_v"] == pytest.approx(
        SWING - 54.32e-3, abs=0.1e-3)


def windowed(window_ps, delay_ps=33.0):
    inputs = ideal_inputs()
    inputs["slicer"] = {"offset_mv": {"r": 0.0, "f": 0.0}, "delay_ps": delay_ps, "window_ps": window_ps}
    return LinkModel.from_dict(inputs)


def test_sampling_delay_is_added_after_the_clock_crossing():
    model = windowed(0.0)
    assert model.clock_instant("r", 0) == pytest.approx(ARRIVAL + 27e-12, abs=1e-15)
    assert model.sample_delay("r", 0) == pytest.approx(ARRIVAL + 60e-12, abs=1e-15)
    timing = model.sampling("r", 16)
    assert timing["clock_less_centre_s"] == pytest.approx(timing["less_centre_s"] - 33e-12, abs=1e-15)

    # inputs with the aperture inside the strobe path: the clock lies that much before the instant
    old = ideal_inputs()
    old["slicer"]["aperture_ps"] = 40.0
    old["dqs_path"]["aperture_ps"] = 40.0
    model = LinkModel.from_dict(old)
    assert model.sample_delay("r", 16) - model.clock_instant("r", 16) == pytest.approx(40e-12, abs=1e-15)


def test_window_averages_what_the_slicer_sees_and_no_window_samples_a_point():
    bits = prbs7(64)
    # 60 ps into each bit the edge of 20 ps has ended, so a point sample sees the whole swing
    assert windowed(0.0).slicer_eye("r", 0, 34, bits)["height_v"] == pytest.approx(SWING, abs=1e-6)
    assert np.array_equal(windowed(0.0)._seen, windowed(0.0).pulse)
    # a 200 ps window from 40 ps before the edge holds three quarters of a one after a zero
    assert windowed(200.0).slicer_eye("r", 0, 34, bits)["height_v"] == pytest.approx(0.5 * SWING, abs=0.02)


@pytest.mark.parametrize("window_ps", [40.0, 42.5, 45.0, 80.0])
def test_window_is_centred_on_the_sampling_instant(window_ps):
    # the rising edge of the pulse is halfway up 10 ps after the arrival, a sample point
    middle = int(round(10e-12 / STEP)) + int(round(ARRIVAL / STEP))
    seen = windowed(window_ps)._seen
    assert seen[middle] == pytest.approx(0.5 * SWING, abs=1e-9)
    # across a flat top the window of any width reads the whole swing
    assert seen[middle + int(round((10e-12 + window_ps * 1e-12 / 2) / STEP)) + 1] == pytest.approx(SWING, abs=1e-9)
    # on the ramp it reads the share of the window after the edge's middle
    ahead = middle - 2
    assert seen[ahead] == pytest.approx(SWING * (0.5 - 10e-12 / (window_ps * 1e-12)), abs=1e-3 * SWING)


def test_fall_slicer_follows_the_falling_strobe_arrival():
    inputs = ideal_inputs()
    inputs["channel"]["strobe_fall_arrival_s"] = ARRIVAL + 100e-12
    model = LinkModel.from_dict(inputs)
    assert model.clock_instant("f", 40) - model.clock_instant("r", 40) == pytest.approx(100e-12, abs=1e-15)
    assert ideal().clock_instant("f", 40) == pytest.approx(ideal().clock_instant("r", 40), abs=1e-15)

    # instants that already hold the strobe's flight from the DRAM take no arrival
    inputs["dqs_path"]["reference"] = "launch"
    model = LinkModel.from_dict(inputs)
    assert model.clock_instant("f", 40) == pytest.approx(1e-12 * (27 + 25 * 40), abs=1e-15)
    inputs["dqs_path"]["reference"] = "die"
    with pytest.raises(ModelInputError):
        LinkModel.from_dict(inputs)


def test_crosstalk_that_flips_decisions():
    crosstalk = 0.45
    model = ideal(crosstalk=crosstalk)
    bits = np.random.default_rng(7).integers(0, 2, 64)
    quiet = [np.zeros(64, dtype=int)] * 2
    loud = [1 - bits, np.zeros(64, dtype=int)]
    middle = int(np.argmin(np.abs(np.asarray(ideal_inputs()["ladder"]["tap_v"]) - (BASE + SWING / 2))))
    assert np.array_equal(model.decide(bits, "r", 16, middle, aggressors=quiet), bits[0::2])
    flipped = model.decide(bits, "r", 16, middle, aggressors=loud)
    assert np.array_equal(flipped, np.ones(32))
    assert model.slicer_eye("r", 16, middle, bits, loud)["height_v"] == pytest.approx(SWING - crosstalk, abs=1e-6)


def kicked(one_mv, zero_mv, delay_ps=33.0):
    """The windowed model with a kick that ramps from 0 to one_mv or zero_mv over 66 ps after the clock."""
    inputs = ideal_inputs()
    inputs["slicer"] = {"offset_mv": {"r": 0.0, "f": 0.0}, "delay_ps": delay_ps, "window_ps": 0.0}
    after = np.arange(0, 800e-12, 1e-12)
    ramp = np.clip(after / 66e-12, 0, 1)
    inputs["channel"]["kick"] = {"t_s": after, "one_v": 1e-3 * one_mv * ramp, "zero_v": 1e-3 * zero_mv * ramp,
                                 "levels_v": [BASE + SWING, BASE]}
    return LinkModel.from_dict(inputs)


def test_kick_is_taken_at_the_sampling_delay_and_by_level():
    bits = prbs7(64)
    plain = kicked(0.0, 0.0).slicer_eye("r", 16, 34, bits, raw=True)["height_v"]
    assert plain == pytest.approx(SWING, abs=1e-6)

    # half the ramp at 33 ps: the one drops 20 mV and the zero rises 5 mV
    model = kicked(-40.0, 10.0)
    assert model.slicer_eye("r", 16, 34, bits, raw=True)["height_v"] == pytest.approx(SWING - 25e-3, abs=0.1e-3)
    assert model.kick([BASE + SWING, BASE, BASE + SWING / 2]) == pytest.approx([-20e-3, 5e-3, -7.5e-3], abs=1e-6)
    assert kicked(10.0, -40.0).slicer_eye("r", 16, 34, bits, raw=True)["height_v"] == pytest.approx(
        SWING + 25e-3, abs=0.1e-3)
    assert kicked(-40.0, 10.0, delay_ps=66.0).kick([BASE + SWING]) == pytest.approx([-40e-3], abs=1e-6)


@pytest.mark.parametrize("change", ["levels swapped", "short levels", "times falling", "nan"])
def test_garbled_kick_is_refused(change):
    inputs = ideal_inputs()
    after = np.arange(0, 800e-12, 1e-12)
    kick = {"t_s": after, "one_v": np.zeros_like(after), "zero_v": np.zeros_like(after),
            "levels_v": [BASE + SWING, BASE]}
    if change == "levels swapped":
        kick["levels_v"] = [BASE, BASE + SWING]
    elif change == "short levels":
        kick["levels_v"] = [BASE]
    elif change == "times falling":
        kick["t_s"] = after[::-1]
    else:
        kick["one_v"] = np.full_like(after, np.nan)
    inputs["channel"]["kick"] = kick
    with pytest.raises(ModelInputError):
        LinkModel.from_dict(inputs)
