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
                           crosstalk=[quiet if side0 is None else side0(t), quiet if side1 is None else side1(t)])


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


def test_open_eye_of_a_known_pass_map():
    phases = np.arange(11) * 1e-11
    grid = np.arange(9) * 1e-3
    inside = np.zeros((11, 9), dtype=bool)
    inside[2:9, 3:6] = True
    inside[5, 1:8] = True
    eye = stateye.open_eye(phases, grid, inside)
    assert eye["height_v"] == pytest.approx(8e-3)
    assert eye["width_ui"] == pytest.approx(7e-11 / UI_S)
    assert eye["centre_v"] == pytest.approx(4e-3)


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
def test_the_worse_clock_sets_the_jitter_in_either_order(late):
    time = np.arange(0, 20 * PERIOD, 1e-12)
    quiet = 0.5e-9 + np.arange(18) * PERIOD
    edges = {"clk_r": quiet.copy(), "clk_f": quiet + 0.5 * PERIOD}
    start = 6.2 * PERIOD
    for name in edges:
        moves = np.array([4e-12, -4e-12] * 6) if name == late else np.array([1e-12, -1e-12] * 6)
        edges[name][6:] += moves
    waves = {"time": time, **{name: clock_wave(time, found) for name, found in edges.items()}}
    result = stateye.clock_jitter(waves, 0.5, start)
    assert result["jitter_rms_s"] == pytest.approx(4e-12, rel=0.02)
    assert result[f"{late}_rms_s"] == pytest.approx(4e-12, rel=0.02)
    other = "clk_f" if late == "clk_r" else "clk_r"
    assert result[f"{other}_rms_s"] == pytest.approx(1e-12, rel=0.05)
    del waves[other]
    with pytest.raises(stateye.StatEyeError):
        stateye.clock_jitter(waves, 0.5, start)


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
