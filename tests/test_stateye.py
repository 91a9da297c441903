from types import SimpleNamespace

import numpy as np
import pytest

from birefdq import spice, stateye
from birefdq.model import UI_S

STEP = 1e-12
ARRIVAL = 1.0e-9
SWING = 0.4
EDGE = 100e-12
BASE = 0.48


def box(t, start, width, height=1.0, edge=1e-12):
    rise = np.clip((t - start) / edge, 0, 1)
    fall = np.clip((t - start - width) / edge, 0, 1)
    return height * (rise - fall)


def channel(side0=None, side1=None, edge=EDGE):
    """A victim of one UI with linear edges from ARRIVAL, and crosstalk pulses from each side."""
    t = np.arange(0, 8e-9, STEP)
    pulse = SWING * (np.clip((t - ARRIVAL) / edge, 0, 1) - np.clip((t - ARRIVAL - UI_S) / edge, 0, 1))
    quiet = np.zeros_like(t)
    return SimpleNamespace(t=t, pulse=pulse, base_v=BASE, strobe_arrival_s=ARRIVAL + edge / 2, window_s=0.0,
                           crosstalk=[quiet if side0 is None else side0(t), quiet if side1 is None else side1(t)],
                           kick=lambda level: np.zeros(np.shape(level)))


def linear_kick(one, zero):
    """A kick of one (V) on a level of BASE + SWING and zero on BASE, straight between them."""
    return lambda level: zero + (one - zero) * (np.asarray(level, dtype=float) - BASE) / SWING


NO_JITTER = (np.array([0]), np.array([1.0]))


# byte order

@pytest.mark.parametrize("line, expected", [
    ("DQ0", [("DQ1", 1)]),
    ("DQ2", [("DQ1", 0), ("DQ3", 1)]),
    ("DQ3", [("DQ2", 0), ("DQS_t", 1)]),
    ("DQS_t", [("DQ3", 0), ("DQS_c", 1)]),
    ("DQS_c", [("DQS_t", 0), ("DQ4", 1)]),
    ("DQ4", [("DQS_c", 0), ("DQ5", 1)]),
    ("DQ7", [("DQ6", 0)]),
])
def test_each_line_has_its_own_neighbours(line, expected):
    assert stateye.neighbours(line) == expected


def test_an_unknown_line_fails():
    with pytest.raises(stateye.StatEyeError):
        stateye.neighbours("DQ8")


def test_strobe_patterns_are_complementary_clocks():
    assert stateye.strobe_bits("DQS_t", 4).tolist() == [1, 0, 1, 0]
    assert stateye.strobe_bits("DQS_c", 4).tolist() == [0, 1, 0, 1]
    with pytest.raises(stateye.StatEyeError):
        stateye.strobe_bits("DQ3", 4)


# crosstalk closure

def heights(model, lines):
    return {line: stateye.dq_eye(model, line, 0.0, NO_JITTER)["height_v"] for line in lines}


def test_prbs_neighbours_close_the_eye_by_their_crosstalk_and_each_side_keeps_its_own():
    # 20 mV from the DQ0 side and 5 mV from the DQ7 side, over the victim's bit
    model = channel(side0=lambda t: box(t, ARRIVAL, UI_S, 0.020), side1=lambda t: box(t, ARRIVAL, UI_S, 0.005))
    found = heights(model, ["DQ0", "DQ1", "DQ7"])
    assert found["DQ0"] == pytest.approx(SWING - 0.005, abs=0.6e-3)
    assert found["DQ7"] == pytest.approx(SWING - 0.020, abs=0.6e-3)
    assert found["DQ1"] == pytest.approx(SWING - 0.025, abs=0.6e-3)


def test_a_strobe_neighbour_is_a_clock_not_prbs():
    # two UI of crosstalk: a clock always has exactly one of the two bits high, so it only offsets the level
    model = channel(side1=lambda t: box(t, ARRIVAL, 2 * UI_S, 0.015))
    found = heights(model, ["DQ2", "DQ3"])
    assert found["DQ2"] == pytest.approx(SWING - 0.030, abs=0.6e-3)
    assert found["DQ3"] == pytest.approx(SWING, abs=0.6e-3)


