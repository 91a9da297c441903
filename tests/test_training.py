import json
from pathlib import Path

import numpy as np
import pytest

from birefdq import training
from birefdq.model import LinkModel
from birefdq.prbs import prbs7
from birefdq.training import (PRBS_SEED, TIMEOUT, ModelLane, Prbs7, PrbsChecker, Sequencer, SharedCounter,
                              _first_window, report, train)

CASES = Path(__file__).parent / "cases"
TAP_V = 1.2 * (0.35 + 0.65 * np.arange(64) / 63)
STEP_V = TAP_V[1] - TAP_V[0]
# rounding the midpoint plus the averaged estimate (3 sigma)
THRESHOLD_BUDGET_V = 6.2e-3 + 3e-3


@pytest.fixture(scope="module")
def typical():
    return json.loads((CASES / "model_typical.json").read_text())


@pytest.fixture(scope="module")
def model(typical):
    return LinkModel.from_dict(typical)


class ZqLane:
    """Comparator with a fixed decision table and a quiet data lane."""

    def __init__(self, table, sense=1):
        self.table = list(table)
        self.sense = sense

    def zq_sense(self, step):
        return self.sense

    def zq_decision(self, step, pd_code, pu_code):
        return self.table[pd_code if step == "pd" else pu_code]

    def clock(self, controls):
        return [0] * 8


class LevelLane:
    """PRBS7 from the known seed, each bit's level drawn around its conditioned target."""

    def __init__(self, levels, offset_v=(0.0, 0.0), spread_v=0.0, seed=5):
        self.levels = levels
        self.offset = dict(zip("rf", offset_v))
        self.spread_v = spread_v
        self.rng = np.random.default_rng(seed)
        self.source = Prbs7(PRBS_SEED)
        self.previous = 0

    def clock(self, controls):
        word = []
        for position, bit in enumerate(self.source.word()):
            slicer = "r" if (controls.slip + position) % 2 == 0 else "f"
            level = self.levels[bit, self.previous] + self.rng.normal(0.0, self.spread_v)
            threshold = TAP_V[getattr(controls, f"tap_{slicer}")] + self.offset[slicer]
            word.append(int(level > threshold))
            self.previous = bit
        return word


def at_code(code):
    return float(np.interp(code, np.arange(64), TAP_V))


def train_threshold(lane):
    sequencer = Sequencer(lane, steps=("threshold",))
    sequencer.checker.load(PRBS_SEED)
    sequencer.freewheel = True
    return sequencer.run()


def test_counter_saturates_at_each_register_end():
    counter = SharedCounter()
    registers = {"pd_code": 30, "tap_r": 1}
    counter.load("pd_code", registers["pd_code"], 31)
    assert [counter.update(True) for _ in range(3)] == [31, 31, 31]
    counter.store(registers)
    counter.load("tap_r", registers["tap_r"], 63)
    assert [counter.update(False) for _ in range(3)] == [0, 0, 0]
    counter.store(registers)
    assert registers == {"pd_code": 31, "tap_r": 0}
    counter.load("tap_r", 62, 63)
    assert [counter.update(True) for _ in range(2)] == [63, 63]
    with pytest.raises(ValueError):
        counter.load("pd_code", 32, 31)
    with pytest.raises(RuntimeError):
        SharedCounter().update(True)


def test_prbs_checker():
    source = Prbs7(PRBS_SEED)
    assert source.word() + source.word() == list(prbs7(16))
    bits = list(prbs7(40, seed=0x2C))
    checker = PrbsChecker()
    assert checker.seed(bits[0:8]) == 0
    assert checker.check(bits[8:16]) == 0
    damaged = bits[16:24]
    damaged[3] ^= 1
    assert checker.check(damaged) == 1

    # a dead lane never locks, and a freewheeling checker counts its zeros
    assert checker.seed([0] * 8) is None and not checker.locked
    assert checker.check([0] * 8) == 8
    checker.load(PRBS_SEED)
    assert sum(checker.check([0] * 8) for _ in range(4)) > 0


