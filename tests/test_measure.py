import numpy as np
import pytest

from birefdq import measure
from birefdq.prbs import prbs7, pwl

UI = 1 / 1.2e9
PS = 1e-12


def ramp_wave(bits, start, edge=100 * PS, low=0.48, high=1.2):
    points = np.array(pwl(bits, UI, edge, low, high, start))
    return points[:, 0], points[:, 1]


def edge_wave(bits, start, rise, fall, low=0.48, high=1.2):
    times, values = [0.0], [high if bits[0] else low]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            begin = start + index * UI
            times += [begin, begin + (rise if bits[index] else fall)]
            values += [values[-1], high if bits[index] else low]
    times.append(start + len(bits) * UI)
    values.append(values[-1])
    return np.array(times), np.array(values)


def folded_wave(bits, t_ref, one_profile, zero_profile=None, centre=0.84, half=0.36, scale=None):
    """Each interval follows a profile of (phase, multiplier) points, upwards for ones and downwards for zeros."""
    zero_profile = one_profile if zero_profile is None else zero_profile
    scale = np.ones(len(bits)) if scale is None else scale
    times, values = [], []
    for index, bit in enumerate(bits):
        profile = one_profile if bit else zero_profile
        sign = 1 if bit else -1
        for phase, multiplier in profile:
            times.append(t_ref + index * UI + phase)
            values.append(centre + sign * half * scale[index] * multiplier)
    return np.array(times), np.array(values)


def periodic(sent, offset, count):
    return [int(sent[(offset + index) % 127]) for index in range(count)]


# Decisions

def test_decide_uses_ten_and_ninety_percent_of_vdd():
    vdd = 1.2
    levels = [0.0, 0.119, 0.121, 0.6, 1.079, 1.081, 1.2]
    assert measure.decide(levels, vdd) == [0, 0, None, None, None, 1, 1]
    assert measure.decide([1.1, 0.15], 2.0) == [None, 0]


def test_decide_rejects_garbled_input():
    for voltages, vdd in (([], 1.2), ([0.1, np.nan], 1.2), ([[0.1, 1.1]], 1.2), ([0.1], 0.0), ([0.1], np.nan)):
        with pytest.raises(ValueError):
            measure.decide(voltages, vdd)


# Bit comparison

def test_compare_finds_offset_of_clean_stream():
    sent = prbs7(127)
    assert measure.compare_bits(periodic(sent, 37, 300), sent, (34, 40)) == (0, 300, 37)
    assert measure.compare_bits(periodic(sent, 0, 50), sent, (-3, 3)) == (0, 50, 0)
    assert measure.compare_bits(periodic(sent, 126, 50), sent, (-3, 3)) == (0, 50, -1)


def test_compare_counts_flips_and_undecided_bits():
    sent = prbs7(127)
    received = periodic(sent, 90, 400)
    for index in (3, 150, 399):
        received[index] = 1 - received[index]
    received[10] = None
    received[200] = None
    assert measure.compare_bits(received, sent, (88, 92)) == (5, 400, 90)


def test_shift_inside_the_window_passes_and_outside_fails():
    sent = prbs7(127)
    assert measure.compare_bits(periodic(sent, 40, 136), sent, (34, 40)) == (0, 136, 40)
    assert measure.compare_bits(periodic(sent, 34, 136), sent, (34, 40)) == (0, 136, 34)
    for outside in (33, 41, 45, 100):
        errors, compared, _ = measure.compare_bits(periodic(sent, outside, 136), sent, (34, 40))
        assert compared == 136 and errors > 40


def test_decimated_stream_counts_errors():
    sent = prbs7(127)
    for factor, shift in ((2, 18), (4, 72)):
        decimated = [int(sent[(37 + factor * index) % 127]) for index in range(136)]
        # PRBS7 taken every second or fourth bit is PRBS7 again, only shifted
        assert decimated == periodic(sent, shift, 136)
        assert measure.compare_bits(decimated, sent, (shift - 2, shift + 2))[0] == 0
        errors, compared, _ = measure.compare_bits(decimated, sent, (34, 40))
        assert compared == 136 and errors > 40