def test_noise_closes_the_eye_by_its_tails():
    model = channel()
    clean = stateye.dq_eye(model, "DQ1", 0.0, NO_JITTER)["height_v"]
    noisy = stateye.dq_eye(model, "DQ1", 2e-3, NO_JITTER, ber=1e-12)["height_v"]
    # 1e-12 sits 7.03 sigma out on each side
    assert clean - noisy == pytest.approx(2 * 7.03 * 2e-3, abs=1.5e-3)


@pytest.mark.parametrize("noise_rms", [2e-3, 5e-3])
def test_a_noise_only_byte_eye_is_the_swing_less_its_tails_at_1e_12(noise_rms):
    # a clean UI-long pulse with no neighbours and no jitter leaves only the noise, 7.03 sigma out on each side
    eye = stateye.byte_eye(channel(edge=STEP), noise_rms, 0.0)
    assert eye["ber"] == 1e-12
    assert eye["noise_rms_v"] == noise_rms
    assert eye["height_v"] == pytest.approx(SWING - 2 * 7.03 * noise_rms, abs=1e-3)


def test_jitter_narrows_the_eye():
    model = channel(edge=200e-12)
    clean = stateye.dq_eye(model, "DQ1", 0.0, NO_JITTER)
    kernel = stateye.jitter_kernel([0.0], [1.0], 10e-12)
    jittered = stateye.dq_eye(model, "DQ1", 0.0, kernel, ber=1e-12)
    narrowing = (clean["width_ui"] - jittered["width_ui"]) * UI_S
    assert narrowing == pytest.approx(2 * 7.03 * 10e-12, abs=12e-12)


@pytest.mark.parametrize("window, one, zero", [(0.0, 1.0, 0.0), (200e-12, 0.75, 0.25), (80e-12, 1.0, 0.0)])
def test_the_slicer_sees_the_pulse_through_its_window(window, one, zero):
    model = channel(edge=STEP)
    model.window_s = window
    # 50 ps into the bit, a 200 ps box still holds 50 ps of the bit before
    grid, zeros, ones = stateye.level_pdfs(model, "DQ1", np.array([ARRIVAL + 50e-12]))
    assert grid[np.nonzero(ones[0])[0][0]] - BASE == pytest.approx(one * SWING, abs=2e-3)
    assert grid[np.nonzero(zeros[0])[0][-1]] - BASE == pytest.approx(zero * SWING, abs=2e-3)


@pytest.mark.parametrize("window", [None, -1e-12, UI_S, float("nan")])
def test_an_unusable_window_fails(window):
    model = channel()
    if window is None:
        del model.window_s
    else:
        model.window_s = window
    with pytest.raises(stateye.StatEyeError):
        stateye.level_pdfs(model, "DQ1", np.array([ARRIVAL]))


# slicers' kick

@pytest.mark.parametrize("one, zero", [(-0.040, 0.010), (0.010, -0.040)])
def test_the_kick_moves_each_level_by_its_own_amount(one, zero):
    model = channel(edge=STEP)
    model.kick = linear_kick(one, zero)
    grid, zeros, ones = stateye.level_pdfs(model, "DQ1", np.array([ARRIVAL + 50e-12]))
    assert grid[np.nonzero(ones[0])[0][0]] - BASE == pytest.approx(SWING + one, abs=1e-3)
    assert grid[np.nonzero(zeros[0])[0][-1]] - BASE == pytest.approx(zero, abs=1e-3)
    assert ones.sum() == pytest.approx(1.0) and zeros.sum() == pytest.approx(1.0)


@pytest.mark.parametrize("one, zero, closing", [(-0.040, 0.010, 0.050), (0.010, -0.040, -0.050)])
def test_the_kick_moves_the_byte_eye(one, zero, closing):
    plain = stateye.byte_eye(channel(edge=STEP), 2e-3, 0.0)["height_v"]
    model = channel(edge=STEP)
    model.kick = linear_kick(one, zero)
    assert plain - stateye.byte_eye(model, 2e-3, 0.0)["height_v"] == pytest.approx(closing, abs=1e-3)


def test_a_kicked_bin_splits_between_its_neighbours_and_keeps_its_mean():
    grid = np.arange(20) * 1e-3
    pdf = np.zeros((1, 20))
    pdf[0, 10] = 1.0
    moved = stateye.kicked(grid, pdf, np.full(20, 2.25e-3))
    assert moved[0, 12] == pytest.approx(0.75) and moved[0, 13] == pytest.approx(0.25)
    assert moved[0] @ grid == pytest.approx(grid[10] + 2.25e-3)


