import math

import numpy as np
import pytest

from birefdq import idle, spice

STEP = 10e-12


@pytest.fixture(autouse=True)
def typical(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)


def exponential(tau, start=5e-9, stop=120e-9, final=0.58, size=0.58):
    time = np.arange(0.0, stop, STEP)
    wave = np.where(time < start, final - size, final - size * np.exp(-(time - start) / tau))
    return time, wave


# Settling to a band

@pytest.mark.parametrize("tau", [4e-9, 8e-9])
def test_settling_of_a_known_exponential(tau):
    time, wave = exponential(tau)
    expected = tau * math.log(0.58 / 0.5e-3)
    assert idle.settling_time(time, wave, 5e-9, 0.5e-3) == pytest.approx(expected, rel=1e-3)


def test_settling_from_above_and_from_a_later_start():
    time, wave = exponential(3e-9, start=20e-9, size=-0.3)
    expected = 3e-9 * math.log(0.3 / 0.5e-3)
    assert idle.settling_time(time, wave, 20e-9, 0.5e-3) == pytest.approx(expected, rel=1e-3)
    assert idle.settling_time(time, wave, 15e-9, 0.5e-3) == pytest.approx(expected + 5e-9, rel=1e-3)


def test_a_wave_inside_the_band_settles_at_once():
    time = np.arange(0.0, 20e-9, STEP)
    wave = 1.2 - 0.4e-3 * np.exp(-time / 1e-9)
    assert idle.settling_time(time, wave, 1e-9, 0.5e-3) == 0.0


def test_ringing_settles_at_its_last_excursion():
    time = np.arange(0.0, 40e-9, STEP)
    wave = 1.2 + 0.1 * np.exp(-time / 1e-9) * np.cos(2 * np.pi * time / 2e-9)
    found = idle.settling_time(time, wave, 0.0, 0.5e-3)
    outside = time[np.abs(wave - 1.2) > 0.5e-3]
    assert outside[-1] < found < outside[-1] + STEP


def test_a_step_that_never_settles_fails():
    time, wave = exponential(4e-9)
    wave = wave + np.where(time > 110e-9, 2e-3, 0.0)
    with pytest.raises(ValueError, match="still moving"):
        idle.settling_time(time, wave, 5e-9, 0.5e-3)
    with pytest.raises(ValueError, match="still moving"):
        idle.settling_time(time, 1e-3 * time / 1e-9, 0.0, 0.5e-3)


def test_settling_refuses_garbled_input():
    time, wave = exponential(4e-9)
    with pytest.raises(ValueError):
        idle.settling_time(time, wave[:-1], 5e-9, 0.5e-3)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        idle.settling_time(time, broken, 5e-9, 0.5e-3)
    with pytest.raises(ValueError):
        idle.settling_time(time[::-1], wave, 5e-9, 0.5e-3)
    with pytest.raises(ValueError):
        idle.settling_time(time, wave, 200e-9, 0.5e-3)


@pytest.mark.parametrize("tau", [2.5e-9, 5.5e-9])
def test_time_constant_of_the_tail(tau):
    time, wave = exponential(tau)
    assert idle.time_constant(time, wave, 5e-9) == pytest.approx(tau, rel=1e-3)
    time, wave = exponential(tau, size=-0.4)
    assert idle.time_constant(time, wave, 5e-9) == pytest.approx(tau, rel=1e-3)


def test_time_constant_refuses_a_flat_run():
    time = np.arange(0.0, 20e-9, STEP)
    with pytest.raises(ValueError):
        idle.time_constant(time, np.full(time.size, 0.6), 0.0)


# Strobe receiver

def square(time, start, level_high, level_low, half=1 / 1.2e9, edge=100e-12):
    """Strobe toggling every half period from start, linear edges."""
    phase = np.clip((time - start) % (2 * half), 0, None)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - half) / edge, 0, 1)
    level = np.where(phase < half, rising, 1 - falling)
    return level_low + (level_high - level_low) * np.where(time < start, 0.0, level)


