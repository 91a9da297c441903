import numpy as np
import pytest

from birefdq import accuracy, lane, stimulus
from birefdq.prbs import prbs7, pwl

UI = lane.UI


def samples(shift=0.0, step=0.0, height=0.4, width=0.9, flips=()):
    instants = {"r": 10e-9 + 2 * UI * np.arange(20), "f": 10e-9 + UI + 2 * UI * np.arange(20)}
    stream = list(prbs7(40))
    for index in flips:
        stream[index] = 1 - stream[index]
    return {"stream": stream, "instants": {name: found + shift for name, found in instants.items()},
            "levels": {"r": np.full(20, 0.84 + step), "f": np.full(20, 0.84)},
            "eye": {"height_v": height, "width_ui": width}}


def test_a_run_equal_to_the_reference_differs_in_nothing():
    result = accuracy.compare(samples(), samples())
    assert result == {"decisions": 0, "instant_ps": 0.0, "level_mv": 0.0, "height_mv": 0.0, "width_ui": 0.0}
    assert accuracy.passes(result) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_known_differences_in_either_direction(sign):
    result = accuracy.compare(samples(), samples(shift=sign * 6.5e-12, step=sign * 0.9e-3, height=0.4 + sign * 1e-3,
                                                 width=0.9 - sign * 0.004, flips=(3, 17)))
    assert result["decisions"] == 2
    assert result["instant_ps"] == pytest.approx(6.5)
    assert result["level_mv"] == pytest.approx(0.9)
    assert result["height_mv"] == pytest.approx(1.0)
    assert result["width_ui"] == pytest.approx(0.004)
    assert accuracy.passes(result) == ["decisions"]


def test_each_limit_is_held():
    for changes, name in (({"shift": 11e-12}, "instant_ps"), ({"step": 2.5e-3}, "level_mv"),
                          ({"height": 0.4025}, "height_mv"), ({"width": 0.889}, "width_ui")):
        assert accuracy.passes(accuracy.compare(samples(), samples(**changes))) == [name]


def test_runs_that_cannot_be_paired_fail():
    short = samples()
    short["instants"]["f"] = short["instants"]["f"][:-1]
    with pytest.raises(ValueError, match="slicer f"):
        accuracy.compare(samples(), short)
    fewer = samples()
    fewer["stream"] = fewer["stream"][:-4]
    with pytest.raises(ValueError, match="decisions"):
        accuracy.compare(samples(), fewer)
    empty = samples()
    empty["stream"] = []
    with pytest.raises(ValueError):
        accuracy.compare(empty, empty)


@pytest.mark.parametrize("flight", [0.6e-9, 1.1e-9])
def test_data_start_from_the_first_change_at_the_pad(flight):
    bits = prbs7(60, stimulus.SEEDS["read"])
    points = pwl(bits, UI, stimulus.DRAM_EDGE, 0.48, 1.2, lane.READ_START + flight)
    time = np.linspace(0.0, 60e-9, 60001)
    pad = np.interp(time, *zip(*points))
    start = accuracy.data_start({"time": time, "pad_r": pad}, bits, 0.84)
    assert start == pytest.approx(lane.READ_START + stimulus.DRAM_EDGE / 2 + flight, abs=1e-13)


def test_data_start_refuses_a_dead_or_late_pad():
    bits = prbs7(60, stimulus.SEEDS["read"])
    time = np.linspace(0.0, 60e-9, 6001)
    with pytest.raises(ValueError, match="never crosses"):
        accuracy.data_start({"time": time, "pad_r": np.full(time.size, 1.2)}, bits, 0.84)
    points = pwl(bits, UI, stimulus.DRAM_EDGE, 0.48, 1.2, lane.READ_START + 5 * UI)
    with pytest.raises(ValueError, match="flight"):
        accuracy.data_start({"time": time, "pad_r": np.interp(time, *zip(*points))}, bits, 0.84)
