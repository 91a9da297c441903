import numpy as np
import pytest

from birefdq import bench, lane, stateye


def comparator(pd_flip, pu_flip):
    pd = (np.arange(32) < pd_flip).astype(int)
    return {"pd": pd, "pu": lambda pd_code: (np.arange(32) >= pu_flip).astype(int), "sense": {"pd": 1, "pu": 0}}


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("pd_flip, pu_flip", [(20, 9), (9, 20)])
def test_logic_zq_lands_at_each_flip(runs, pd_flip, pu_flip):
    codes, tables, flags = bench.train_zq(1.2, comparator(pd_flip, pu_flip))
    assert abs(codes["pd_code"] - pd_flip) <= 1
    assert abs(codes["pu_code"] - pu_flip) <= 1
    assert list(tables) == [codes["pd_code"]]
    assert not flags


def test_logic_zq_flags_a_comparator_stuck_at_one_end(runs):
    zq = {"pd": np.ones(32, dtype=int), "pu": lambda code: np.ones(32, dtype=int), "sense": {"pd": 1, "pu": 0}}
    codes, _, flags = bench.train_zq(1.2, zq)
    assert codes["pd_code"] == 31 and codes["pu_code"] == 0
    assert "zq_pd:trim_end" in flags and "zq_pu:trim_end" in flags


