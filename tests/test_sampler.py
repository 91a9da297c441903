from pathlib import Path

import numpy as np
import pytest

from birefdq.model import UI_S, LinkModel, ModelInputError
from birefdq.prbs import prbs7
from birefdq.sampler import (MARKER_DELAY_WORDS, MARKER_WORD, PRBS_SEED, BenchDram, Comparator, ReadLane, ZqTables,
                             word_bits, word_value)
from birefdq.stimulus import SEEDS

BASE_V = 0.48
ONE_V = 0.6
CROSSTALK_V = 0.02
TAP_V = 1.2 * (0.35 + 0.65 * np.arange(64) / 63)
OFFSET_MV = {"r": 4.0, "f": -3.0}


def flat_model(height_v=ONE_V, crosstalk_v=CROSSTALK_V):
    """Rectangular pulses from 100 to 933 ps after launch, no loss, no aperture.

    The sampling instant is 200 + 10 * setting ps after the strobe edge leaves
    the DRAM, so settings below 74 take bit e on edge e and settings from 74
    take bit e + 1.
    """
    t = np.arange(0, 8e-9, 10e-12)
    window = (t >= 100e-12) & (t < 100e-12 + UI_S)
    code = np.arange(32)
    return {
        "vddq": 1.2,
        "driver": {"pu_ohm": (345 - 5.8 * code).tolist(), "pd_ohm": (330 - 5.6 * code).tolist()},
        "zq": {"pd": (code < 17).astype(int).tolist(),
               "pu": {str(pd_code): (code >= 19).astype(int).tolist() for pd_code in (16, 17)},
               "sense": {"pd": 1, "pu": 0}},
        "ladder": {"tap_v": TAP_V.tolist()},
        "slicer": {"offset_mv": dict(OFFSET_MV), "aperture_ps": 0.0},
        "dqs_path": {"sample_r_ps": (200 + 10.0 * np.arange(128)).tolist(),
                     "sample_f_ps": (200 + 10.0 * np.arange(128)).tolist()},
        "channel": {"t": t.tolist(), "victim": (BASE_V + height_v * window).tolist(), "base_v": BASE_V,
                    "neighbours": [(crosstalk_v * window).tolist(), np.zeros(t.size).tolist()],
                    "strobe_arrival_s": 0.0},
    }


def running_lane(model=None, words=40, boundary=0, **options):
    dram = BenchDram(boundary)
    for _ in range(words):
        dram.send(False)
    return ReadLane(flat_model() if model is None else model, dram, **options), dram


def test_flat_channel_takes_bit_e_then_bit_e_plus_1():
    lane, dram = running_lane()
    edges = np.arange(200)
    sent = dram.bits(210)
    assert lane.decide(edges, 0, 34, 34) == sent[:200].tolist()
    assert lane.decide(edges, 73, 34, 34) == sent[:200].tolist()
    assert lane.decide(edges, 74, 34, 34) == sent[1:201].tolist()


def test_levels_carry_the_first_neighbour():
    lane, dram = running_lane()
    edges = np.arange(0, 200, 2)
    neighbour = prbs7(127, SEEDS["aggressor_1"])[edges % 127]
    expected = BASE_V + ONE_V * dram.bits(200)[edges] + CROSSTALK_V * neighbour
    assert np.allclose(lane.levels(edges, "r", 0), expected, atol=1e-9)


@pytest.mark.parametrize("one_mv, zero_mv", [(-40.0, 10.0), (10.0, -40.0)])
def test_levels_carry_the_slicers_kick_as_the_model_does(one_mv, zero_mv):
    model = flat_model()
    after = np.arange(0, 800e-12, 1e-12)
    model["channel"]["kick"] = {"t_s": after.tolist(), "one_v": [1e-3 * one_mv] * after.size,
                                "zero_v": [1e-3 * zero_mv] * after.size, "levels_v": [BASE_V + ONE_V, BASE_V]}
    quiet = flat_model(crosstalk_v=0.0)
    model["channel"]["neighbours"] = quiet["channel"]["neighbours"]
    plain, _ = running_lane(quiet)
    kicked, dram = running_lane(model)
    edges = np.arange(0, 200, 2)
    ones = dram.bits(200)[edges] == 1
    moved = kicked.levels(edges, "r", 0) - plain.levels(edges, "r", 0)
    assert moved[ones] == pytest.approx(1e-3 * one_mv, abs=1e-9)
    assert moved[~ones] == pytest.approx(1e-3 * zero_mv, abs=1e-9)