def test_stream_at_twice_the_rate_counts_errors():
    sent = prbs7(127)
    doubled = [int(sent[(37 + index // 2) % 127]) for index in range(136)]
    errors, compared, _ = measure.compare_bits(doubled, sent, (34, 40))
    assert compared == 136 and errors > 40
    errors, _, _ = measure.compare_bits(doubled, sent, (0, 15))
    assert errors > 40


def test_stuck_output_counts_errors():
    sent = prbs7(127)
    assert measure.compare_bits([0] * 254, sent, (0, 4))[0] == 128
    assert measure.compare_bits([1] * 254, sent, (0, 4))[0] == 126
    assert measure.compare_bits([0] * 127, sent, (0, 4))[0] == 64
    assert measure.compare_bits([1] * 127, sent, (0, 4))[0] == 63
    assert measure.compare_bits([None] * 127, sent, (0, 4))[0] == 127


def test_inverted_stream_counts_errors():
    sent = prbs7(127)
    inverted = [1 - bit for bit in periodic(sent, 12, 254)]
    assert measure.compare_bits(inverted, sent, (12, 12))[0] == 254
    assert measure.compare_bits(inverted, sent, (9, 15))[0] > 100


def test_compare_rejects_garbled_input():
    sent = prbs7(127)
    for received in ([], [0, 2], [0, 0.5], [0, "1"], [0, np.nan], "0101", [[0, 1]]):
        with pytest.raises(ValueError):
            measure.compare_bits(received, sent, (0, 4))
    for bad in (sent[:126], np.concatenate([sent, sent]), [None] + list(sent[1:]), [2] + list(sent[1:]), []):
        with pytest.raises(ValueError):
            measure.compare_bits([0, 1, 1], bad, (0, 4))
    for window in ((4, 0), (0, 127), (0, 16), (0,), (0, 1, 2), (0.0, 3), "04", None, (True, 3)):
        with pytest.raises(ValueError):
            measure.compare_bits([0, 1, 1], sent, window)


# Sampling and crossings

def test_sample_interpolates_on_uneven_steps():
    t = np.array([0.0, 1.0, 3.0, 6.0]) * 1e-9
    v = np.array([0.0, 1.0, -1.0, 2.0])
    result = measure.sample(t, v, np.array([0.0, 0.5, 2.0, 4.5, 6.0]) * 1e-9)
    assert result == pytest.approx([0.0, 0.5, 0.0, 0.5, 2.0], abs=1e-12)
    assert measure.sample(t, v, 2.5e-9) == pytest.approx(-0.5)
    for outside in (-1e-12, 6.001e-9):
        with pytest.raises(ValueError):
            measure.sample(t, v, outside)


def test_sample_rejects_garbled_input():
    t = np.array([0.0, 1.0, 2.0])
    for bad_t, bad_v in (([0.0, 1.0], [0.0, 1.0, 2.0]), (t, [0.0, np.nan, 1.0]), ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
                         ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]), ([], []), ([[0.0, 1.0, 2.0]], [[0.0, 1.0, 2.0]])):
        with pytest.raises(ValueError):
            measure.sample(bad_t, bad_v, 0.5)
    for times in ([], [np.nan]):
        with pytest.raises(ValueError):
            measure.sample(t, [0.0, 1.0, 2.0], times)


def test_crossings_tell_rise_from_fall():
    # slow rise over 3 ns, fast fall over 1 ns, two periods on uneven steps
    t = np.array([0.0, 0.4, 3.0, 3.3, 4.0, 5.5, 7.0, 8.0]) * 1e-9
    v = np.array([0.0, 0.4 / 3, 1.0, 0.7, 0.0, 0.5, 1.0, 0.0])
    rise = measure.crossings(t, v, 0.25, "rise")
    fall = measure.crossings(t, v, 0.25, "fall")
    assert rise == pytest.approx(np.array([0.75, 4.75]) * 1e-9, abs=1e-15)
    assert fall == pytest.approx(np.array([3.75, 7.75]) * 1e-9, abs=1e-15)
    assert measure.crossings(t, v, 0.25, "both") == pytest.approx(np.array([0.75, 3.75, 4.75, 7.75]) * 1e-9,
                                                                   abs=1e-15)
    assert measure.crossings(t, v, 1.5, "both").size == 0


def test_crossings_reject_garbled_input():
    t, v = [0.0, 1.0, 2.0], [0.0, 1.0, 0.0]
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, "up")
    with pytest.raises(ValueError):
        measure.crossings(t, v, np.nan)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 2.0, 1.0], v, 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, [0.0, 1.0], 0.5)


# Eye