@pytest.mark.parametrize("kick", [lambda level: np.full(np.shape(level), np.nan), lambda level: np.zeros(3),
                                  lambda level: -2 * (np.asarray(level) - BASE)])
def test_an_unusable_kick_fails(kick):
    model = channel()
    model.kick = kick
    with pytest.raises(stateye.StatEyeError):
        stateye.level_pdfs(model, "DQ1", np.array([ARRIVAL + 50e-12]))


def test_a_kick_off_the_grid_fails():
    grid = np.arange(20) * 1e-3
    pdf = np.zeros((1, 20))
    pdf[0, 18] = 1.0
    with pytest.raises(stateye.StatEyeError):
        stateye.kicked(grid, pdf, np.full(20, 3e-3))


# strobe crossing and jitter

def test_strobe_crossing_lies_at_the_edge_centre_with_the_pair_slope():
    model = channel()
    for edge, sign in (("rise", 1), ("fall", -1)):
        crossing, slope = stateye.strobe_crossing(model, edge)
        assert crossing == pytest.approx(ARRIVAL + EDGE / 2, abs=1e-12)
        assert slope == pytest.approx(sign * 2 * SWING / EDGE, rel=0.01)


def test_dq3_crosstalk_on_the_strobe_gives_the_expected_jitter():
    # DQ3 puts 10 mV on DQS_t over the whole bit around the crossing, DQ4 nothing
    coupling = 0.010
    model = channel(side0=lambda t: box(t, ARRIVAL - 0.5 * UI_S, UI_S, coupling))
    times, probabilities = stateye.crosstalk_jitter(model)
    assert probabilities.sum() == pytest.approx(1.0)
    assert np.dot(times, probabilities) == pytest.approx(0.0, abs=1e-15)
    shift = coupling / (2 * SWING / EDGE)
    # each edge moves by the shift with odds of one half, in opposite directions on rise and fall
    rms = np.sqrt(np.dot(times ** 2, probabilities))
    assert rms == pytest.approx(shift / np.sqrt(2), rel=0.05)
    assert times[probabilities > 1e-9].max() == pytest.approx(shift, abs=0.1e-12)


def test_dq4_crosstalk_counts_too():
    model = channel(side1=lambda t: box(t, ARRIVAL - 0.5 * UI_S, UI_S, 0.010))
    times, probabilities = stateye.crosstalk_jitter(model)
    assert np.sqrt(np.dot(times ** 2, probabilities)) == pytest.approx(0.010 / (2 * SWING / EDGE) / np.sqrt(2),
                                                                       rel=0.05)


def test_gaussian_kernel_keeps_its_rms():
    index, weight = stateye.jitter_kernel([0.0], [1.0], 8e-12)
    rms = np.sqrt(np.dot((index * stateye.PHASE_STEP_S) ** 2, weight))
    assert rms == pytest.approx(8e-12, rel=0.05)
    assert weight.sum() == pytest.approx(1.0)


def test_kernel_refuses_garbled_distributions():
    with pytest.raises(stateye.StatEyeError):
        stateye.jitter_kernel([0.0, 1e-12], [0.5, 0.6], 0.0)
    with pytest.raises(stateye.StatEyeError):
        stateye.jitter_kernel([0.0], [1.0], float("nan"))
    with pytest.raises(stateye.StatEyeError):
        stateye.jitter_kernel([0.0, 1e-12], [1.0], 0.0)


def test_a_model_without_a_channel_fails():
    with pytest.raises(stateye.StatEyeError):
        stateye.byte_eye(SimpleNamespace(t=[0, 1]), 0.0, 0.0)
    model = channel()
    model.crosstalk = model.crosstalk[:1]
    with pytest.raises(stateye.StatEyeError):
        stateye.byte_eye(model, 0.0, 0.0)
    model = channel()
    model.pulse = model.pulse[:-1]
    with pytest.raises(stateye.StatEyeError):
        stateye.dq_eye(model, "DQ1", 0.0, NO_JITTER)


def test_a_strobe_is_not_a_dq_eye():
    with pytest.raises(stateye.StatEyeError):
        stateye.dq_eye(channel(), "DQS_t", 0.0, NO_JITTER)


# worst line

