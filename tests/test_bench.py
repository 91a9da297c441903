import numpy as np
import pytest

from birefdq import bench, lane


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