def test_selects_must_be_the_one_hot_codes():
    codes = {"tap_r": 13, "tap_f": 40}
    selects = {}
    for slicer, code in (("r", 13), ("f", 40)):
        selects[f"tap_on_{slicer}"] = 1 << code
        selects[f"tap_off_{slicer}"] = (1 << 64) - 1 - (1 << code)
        selects[f"bank_on_{slicer}"] = f"{1 << (code // 8):x}"
        selects[f"bank_off_{slicer}"] = 0xFF - (1 << (code // 8))
    bench.check_selects(selects, codes)
    with pytest.raises(RuntimeError, match="tap_on_f"):
        bench.check_selects(dict(selects, tap_on_f=1 << 41), codes)
    with pytest.raises(RuntimeError, match="bank_off_r"):
        bench.check_selects(dict(selects, bank_off_r=0xFF), codes)
    with pytest.raises(KeyError):
        bench.check_selects({key: value for key, value in selects.items() if key != "tap_off_r"}, codes)


def test_thinned_channel_keeps_every_fifth_point_at_five_ps():
    t = np.arange(0, 1e-9, 1e-12)
    channel = {"t": t, "victim": np.sin(t * 1e10), "neighbours": [t * 2, t * 3], "base_v": 0.5}
    picked = bench.thinned(channel, 5e-12)
    assert np.allclose(np.diff(picked["t"]), 5e-12)
    assert picked["victim"][3] == channel["victim"][15] and picked["neighbours"][1][2] == channel["neighbours"][1][10]
    assert picked["base_v"] == 0.5


def test_rounded_keeps_seven_digits_everywhere():
    value = bench.rounded({"a": [1.23456789, {"b": 9.87654321e-12}], "c": 3})
    assert value == {"a": [1.234568, {"b": 9.876543e-12}], "c": 3}


def test_code_lines_split_setting_into_coarse_and_fine():
    lines = lane.code_lines({"pu_code": 1, "pd_code": 2, "tap_r": 3, "tap_f": 4, "setting": 77}, 1.2)
    assert "vcoarse1 coarse1 0 1.2" in lines and "vcoarse0 coarse0 0 0.0" in lines
    assert "vcode3 code3 0 1.2" in lines and "vcode2 code2 0 1.2" in lines and "vcode0 code0 0 1.2" in lines
    assert "vcode4 code4 0 0.0" in lines and "vcode1 code1 0 0.0" in lines


def test_code_lines_select_one_tap_and_one_bank_of_each_slicer():
    lines = lane.code_lines({"pu_code": 1, "pd_code": 2, "tap_r": 13, "tap_f": 50, "setting": 0}, 1.2)
    high = {line.split()[1] for line in lines if line.endswith(" 1.2")}
    for side, code in (("r", 13), ("f", 50)):
        assert f"tap_on_{side}{code}" in high and f"bank_on_{side}{code // 8}" in high
        assert f"tap_off_{side}{code}" not in high and f"bank_off_{side}{code // 8}" not in high
        assert len([net for net in high if net.startswith(f"tap_on_{side}")]) == 1
        assert len([net for net in high if net.startswith(f"tap_off_{side}")]) == 63
        assert len([net for net in high if net.startswith(f"bank_off_{side}")]) == 7
    assert len([line for line in lines if "_r" in line.split()[1]]) == 144


def test_code_lines_pins_match_the_read_deck():
    lines = lane.code_lines({"pu_code": 1, "pd_code": 2, "tap_r": 13, "tap_f": 50, "setting": 0}, 1.2)
    deck = (lane.spice.ROOT / "bench/lane_read.sp").read_text()
    pins = set(deck.replace("\n+", " ").split())
    for line in lines:
        if line.split()[1].startswith(("tap_", "bank_")):
            assert line.split()[1] in pins



def test_code_lines_of_the_write_copy_hold_only_its_zq_pins():
    lines = lane.code_lines({"pu_code": 1, "pd_code": 2}, 1.2, read=False)
    deck = (lane.spice.ROOT / "bench/lane_write.sp").read_text()
    pins = set(deck.replace("\n+", " ").split())
    assert len(lines) == 10 and all(line.split()[1] in pins for line in lines)

# lane figures on waveforms built here

from types import SimpleNamespace  # noqa: E402

from birefdq import blocks, stimulus  # noqa: E402
from birefdq.model import LinkModel  # noqa: E402
from birefdq.prbs import prbs7  # noqa: E402

UI = lane.UI
PS = 1e-12
ARRIVAL = 0.4e-9
BIT0 = lane.READ_START + stimulus.DRAM_EDGE / 2 + ARRIVAL
VDD = 1.2
CORNER = SimpleNamespace(vdd=VDD, vddq=VDD, name="typical")
TAPS = (1.2 * (0.35 + 0.65 * np.arange(64) / 63)).tolist()
SLOPED = {"common_mode_v": [0.5, 1.0], "offset_mv": [40.0, -40.0]}
CLOCK_PS = {"r": -30.0, "f": -50.0}


def steps(t, changes, first):
    """Levels that step to each (time, level) of changes, with 20 ps linear edges."""
    times, values = [0.0], [first]
    for at, level in changes:
        times += [at - 10 * PS, at + 10 * PS]
        values += [values[-1], level]
    times.append(t[-1] + 1e-9)
    values.append(values[-1])
    return np.interp(t, times, values)


def read_waves(flip=None, rise=100 * PS, fall=300 * PS, lead=0.0, settling=1.0, centre=UI / 2 + 75 * PS):
    """Read lane waves: PRBS7 at the slicer input with 100 ps rises and 300 ps falls, clocks and deserialiser.

    Edges begin lead before each boundary, the settling bits swing by the given share of the full swing, and
    the clocks are placed against an eye centre that lies centre after each boundary.
    """
    stop = lane.READ_START + (lane.LANE_BITS + 4) * UI
    t = np.arange(0, stop, 2 * PS)
    bits = prbs7(lane.LANE_BITS, stimulus.SEEDS["read"])

    def level(index):
        share = settling if index < lane.SETTLE_BITS else 1.0
        return 0.84 + share * (0.36 if bits[index] else -0.36)

    # by default rising crossings 50 ps and falling ones 150 ps after each boundary
    times, values = [0.0], [level(0)]
    for index in range(1, bits.size):
        if level(index) != values[-1]:
            begin = BIT0 + index * UI - lead
            times += [begin, begin + (rise if level(index) > values[-1] else fall)]
            values += [values[-1], level(index)]
    times.append(stop)
    values.append(values[-1])
    waves = {"time": t, "din": np.interp(t, times, values)}

    # by default the eye is open from 75 ps after each boundary to 75 ps after the next
    centre = BIT0 + centre
    for slicer, first in (("r", 0), ("f", 1)):
        rises = centre + CLOCK_PS[slicer] * PS + np.arange(first - 4, lane.LANE_BITS + 2, 2) * UI
        changes = sorted([(at, VDD) for at in rises] + [(at + UI, 0.0) for at in rises])
        waves[f"clk_{slicer}"] = steps(t, changes, 0.0)

    # clkout edge k presents bits 4k + 9 to 4k + 12
    edges = BIT0 + lane.DESER_LATENCY + (4 * np.arange(40) + 9) * UI
    edges = edges[edges < stop - 100 * PS]
    clock = sorted([(at, VDD) for at in edges] + [(at + 2 * UI, 0.0) for at in edges])
    waves["clkout"] = steps(t, clock, 0.0)
    sent = np.resize(prbs7(127, stimulus.SEEDS["read"]), 4 * edges.size + 16)
    for lane_bit in range(4):
        levels = [VDD * float(sent[4 * k + 9 + lane_bit]) for k in range(edges.size)]
        if flip is not None and lane_bit == flip[1]:
            levels[flip[0]] = VDD - levels[flip[0]]
        waves[f"q{lane_bit}"] = steps(t, [(at - 200 * PS, level) for at, level in zip(edges, levels)], 0.0)

    waves["i_vdd_rd"] = np.full(t.size, -1e-3)
    waves["i_vddq_rd"] = np.full(t.size, -2e-3)
    waves["i_vdd_dqs"] = np.full(t.size, -8e-3)
    waves["i_vddq_dqs"] = np.zeros(t.size)
    return waves, edges.size


DECISION_PS = {"r": 40.0, "f": 55.0}


def read_inputs(offset_r=SLOPED, decision_ps=DECISION_PS):
    return {"channel": {"strobe_arrival_s": ARRIVAL}, "ladder": {"tap_v": TAPS},
            "slicer": {"offset_mv": {"r": offset_r, "f": 0.0}, "delay_ps": 90.0, "window_ps": 0.0},
            "dqs_path": {f"decision_{slicer}_ps": value for slicer, value in decision_ps.items()}}


CODES = {"pu_code": 18, "pd_code": 14, "tap_r": 34, "tap_f": 34, "setting": 77}


def test_read_figures_of_a_known_lane():
    waves, words = read_waves()
    read = lane.read_figures(waves, read_inputs(), CORNER, CODES)
    assert read["errors"] == 0 and read["compared"] == 4 * words
    assert read["eye"]["height_v"] == pytest.approx(0.72, abs=1e-3)
    assert read["eye"]["width_ui"] == pytest.approx(1 - 100 * PS / UI, abs=0.01)
    assert read["eye"]["centre_phase_s"] == pytest.approx(UI / 2 + 75 * PS, abs=3 * PS)
    for slicer in "rf":
        # the instants take the path deck's decision delay, never the aperture bench's
        assert read["clock_offsets"][slicer] == pytest.approx(CLOCK_PS[slicer] * PS, abs=2 * PS)
        assert read["offsets"][slicer] == pytest.approx((CLOCK_PS[slicer] + DECISION_PS[slicer]) * PS, abs=2 * PS)
        assert read["heights"][slicer]["height_v"] == pytest.approx(0.72, abs=1e-3)
        assert read["heights"][slicer]["first"] >= lane.SETTLE_BITS
    assert read["heights"]["r"]["first"] % 2 == 0 and read["heights"]["f"]["first"] % 2 == 1
    assert read["energy"] == pytest.approx(1.2 * 3e-3 * UI + 1.2 * 8e-3 * UI / 8, rel=1e-3)


def test_lane_heights_are_taken_at_the_clock_plus_the_decision_delay():
    # edges a whole UI long centred on the boundaries open a triangle that peaks mid-bit
    waves, _ = read_waves(rise=UI, fall=UI, lead=UI / 2, centre=UI / 2)
    # the clocks sit CLOCK_PS off the centre, so each decision delay below brings its instant back onto it
    decisions = {slicer: -CLOCK_PS[slicer] for slicer in "rf"}
    read = lane.read_figures(waves, read_inputs(decision_ps=decisions), CORNER, CODES)
    for slicer in "rf":
        assert read["offsets"][slicer] == pytest.approx(0.0, abs=2 * PS)
        assert read["heights"][slicer]["height_v"] == pytest.approx(0.72, abs=4e-3)

    # 100 ps later the triangle has lost 2 x 100 ps of its UI
    later = {slicer: value + 100.0 for slicer, value in decisions.items()}
    read = lane.read_figures(waves, read_inputs(decision_ps=later), CORNER, CODES)
    for slicer in "rf":
        assert read["heights"][slicer]["height_v"] == pytest.approx(0.72 * (1 - 200 * PS / UI), abs=4e-3)


def test_the_read_eye_leaves_out_the_settling_bits():
    waves, _ = read_waves(settling=0.5)
    read = lane.read_figures(waves, read_inputs(), CORNER, CODES)
    assert read["eye"]["height_v"] == pytest.approx(0.72, abs=1e-3)
    assert read["eye"]["width_ui"] == pytest.approx(1 - 100 * PS / UI, abs=0.01)
    for slicer in "rf":
        assert read["heights"][slicer]["height_v"] == pytest.approx(0.72, abs=1e-3)


def test_read_figures_refuse_a_record_coarser_than_the_deck():
    waves, _ = read_waves()
    limit = lane.seconds(lane.SETTINGS["read"]["max_step"])
    assert limit == pytest.approx(25 * PS)
    coarse = np.arange(0, waves["time"][-1], 2 * limit)
    resampled = {name: np.interp(coarse, waves["time"], wave) for name, wave in waves.items()}
    with pytest.raises(ValueError, match="time step"):
        lane.read_figures(resampled, read_inputs(), CORNER, CODES)
    with pytest.raises(ValueError, match="time step"):
        lane.read_figures(waves, read_inputs(), CORNER, CODES, max_step="1p")


def test_read_figures_need_the_decision_delays():
    waves, _ = read_waves()
    with pytest.raises(KeyError):
        lane.read_figures(waves, read_inputs(decision_ps={"r": 40.0}), CORNER, CODES)
    with pytest.raises(ValueError):
        lane.read_figures(waves, read_inputs(decision_ps={"r": 40.0, "f": float("nan")}), CORNER, CODES)


def test_read_figures_count_a_wrong_bit_and_a_missing_clock():
    waves, _ = read_waves(flip=(5, 2))
    assert lane.read_figures(waves, read_inputs(), CORNER, CODES)["errors"] == 1
    waves["clk_f"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        lane.read_figures(waves, read_inputs(), CORNER, CODES)


def test_write_figures_of_a_known_lane():
    t = np.arange(0, lane.WRITE_START + (lane.LANE_BITS + 4) * UI, 2 * PS)
    bits = prbs7(lane.LANE_BITS, stimulus.SEEDS["write"])
    # the DRAM pad two UI behind the phase windows
    points = np.array(lane.stimulus.pwl(bits, UI, 100 * PS, 0.5, 1.2, lane.WRITE_START + 2 * UI))
    waves = {"time": t, "dram_w": np.interp(t, points[:, 0], points[:, 1])}
    write = lane.write_figures(waves, CORNER)
    assert write["errors"] == 0 and write["compared"] == lane.LANE_BITS - lane.SETTLE_BITS - 6
    assert write["phase"] == pytest.approx(UI / 2 + 50 * PS, abs=5 * PS)

    # one bit held low for a UI
    late = lane.WRITE_START + (2 + 40.5) * UI
    waves["dram_w"] = np.where(np.abs(t - late) < UI / 2 - 60 * PS, 0.5, waves["dram_w"])
    assert lane.write_figures(waves, CORNER)["errors"] == (1 if bits[40] else 0)


def test_write_eye_of_a_known_lane_and_of_a_wrong_bit():
    t = np.arange(0, lane.WRITE_START + (lane.LANE_BITS + 4) * UI, 2 * PS)
    bits = prbs7(lane.LANE_BITS, stimulus.SEEDS["write"])
    points = np.array(lane.stimulus.pwl(bits, UI, 100 * PS, 0.5, 1.2, lane.WRITE_START + 2 * UI))
    waves = {"time": t, "dram_w": np.interp(t, points[:, 0], points[:, 1])}
    eye = lane.write_eye(waves, lane.write_figures(waves, CORNER))
    assert eye["height_v"] == pytest.approx(0.7, abs=5e-3)
    # linear edges cross the middle level a whole UI apart
    assert eye["width_ui"] == pytest.approx(1.0, abs=0.02)

    # a one held at the zero level over its whole bit and both edges shuts the eye at every phase
    one = lane.SETTLE_BITS + 1 + int(np.flatnonzero(bits[lane.SETTLE_BITS + 1:])[0])
    late = lane.WRITE_START + (2 + one + 0.5) * UI
    waves["dram_w"] = np.where(np.abs(t - late) <= UI / 2 + 100 * PS, 0.5, waves["dram_w"])
    write = lane.write_figures(waves, CORNER)
    assert write["errors"] == 1
    shut = lane.write_eye(waves, write)
    assert shut["height_v"] == pytest.approx(0.0, abs=5e-3) and shut["width_ui"] == 0.0


def phase_waves(changes, period=4 * UI, count=6):
    """ph0 rising at k*period, ph90 a UI later, both high for half a period; d0..d3 step at the given times."""
    t = np.arange(0, count * period, 1 * PS)
    ph0 = steps(t, [(k * period + offset, level) for k in range(count) for offset, level in
                    ((0.0, VDD), (period / 2, 0.0))], 0.0)
    ph90 = steps(t, [(k * period + UI + offset, level) for k in range(count) for offset, level in
                     ((0.0, VDD), (period / 2, 0.0))], 0.0)
    waves = {"time": t, "ph0": ph0, "ph90": ph90}
    for bit in range(4):
        waves[f"d{bit}"] = steps(t, [(at, VDD * (index % 2 == 0)) for index, at in enumerate(changes.get(bit, []))], 0.0)
    return waves


@pytest.mark.parametrize("early, late", [(0, 1), (1, 0)])
def test_launch_margins_take_the_worst_change_in_either_order(early, late):
    # window 3 runs from the fall of ph90 at 3 UI to the rise of ph0 at 4 UI of each period
    period = 4 * UI
    changes = {early: [period + 3 * UI + 100 * PS, 2 * period + 3 * UI + 100 * PS],
               late: [period + 3 * UI + 700 * PS], 3: [2 * period + 3 * UI + 400 * PS]}
    margins = lane.launch_margins(phase_waves(changes), VDD, 0.0)
    assert margins["setup_s"] == pytest.approx(UI - 700 * PS, abs=2 * PS)
    assert margins["hold_s"] == pytest.approx(100 * PS, abs=2 * PS)
    assert margins["changes"] == 4


def test_launch_margins_go_negative_for_a_change_inside_window_0():
    period = 4 * UI
    margins = lane.launch_margins(phase_waves({0: [2 * period + 150 * PS]}), VDD, 0.0)
    assert margins["setup_s"] == pytest.approx(-150 * PS, abs=2 * PS)
    assert margins["hold_s"] == pytest.approx(UI + 150 * PS, abs=2 * PS)


def test_launch_margins_leave_out_changes_before_start_and_refuse_a_flat_phase():
    period = 4 * UI
    waves = phase_waves({0: [period + 150 * PS, 2 * period + 3 * UI + 300 * PS]})
    assert lane.launch_margins(waves, VDD, period + 3 * UI)["setup_s"] == pytest.approx(UI - 300 * PS, abs=2 * PS)
    with pytest.raises(ValueError):
        lane.launch_margins(waves, VDD, 10 * period)
    waves["ph90"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        lane.launch_margins(waves, VDD, 0.0)
    del waves["d3"]
    with pytest.raises(KeyError):
        lane.launch_margins(waves, VDD, 0.0)


# model against lane

def triangle_inputs(offset=0.0):
    """Pulse that rises and falls over a whole UI each, so 100 ps off the centre loses a quarter of the eye."""
    t = np.arange(0, 8e-9, 5 * PS)
    arrival = 1e-9
    rise = np.clip((t - arrival) / UI, 0, 1)
    fall = np.clip((t - arrival - UI) / UI, 0, 1)
    pulse = 0.72 * (rise - fall)
    code = np.arange(32)
    return {
        "driver": {"pu_ohm": (345 - 5.8 * code).tolist(), "pd_ohm": (330 - 5.6 * code).tolist()},
        "zq": {"pd": (code < 17).astype(int).tolist(), "pu": lambda pd_code: (code < 19).astype(int), "sense": 1},
        "ladder": {"tap_v": TAPS},
        "slicer": {"offset_mv": {"r": offset, "f": offset}, "delay_ps": 40.0, "window_ps": 0.0},
        "dqs_path": {"sample_r_ps": (127 + 25.0 * np.arange(128)).tolist(),
                     "sample_f_ps": (127 + 25.0 * np.arange(128)).tolist()},
        "channel": {"t": t, "victim": 0.48 + pulse, "base_v": 0.48,
                    "neighbours": [0.02 * pulse / 0.72, -0.01 * pulse / 0.72], "strobe_arrival_s": arrival},
    }


def lane_of(model, codes):
    """What the lane's figures would be if the lane were exactly this model."""
    victim, aggressors = bench.lane_streams()
    t = np.arange(0, (lane.LANE_BITS + 2) * UI, 2 * PS)
    din = model.waveform(victim, t, aggressors)
    instants = {}
    for slicer in "rf":
        edges = np.arange(0 if slicer == "r" else 1, lane.LANE_BITS, 2) * UI
        found = edges + model.sample_delay(slicer, codes["setting"])
        instants[slicer] = found[found < t[-1]]
    heights = lane.slicer_heights(t, din, instants, 0.0, model.pattern_eye()["centre_s"], victim, lane.SETTLE_BITS)
    sampling = {slicer: model.sampling(slicer, codes["setting"]) for slicer in "rf"}
    return {"heights": heights, "offsets": {slicer: sampling[slicer]["less_centre_s"] for slicer in "rf"},
            "clock_offsets": {slicer: sampling[slicer]["clock_less_centre_s"] for slicer in "rf"}}


@pytest.fixture
def truth():
    inputs = triangle_inputs(SLOPED)
    model = LinkModel.from_dict(inputs)
    setting = min(range(128), key=lambda value: abs(model.sampling("r", value)["less_centre_s"]))
    codes = {"setting": setting, "tap_r": 34, "tap_f": 34}
    return model, codes, lane_of(model, codes)


def test_model_that_is_the_lane_agrees(truth):
    model, codes, read = truth
    match = bench.agreement(model, codes, read)
    assert match["error_pct"] < 0.5
    assert match["sample_error_s"] < 1 * PS
    assert match["lane_height_v"] == pytest.approx(0.69, abs=0.03)


@pytest.mark.parametrize("shift_ps", [100.0, -100.0])
def test_strobe_timing_off_by_100_ps_fails_the_row(truth, shift_ps):
    _, codes, read = truth
    inputs = triangle_inputs(SLOPED)
    for slicer in "rf":
        inputs["dqs_path"][f"sample_{slicer}_ps"] = (np.asarray(inputs["dqs_path"][f"sample_{slicer}_ps"])
                                                    + shift_ps).tolist()
    match = bench.agreement(LinkModel.from_dict(inputs), codes, read)
    assert match["error_pct"] > 20
    assert match["sample_error_s"] == pytest.approx(abs(shift_ps) * PS, abs=1 * PS)


@pytest.mark.parametrize("shift_ps", [100.0, -100.0])
def test_a_model_delay_off_by_100_ps_moves_the_sample_error_by_as_much(truth, shift_ps):
    _, codes, read = truth
    inputs = triangle_inputs(SLOPED)
    inputs["slicer"]["delay_ps"] += shift_ps
    match = bench.agreement(LinkModel.from_dict(inputs), codes, read)
    for slicer in "rf":
        assert match["sample_errors_s"][slicer] == pytest.approx(-shift_ps * PS, abs=1 * PS)
    assert match["sample_error_s"] == pytest.approx(abs(shift_ps) * PS, abs=1 * PS)
    assert match["error_pct"] > 20


def test_halved_model_height_fails_the_row(truth):
    _, codes, read = truth
    inputs = triangle_inputs(SLOPED)
    channel = inputs["channel"]
    channel["victim"] = channel["base_v"] + 0.5 * (np.asarray(channel["victim"]) - channel["base_v"])
    assert bench.agreement(LinkModel.from_dict(inputs), codes, read)["error_pct"] > 40


@pytest.mark.xfail(strict=True, reason="both sides compare the slicer input's raw levels, which hold no offset")
def test_flipped_offset_sign_moves_the_agreement(truth):
    _, codes, read = truth
    flipped = {"common_mode_v": SLOPED["common_mode_v"], "offset_mv": [-40.0, 40.0]}
    match = bench.agreement(LinkModel.from_dict(triangle_inputs(flipped)), codes, read)
    # 54 mV each way on each slicer's eye as the slicer sees it
    assert match["error_pct"] > 10


@pytest.mark.parametrize("errors_ps", [(5.0, 40.0), (40.0, 5.0)])
def test_the_sample_error_is_the_worse_slicer_in_either_order(truth, errors_ps):
    model, codes, read = truth
    read = dict(read, offsets={slicer: read["offsets"][slicer] + error * PS
                               for slicer, error in zip("rf", errors_ps)})
    match = bench.agreement(model, codes, read)
    assert match["sample_errors_s"]["r"] == pytest.approx(errors_ps[0] * PS, abs=0.1 * PS)
    assert match["sample_errors_s"]["f"] == pytest.approx(errors_ps[1] * PS, abs=0.1 * PS)
    assert match["sample_error_s"] == pytest.approx(40 * PS, abs=0.1 * PS)


def test_model_heights_refer_each_slicer_to_its_own_tap():
    # Ones near 1.2 V and zeros near 0.48 V against tap 20 (0.667 V) sit at 0.93 and 0.57 V of common mode,
    # -29.3 and +28.3 mV on the sloped table. Against tap 50 (1.038 V) the ones are past its end at -40 mV
    # and the zeros at 0.76 V get -1.4 mV.
    model = LinkModel.from_dict(triangle_inputs(SLOPED))
    setting = min(range(128), key=lambda value: abs(model.sampling("r", value)["less_centre_s"]))
    codes = {"setting": setting, "tap_r": 20, "tap_f": 50}
    seen = bench.model_heights(model, codes)
    raw = bench.model_heights(model, codes, raw=True)
    assert seen["r"] - raw["r"] == pytest.approx(57.6e-3, abs=3e-3)
    assert seen["f"] - raw["f"] == pytest.approx(38.6e-3, abs=3e-3)


def test_model_figures_print_the_model_side(capsys):
    model = LinkModel.from_dict(triangle_inputs())
    codes = {"pd_code": 14, "pu_code": 18, "tap_r": 34, "tap_f": 34, "setting": 40, "slip": 0}
    cold = {"codes": codes, "cold_training_wclk": 3000, "steps_wclk": {"zq_pd": 216}}
    wake = {"wait_wclk": 4, "parts": {"tap_r34": 20e-9}, "idle_current_ua": 0.03, "idle_currents_ua": {"pads": 0.004},
            "tap_time_constants": {"tap_r34": 2.5e-9, "tap_f15": 4.75e-9}}
    bench.model_figures(model, cold, wake, {"idle_exit_wclk": 20}, ["zq_pd:trim_end"], statistical=False)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["idle_tap_r34_tau_ns"]) == pytest.approx(2.5) and float(printed["idle_tap_f15_tau_ns"]) == \
        pytest.approx(4.75)
    timing = model.sampling("f", 40)
    assert float(printed["model_clock_f_offset_ps"]) == pytest.approx(1e12 * timing["clock_less_centre_s"], abs=1e-3)
    assert float(printed["model_sample_f_offset_ps"]) - float(printed["model_clock_f_offset_ps"]) == pytest.approx(
        40.0, abs=1e-3)
    assert float(printed["model_sample_eye_r_mv"]) == pytest.approx(
        1e3 * bench.model_heights(model, codes)["r"], abs=1e-3)
    assert printed["training_flags"] == "1" and printed["idle_exit_wclk"] == "20"
    assert float(printed["idle_pad_leakage_ua"]) == pytest.approx(0.004)


# block results as the model takes them

def test_offset_tables_from_each_shape():
    modes = [0.55, 0.84, 1.1]
    both = blocks.offset_tables({"r": [1.0, 2.0, 3.0], "f": [-1.0, -2.0, -3.0]}, modes)
    assert both["f"] == {"common_mode_v": modes, "offset_mv": [-1.0, -2.0, -3.0]}
    walk = blocks.offset_tables({"codes": [16, 40, 61], "offset_mv": {"r": [1.0, 2.0, 3.0], "f": [-1.0, -2.0, -3.0]}},
                                modes)
    assert walk == both
    pairs = blocks.offset_tables([(1.0, -1.0), (2.0, -2.0), (3.0, -3.0)], modes)
    assert pairs == both
    alone = blocks.offset_tables([1.0, 2.0, 3.0], modes)
    assert alone["r"] == alone["f"] == both["r"]
    with pytest.raises(ValueError):
        blocks.offset_tables([1.0, 2.0], modes)
    with pytest.raises(ValueError):
        blocks.offset_tables({"r": [1.0, 2.0, float("nan")], "f": [1.0, 2.0, 3.0]}, modes)
    with pytest.raises(KeyError):
        blocks.offset_tables({"r": [1.0, 2.0, 3.0]}, modes)


def test_offset_walks_follow_the_aperture_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    order = []

    def aperture(folder):
        order.append("aperture")
        return {"delay_ps": 63.0, "window_ps": 50.0}

    def offset(folder, common_modes, both, *, delays):
        order.append(("offset", tuple(common_modes), both, delays))
        return {"r": [1.0], "f": [2.0]}
    monkeypatch.setattr(blocks.receiver, "slicer_aperture", aperture)
    monkeypatch.setattr(blocks.receiver, "slicer_offset", offset)
    found = blocks.slicer_benches([0.55])
    assert order == ["aperture", ("offset", (0.55,), True, {"r": pytest.approx(63e-12), "f": pytest.approx(63e-12)})]
    assert found == ({"delay_ps": 63.0, "window_ps": 50.0}, {"r": [1.0], "f": [2.0]})

    # an aperture run without a usable delay walks nothing
    order.clear()
    monkeypatch.setattr(blocks.receiver, "slicer_aperture",
                        lambda folder: {"delay_ps": float("nan"), "window_ps": 50.0})
    with pytest.raises(ValueError):
        blocks.slicer_benches([0.55])
    assert order == []


def test_aperture_parts_from_each_shape():
    assert blocks.aperture_parts(41.8) == (41.8, 0.0)
    assert blocks.aperture_parts({"delay_ps": 30.0, "window_ps": 12.0}) == (30.0, 12.0)
    with pytest.raises((KeyError, TypeError, ValueError)):
        blocks.aperture_parts({"window_ps": 12.0})


@pytest.mark.parametrize("lane_r, lane_f", [(0.30, 0.50), (0.50, 0.30)])
def test_agreement_takes_the_worse_slicer_on_each_side(truth, lane_r, lane_f):
    model, codes, read = truth
    read = {"offsets": read["offsets"],
            "heights": {slicer: dict(read["heights"][slicer], height_v=value)
                        for slicer, value in (("r", lane_r), ("f", lane_f))}}
    # one slicer of the model samples 60 ps off the top of the triangle
    inputs = triangle_inputs(SLOPED)
    late = "r" if lane_r < lane_f else "f"
    inputs["dqs_path"][f"sample_{late}_ps"] = (np.asarray(inputs["dqs_path"][f"sample_{late}_ps"]) + 60).tolist()
    match = bench.agreement(LinkModel.from_dict(inputs), codes, read)
    assert match["lane_height_v"] == pytest.approx(0.30)
    assert match["model_height_v"] == pytest.approx(min(match["model_heights_v"].values()))
    assert match["model_heights_v"]["r"] != pytest.approx(match["model_heights_v"]["f"], abs=0.02)
    assert match["error_pct"] == pytest.approx(100 * (match["model_height_v"] - 0.30) / 0.30)


@pytest.mark.parametrize("skew", [-1, 1])
def test_lane_heights_find_the_bits_when_the_centre_sits_in_a_neighbouring_interval(skew):
    waves, _ = read_waves()
    t, din = waves["time"], waves["din"]
    centre = BIT0 + UI / 2 + 75 * PS
    instants = {"r": centre + np.arange(lane.SETTLE_BITS, 140, 2) * UI,
                "f": centre + np.arange(lane.SETTLE_BITS + 1, 140, 2) * UI}
    sent = prbs7(lane.LANE_BITS, stimulus.SEEDS["read"])
    plain = lane.slicer_heights(t, din, instants, BIT0, UI / 2 + 75 * PS, sent, lane.SETTLE_BITS)
    skewed = lane.slicer_heights(t, din, instants, BIT0 + skew * UI, UI / 2 + 75 * PS, sent, lane.SETTLE_BITS)
    for slicer in "rf":
        assert plain[slicer]["height_v"] == pytest.approx(0.72, abs=1e-3)
        assert skewed[slicer]["height_v"] == pytest.approx(0.72, abs=1e-3)
        assert skewed[slicer]["first"] == plain[slicer]["first"]


def test_model_figures_without_wake_up_leave_out_the_idle_figures(capsys):
    model = LinkModel.from_dict(triangle_inputs())
    codes = {"pd_code": 14, "pu_code": 18, "tap_r": 34, "tap_f": 34, "setting": 40, "slip": 0}
    cold = {"codes": codes, "cold_training_wclk": 3000, "steps_wclk": {"zq_pd": 216}}
    bench.model_figures(model, cold, None, None, [], statistical=False)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert "idle_exit_wclk" not in printed and "idle_current_ua" not in printed
    assert printed["cold_training_wclk"] == "3000" and printed["training_flags"] == "0"


def test_a_flagged_zq_stops_the_model_before_the_other_blocks(monkeypatch):
    ran = []
    monkeypatch.setattr(bench, "zq_tables", lambda: {"pd": [], "pu": None, "sense": 1})
    monkeypatch.setattr(bench, "train_zq", lambda vddq, zq: ({"pd_code": 0, "pu_code": 0}, {}, ["zq_pd:trim_end"]))
    monkeypatch.setattr(bench, "block_measurements", lambda **options: ran.append(options))
    with pytest.raises(bench.ZqFlagged) as error:
        bench.build_model(stop_on_flags=True)
    assert error.value.flags == ["zq_pd:trim_end"] and ran == []


def test_model_bench_prints_the_flags_of_a_flagged_zq(monkeypatch, capsys):
    def flagged(**options):
        raise bench.ZqFlagged({"pd_code": 0, "pu_code": 31}, ["zq_pd:timeout", "zq_pd:trim_end"])

    monkeypatch.setattr(bench, "trained_model", flagged)
    bench.model_bench()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["training_flags"] == "2" and printed["pu_code"] == "31"
    assert "cold_training_wclk" not in printed


# model parameters of the logic bench

import json  # noqa: E402

from birefdq import logic, spice  # noqa: E402
from birefdq.model import ModelInputError  # noqa: E402
from birefdq.sampler import ZqTables  # noqa: E402

FAST = {"SIGNOFF_CORNER": "fast", "SIGNOFF_PROCESS": "ff", "SIGNOFF_VDD": "1.26", "SIGNOFF_VDDQ": "1.26",
        "SIGNOFF_TEMP": "-40", "SIGNOFF_RES": "bcs", "SIGNOFF_CAP": "bcs", "SIGNOFF_HBT": "bcs",
        "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


def pull_up_table(pd_code):
    """A pull-up flip that moves with the pd_code, so that tables of different codes differ."""
    return (np.arange(32) >= 31 - pd_code // 2).astype(int)


@pytest.fixture
def stubbed(runs, monkeypatch):
    """Block benches replaced by the committed typical parameters, and a log of pull-up sweeps."""
    typical = logic.load_parameters()
    swept = []

    def pu(pd_code):
        swept.append(pd_code)
        return pull_up_table(pd_code)

    zq = {"pd": typical["zq"]["pd"], "pu": pu, "sense": typical["zq"]["sense"]}
    monkeypatch.setattr(bench, "zq_tables", lambda: zq)
    monkeypatch.setattr(bench, "train_zq", lambda vddq, tables: ({"pd_code": 12, "pu_code": 19},
                                                                 {12: tables["pu"](12)}, []))
    others = {key: value for key, value in typical.items() if key not in ("zq", "channel", "zq_codes", "zq_flags")}
    monkeypatch.setattr(bench, "block_measurements", lambda **options: json.loads(json.dumps(others)))
    monkeypatch.setattr(bench, "read_channel", lambda pu_code, pd_code: typical["channel"])
    return swept


def test_params_hold_a_pull_up_table_at_every_pd_code(stubbed, tmp_path, monkeypatch, capsys):
    for name, value in FAST.items():
        monkeypatch.setenv(name, value)
    path = tmp_path / "model_fast.json"
    bench.params(path)
    written = json.loads(path.read_text())
    assert sorted(stubbed) == list(range(32))
    assert [int(code) for code in written["zq"]["pu"]] == list(range(32))
    for code in (0, 12, 31):
        assert written["zq"]["pu"][str(code)] == pull_up_table(code).tolist()
    assert written["zq_codes"] == {"pd_code": 12, "pu_code": 19}
    text = written["generated_by"]
    assert text.startswith("generated by make model-params")
    assert "--corner fast" in text and "ff, VDD 1.26 V, VDDQ 1.26 V, -40 C, res bcs, cap bcs, hbt bcs" in text
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed == {"pd_code": "12", "pu_code": "19", "pu_tables": "32", "zq_flags": "0"}


def test_params_go_to_the_file_of_their_corner(stubbed, tmp_path, monkeypatch):
    for name, value in FAST.items():
        monkeypatch.setenv(name, value)
    (tmp_path / "tb" / "logic").mkdir(parents=True)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    bench.params()
    assert (tmp_path / "tb" / "logic" / "model_fast.json").exists()
    assert not (tmp_path / "tb" / "logic" / "model_typical.json").exists()


def test_params_outside_signoff_say_so(stubbed, tmp_path):
    bench.params(tmp_path / "model.json")
    text = json.loads((tmp_path / "model.json").read_text())["generated_by"]
    assert text == ("generated by python -m birefdq.bench params from the block benches at typical "
                    "(development header, outside signoff)")


def test_params_refuse_a_missing_pull_up_table(monkeypatch, tmp_path):
    typical = logic.load_parameters()
    typical["zq"]["pu"] = {code: pull_up_table(code) for code in range(32) if code != 12}
    monkeypatch.setattr(bench, "build_model", lambda **options: (None, typical, {"pd_code": 11, "pu_code": 19}, []))
    with pytest.raises(RuntimeError, match="pd_code 12"):
        bench.params(tmp_path / "model.json")
    assert not (tmp_path / "model.json").exists()


def test_a_missing_pull_up_table_raises_in_model_and_bench(stubbed, tmp_path):
    bench.params(tmp_path / "model.json")
    inputs = logic.load_parameters(tmp_path / "model.json")
    assert LinkModel.from_dict(inputs).zq_decision("pu", 0, 31) == 1
    assert ZqTables(inputs["zq"]).zq_decision("pu", 0, 30) == 0
    del inputs["zq"]["pu"]["0"]
    with pytest.raises(ModelInputError, match="pd_code 0"):
        LinkModel.from_dict(inputs).zq_decision("pu", 0, 31)
    with pytest.raises(ModelInputError, match="pd_code 0"):
        ZqTables(inputs["zq"]).zq_decision("pu", 0, 31)


@pytest.mark.parametrize("corner", ["typical", "fast"])
def test_committed_params_of_each_corner(corner):
    path = spice.ROOT / bench.PARAMS_FILE.format(corner=corner)
    inputs = json.loads(path.read_text())
    assert f"--corner {corner}" in inputs["generated_by"] and "make model-params" in inputs["generated_by"]
    assert sorted(int(code) for code in inputs["zq"]["pu"]) == list(range(32))
    assert not inputs["zq_flags"]
    LinkModel.from_dict(logic.load_parameters(path))


# statistical figures

STAT_CODES = {"pu_code": 18, "setting": 34, "tap_r": 36, "tap_f": 30}


def fake_statistical_runs(monkeypatch):
    """Stand-ins for the slicer noise and strobe jitter runs; returns the jitter runs asked for."""
    asked = []

    def jitter(folder, pullup_code, setting, edges):
        asked.append((pullup_code, setting, edges))
        low, high = stateye.sigma_interval(12e-12, 31)
        return {"jitter_rms_s": 12e-12, "jitter_low_s": low, "jitter_high_s": high, "jitter_edges": 31,
                "clk_r_rms_s": 11e-12, "clk_f_rms_s": 13e-12, "next_edge_correlation": 0.4, "cpu_s": 60.0,
                "supply_rms_v": 0.01, "seed": 7, "vddq_seed": 8, "setting": setting, "confidence": 0.9}

    monkeypatch.setattr(stateye, "slicer_noise", lambda folder, window: {"noise_rms_v": 0.3e-3, "window_s": window})
    monkeypatch.setattr(stateye, "strobe_jitter", jitter)
    return asked


def test_statistical_figures_print_the_jitter_with_its_count_interval_and_seed(runs, monkeypatch, capsys):
    model = LinkModel.load(spice.ROOT / "tb/logic/model_typical.json")
    codes = STAT_CODES
    asked = fake_statistical_runs(monkeypatch)
    bench.statistical_figures(model, codes, 40, prefix="long_")
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert asked == [(18, 34, 40)]
    assert float(printed["long_jitter_rms_ps"]) == pytest.approx(12.0)
    assert float(printed["long_jitter_rms_low_ps"]) == pytest.approx(12.0 * np.sqrt(31 / 44.985), rel=1e-3)
    assert float(printed["long_jitter_rms_high_ps"]) == pytest.approx(12.0 * np.sqrt(31 / 19.281), rel=1e-3)
    assert printed["long_strobe_jitter_edges"] == "31"
    eye = stateye.byte_eye(model, 0.3e-3, 12e-12, points=stateye.trained_points(model, codes))
    assert float(printed["long_model_stat_eye_trained_height_mv"]) == pytest.approx(1e3 * eye["trained"]["height_v"])
    assert float(printed["long_model_stat_eye_height_mv"]) == pytest.approx(1e3 * eye["height_v"])
    assert "31 noisy edges" in out and "seed 7" in out and "seed 8" in out and "Gaussian out to 7.0 sigma" in out


def test_jitter_bench_reads_the_eye_again_at_the_upper_end_of_the_long_run(runs, monkeypatch, capsys):
    model = LinkModel.load(spice.ROOT / "tb/logic/model_typical.json")
    asked = fake_statistical_runs(monkeypatch)
    monkeypatch.setattr(bench, "trained_model", lambda wake_up: (model, None, {"codes": STAT_CODES}, []))
    bench.jitter_bench()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert asked == [(18, 34, stateye.LONG_EDGES)]
    high = stateye.sigma_interval(12e-12, 31)[1]
    eye = stateye.byte_eye(model, 0.3e-3, high, points=stateye.trained_points(model, STAT_CODES))
    assert float(printed["long_high_model_stat_eye_width_ui"]) == pytest.approx(eye["width_ui"])
    assert float(printed["long_high_model_stat_eye_trained_width_ui"]) == pytest.approx(eye["trained"]["width_ui"])
    assert float(printed["long_high_model_stat_eye_width_ui"]) < float(printed["long_model_stat_eye_width_ui"])