def receiver_case(enable, extra=30e-12, late_edges=2, delay_rise=180e-12, delay_fall=150e-12):
    """Strobe from 0.5 ns and a receiver that follows from enable on, the first late_edges edges late by extra."""
    time = np.arange(0.0, 14e-9, 2e-12)
    strobe = square(time, 0.5e-9, 0.7, -0.7)
    centre = np.flatnonzero(np.diff(np.sign(strobe)) != 0)
    crossings = time[centre]
    output = np.zeros_like(time)
    level = 0.0
    count = 0
    for index, instant in enumerate(crossings):
        if instant < enable:
            continue
        rising = strobe[centre[index] + 1] > 0
        delay = (delay_rise if rising else delay_fall) + (extra if count < late_edges else 0.0)
        output = np.where(time >= instant + delay, 1.2 if rising else 0.0, output)
        count += 1
    return time, strobe, output


def test_receiver_follows_after_its_late_edges():
    time, strobe, output = receiver_case(3e-9)
    found = idle.follow_time(time, strobe, output, 3e-9, 0.6)
    crossings = time[np.flatnonzero(np.diff(np.sign(strobe)) != 0)]
    third = crossings[crossings > 3e-9][2]
    expected = third + (180e-12 if np.interp(third + 10e-12, time, strobe) > 0 else 150e-12) - 3e-9
    assert found["seconds"] == pytest.approx(expected, abs=4e-12)
    assert found["delay_rise_s"] == pytest.approx(180e-12, abs=4e-12)
    assert found["delay_fall_s"] == pytest.approx(150e-12, abs=4e-12)


def test_receiver_with_no_late_edges_follows_from_the_first():
    time, strobe, output = receiver_case(3.5e-9, late_edges=0)
    crossings = time[np.flatnonzero(np.diff(np.sign(strobe)) != 0)]
    first = crossings[crossings > 3.5e-9][0]
    assert np.interp(first + 10e-12, time, strobe) > 0
    found = idle.follow_time(time, strobe, output, 3.5e-9, 0.6)
    assert found["seconds"] == pytest.approx(first + 180e-12 - 3.5e-9, abs=4e-12)


def test_an_inverted_or_dead_receiver_fails():
    time, strobe, output = receiver_case(3e-9)
    with pytest.raises(ValueError, match="does not follow"):
        idle.follow_time(time, strobe, 1.2 - output, 3e-9, 0.6)
    with pytest.raises(ValueError, match="does not follow"):
        idle.follow_time(time, strobe, np.zeros_like(time), 3e-9, 0.6)


def test_a_receiver_that_wakes_too_late_fails():
    time, strobe, output = receiver_case(11e-9)
    with pytest.raises(ValueError):
        idle.follow_time(time, strobe, output, 3e-9, 0.6)


# Idle current, longest part, wait

def test_idle_currents_at_the_operating_point():
    waves = {"time": np.array([0.0, 1e-9]), "i(vvdd_rd)": np.array([-2e-6, -1e-3]),
             "i(vvddq_rd)": np.array([-0.5e-6, 0.0])}
    currents = idle.idle_currents(waves, ("i(vvdd_rd)", "i(vvddq_rd)"))
    assert currents == pytest.approx({"i(vvdd_rd)": 2.0, "i(vvddq_rd)": 0.5})


def test_pad_ammeters_read_the_current_into_the_pad():
    waves = {"time": np.array([0.0, 1e-9]), "i(vpin_r)": np.array([3e-9, 1e-3]),
             "i(vpin_dqs_t)": np.array([-1e-12, 0.0])}
    currents = idle.idle_currents(waves, ("i(vpin_r)", "i(vpin_dqs_t)"), sign=1.0)
    assert currents == pytest.approx({"i(vpin_r)": 3e-3, "i(vpin_dqs_t)": -1e-6})
    with pytest.raises(spice.SimulationError):
        idle.idle_currents(waves, idle.PAD_PINS, sign=1.0)