def test_eye_of_ramped_prbs():
    # both edges cross 37.5 ps after the boundary, ones pass 0.84 V at 75 ps and zeros at 25 ps
    bits = prbs7(300)
    t_ref = 1.3e-9
    t, v = edge_wave(bits, t_ref, rise=150 * PS, fall=50 * PS)
    result = measure.eye(t, v, UI, t_ref, bits, t_ref + 5 * UI)
    assert result["height_v"] == pytest.approx(0.72, abs=1e-3)
    assert result["centre_level_v"] == pytest.approx(0.84, abs=1e-3)
    assert result["centre_phase_s"] == pytest.approx(UI / 2 + 37.5 * PS, abs=0.5 * PS)
    assert result["width_ui"] == pytest.approx(1 - 50 * PS / UI, abs=2e-3)
    assert result["phase_s"].shape == result["height_per_phase_v"].shape == result["lowest_one_v"].shape


@pytest.mark.parametrize("skew", [-300 * PS, 300 * PS, UI / 2 + 37.5 * PS])
def test_eye_found_whole_with_reference_off_the_boundary(skew):
    bits = prbs7(300)
    start = 1.3e-9
    t, v = edge_wave(bits, start, rise=150 * PS, fall=50 * PS)
    result = measure.eye(t, v, UI, start + skew, bits[:-1], start + 2 * UI)
    centre = start + UI / 2 + 37.5 * PS
    assert measure.sampling_offset(start + skew + result["centre_phase_s"], centre, UI) == pytest.approx(
        0, abs=0.5 * PS)
    assert 0 <= result["centre_phase_s"] < UI
    assert result["height_v"] == pytest.approx(0.72, abs=1e-3)
    assert result["width_ui"] == pytest.approx(1 - 50 * PS / UI, abs=2e-3)
    opening = np.interp((centre - start - skew) % UI, result["phase_s"], result["height_per_phase_v"])
    closing = np.interp((37.5 * PS - skew) % UI, result["phase_s"], result["height_per_phase_v"])
    assert opening == pytest.approx(0.72, abs=1e-3)
    assert closing == pytest.approx(0.0, abs=0.02)


def test_eye_with_inverted_bits_is_closed():
    bits = prbs7(300)
    t_ref = 1.3e-9
    t, v = ramp_wave(bits, t_ref)
    result = measure.eye(t, v, UI, t_ref, 1 - bits, t_ref)
    assert result["height_v"] == pytest.approx(-0.72, abs=1e-3)
    assert result["width_ui"] == 0.0


def test_eye_width_is_taken_at_centre_level():
    # ones peak at mid-UI while zeros sit flat just below the centre
    bits = prbs7(200)
    ones = [(0.0, 0.0), (UI / 2, 1.0)]
    zeros = [(0.0, 0.0), (0.05 * UI, 0.2), (0.95 * UI, 0.2)]
    t, v = folded_wave(bits, 0.0, ones, zeros)
    result = measure.eye(t, v, UI, 0.0, bits[:-1], 0.0)
    assert result["centre_phase_s"] == pytest.approx(UI / 2, abs=1 * PS)
    assert result["height_v"] == pytest.approx(1.2 * 0.36, abs=1e-3)
    assert result["centre_level_v"] == pytest.approx(0.84 + 0.4 * 0.36, abs=1e-3)
    assert result["width_ui"] == pytest.approx(0.6, abs=2e-3)


@pytest.mark.parametrize("mirror", [False, True])
def test_eye_centre_is_in_longest_open_span(mirror):
    # a dip closes the eye near 0.35 UI, leaving spans of about 0.34 and 0.64 UI
    points = [(0.0, 0.0), (0.05, 1.0), (0.3, 1.0), (0.35, -0.2), (0.4, 1.0), (0.95, 1.0)]
    if mirror:
        points = [(0.0, 0.0)] + [(1 - fraction, multiplier) for fraction, multiplier in reversed(points[1:])]
    bits = prbs7(150)
    t, v = folded_wave(bits, 0.0, [(fraction * UI, multiplier) for fraction, multiplier in points])
    result = measure.eye(t, v, UI, 0.0, bits[:-1], 0.0)
    centre = (0.358333 + 1.0) / 2
    expected = (1 - centre if mirror else centre) * UI
    assert result["centre_phase_s"] == pytest.approx(expected, abs=1 * PS)
    assert result["height_v"] == pytest.approx(0.72, abs=1e-3)


