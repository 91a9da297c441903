from pathlib import Path

import numpy as np
import pytest

from birefdq import channel, receiver, spice
from birefdq.spice import SimulationError

CASES = Path(__file__).parent / "cases"
# rx_clamp's own diodes, and its rppd at typical
CLAMP_F = 4e-15
CLAMP_OHM = 164.0


def rc_pulse(time, tau, width, edge, start):
    """Trapezoid pulse through a first-order low-pass, from ramp responses."""
    def ramp(t):
        t = np.maximum(t, 0.0)
        return t - tau * (1 - np.exp(-t / tau))
    corners = [(start, 1), (start + edge, -1), (start + width, -1), (start + width + edge, 1)]
    return sum(sign * ramp(time - at) for at, sign in corners) / edge


def rc_chan3_truth(freq, driven):
    """Nodal analysis of tests/cases/rc_chan3.spice between 50 ohm ports, one near port driven."""
    near1, near2, near3, far1, far2, far3 = range(6)
    result = []
    for f in freq:
        s = 2j * np.pi * f
        y = np.zeros((6, 6), dtype=complex)

        def branch(a, b, admittance):
            y[a, a] += admittance
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance

        branch(near1, far1, 1 / 20)
        branch(near2, far2, 1 / 25)
        branch(near3, far3, 1 / 30)
        branch(near1, near2, s * 0.5e-12)
        branch(far2, far3, 1 / 400)
        y[far2, far2] += s * 2e-12
        for node in range(6):
            y[node, node] += 1 / 50
        current = np.zeros(6, dtype=complex)
        current[driven] = 1 / 50
        result.append(np.linalg.solve(y, current))
    return 2 * np.array(result)


def test_chan1_s21_matches_divider(tmp_path):
    case = CASES / "rc_chan1.spice"
    freq, s21 = channel.s21(tmp_path, "chan1", case, points=11, start=100e6, stop=1.1e9)
    parallel = 50 / (1 + 2j * np.pi * freq * 50 * 2e-12)
    expected = 2 * parallel / (50 + 25 + parallel)
    assert freq[0] == 0 and s21[0] == pytest.approx(0.8, rel=1e-6)
    assert np.allclose(s21, expected, rtol=1e-6, atol=0)


def test_chan3_victim_and_crosstalk_match_nodal_analysis(tmp_path):
    case = CASES / "rc_chan3.spice"
    result = channel.ac_sweep(tmp_path, "chan3", case, points=5, start=200e6, stop=1e9)
    freq = result["freq"]
    victim, neighbour1, neighbour3 = (rc_chan3_truth(freq, driven) for driven in (1, 0, 2))
    assert np.allclose(result["s21"], victim[:, 4], rtol=1e-6, atol=1e-9)
    assert np.allclose(result["next1"], neighbour1[:, 1], rtol=1e-5, atol=1e-9)
    assert np.allclose(result["fext1"], neighbour1[:, 4], rtol=1e-5, atol=1e-9)
    assert np.allclose(result["next3"], neighbour3[:, 1], rtol=1e-5, atol=1e-9)
    assert np.allclose(result["fext3"], neighbour3[:, 4], rtol=1e-5, atol=1e-9)
    assert abs(result["fext3"][-1]) != pytest.approx(abs(result["fext1"][-1]), rel=0.1)