def test_idle_currents_fail_on_a_missing_vector_or_a_late_start():
    waves = {"time": np.array([0.0, 1e-9]), "i(vvdd_rd)": np.array([-2e-6, -1e-3])}
    with pytest.raises(spice.SimulationError, match="i\\(vvddq_rd\\)"):
        idle.idle_currents(waves, ("i(vvdd_rd)", "i(vvddq_rd)"))
    waves["time"] = np.array([1e-12, 1e-9])
    with pytest.raises(ValueError):
        idle.idle_currents(waves, ("i(vvdd_rd)",))


@pytest.mark.parametrize("parts", [{"tap_r20": 41e-9, "dq_pad": 2.3e-9}, {"dq_pad": 2.3e-9, "tap_r20": 41e-9}])
def test_the_longest_part_is_picked_in_either_order(parts):
    assert idle.longest(parts) == ("tap_r20", 41e-9)


def test_longest_refuses_bad_parts():
    for parts in ({}, {"a": math.nan}, {"a": -1e-9}, {"a": None}, {"a": True}):
        with pytest.raises(ValueError):
            idle.longest(parts)


def test_wait_rounds_up_to_whole_word_clocks():
    assert idle.wait_clocks(41.0e-9) == 7
    assert idle.wait_clocks(6 / 150e6) == 6
    assert idle.wait_clocks(6 / 150e6 + 10e-12) == 7
    assert idle.wait_clocks(0.0) == 0


def test_wake_instant_needs_exactly_one_rising_edge():
    time = np.arange(0.0, 5e-9, STEP)
    wake = np.where(time > 1e-9, 1.2, 0.0)
    assert idle.wake_instant({"time": time, "v(wake_src)": wake}, 1.2) == pytest.approx(1e-9, abs=STEP)
    with pytest.raises(ValueError):
        idle.wake_instant({"time": time, "v(wake_src)": 1.2 - wake}, 1.2)
    with pytest.raises(spice.SimulationError):
        idle.wake_instant({"time": time}, 1.2)


# Waves and decks

def test_a_missing_vector_in_the_run_fails(tmp_path):
    time = np.arange(10) * 1e-12
    np.savetxt(tmp_path / "idle_taps.dat", np.column_stack([time, time, time, time]))
    with pytest.raises(spice.SimulationError):
        idle.read_waves(tmp_path, "taps", idle.TAP_VECTORS)
    with pytest.raises(spice.SimulationError):
        idle.read_waves(tmp_path, "pads", idle.PAD_VECTORS)


def test_decks_hold_the_codes(tmp_path):
    taps = idle.taps_deck(tmp_path, (34, 20))
    selects = next(line for line in taps.splitlines() if line.startswith("xread")).split()
    assert selects.count("vdd_logic") == 2 * (1 + 63 + 1 + 7)
    tap_on_r, tap_on_f = 3, 3 + 144
    assert selects[tap_on_r + 63 - 34] == "vdd_logic" and selects[tap_on_r + 63 - 33] == "0"
    assert selects[tap_on_f + 63 - 20] == "vdd_logic" and selects[tap_on_f + 64 + 63 - 20] == "0"
    pads = idle.pads_deck(tmp_path, 12, 14, setting=33)
    assert "vpu_code3 pu_code3 0 1.2" in pads and "vpu_code2 pu_code2 0 1.2" in pads
    assert "vpd_code1 pd_code1 0 1.2" in pads and "vpd_code0 pd_code0 0 0.0" in pads
    assert "vcoarse0 coarse0 0 1.2" in pads and "vcode0 code0 0 1.2" in pads
    for pu_code, pd_code, setting in ((12, 14, 128), (32, 14, 0), (12, -1, 0)):
        with pytest.raises(ValueError):
            idle.pads_deck(tmp_path, pu_code, pd_code, setting=setting)


def test_each_pad_meets_its_line_through_an_ammeter(tmp_path):
    lines = idle.pads_deck(tmp_path, 12, 14).splitlines()
    for pin, line, pad in (("vpin_r", "line_r", "pad_r"), ("vpin_dqs_t", "line_dqs_t", "pad_dqs_t"),
                           ("vpin_dqs_c", "line_dqs_c", "pad_dqs_c")):
        assert f"{pin} {line} {pad} 0" in lines
        assert f"i({pin})" in idle.PAD_PINS
        # the line ends on the ammeter alone, the pad cell on the far side of it
        assert sum(f" {line} " in f" {row} " for row in lines) == 2