@pytest.mark.parametrize("flip_code", [9, 24])
@pytest.mark.parametrize("sense", [1, 0])
def test_zq_lands_on_flip_code(flip_code, sense):
    table = [int((code < flip_code) == bool(sense)) for code in range(32)]
    result = Sequencer(ZqLane(table, sense), steps=("zq_pd",)).run()
    assert result.codes["pd_code"] == flip_code
    assert result.flags == []
    assert result.clocks["zq_pd"] < TIMEOUT["zq_pd"] // 2


def test_zq_with_flipped_decisions_stays_within_one_code(model):
    steps = ("zq_pd", "zq_pu")
    clean = Sequencer(ModelLane(model), steps=steps).run()
    assert (clean.codes["pd_code"], clean.codes["pu_code"]) == (17, 19)
    for seed in range(10):
        flipped = Sequencer(ModelLane(model), flip_fraction=0.25, seed=seed, steps=steps).run()
        assert abs(flipped.codes["pd_code"] - clean.codes["pd_code"]) <= 1
        assert abs(flipped.codes["pu_code"] - clean.codes["pu_code"]) <= 1
        assert flipped.flags == []


def test_zq_open_resistor_times_out_and_flags():
    result = Sequencer(ZqLane([0] * 32), steps=("zq_pd",)).run()
    assert result.clocks["zq_pd"] == TIMEOUT["zq_pd"]
    assert "zq_pd:timeout" in result.flags and "zq_pd:trim_end" in result.flags
    assert result.codes["pd_code"] == 0


def conditioned_levels(upper_v, lower_v):
    return {(1, 0): upper_v, (1, 1): 1.2, (0, 1): lower_v, (0, 0): 0.48}


def test_threshold_lands_on_midpoint_of_spread_levels():
    upper, lower = at_code(51.3), at_code(17.6)
    offsets = (4e-3, -3e-3)
    result = train_threshold(LevelLane(conditioned_levels(upper, lower), offsets, spread_v=1.5 * STEP_V))
    for slicer, offset in zip("rf", offsets):
        effective = TAP_V[result.codes[f"tap_{slicer}"]] + offset
        assert abs(effective - 0.5 * (upper + lower)) <= THRESHOLD_BUDGET_V
    assert result.flags == []
    assert result.clocks["threshold"] < TIMEOUT["threshold"] // 2


def test_threshold_resolves_fractional_targets_near_the_rails():
    # targets at codes 62.18 and 4.02, spread over a few codes as ISI does
    result = train_threshold(LevelLane(conditioned_levels(at_code(62.18), at_code(4.02)), spread_v=STEP_V))
    assert result.levels["upper_r"] == pytest.approx(62.18, abs=0.35)
    assert result.levels["lower_f"] == pytest.approx(4.02, abs=0.35)
    assert result.codes["tap_r"] == result.codes["tap_f"] == 33
    assert "threshold:rail_r_upper" in result.flags and "threshold:rail_f_upper" in result.flags
    assert not any("lower" in flag for flag in result.flags)


def test_flat_levels_only_resolve_half_a_step():
    # Without spread the loop sits in a k, k+1 cycle whose mean is k + 0.5.
    result = train_threshold(LevelLane(conditioned_levels(at_code(62.18), at_code(4.02))))
    assert result.levels["upper_r"] == pytest.approx(62.5, abs=0.05)
    assert result.levels["lower_r"] == pytest.approx(4.5, abs=0.05)
    assert result.codes["tap_r"] == 34


def test_level_above_ladder_raises_rail_flag():
    result = train_threshold(LevelLane(conditioned_levels(1.25, at_code(17.6)), spread_v=STEP_V))
    assert "threshold:rail_r_upper" in result.flags and "threshold:rail_f_upper" in result.flags
    assert result.levels["upper_r"] > 62.5