@pytest.mark.parametrize("order", [1, -1])
def test_worst_height_and_width_come_from_their_own_lines_in_either_order(order):
    eyes = {"DQ1": {"height_v": 0.30, "width_ui": 0.80}, "DQ2": {"height_v": 0.35, "width_ui": 0.70}}
    eyes = dict(list(eyes.items())[::order])
    found = stateye.worst(eyes)
    assert (found["height_line"], found["height_v"]) == ("DQ1", 0.30)
    assert (found["width_line"], found["width_ui"]) == ("DQ2", 0.70)


def test_worst_refuses_missing_figures():
    with pytest.raises(stateye.StatEyeError):
        stateye.worst({})
    with pytest.raises(stateye.StatEyeError):
        stateye.worst({"DQ1": {"height_v": float("nan"), "width_ui": 0.8}})
    with pytest.raises(stateye.StatEyeError):
        stateye.worst({"DQ1": {"width_ui": 0.8}})


def known_pass_map():
    """A cross of passing points: phases 2 to 8 at levels 3 to 5, and levels 1 to 7 at phase 5."""
    phases = np.arange(11) * 1e-11
    grid = np.arange(9) * 1e-3
    inside = np.zeros((11, 9), dtype=bool)
    inside[2:9, 3:6] = True
    inside[5, 1:8] = True
    return phases, grid, inside


def test_open_eye_of_a_known_pass_map():
    phases, grid, inside = known_pass_map()
    eye = stateye.open_eye(phases, grid, inside)
    assert eye["height_v"] == pytest.approx(8e-3)
    assert eye["width_ui"] == pytest.approx(7e-11 / UI_S)
    assert eye["centre_v"] == pytest.approx(4e-3)


def test_eye_at_reads_the_region_around_a_sampling_point():
    phases, grid, inside = known_pass_map()
    centre = stateye.eye_at(phases, grid, inside, 5e-11, 4e-3)
    assert centre["height_v"] == pytest.approx(8e-3)
    assert centre["width_ui"] == pytest.approx(7e-11 / UI_S)
    early = stateye.eye_at(phases, grid, inside, 3.2e-11, 4.3e-3)
    assert early["height_v"] == pytest.approx(4e-3)
    assert early["width_ui"] == pytest.approx(7e-11 / UI_S)
    low = stateye.eye_at(phases, grid, inside, 5e-11, 1e-3)
    assert low["height_v"] == pytest.approx(8e-3)
    assert low["width_ui"] == pytest.approx(1e-11 / UI_S)
    closed = stateye.eye_at(phases, grid, inside, 0.0, 4e-3)
    assert not closed["open"] and closed["height_v"] == 0 and closed["width_ui"] == 0