def test_eye_leaves_out_settling_intervals():
    bits = prbs7(120)
    scale = np.ones(len(bits))
    scale[:10] = 0.5
    profile = [(0.0, 0.0), (0.1 * UI, 1.0), (0.9 * UI, 1.0)]
    t, v = folded_wave(bits, 0.0, profile, scale=scale)
    settled = measure.eye(t, v, UI, 0.0, bits[:-1], 10 * UI)
    assert settled["height_v"] == pytest.approx(0.72, abs=1e-3)
    assert measure.eye(t, v, UI, 0.0, bits[:-1], 9.5 * UI)["height_v"] == pytest.approx(0.72, abs=1e-3)
    assert measure.eye(t, v, UI, 0.0, bits[:-1], 9 * UI)["height_v"] == pytest.approx(0.54, abs=1e-3)
    assert measure.eye(t, v, UI, 0.0, bits[:-1], 0.0)["height_v"] == pytest.approx(0.36, abs=1e-3)


@pytest.mark.parametrize("position", [30, 100])
@pytest.mark.parametrize("weak_bit, level", [(1, 0.84 - 0.09), (0, 0.84 + 0.09)])
def test_eye_takes_worst_interval_wherever_it_is(position, weak_bit, level):
    bits = prbs7(150)
    weak = position + int(np.flatnonzero(bits[position:] == weak_bit)[0])
    scale = np.ones(len(bits))
    scale[weak] = 0.5
    profile = [(0.0, 0.0), (0.1 * UI, 1.0), (0.9 * UI, 1.0)]
    t, v = folded_wave(bits, 0.0, profile, scale=scale)
    result = measure.eye(t, v, UI, 0.0, bits[:-1], 0.0)
    assert result["height_v"] == pytest.approx(0.54, abs=1e-3)
    assert result["centre_level_v"] == pytest.approx(level, abs=1e-3)


def test_eye_rejects_garbled_input():
    bits = prbs7(100)
    t, v = ramp_wave(bits, 0.0)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, 0.0, [None] + list(bits[1:]), 0.0)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, 0.0, np.ones(100, dtype=int), 0.0)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, 0.0, np.concatenate([bits, bits]), 0.0)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, 0.0, bits, 200 * UI)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, -UI, bits, -UI)
    with pytest.raises(ValueError):
        measure.eye(t, v, 0.0, 0.0, bits, 0.0)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, 0.0, [], 0.0)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        measure.eye(t, bad, UI, 0.0, bits, 0.0)
    with pytest.raises(ValueError):
        measure.eye(t[:-1], v, UI, 0.0, bits, 0.0)


# Sampling offset

def test_sampling_offset_wraps_into_half_ui():
    centre = 10e-9
    assert measure.sampling_offset(centre + 100 * PS, centre, UI) == pytest.approx(100 * PS, abs=1e-16)
    assert measure.sampling_offset(centre - 100 * PS, centre, UI) == pytest.approx(-100 * PS, abs=1e-16)
    assert measure.sampling_offset(centre + 3 * UI + 50 * PS, centre, UI) == pytest.approx(50 * PS, abs=1e-16)
    assert measure.sampling_offset(centre - 2 * UI - 400 * PS, centre, UI) == pytest.approx(-400 * PS, abs=1e-16)
    assert measure.sampling_offset(centre + 500 * PS, centre, UI) == pytest.approx(500 * PS - UI, abs=1e-16)
    assert measure.sampling_offset(centre + UI / 2, centre, UI) == pytest.approx(-UI / 2, abs=1e-16)


def test_sampling_offset_rejects_garbled_input():
    for arguments in ((1e-9, 0.0, 0.0), (np.nan, 0.0, UI), (1e-9, np.inf, UI), (1e-9, 0.0, -UI)):
        with pytest.raises(ValueError):
            measure.sampling_offset(*arguments)


# Energy

def supply_current():
    corners = np.array([0.0, 1.0, 2.5, 4.0, 7.0, 10.0]) * 1e-9
    current = np.array([-10.0, -10.0, -20.0, -20.0, -5.0, -5.0]) * 1e-3
    t = np.unique(np.concatenate([corners, np.linspace(0, 10e-9, 37)]))
    return t, np.interp(t, corners, current)


