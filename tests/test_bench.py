import numpy as np
import pytest

from birefdq import bench, lane


def comparator(pd_flip, pu_flip):
    pd = (np.arange(32) < pd_flip).astype(int)
    return {"pd": pd, "pu": lambda pd_code: (np.arange(32) >= pu_flip).astype(int), "sense": {"pd": 1, "pu": 0}}


@pytest.mark.parametrize("pd_flip, pu_flip", [(20, 9), (9, 20)])
def test_zq_lands_at_each_flip(pd_flip, pu_flip):
    result = bench.train_zq(comparator(pd_flip, pu_flip))
    assert result.codes["pd_code"] in (pd_flip - 1, pd_flip)
    assert result.codes["pu_code"] in (pu_flip - 1, pu_flip)
    assert not result.flags


def test_zq_flags_a_comparator_stuck_at_one_end():
    zq = {"pd": np.ones(32, dtype=int), "pu": lambda code: np.ones(32, dtype=int), "sense": {"pd": 1, "pu": 0}}
    result = bench.train_zq(zq)
    assert result.codes["pd_code"] == 31
    assert result.flags


def test_code_lines_split_setting_into_coarse_and_fine():
    lines = lane.code_lines({"pu_code": 1, "pd_code": 2, "tap_r": 3, "tap_f": 4, "setting": 77}, 1.2)
    assert "vcoarse1 coarse1 0 1.2" in lines and "vcoarse0 coarse0 0 0.0" in lines
    assert "vcode3 code3 0 1.2" in lines and "vcode2 code2 0 1.2" in lines and "vcode0 code0 0 1.2" in lines
    assert "vcode4 code4 0 0.0" in lines and "vcode1 code1 0 0.0" in lines