def test_loss_interpolation():
    freq = np.linspace(0, 2e9, 21)
    s21 = 10 ** (-freq / 1e9 * 6 / 20) * np.exp(-2j * np.pi * freq * 300e-12)
    assert channel.loss_db_at(freq, s21, 600e6) == pytest.approx(3.6, abs=1e-9)
    assert channel.loss_db_at(freq, s21, 650e6) == pytest.approx(3.9, abs=1e-9)
    assert channel.loss_db_at(freq, s21 / 2, 650e6) == pytest.approx(3.9 + 6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        channel.loss_db_at(freq, s21, 2.1e9)
    with pytest.raises(ValueError):
        channel.loss_db_at(freq[::-1], s21[::-1], 600e6)
    with pytest.raises(ValueError):
        channel.loss_db_at(freq, s21[:-1], 600e6)


def test_pulse_spectrum_area_and_centre():
    spectrum = channel.pulse_spectrum(np.array([0.0, 1e6]), width=800e-12, edge=100e-12, start=1e-9)
    assert spectrum[0] == pytest.approx(800e-12)
    centre = -np.angle(spectrum[1]) / (2 * np.pi * 1e6)
    assert centre == pytest.approx(1e-9 + 50e-12 + 400e-12, rel=1e-6)


@pytest.mark.parametrize("grid", ["uniform", "logarithmic"])
def test_predicted_pulse_matches_rc_low_pass(grid):
    tau, width, edge, start, delay = 150e-12, channel.UI, 100e-12, 1e-9, 2e-9
    if grid == "uniform":
        freq = np.arange(0, 40e9 + 1, 10e6)
    else:
        freq = np.concatenate([[0.0], np.logspace(7, np.log10(40e9), 400)])
    response = np.exp(-2j * np.pi * freq * delay) / (1 + 2j * np.pi * freq * tau)
    time = np.arange(0, 8e-9, 1e-12)
    truth = rc_pulse(time - delay, tau, width, edge, start)

    predicted = channel.predicted_pulse(freq, response, time, width, edge, start)
    assert channel.pulse_error(truth, predicted) < 2e-3
    assert channel.pulse_error(truth, channel.predicted_pulse(freq, 2 * response, time, width, edge, start)) > 0.5
    assert channel.pulse_error(truth, channel.predicted_pulse(freq, np.conj(response), time, width, edge, start)) > 0.5


def test_predicted_pulse_refuses_bad_input():
    freq = np.linspace(10e6, 1e9, 100)
    with pytest.raises(ValueError):
        channel.predicted_pulse(freq, np.ones(100), np.zeros(3))
    freq = np.linspace(0, 1e9, 101)
    with pytest.raises(ValueError):
        channel.predicted_pulse(freq, np.ones(101), np.array([0.0, 200e-9]))
    with pytest.raises(ValueError):
        channel.predicted_pulse(freq, np.full(101, np.nan), np.zeros(3))


def test_pulse_error_is_worst_relative_to_peak():
    measured = np.array([0.0, 0.5, 1.0, 0.25, 0.0])
    assert channel.pulse_error(measured, measured + [0, 0.02, 0, -0.05, 0]) == pytest.approx(0.05)
    assert channel.pulse_error(measured, measured + [0, -0.05, 0, 0.02, 0]) == pytest.approx(0.05)
    assert channel.pulse_error(2 * measured, 2 * measured + [0, 0.1, 0, 0, 0]) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        channel.pulse_error(measured, measured[:-1])
    with pytest.raises(ValueError):
        channel.pulse_error(np.zeros(4), np.zeros(4))


def test_cursors_of_known_pulse():
    ui = 100e-12
    time = np.arange(0, 2e-9, 1e-12)
    pulse = np.interp(time, [0, 400e-12, 500e-12, 600e-12, 700e-12, 800e-12, 2e-9],
                      [0, 0.02, 0.6, 0.1, -0.03, 0.01, 0])
    result = channel.cursors(time, pulse, ui, before=1, after=2)
    assert result["time"] == pytest.approx(500e-12)
    assert result["main"] == pytest.approx(0.6)
    assert result["pre"] == pytest.approx([0.02])
    assert result["post"] == pytest.approx([0.1, -0.03])


def test_pulse_check_on_rc_case(tmp_path):
    result = channel.pulse_check(tmp_path, CASES / "rc_chan3.spice", stop=4e-9)
    assert result["peak"] > 0.5
    assert result["error"] < 2e-3


def test_missing_or_wrong_channel_fails(tmp_path):
    with pytest.raises(SimulationError):
        channel.s21(tmp_path / "missing", "chan1", CASES / "no_such_channel.spice", points=3)
    with pytest.raises(SimulationError):
        channel.s21(tmp_path / "ports", "chan1", CASES / "wrong_ports_chan1.spice", points=3)
    with pytest.raises(ValueError):
        channel.s21(tmp_path / "line", "chan2", CASES / "rc_chan1.spice", points=3)


def test_garbled_sweep_file_fails(tmp_path):
    missing = tmp_path / "none.txt"
    with pytest.raises(SimulationError):
        channel.read_sweep(missing, ["s21"], 3, 1e6, 3e6)
    wrong_columns = tmp_path / "columns.txt"
    wrong_columns.write_text("1e6 0.9 1e6\n2e6 0.8 2e6\n3e6 0.7 3e6\n")
    with pytest.raises(SimulationError):
        channel.read_sweep(wrong_columns, ["s21"], 3, 1e6, 3e6)
    short = tmp_path / "short.txt"
    short.write_text("1e6 0.9 1e6 0.0\n2e6 0.8 2e6 -0.1\n")
    with pytest.raises(SimulationError):
        channel.read_sweep(short, ["s21"], 3, 1e6, 3e6)
    assert channel.read_sweep(short, ["s21"], 2, 1e6, 2e6)[1]["s21"][1] == pytest.approx(0.8 - 0.1j)


def resistive_levels(driven_end, high, r_up, r_down, r_term, vddq=1.2):
    """Settled node voltages of tests/cases/resistive_chan3.spice, drivers at one end, terminations at the other."""
    near, far = [0, 1, 2], [3, 4, 5]
    g = np.zeros((6, 6))
    current = np.zeros(6)

    def branch(a, b, resistance):
        g[a, a] += 1 / resistance
        g[b, b] += 1 / resistance
        g[a, b] -= 1 / resistance
        g[b, a] -= 1 / resistance

    def to_rail(node, resistance, volts):
        g[node, node] += 1 / resistance
        current[node] += volts / resistance

    for a, b, resistance in ((0, 3, 20), (1, 4, 10), (2, 5, 30), (0, 1, 2e3), (4, 5, 1e3)):
        branch(a, b, resistance)
    drivers, terminated = (far, near) if driven_end == "far" else (near, far)
    for line in range(3):
        if line in high:
            to_rail(drivers[line], r_up, vddq)
        else:
            to_rail(drivers[line], r_down, 0.0)
        to_rail(terminated[line], r_term, vddq)
    return np.linalg.solve(g, current)


def flat_top(result):
    return lambda name: float(np.interp(result["launch"] + channel.UI / 2, result["time"], result[name]))


@pytest.mark.parametrize("r_term, r_drive", [(60.0, 40.0), (40.0, 60.0)])
def test_read_pulses_settle_to_nodal_levels(tmp_path, r_term, r_drive):
    case = CASES / "resistive_chan3.spice"
    result = channel.read_pulses(tmp_path, r_term, r_drive, vddq=1.2, stop=11e-9, channel=case, neighbour_ohm=r_term)
    low = resistive_levels("far", [], r_drive, r_drive, r_term)[1]
    at = flat_top(result)
    assert result["base"] == pytest.approx(low, abs=1e-6)
    assert at("pulse") == pytest.approx(resistive_levels("far", [1], r_drive, r_drive, r_term)[1] - low, abs=1e-5)
    assert at("fext1") == pytest.approx(resistive_levels("far", [0], r_drive, r_drive, r_term)[1] - low, abs=1e-5)
    assert at("fext3") == pytest.approx(resistive_levels("far", [2], r_drive, r_drive, r_term)[1] - low, abs=1e-5)
    assert at("fext1") != pytest.approx(at("fext3"), abs=1e-3)
    assert result["strobe_delay"] == pytest.approx(0.0, abs=2e-12)
    assert result["strobe_fall_delay"] == pytest.approx(0.0, abs=2e-12)
    assert result["time"][1] - result["time"][0] == pytest.approx(1e-12)


def resistor_table(ohms, vddq=1.2, slicers=5e-15):
    """A pad that draws (v - VDDQ) / ohms, in the form read_end gives, with 50 fF on each pad.

    Of the DQ pad's 50 fF, the wire, the clamp and the slicers' input (slicers, F) sit behind it.
    """
    volts = np.round(np.arange(-0.2, vddq + 0.3001, 0.02), 6)
    amps = (volts - vddq) / ohms
    return {"v": volts, "dq_a": amps, "dqs_a": amps, "dq_f": 50e-15, "dqs_f": 50e-15,
            "receiver_f": channel.WIRE_F + CLAMP_F + slicers, "din_f": slicers}


def test_read_end_table_draws_like_the_resistor_it_describes(tmp_path):
    case = CASES / "resistive_chan3.spice"
    ideal = channel.read_pulses(tmp_path / "ideal", 60.0, vddq=1.2, stop=11e-9, channel=case)
    table = channel.read_pulses(tmp_path / "table", resistor_table(60.0), vddq=1.2, stop=11e-9, channel=case)
    assert table["base"] == pytest.approx(ideal["base"], abs=1e-4)
    assert table["pulse"].max() == pytest.approx(ideal["pulse"].max(), rel=0.03)
    # the pad capacitance slows the edge a little, never speeds it
    assert table["strobe_delay"] >= ideal["strobe_delay"] - 0.5e-12
    assert table["strobe_delay"] - ideal["strobe_delay"] < 10e-12
    # a pad that draws the other way would end far from the divider's level
    backwards = resistor_table(60.0)
    backwards["dq_a"] = -backwards["dq_a"]
    flipped = channel.read_pulses(tmp_path / "flipped", backwards, vddq=1.2, stop=11e-9, channel=case)
    assert abs(flipped["base"] - ideal["base"]) > 0.1


def test_a_table_termination_leaves_the_pad_metal_in_the_channel(tmp_path):
    case = CASES / "resistive_chan3.spice"
    channel.read_pulses(tmp_path / "table", resistor_table(60.0), vddq=1.2, stop=11e-9, channel=case)
    channel.read_pulses(tmp_path / "ideal", 60.0, vddq=1.2, stop=11e-9, channel=case)
    table = (tmp_path / "table" / "deck.sp").read_text()
    ideal = (tmp_path / "ideal" / "deck.sp").read_text()
    assert table.count("chan3 lumped=1.1400e-13") == 3 and table.count("chan1 lumped=1.3100e-13") == 2
    assert ideal.count("chan3 lumped=2.0000e-13") == 3 and ideal.count("chan1 lumped=2.0000e-13") == 2


def rise_50(result, name="pulse"):
    """Time (s) at which a pulse first rises through half its peak."""
    wave = result[name]
    return channel._crossing(result["time"], wave, 0.5 * wave.max(), 0.0)


def test_a_table_reads_the_victim_at_din_behind_the_clamp(tmp_path):
    # Moving 100 fF from the pad to din, with the pad's total unchanged, delays din by the clamp's RC.
    case = CASES / "resistive_chan3.spice"
    light = channel.read_pulses(tmp_path / "light", resistor_table(60.0, slicers=1e-15), vddq=1.2, stop=11e-9,
                                channel=case)
    heavy_table = resistor_table(60.0, slicers=101e-15)
    heavy_table["dq_f"] += 100e-15
    heavy = channel.read_pulses(tmp_path / "heavy", heavy_table, vddq=1.2, stop=11e-9, channel=case)
    lag = rise_50(heavy) - rise_50(light)
    assert lag == pytest.approx(CLAMP_OHM * 100e-15, rel=0.25)
    # the DC level and the crosstalk's settled levels pass the clamp unchanged
    assert heavy["base"] == pytest.approx(light["base"], abs=1e-5)
    at_heavy, at_light = flat_top(heavy), flat_top(light)
    for name in ("pulse", "fext1", "fext3"):
        assert at_heavy(name) == pytest.approx(at_light(name), abs=2e-4)
    # the strobe is still read at its pads
    assert heavy["strobe_delay"] == pytest.approx(light["strobe_delay"], abs=0.5e-12)

    deck = (tmp_path / "heavy" / "deck.sp").read_text()
    assert deck.count(" rx_clamp") == 3
    assert "v(v_near2_din) v(a_near2_din) v(b_near2_din) v(t_near) v(c_near)" in deck
    assert "cend_v v_near2 0 2.5000e-14" in deck and "cend_v_slicers v_near2_din 0 1.0100e-13" in deck
    ideal = channel.read_pulses(tmp_path / "ideal", 60.0, vddq=1.2, stop=11e-9, channel=case)
    assert "rx_clamp" not in (tmp_path / "ideal" / "deck.sp").read_text()
    assert rise_50(light) - rise_50(ideal) > 0


@pytest.mark.parametrize("change", ["no slicers", "receiver above the pad", "negative slicers", "nan"])
def test_read_pulses_refuse_a_garbled_table(tmp_path, change):
    table = resistor_table(60.0)
    if change == "no slicers":
        del table["din_f"]
    elif change == "receiver above the pad":
        table["receiver_f"] = 60e-15
    elif change == "negative slicers":
        table["din_f"] = -5e-15
    else:
        table["receiver_f"] = float("nan")
    with pytest.raises((KeyError, ValueError)):
        channel.read_pulses(tmp_path, table, vddq=1.2, stop=11e-9, channel=CASES / "resistive_chan3.spice")


def test_near_end_totals_200_ff_with_the_pad_devices(tmp_path):
    devices = channel.near_end_devices(tmp_path, vdd=1.2, vddq=1.2)
    for pad in ("dq", "dq_write", "dqs"):
        assert devices[pad] + channel.LUMPED_F[pad] == pytest.approx(200e-15, abs=1.5e-15)
    # two slicers load the DQ pad more than dqs_rx loads a strobe pad
    assert devices["dq_write"] < devices["dqs"] < devices["dq"]
    with pytest.raises(ValueError):
        channel.near_end_devices(tmp_path / "rail", bias=1.3, vdd=1.2, vddq=1.2)


def test_the_clamp_delays_a_read_edge_by_its_rc(tmp_path):
    # 164 ohm into the slicers' 30 fF is 4.9 ps
    edge = channel.clamp_edge(tmp_path, vdd=1.2, vddq=1.2)
    for name in ("delay_rise", "delay_fall"):
        assert 2.5e-12 < edge[name] < 6e-12
    assert 0 < edge["edge_din"] - edge["edge_pad"] < 2e-12
    assert 40e-12 < edge["edge_pad"] < 80e-12


@pytest.mark.parametrize("deck, line, pad", [
    ("lane_read.sp", "xchan_r ", "dq"), ("lane_read.sp", "xchan_t ", "dqs"), ("lane_read.sp", "xchan_c ", "dqs"),
    ("lane_write.sp", "xchan_w ", "dq_write"), ("mismatch_read.sp", "xv ", "dq"), ("dqs_path.sp", "xchan_t ", "dqs"),
    ("idle_strobe.sp", "xchan_c ", "dqs")])
def test_decks_pass_the_pad_metal_of_their_pad(deck, line, pad):
    text = (channel.ROOT / "bench" / deck).read_text()
    found = [row for row in text.splitlines() if row.startswith(line)]
    assert len(found) == 1
    assert f"lumped={round(channel.LUMPED_F[pad] * 1e15)}f " in found[0]


def test_read_pulses_refuse_a_bad_termination(tmp_path):
    for bad in (0.0, -60.0, float("nan")):
        with pytest.raises(ValueError):
            channel.read_pulses(tmp_path, bad, vddq=1.2, stop=11e-9, channel=CASES / "resistive_chan3.spice")


def strobe_pads(rise_ps, fall_ps, count=16, step=1e-12):
    """Strobe pads toggling every UI from 1 ns, the rising crossing rise_ps and the falling fall_ps after launch."""
    time = np.arange(0, 1e-9 + (count + 3) * channel.UI, step)
    launches = 1e-9 + np.arange(count) * channel.UI
    flights = np.where(np.arange(count) % 2 == 0, rise_ps, fall_ps) * 1e-12
    crossings = launches + flights
    level = np.zeros_like(time)
    for index, at in enumerate(crossings):
        level = np.where(time >= at, 1.0 if index % 2 == 0 else -1.0, level)
    smooth = np.convolve(level, np.ones(41) / 41, mode="same")
    return time, 0.84 + 0.3 * smooth, 0.84 - 0.3 * smooth, launches


def test_strobe_arrivals_tell_rise_from_fall():
    time, pad_t, pad_c, launches = strobe_pads(357.0, 350.0)
    found = channel.strobe_arrivals(time, pad_t, pad_c, launches)
    assert found["rise"] == pytest.approx(357e-12, abs=1.5e-12)
    assert found["fall"] == pytest.approx(350e-12, abs=1.5e-12)
    swapped = channel.strobe_arrivals(time, pad_c, pad_t, launches[1:])
    assert swapped["rise"] == pytest.approx(350e-12, abs=1.5e-12)


def test_strobe_arrivals_refuse_lost_or_wandering_edges():
    time, pad_t, pad_c, launches = strobe_pads(357.0, 350.0)
    with pytest.raises(SimulationError):
        channel.strobe_arrivals(time, pad_t, pad_c, np.concatenate([launches, launches[-1:] + 2 * channel.UI]))
    with pytest.raises(SimulationError):
        channel.strobe_arrivals(time, pad_t, pad_c, launches + 0.5e-9)
    with pytest.raises(SimulationError):
        channel.strobe_arrivals(time, np.full_like(time, 0.84), np.full_like(time, 0.84), launches)
    wander = launches + np.where(np.arange(launches.size) > 8, 30e-12, 0.0)
    with pytest.raises(SimulationError):
        channel.strobe_arrivals(time, pad_t, pad_c, wander)


@pytest.mark.parametrize("r_up, r_down", [(34.0, 48.0), (48.0, 34.0)])
def test_write_pulses_settle_to_nodal_levels(tmp_path, r_up, r_down):
    case = CASES / "resistive_chan3.spice"
    result = channel.write_pulses(tmp_path, r_up, r_down, 60.0, vddq=1.2, stop=3e-9, channel=case)
    low = resistive_levels("near", [], r_up, r_down, 60.0)[4]
    at = flat_top(result)
    assert result["base"] == pytest.approx(low, abs=1e-6)
    assert at("pulse") == pytest.approx(resistive_levels("near", [1], r_up, r_down, 60.0)[4] - low, abs=1e-5)
    assert at("fext3") == pytest.approx(resistive_levels("near", [2], r_up, r_down, 60.0)[4] - low, abs=1e-5)
    assert at("fext1") == pytest.approx(resistive_levels("near", [0], r_up, r_down, 60.0)[4] - low, abs=1e-5)


def test_read_end_of_the_ip_terminates_near_60_ohm(tmp_path):
    end = channel.read_end(tmp_path, 18, 14, vdd=1.2, vddq=1.2)
    # the pull-ups source current below VDDQ and sink it above
    at = lambda volts: float(np.interp(volts, end["v"], end["dq_a"]))  # noqa: E731
    assert (0.84 - 1.2) / at(0.84) == pytest.approx(60.0, rel=0.1)
    assert at(1.3) > 0
    assert float(np.interp(0.84, end["v"], end["dqs_a"])) == pytest.approx(at(0.84), rel=0.05)
    # six slices and two slicers on the DQ pad, four slices and dqs_rx on the DQS pad
    assert 0.1e-12 < end["dqs_f"] < end["dq_f"] < 1e-12
    # two slicers' 12u x 0.4u input pairs, then the 20 fF wire and the clamp's diodes ahead of them
    assert end["din_f"] == pytest.approx(30e-15, rel=0.25)
    assert end["receiver_f"] - end["din_f"] == pytest.approx(channel.WIRE_F + CLAMP_F, rel=0.25)


def kicked_record(one_mv, zero_mv, delay=5e-12, decision=10e-12, bits=(1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0)):
    """NRZ at the pad (0.5 to 1.0 V, 50 ps edges), din delayed by delay with a kick after each clock edge.

    The kick rises to its peak 20 ps after the edge and its size is one_mv or zero_mv by the bit.
    """
    ui = channel.UI
    time = np.arange(0, (len(bits) + 1) * ui, 0.5e-12)

    def nrz(t):
        wave = np.full(t.shape, 0.5 + 0.5 * bits[0])
        for index in range(1, len(bits)):
            step = 0.5 * (bits[index] - bits[index - 1])
            wave += step * np.clip((t - index * ui + 25e-12) / 50e-12, 0, 1)
        return wave

    edges = (np.arange(len(bits)) + 0.5) * ui - 70e-12
    kick = np.zeros_like(time)
    for edge, bit in zip(edges, bits):
        after = np.clip(time - edge, 0, None) / 20e-12
        kick += 1e-3 * (one_mv if bit else zero_mv) * after * np.exp(1 - after)
    return time, nrz(time), nrz(time - delay) + kick, edges[1:-1], decision


def test_din_kick_on_a_known_record():
    time, pad, din, edges, decision = kicked_record(15.0, 10.0)
    found = channel.din_kick(time, pad, din, edges, decision, 0.75)
    share = 0.5 * np.exp(0.5)  # the bump 10 ps into its 20 ps rise
    assert found["delay_s"] == pytest.approx(5e-12, abs=0.2e-12)
    assert found["one_v"] == pytest.approx(share * 15e-3, rel=0.02)
    assert found["zero_v"] == pytest.approx(share * 10e-3, rel=0.02)
    sizes = [15e-3 if bit else 10e-3 for bit in (0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1)]
    assert found["peak_v"] == pytest.approx(np.mean(sizes), rel=0.02)
    assert found["height_din_v"] - found["height_pad_v"] == pytest.approx(share * 5e-3, rel=0.05)
    assert found["height_pad_v"] == pytest.approx(0.5, abs=1e-3)


def test_din_kick_in_the_other_order():
    time, pad, din, edges, decision = kicked_record(10.0, 15.0)
    found = channel.din_kick(time, pad, din, edges, decision, 0.75)
    assert found["one_v"] < found["zero_v"]
    assert found["height_din_v"] - found["height_pad_v"] == pytest.approx(-0.5 * np.exp(0.5) * 5e-3, rel=0.05)


def test_din_kick_refuses_a_flat_or_short_record():
    time, pad, din, edges, decision = kicked_record(15.0, 10.0)
    with pytest.raises(ValueError):
        channel.din_kick(time, pad, np.full_like(din, 0.6), edges, decision, 0.75)
    with pytest.raises(ValueError):
        channel.din_kick(time, pad, din, edges[:2], decision, 0.75)
    flat = np.full_like(pad, 1.0)
    with pytest.raises(ValueError):
        channel.din_kick(time, flat, flat, edges, decision, 0.75, delay=5e-12)


def test_kick_table_on_known_waves():
    step = 1e-12
    time = np.arange(0, 7e-9, step)
    edges = {"r": 1.1e-9 + np.arange(3) * 2 * channel.UI, "f": 1.1e-9 + (2 * np.arange(3) + 1) * channel.UI}
    crossings = np.sort(np.concatenate(list(edges.values())))

    def kicked(rest, size):
        wave = np.full(time.shape, rest)
        for edge in crossings:
            after = (time - edge) / 20e-12
            wave += np.where(after > 0, size * after * np.exp(1 - after), 0.0)
        return wave

    table = channel.kick_table(time, kicked(1.1, -0.04), kicked(0.6, 0.01), edges, 1e-9, skip=1)
    assert table["levels_v"] == pytest.approx([1.1, 0.6], abs=1e-9)
    peak = int(np.argmax(np.abs(table["one_v"])))
    assert table["t_s"][peak] == pytest.approx(20e-12, abs=1e-12)
    assert table["one_v"][peak] == pytest.approx(-0.04, rel=1e-3)
    assert float(np.interp(20e-12, table["t_s"], table["zero_v"])) == pytest.approx(0.01, rel=1e-3)
    with pytest.raises(ValueError):
        channel.kick_table(time, kicked(0.6, 0.01), kicked(1.1, -0.04), edges, 1e-9, skip=1)
    with pytest.raises(ValueError):
        channel.kick_table(time, kicked(1.1, -0.04), kicked(0.6, 0.01), edges, 1e-9, skip=3)


def test_kick_table_takes_the_zero_on_its_own_clocks():
    step = 1e-12
    time = np.arange(0, 7e-9, step)
    edges = {"r": 1.1e-9 + np.arange(3) * 2 * channel.UI, "f": 1.1e-9 + (2 * np.arange(3) + 1) * channel.UI}
    late = {slicer: found + 30e-12 for slicer, found in edges.items()}

    def kicked(rest, size, clocks):
        wave = np.full(time.shape, rest)
        for edge in np.concatenate(list(clocks.values())):
            after = (time - edge) / 20e-12
            wave += np.where(after > 0, size * after * np.exp(1 - after), 0.0)
        return wave

    one, zero = kicked(1.1, -0.04, edges), kicked(0.6, 0.01, late)
    table = channel.kick_table(time, one, zero, edges, 1e-9, skip=1, zero_edges=late)
    assert table["t_s"][int(np.argmax(table["zero_v"]))] == pytest.approx(20e-12, abs=1e-12)
    assert table["t_s"][int(np.argmin(table["one_v"]))] == pytest.approx(20e-12, abs=1e-12)
    assert float(np.max(table["zero_v"])) == pytest.approx(0.01, rel=1e-3)

    # on the one's clocks the zero's kick comes 30 ps late
    shared = channel.kick_table(time, one, zero, edges, 1e-9, skip=1)
    assert shared["t_s"][int(np.argmax(shared["zero_v"]))] == pytest.approx(50e-12, abs=1e-12)
    with pytest.raises(ValueError):
        channel.kick_table(time, one, zero, edges, 1e-9, skip=1, zero_edges={"r": late["r"][:2], "f": late["f"]})



def test_read_kick_deck_and_missing_record(tmp_path, monkeypatch):
    decks = []

    def ran(deck, folder, expect=()):
        decks.append(deck)
        return spice.Values(read_kick_done=1.0)

    monkeypatch.setattr(channel, "run", ran)
    monkeypatch.setattr(channel, "deck_preamble", lambda folder: "* models\n")
    with pytest.raises(SimulationError):
        channel.read_kick(tmp_path, 18, 13, 36, (1.08, 0.64), setting=35, vdd=1.2, vddq=1.2)
    deck = decks[0]
    assert "{" not in deck and "}" not in deck
    for pin, level in (("coarse1", "0"), ("coarse0", "1.2"), ("code4", "0"), ("code1", "1.2"), ("code0", "1.2")):
        assert f"v{pin} {pin} 0 {level}\n" in deck
    assert deck.count(" kick_end\n") == 2
    assert receiver.select_nets(36, high="vdd_core", low="0") in deck
