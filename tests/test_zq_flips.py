from types import SimpleNamespace

import numpy as np
import pytest

from birefdq import zq_flips


def driver():
    """Pull-down replica of 240 ohm (a 40 ohm driver) at code 12, falling 10 ohm a code; pull-up rising 5 ohm a code."""
    codes = np.arange(32)
    return SimpleNamespace(pd_ohm=240.0 + 10.0 * (12 - codes), pu_ohm=200.0 + 5.0 * codes)


def run(seed, pd_code, pu_code, pd_wclk=600, pu_wclk=604, flags=(), failures=()):
    return {"seed": seed, "pd_code": pd_code, "pu_code": pu_code, "flags": list(flags), "failures": list(failures),
            "steps_wclk": {"zq_pd": pd_wclk, **({} if pu_code is None else {"zq_pu": pu_wclk})},
            "decisions": {"comparator": 300, "comparator_flipped": 75}}


def test_answers_follow_the_pull_down_found():
    model = driver()
    assert zq_flips.answers(model, 12) == {"pd_code": 12, "pu_code": 8}
    assert zq_flips.answers(model, 10)["pu_code"] == 12
    assert zq_flips.answers(model, 14)["pu_code"] == 4


@pytest.mark.parametrize("pd_code, pu_code, pd_off, pu_off, miss", [
    (13, 7, +1, +1, False), (11, 9, -1, -1, False),
    (14, 4, +2, 0, True), (10, 12, -2, 0, True),
    (12, 10, 0, +2, True), (12, 6, 0, -2, True)])
def test_judge_counts_codes_more_than_one_off(pd_code, pu_code, pd_off, pu_off, miss):
    found = zq_flips.judge(driver(), run(5, pd_code, pu_code))
    assert (found["pd_off"], found["pu_off"], found["miss"]) == (pd_off, pu_off, miss)


def test_summary_counts_and_step_lengths():
    runs = [run(1, 12, 8, 616, 592), run(2, 14, 4, 592, 612, flags=["zq_pd:trim_end"]), run(3, 12, 11),
            run(4, 20, None), run(5, 12, 9, failures=["wclk 3: zq_cmp is unknown"])]
    figures = zq_flips.summary(driver(), runs)
    assert (figures["runs"], figures["judged"], figures["misses"]) == (5, 4, 2)
    assert (figures["pd_misses"], figures["pu_misses"]) == (1, 1)
    assert figures["missed_seeds"] == [2, 3] and figures["unjudged_seeds"] == [4]
    assert figures["flagged_seeds"] == [2] and figures["failed_seeds"] == [5]
    assert figures["zq_pd_wclk"] == (592, 616) and figures["zq_pu_wclk"] == (592, 612)
    assert figures["pd_off"] == {0: 3, 2: 1} and figures["pu_off"] == {0: 2, 1: 1, 3: 1}
    assert figures["flipped_fraction"] == pytest.approx(0.25)
    text = zq_flips.page(figures, 12, "model.json", "abc1234", 400.0)
    assert "   * - Runs more than one code off\n     - 2" in text and "2, 3" in text and "592 to 616" in text


def test_garbled_inputs_fail():
    model = driver()
    with pytest.raises(ValueError):
        zq_flips.answers(model, 32)
    with pytest.raises(ValueError):
        zq_flips.answers(SimpleNamespace(pd_ohm=model.pd_ohm[:31], pu_ohm=model.pu_ohm), 12)
    with pytest.raises(ValueError):
        zq_flips.answers(SimpleNamespace(pd_ohm=-model.pd_ohm, pu_ohm=model.pu_ohm), 12)
    broken = run(1, 12, 8)
    del broken["pu_code"]
    with pytest.raises(zq_flips.ZqFlipsError):
        zq_flips.judge(model, broken)
    with pytest.raises(zq_flips.ZqFlipsError):
        zq_flips.summary(model, [])