def test_energy_per_bit_of_delivering_supply_is_positive():
    # 100 pC drawn between 0.5 and 8 ns
    t, current = supply_current()
    assert measure.energy_per_bit(t, 1.2, current, 0.5e-9, 8e-9, 12) == pytest.approx(10e-12, rel=1e-9)
    assert measure.energy_per_bit(t, np.full_like(t, 1.2), -current, 0.5e-9, 8e-9, 12) == pytest.approx(
        -10e-12, rel=1e-9)
    stepped = np.where(t < 5e-9, 1.2, 0.6)
    assert measure.energy_per_bit(t, stepped, current, 5.5e-9, 8e-9, 5) == pytest.approx(0.6 * 18.125e-12 / 5,
                                                                                          rel=1e-9)


def test_energy_total_sums_supplies():
    t, current = supply_current()
    other = np.full_like(t, -2e-3)
    total = measure.energy_total(t, [(1.2, current), (np.full_like(t, 1.0), other)], 0.5e-9, 8e-9, 12)
    assert total == pytest.approx(10e-12 + 1.25e-12, rel=1e-9)


def test_energy_rejects_garbled_input():
    t, current = supply_current()
    for arguments in ((t, np.ones(5), current, 0.0, 1e-9, 1), (t, 1.2, current, 0.0, 11e-9, 1),
                      (t, 1.2, current, 2e-9, 1e-9, 1), (t, 1.2, current, 0.0, 1e-9, 0),
                      (t, 1.2, current, 0.0, 1e-9, 2.5), (t, 1.2, current[:-1], 0.0, 1e-9, 1),
                      (t, np.nan, current, 0.0, 1e-9, 1), (t[::-1], 1.2, current, 0.0, 1e-9, 1)):
        with pytest.raises(ValueError):
            measure.energy_per_bit(*arguments)
    with pytest.raises(ValueError):
        measure.energy_total(t, [], 0.0, 1e-9, 1)
    with pytest.raises(ValueError):
        measure.energy_total(t, [(1.2,)], 0.0, 1e-9, 1)


# Write sampler

@pytest.mark.parametrize("delay", [100 * PS, 370 * PS])
def test_write_decisions_recover_delayed_prbs(delay):
    # the eye runs between the 50 % points of the 100 ps edges
    bits = prbs7(200)
    t, v = ramp_wave(bits, delay)
    decided, phase = measure.write_eye_decisions(t, v, UI, 0.0, 190)
    assert phase == pytest.approx((delay + UI / 2 + 50 * PS) % UI, abs=1 * PS)
    index = np.maximum(np.floor((np.arange(190) * UI + phase - delay - 50 * PS) / UI).astype(int), 0)
    assert decided == [int(bit) for bit in bits[index]]
    assert measure.compare_bits(decided[1:], prbs7(127), (0, 4))[0] == 0


def test_write_decisions_follow_polarity():
    bits = prbs7(200)
    t, v = ramp_wave(bits, 200 * PS, low=1.2, high=0.48)
    decided, _ = measure.write_eye_decisions(t, v, UI, 0.0, 190)
    assert decided == [1 - int(bit) for bit in bits[:190]]


def test_write_decisions_reject_garbled_input():
    bits = prbs7(200)
    t, v = ramp_wave(bits, 200 * PS)
    with pytest.raises(ValueError):
        measure.write_eye_decisions(t, np.full_like(v, 0.48), UI, 0.0, 100)
    with pytest.raises(ValueError):
        measure.write_eye_decisions(t, v, UI, 0.0, 250)
    with pytest.raises(ValueError):
        measure.write_eye_decisions(t, v, UI, 0.0, 2)
    bad = v.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        measure.write_eye_decisions(t, bad, UI, 0.0, 100)


# Eye at sampling instants

def test_sampled_height_is_lowest_one_less_highest_zero():
    levels = [1.10, 0.50, 1.02, 0.61, 1.15]
    assert measure.sampled_height(levels, [1, 0, 1, 0, 1]) == pytest.approx(1.02 - 0.61)
    # the same levels on swapped bits give a closed eye
    assert measure.sampled_height(levels, [0, 1, 0, 1, 0]) == pytest.approx(0.50 - 1.15)


@pytest.mark.parametrize("levels, bits", [
    ([1.0, 0.5], [1, 1]),
    ([1.0, 0.5], [0, 0]),
    ([1.0, 0.5, 0.7], [1, 0]),
    ([1.0, float("nan")], [1, 0]),
    ([1.0, 0.5], [1, 2]),
    ([1.0, 0.5], "10"),
])
def test_sampled_height_rejects_garbled_input(levels, bits):
    with pytest.raises(ValueError):
        measure.sampled_height(levels, bits)