def test_negative_offset_still_trains_off_the_rail(typical):
    reference = train(LinkModel.from_dict(typical))
    shifted = json.loads(json.dumps(typical))
    shifted["slicer"]["offset_mv"]["r"] = -30.0
    model = LinkModel.from_dict(shifted)
    result = train(model)
    assert not [flag for flag in result.flags if flag.startswith("threshold")]
    assert result.levels["upper_r"] < 61
    moved = model.tap_v[result.codes["tap_r"]] - 0.030 - model.tap_v[reference.codes["tap_r"]]
    assert abs(moved) <= THRESHOLD_BUDGET_V


def test_first_window_needs_a_fail_at_each_end():
    results = {0: 0, 4: 0, 8: 5, 12: 0, 16: 0, 20: 3, 24: 0}
    assert _first_window(results) == (12, 16)
    assert _first_window(dict(reversed(list(results.items())))) == (12, 16)
    assert _first_window({0: 5, 4: 0, 8: 0}) is None
    assert _first_window({0: 0, 4: 5, 8: 0, 9: 0, 10: 2}) == (8, 9)


def test_cold_training_on_typical(model):
    result = train(model)
    assert result.flags == []
    assert result.codes == {"pd_code": 17, "pu_code": 19, "tap_r": 35, "tap_f": 36, "setting": 62}
    low, high = result.window
    errors = {entry["setting"]: entry["errors"] for entry in result.sweep}
    assert errors[low - 1] > 0 and errors[high + 1] > 0
    assert all(errors[setting] == 0 for setting in errors if low <= setting <= high)
    assert model.sampling("r", 0)["bit"] == "n"
    assert model.sampling("r", result.codes["setting"])["bit"] == "n+1"
    text = report(result, model)
    assert "bit n+1 after its strobe edge" in text and "chosen setting 62" in text
    assert result.total_clocks <= 8192
    assert all(result.clocks[step] < TIMEOUT[step] for step in result.clocks if step != "settle")


def test_cold_training_with_flipped_decisions(model):
    for seed in (1, 2):
        result = train(model, flip_fraction=0.25, seed=seed)
        assert result.flags == []
        assert result.total_clocks <= 8192
        assert all(result.clocks[step] <= TIMEOUT[step] // 2 for step in result.clocks if step != "settle")


def test_shifted_strobe_path_moves_the_setting(typical):
    base = train(LinkModel.from_dict(typical))
    late = json.loads(json.dumps(typical))
    for slicer in "rf":
        late["dqs_path"][f"sample_{slicer}_ps"] = [value + 100 for value in late["dqs_path"][f"sample_{slicer}_ps"]]
    model = LinkModel.from_dict(late)
    result = train(model)
    assert 4 <= base.codes["setting"] - result.codes["setting"] <= 8
    assert abs(model.sampling("r", result.codes["setting"])["less_centre_s"]) < 40e-12


def test_stuck_lane_reports_errors(model):
    result = Sequencer(ModelLane(model, stuck=0)).run()
    assert all(entry["errors"] > 0 for entry in result.sweep)
    assert "dqs:no_window" in result.flags
    assert "align:timeout" in result.flags
    assert "check:timeout" in result.flags


def test_lane_words_match_model_decisions(model):
    lane = ModelLane(model)
    controls = training.Controls(setting=62, tap_r=35, tap_f=36)
    words = [lane.clock(controls) for _ in range(16)]
    received = np.array(words).ravel()
    aggressors = [stream[:len(lane.bits)] for stream in lane.aggressor_bits]
    assert np.array_equal(received[0::2], model.decide(lane.bits, "r", 62, 35, aggressors)[:64])
    assert np.array_equal(received[1::2], model.decide(lane.bits, "f", 62, 36, aggressors)[:64])


def test_bad_options_raise(tmp_path):
    with pytest.raises(ValueError):
        Sequencer(ZqLane([0] * 32), flip_fraction=0.6)
    with pytest.raises(ValueError):
        Sequencer(ZqLane([0] * 32), steps=("zq", "dqs"))
    with pytest.raises(ValueError):
        Prbs7(0)
    broken = tmp_path / "broken.json"
    broken.write_text("{\"driver\": ")
    assert training.main([str(broken)]) == 2
    assert training.main([str(tmp_path / "missing.json")]) == 2