def test_even_edges_use_tap_r_and_odd_edges_tap_f():
    lane, _ = running_lane()
    assert lane.decide(np.arange(8), 0, 0, 63) == [1, 0] * 4
    assert lane.decide(np.arange(8), 0, 63, 0) == [0, 1] * 4


def test_offset_sign_per_slicer():
    # a one sits 1 mV above tap 34, so +4 mV of offset reads it as 0 and -3 mV as 1
    lane, dram = running_lane(flat_model(height_v=TAP_V[34] + 1e-3 - BASE_V, crosstalk_v=0.0))
    edges = np.arange(200)
    decisions = np.array(lane.decide(edges, 0, 34, 34))
    ones = dram.bits(200).astype(bool)
    assert ones.sum() > 50
    assert np.all(decisions[ones & (edges % 2 == 0)] == 0)
    assert np.all(decisions[ones & (edges % 2 == 1)] == 1)
    assert np.all(decisions[~ones] == 0)


def test_noise_is_seeded():
    model = flat_model(height_v=TAP_V[34] - BASE_V, crosstalk_v=0.0)
    first = running_lane(model, noise_rms_v=20e-3, seed=3)[0].decide(np.arange(300), 0, 34, 34)
    again = running_lane(model, noise_rms_v=20e-3, seed=3)[0].decide(np.arange(300), 0, 34, 34)
    other = running_lane(model, noise_rms_v=20e-3, seed=4)[0].decide(np.arange(300), 0, 34, 34)
    assert first == again
    assert first != other
    assert 0 < sum(first) < 300


def test_dead_lane_reads_zero():
    lane, _ = running_lane(stuck=0)
    assert lane.decide(np.arange(64), 0, 0, 0) == [0] * 64


def test_decision_needs_bits_the_dram_has_sent():
    lane, dram = running_lane(words=4)
    reach = lane.reach(74)
    assert reach == 1
    lane.decide([dram.sent_edges - 1 - reach], 74, 34, 34)
    with pytest.raises(RuntimeError):
        lane.decide([dram.sent_edges - reach], 74, 34, 34)


def test_marker_follows_the_request():
    dram = BenchDram(boundary=3)
    requests = [False] * 3 + [True] * 5 + [False] * 2
    words = [dram.send(request) for request in requests]
    prbs_words = [word_value(prbs7(24, PRBS_SEED)[8 * index:8 * index + 8]) for index in range(3)]
    assert words[:3] == prbs_words
    marker_start = 3 + MARKER_DELAY_WORDS
    assert words[3:marker_start] != [MARKER_WORD] * MARKER_DELAY_WORDS
    assert words[marker_start:8] == [MARKER_WORD] * (8 - marker_start)
    assert words[8:10] == prbs_words[:2]
    assert dram.patterns[:marker_start] == ["prbs"] * marker_start

    # the line is quiet before word 0 and bit 0 of each word leaves first
    bits = dram.bits(3 + 8 * len(requests))
    assert bits[:3].tolist() == [0, 0, 0]
    assert bits[3 + 8 * marker_start:3 + 8 * marker_start + 8].tolist() == [1, 0, 0, 0, 0, 0, 0, 0]
    assert dram.word_at(3) == 0 and dram.word_at(2) == -1 and dram.word_at(11) == 1


def test_word_bits_round_trip():
    assert word_bits(0x01) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert word_value(word_bits(0xA6)) == 0xA6