def test_taps_deck_starts_every_holding_latch_in_a_state(tmp_path):
    text = idle.taps_deck(tmp_path, (34, 20))
    held = {}
    for line in text.splitlines():
        if line.startswith(".ic"):
            for item in line.split()[1:]:
                node, value = item.split("=")
                held[node] = float(value)
    assert held["v(xread.d_r)"] == 0.0 and held["v(xread.d_rb)"] == 1.2
    assert held["v(xread.d_f)"] == 1.2 and held["v(xread.d_fb)"] == 0.0
    assert held["v(xread.xslicer_f.out_d)"] == 0.0 and held["v(xread.xslicer_f.out_r)"] == 1.2
    latches = ["fa_m", "pr_s", "pf_s", "q0_s", "q1_s", "q2_s", "q3_s"]
    assert sorted(node for node in held if "xdeser" in node) == sorted(f"v(xread.xdeser.{name})" for name in latches)

    # each named node exists in deser24
    cell = (spice.ROOT / "cells/deser24.spice").read_text().split()
    assert all(name in cell for name in latches)


def test_strobe_pads_are_driven_in_opposition(tmp_path):
    text = idle.strobe_deck(tmp_path, 12)
    points = {}
    for pad in ("t", "c"):
        line = next(line for line in text.splitlines() if line.startswith(f"vdqs_{pad}"))
        values = [float(item) for item in line.split("pwl(")[1].rstrip(")").split()]
        points[pad] = np.array(values).reshape(-1, 2)
    time = np.linspace(1e-9, 10e-9, 500)
    total = np.interp(time, *points["t"].T) + np.interp(time, *points["c"].T)
    assert total == pytest.approx(np.full(time.size, 1.2))


def test_idle_exit_takes_the_longest_part_and_adds_the_read_currents(monkeypatch, tmp_path):
    def taps(folder, codes):
        slow = codes == idle.SLOW_CODES
        parts = {f"tap_r{codes[0]}": 41e-9 if slow else 30e-9, f"tap_f{codes[1]}": 40e-9 if slow else 31e-9}
        return {"parts": parts, "time_constants": {name: 5e-9 for name in parts},
                "currents": {"i(vvdd_rd)": 0.02 if slow else 0.01, "i(vvddq_rd)": 0.003}, "cpu_s": 10.0}

    def pads(folder, pu_code, pd_code, setting=0):
        return {"parts": {"dq_pad": 2e-9, "dqs_t_pad": 0.5e-9, "dqs_c_pad": 0.0},
                "currents": {"i(vvdd_rd)": 0.1, "i(vvddq_rd)": 0.04, "i(vvdd_dqs)": 0.2, "i(vvddq_dqs)": 0.5,
                             "i(vpin_r)": 0.006, "i(vpin_dqs_t)": 0.0005, "i(vpin_dqs_c)": 0.0003},
                "cpu_s": 12.0}

    def strobe(folder, pu_code, setting=0):
        return {"seconds": 1.3e-9, "delay_rise_s": 220e-12, "delay_fall_s": 200e-12, "cpu_s": 20.0}

    monkeypatch.setattr(idle, "tap_settling", taps)
    monkeypatch.setattr(idle, "pad_settling", pads)
    monkeypatch.setattr(idle, "strobe_settling", strobe)
    result = idle.idle_exit(tmp_path, (34, 33), 12, 14)
    slow = idle.SLOW_CODES
    assert result["longest"] == f"tap_r{slow[0]}" and result["longest_s"] == 41e-9
    assert result["wait_wclk"] == 7
    assert result["parts"]["tap_r34"] == 30e-9 and result["parts"]["dqs_rx"] == 1.3e-9
    assert result["idle_currents_ua"] == pytest.approx(
        {"read_vdd": 0.11, "read_vddq": 0.043, "strobe_vdd": 0.2, "strobe_vddq": 0.5, "pads": 0.0068})
    assert result["idle_current_ua"] == pytest.approx(0.8598)
    assert result["cpu_s"] == pytest.approx(52.0)