@pytest.mark.parametrize("phase, level", [(12e-11, 4e-3), (5e-11, -2e-3), (float("nan"), 4e-3), (5e-11, None)])
def test_eye_at_refuses_a_point_off_the_record(phase, level):
    phases, grid, _ = known_pass_map()
    with pytest.raises((stateye.StatEyeError, TypeError)):
        stateye.eye_at(phases, grid, np.ones((11, 9), dtype=bool), phase, level)
    with pytest.raises(stateye.StatEyeError):
        stateye.eye_at(phases, grid, np.ones((9, 11), dtype=bool), 5e-11, 4e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_trained_reading_of_a_known_eye_in_either_order(order):
    # one slicer samples 75 ps into the 100 ps rise at mid level, the other mid-bit 100 mV above mid level
    late = {"phase_s": ARRIVAL + 0.75 * EDGE, "threshold_v": BASE + SWING / 2}
    high = {"phase_s": ARRIVAL + UI_S / 2, "threshold_v": BASE + SWING / 2 + 0.1}
    slicers = ("r", "f")[::order]
    eye = stateye.byte_eye(channel(), 0.0, 0.0, points={slicers[0]: late, slicers[1]: high})
    assert eye["height_v"] == pytest.approx(SWING, abs=1e-3)
    trained = eye["trained"]
    assert trained["height_v"] == pytest.approx(SWING / 2, abs=1e-3)
    assert trained["height_line"] == f"DQ0/{slicers[0]}"
    # at 100 mV above mid level the eye opens 75 ps into the rise and shuts 25 ps into the fall
    assert trained["width_ui"] == pytest.approx((UI_S - 0.5 * EDGE) / UI_S, abs=0.006)
    assert trained["width_line"] == f"DQ0/{slicers[1]}"
    assert eye["eyes"]["DQ0"]["height_v"] == pytest.approx(trained["eyes"][f"DQ0/{slicers[1]}"]["height_v"])


def test_trained_points_take_each_slicer_at_its_own_bit_and_tap():
    taps = np.linspace(0.4, 1.2, 64)
    model = SimpleNamespace(
        tap_v=taps,
        sampling=lambda slicer, setting: {"bit_offset": {"r": 1, "f": 0}[slicer]},
        sample_delay=lambda slicer, setting: {"r": 1.65e-9, "f": 0.70e-9}[slicer] + setting * 1e-12,
        threshold_v=lambda slicer, code, level: taps[code] + {"r": -4e-3, "f": 3e-3}[slicer])
    points = stateye.trained_points(model, {"setting": 10, "tap_r": 36, "tap_f": 30})
    assert points["r"]["phase_s"] == pytest.approx(1.66e-9 - UI_S)
    assert points["f"]["phase_s"] == pytest.approx(0.71e-9)
    assert points["r"]["threshold_v"] == pytest.approx(taps[36] - 4e-3)
    assert points["f"]["threshold_v"] == pytest.approx(taps[30] + 3e-3)


# slicer noise

def test_flat_noise_through_the_window_has_the_known_rms():
    frequency = np.logspace(6, 12, 121)
    density = np.full(frequency.size, 3e-9)
    window = 80e-12
    assert stateye.input_noise_rms(frequency, density, window) == pytest.approx(3e-9 / np.sqrt(2 * window), rel=0.03)
    assert stateye.input_noise_rms(frequency, density, 2 * window) == pytest.approx(
        3e-9 / np.sqrt(4 * window), rel=0.03)


def test_noise_refuses_bad_spectra():
    frequency = np.logspace(6, 12, 121)
    density = np.full(frequency.size, 3e-9)
    with pytest.raises(stateye.StatEyeError):
        stateye.input_noise_rms(frequency[:60], density[:60], 80e-12)
    bad = density.copy()
    bad[5] = -1e-9
    with pytest.raises(stateye.StatEyeError):
        stateye.input_noise_rms(frequency, bad, 80e-12)
    with pytest.raises(ValueError):
        stateye.input_noise_rms(frequency, density[:-1], 80e-12)


SPECTRUM = """* title
Index   frequency       inoise_spectrum
--------------------------------------------------------------------------------
0\t1.0e+06\t4.0e-09\t
1\t1.0e+07\t3.5e-09\t

Index   frequency       inoise_spectrum
2\t1.0e+08\t3.4e-09\t
"""


def test_spectrum_table_is_read_across_page_breaks(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(SPECTRUM)
    frequency, density = stateye.read_spectrum(path)
    assert frequency.tolist() == [1e6, 1e7, 1e8]
    assert density.tolist() == [4e-9, 3.5e-9, 3.4e-9]


@pytest.mark.parametrize("text", ["", SPECTRUM.replace("1\t1.0e+07\t3.5e-09\t\n", ""),
                                  SPECTRUM.replace("3.5e-09", "three")])
def test_spectrum_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        stateye.read_spectrum(path)


def test_a_missing_spectrum_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        stateye.read_spectrum(tmp_path / "spectrum.txt")


def test_pair_devices_come_from_the_cell(tmp_path):
    devices = stateye.pair_devices()
    assert list(devices) == list(stateye.PAIR_DEVICES)
    assert devices["xm_in_d"]["model"] == devices["xm_in_r"]["model"] == "sg13_lv_nmos"
    assert devices["xm_in_d"]["sizes"] == devices["xm_in_r"]["sizes"]
    assert devices["xm_in_d"]["nets"] == ["mid_d", "din", "tail", "vss"]
    assert devices["xm_tail"]["nets"][1] == "bias"
    assert devices["xr_bias"]["model"] == "rppd"
    assert all("w=" in device["sizes"] and ";" not in device["sizes"] for device in devices.values())


@pytest.mark.parametrize("text", [
    "xm_in_d mid_d din tail vss sg13_lv_nmos w=6u l=0.13u\n",
    "".join(f"{name} a b c d sg13_lv_nmos w=1u l=0.13u\n" for name in stateye.PAIR_DEVICES if name != "xm_clock"),
    "".join(f"{name} a b w=1u c d sg13_lv_nmos l=0.13u\n" for name in stateye.PAIR_DEVICES),
])
def test_a_cell_without_the_pair_devices_fails(tmp_path, text):
    cell = tmp_path / "slicer.spice"
    cell.write_text(text)
    with pytest.raises(stateye.StatEyeError):
        stateye.pair_devices(cell)


# strobe jitter

PERIOD = 1 / 600e6


def test_edge_jitter_of_synthetic_edges_has_the_known_rms():
    moves = np.array([2e-12, -2e-12] * 5)
    edges = 0.3e-9 + np.arange(14) * PERIOD
    edges[4:] += moves
    rms, count = stateye.edge_jitter(edges, PERIOD, 4, 4, first=1)
    assert rms == pytest.approx(2e-12, rel=1e-6)
    assert count == 10


def test_edge_jitter_keeps_the_quiet_phase_of_even_and_odd_edges():
    # odd edges run 1.5 ps late throughout, as when div2 loads alternate edges differently
    edges = 0.3e-9 + np.arange(16) * PERIOD + 1.5e-12 * (np.arange(16) % 2)
    edges[6:] += np.array([3e-12, 1e-12, -3e-12, -1e-12] * 2 + [3e-12, 1e-12])
    rms, count = stateye.edge_jitter(edges, PERIOD, 6, 6)
    assert rms == pytest.approx(np.sqrt(5) * 1e-12, rel=1e-6)
    assert count == 10


def test_edge_jitter_counts_a_shift_of_the_mean():
    edges = 0.3e-9 + np.arange(13) * PERIOD
    edges[4:] += 3e-12
    assert stateye.edge_jitter(edges, PERIOD, 4, 4, first=1)[0] == pytest.approx(3e-12, rel=1e-6)


def test_edge_jitter_refuses_a_lost_edge_an_unsettled_start_and_garbage():
    edges = 0.3e-9 + np.arange(13) * PERIOD
    stateye.edge_jitter(edges, PERIOD, 4, 4, first=1)
    with pytest.raises(stateye.StatEyeError):
        stateye.edge_jitter(np.delete(edges, 7), PERIOD, 4, 4, first=1)
    unsettled = edges.copy()
    unsettled[3] += 2e-12
    with pytest.raises(stateye.StatEyeError):
        stateye.edge_jitter(unsettled, PERIOD, 4, 4, first=1)
    garbled = edges.copy()
    garbled[5] = np.nan
    with pytest.raises(stateye.StatEyeError):
        stateye.edge_jitter(garbled, PERIOD, 4, 4, first=1)
    with pytest.raises(stateye.StatEyeError):
        stateye.edge_jitter(edges[:5], PERIOD, 4, 4, first=1)
    with pytest.raises(stateye.StatEyeError):
        stateye.edge_jitter(edges, PERIOD, 3, 4, first=1)


def test_edges_between_quiet_and_noisy_are_left_out():
    edges = 0.3e-9 + np.arange(13) * PERIOD
    edges[4] += 50e-12
    edges[5:] += np.array([2e-12, -2e-12] * 4)
    rms, count = stateye.edge_jitter(edges, PERIOD, 4, 5, first=1)
    assert rms == pytest.approx(2e-12, rel=1e-6)
    assert count == 8


def test_supply_noise_has_the_stated_rms_and_starts_quiet():
    times, values = stateye.supply_noise(0.01, 0.5e-9, 5e-9, 105e-9)
    dense = np.linspace(5e-9, times[-1], 200001)
    assert np.sqrt(np.mean(np.interp(dense, times, values) ** 2)) == pytest.approx(0.01, rel=0.01)
    assert np.all(values[times <= 5e-9] == 0)
    again = stateye.supply_noise(0.01, 0.5e-9, 5e-9, 105e-9)
    assert np.array_equal(values, again[1])
    with pytest.raises(stateye.StatEyeError):
        stateye.supply_noise(0.01, 0.5e-9, 5e-9, 4e-9)


def test_noise_run_of_the_pair_gives_its_thermal_floor(tmp_path):
    # the pair at about 2.5 to 3 mS a device on the mirror's tail current: 2 * 4kT / gm is near 3.5 nV/sqrt(Hz)
    result = stateye.slicer_noise(tmp_path, 80e-12)
    assert 2.4e-9 < result["density_v"] < 5.0e-9
    assert result["noise_rms_v"] == pytest.approx(result["density_v"] / np.sqrt(2 * 80e-12), rel=0.15)
    with pytest.raises(stateye.StatEyeError):
        stateye.slicer_noise(tmp_path / "no_window", 0.0)


def clock_wave(time, edges, width=0.4e-9):
    """A 0 to 1 V clock with 20 ps ramps rising at the given instants."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge + 10e-12) / 20e-12, 0, 1) - np.clip((time - edge - width) / 20e-12, 0, 1)
    return wave


@pytest.mark.parametrize("late", ["clk_r", "clk_f"])
def test_both_clocks_pool_their_edges_and_each_keeps_its_own_figure_in_either_order(late):
    time = np.arange(0, 20 * PERIOD, 1e-12)
    quiet = 0.5e-9 + np.arange(18) * PERIOD
    edges = {"clk_r": quiet.copy(), "clk_f": quiet + 0.5 * PERIOD}
    start = 6.2 * PERIOD
    for name in edges:
        moves = np.array([4e-12, -4e-12] * 6) if name == late else np.array([1e-12, -1e-12] * 6)
        edges[name][6:] += moves
    waves = {"time": time, **{name: clock_wave(time, found) for name, found in edges.items()}}
    result = stateye.clock_jitter(waves, 0.5, start)
    assert result["jitter_rms_s"] == pytest.approx(np.sqrt(8.5) * 1e-12, rel=0.02)
    assert result[f"{late}_rms_s"] == pytest.approx(4e-12, rel=0.02)
    other = "clk_f" if late == "clk_r" else "clk_r"
    assert result[f"{other}_rms_s"] == pytest.approx(1e-12, rel=0.05)
    assert result["jitter_edges"] == result["clk_r_edges"] + result["clk_f_edges"] == 22
    del waves[other]
    with pytest.raises(stateye.StatEyeError):
        stateye.clock_jitter(waves, 0.5, start)


def test_each_clock_and_parity_keeps_its_own_quiet_phase():
    # clk_r's odd edges run 1.5 ps late and clk_f's even ones 2 ps early, noise or not
    time = np.arange(0, 20 * PERIOD, 1e-12)
    count = np.arange(18)
    edges = {"clk_r": 0.5e-9 + count * PERIOD + 1.5e-12 * (count % 2),
             "clk_f": 0.5e-9 + (count + 0.5) * PERIOD - 2e-12 * (1 - count % 2)}
    edges["clk_r"][6:] += 3e-12
    edges["clk_f"][6:] -= 1e-12
    waves = {"time": time, **{name: clock_wave(time, found) for name, found in edges.items()}}
    result = stateye.clock_jitter(waves, 0.5, 6.2 * PERIOD)
    assert result["clk_r_rms_s"] == pytest.approx(3e-12, rel=0.02)
    assert result["clk_f_rms_s"] == pytest.approx(1e-12, rel=0.05)
    assert result["jitter_rms_s"] == pytest.approx(np.sqrt(5) * 1e-12, rel=0.02)


def test_clocks_moving_apart_correlate_negatively_edge_to_edge():
    time = np.arange(0, 20 * PERIOD, 1e-12)
    quiet = 0.5e-9 + np.arange(18) * PERIOD
    edges = {"clk_r": quiet.copy(), "clk_f": quiet + 0.5 * PERIOD}
    edges["clk_r"][6:] += 2e-12
    edges["clk_f"][6:] -= 2e-12
    waves = {"time": time, **{name: clock_wave(time, found) for name, found in edges.items()}}
    result = stateye.clock_jitter(waves, 0.5, 6.2 * PERIOD)
    assert result["next_edge_correlation"] == pytest.approx(-1.0, abs=0.02)


def test_a_known_sigma_from_synthetic_edges_lies_in_its_interval():
    moves = np.random.default_rng(5).normal(0.0, 5e-12, 120)
    edges = 0.3e-9 + np.arange(126) * PERIOD
    edges[6:] += moves
    rms, count = stateye.edge_jitter(edges, PERIOD, 6, 6, first=1)
    assert count == 120
    assert rms == pytest.approx(5e-12, rel=0.15)
    low, high = stateye.sigma_interval(rms, count)
    assert low < 5e-12 < high


@pytest.mark.parametrize("count, lower, upper", [(30, 18.493, 43.773), (120, 95.705, 146.567)])
def test_sigma_interval_follows_the_chi_square_table(count, lower, upper):
    # 5 % and 95 % points of chi-square with count degrees of freedom
    low, high = stateye.sigma_interval(10e-12, count)
    assert low == pytest.approx(10e-12 * np.sqrt(count / upper), rel=1e-4)
    assert high == pytest.approx(10e-12 * np.sqrt(count / lower), rel=1e-4)


@pytest.mark.parametrize("rms, count, confidence", [
    (float("nan"), 30, 0.9), (-1e-12, 30, 0.9), (1e-12, 0, 0.9), (1e-12, 2.5, 0.9), (1e-12, True, 0.9),
    (1e-12, 30, 1.0), (1e-12, 30, 0.0)])
def test_sigma_interval_refuses_garbage(rms, count, confidence):
    with pytest.raises(stateye.StatEyeError):
        stateye.sigma_interval(rms, count, confidence)


@pytest.mark.parametrize("edges, periods", [(30, 16), (31, 17), (120, 61)])
def test_noisy_periods_cover_the_edges_asked_for(edges, periods):
    assert stateye.noisy_periods(edges) == periods


@pytest.mark.parametrize("edges", [0, 1, 2.5, True, "30"])
def test_noisy_periods_refuse_garbage(edges):
    with pytest.raises((stateye.StatEyeError, TypeError, ValueError)):
        stateye.noisy_periods(edges)


def fake_jitter_run(monkeypatch, noisy_periods):
    """strobe_jitter on a stand-in simulator whose clocks give noisy_periods noisy periods of +-2 ps."""
    decks = []

    def run(deck, folder):
        decks.append(deck)
        values = spice.Values()
        values.cpu_s = 1.0
        return values

    def read_wrdata(path, names):
        time = np.arange(0, (stateye.QUIET_PERIODS + noisy_periods + 0.5) * PERIOD, 1e-12)
        quiet = 0.4e-9 + np.arange(stateye.QUIET_PERIODS + noisy_periods) * PERIOD
        moves = 2e-12 * (-1.0) ** np.arange(quiet.size) * (np.arange(quiet.size) >= stateye.QUIET_PERIODS)
        return {"time": time, "clk_r": 1.2 * clock_wave(time, quiet + moves),
                "clk_f": 1.2 * clock_wave(time, quiet + 0.5 * PERIOD - moves), "vdd": np.full(time.size, 1.2)}

    monkeypatch.setattr(stateye.spice, "run", run)
    monkeypatch.setattr(stateye.spice, "read_wrdata", read_wrdata)
    return decks


def test_jitter_run_puts_independent_noise_on_vdd_and_vddq(monkeypatch, tmp_path):
    decks = fake_jitter_run(monkeypatch, stateye.noisy_periods(30))
    result = stateye.strobe_jitter(tmp_path, 18, 34, edges=30)
    assert result["jitter_edges"] >= 30
    assert result["jitter_rms_s"] == pytest.approx(2e-12, rel=0.02)
    assert result["vddq_seed"] == result["seed"] + 1
    lines = {line.split()[0]: line for line in decks[0].splitlines() if line.startswith(("vcore ", "vddq "))}
    levels = {name: np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float)[1::2]
              for name, line in lines.items()}
    assert set(levels) == {"vcore", "vddq"}
    noise = {name: values - 1.2 for name, values in levels.items()}
    assert all(0.005 < np.std(values) < 0.015 for values in noise.values())
    assert abs(np.corrcoef(noise["vcore"], noise["vddq"])[0, 1]) < 0.3


def test_a_jitter_run_short_of_the_edges_asked_for_fails(monkeypatch, tmp_path):
    fake_jitter_run(monkeypatch, stateye.noisy_periods(30) - 2)
    with pytest.raises(stateye.StatEyeError, match="noisy edges"):
        stateye.strobe_jitter(tmp_path, 18, 34, edges=30)


@pytest.mark.parametrize("edge, settled", [(0, True), (1, False)])
def test_only_the_first_clock_edge_may_be_off_the_quiet_phase(edge, settled):
    time = np.arange(0, 14 * PERIOD, 1e-12)
    quiet = 0.5e-9 + np.arange(13) * PERIOD
    quiet[edge] += 4e-12
    waves = {"time": time, "clk_r": clock_wave(time, quiet), "clk_f": clock_wave(time, quiet + 0.5 * PERIOD)}
    start = stateye.QUIET_PERIODS * PERIOD
    if settled:
        assert stateye.clock_jitter(waves, 0.5, start)["jitter_rms_s"] == pytest.approx(0.0, abs=1e-14)
    else:
        with pytest.raises(stateye.StatEyeError, match="settled"):
            stateye.clock_jitter(waves, 0.5, start)