def test_zq_comparator_sense():
    lane, _ = running_lane()
    # pull-down: table 1 below code 17 asks for a higher code, so cmp is 1 there
    assert lane.zq(False, 10, 16) == 1
    assert lane.zq(False, 20, 16) == 0
    # pull-up at pd_code 16: table 1 from code 19 asks for a lower code, so cmp is 1 there
    assert lane.zq(True, 16, 25) == 1
    assert lane.zq(True, 16, 10) == 0


def test_open_zq_resistor_asks_for_lower_pull_down_codes():
    lane, _ = running_lane(zq_open=True)
    assert {lane.zq(False, code, 16) for code in range(32)} == {0}
    assert lane.zq(True, 16, 25) == 1


def test_zq_resistor_opens_after_a_count_of_pull_down_decisions():
    lane, _ = running_lane(zq_open=True, zq_open_after=3)
    # pull-up decisions do not count, and code 10 asks for a higher code until the resistor opens
    assert [lane.zq(False, 10, 16) for _ in range(2)] + [lane.zq(True, 16, 25)] == [1, 1, 1]
    assert [lane.zq(False, 10, 16) for _ in range(3)] == [1, 0, 0]
    closed, _ = running_lane(zq_open=False, zq_open_after=1)
    assert [closed.zq(False, 10, 16) for _ in range(3)] == [1, 1, 1]
    for count in (-1, 2.5):
        with pytest.raises(ValueError):
            Comparator(ZqTables(flat_model()["zq"]), True, count)


def test_missing_pull_up_table_names_the_code():
    lane, _ = running_lane()
    with pytest.raises(ModelInputError, match="pd_code 5"):
        lane.zq(True, 5, 16)


@pytest.mark.parametrize("damage", ["no_channel", "short_ladder", "text_offset"])
def test_broken_model_input_fails(damage):
    model = flat_model()
    if damage == "no_channel":
        del model["channel"]
    elif damage == "short_ladder":
        model["ladder"]["tap_v"] = model["ladder"]["tap_v"][:63]
    else:
        model["slicer"]["offset_mv"]["r"] = "four"
    with pytest.raises(ModelInputError):
        running_lane(model)


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        BenchDram(boundary=8)
    lane, _ = running_lane()
    with pytest.raises(ValueError):
        lane.decide([0], 128, 34, 34)
    with pytest.raises(ValueError):
        lane.decide([0], 0, 64, 34)
    with pytest.raises(ValueError):
        lane.zq(False, 32, 16)


def test_typical_model_reads_the_next_bit_at_its_centred_setting():
    # at setting 62 both slicers sample bit e + 1 near the eye centre, inside an open eye
    model = LinkModel.load(Path(__file__).parent / "cases" / "model_typical.json")
    assert [model.sampling(slicer, 62)["bit_offset"] for slicer in ("r", "f")] == [1, 1]
    lane, dram = running_lane(model, words=60, boundary=5)
    edges = np.arange(8, 400)
    assert lane.decide(edges, 62, 35, 35) == dram.bits(420)[edges + 1].tolist()
    assert lane.decide(edges, 62, 35, 35) != dram.bits(420)[edges].tolist()


def test_zq_tables_alone_match_the_model():
    model = flat_model()
    lane, _ = running_lane(model)
    alone = Comparator(ZqTables(model["zq"]))
    for select_pu, pd_code, pu_code in ((False, 10, 16), (False, 20, 16), (True, 16, 25), (True, 17, 10)):
        assert alone.decide(select_pu, pd_code, pu_code) == lane.zq(select_pu, pd_code, pu_code)
    with pytest.raises(ModelInputError, match="pd_code 3"):
        alone.decide(True, 3, 16)


@pytest.mark.parametrize("damage", [{"pd": [1] * 31}, {"sense": 2}, {"pu": [[0] * 32]}, {"pd": ["x"] * 32}])
def test_broken_zq_tables_fail(damage):
    zq = dict(flat_model()["zq"])
    zq.update(damage)
    with pytest.raises(ModelInputError):
        ZqTables(zq)
