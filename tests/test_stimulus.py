import numpy as np
import pytest

from birefdq import stimulus
from birefdq.prbs import prbs7, pwl


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert list(prbs7(8, 0x7F)) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs7_refuses_zero_seed():
    with pytest.raises(ValueError):
        prbs7(10, 0)


def test_pwl_edges_start_on_bit_boundaries():
    points = pwl([0, 1, 1, 0], ui=1.0, edge=0.1, low=0.0, high=1.2, start=5.0)
    assert points[0] == (0.0, 0.0)
    assert points[1:5] == [(6.0, 0.0), (6.1, 1.2), (8.0, 1.2), (8.1, 0.0)]
    assert points[-1] == (9.0, 0.0)


def test_code_bus_is_msb_first():
    lines = stimulus.bus("pu_code", 0b10010, 5, 1.2)
    assert lines[0] == "vpu_code4 pu_code4 0 1.2"
    assert lines[1] == "vpu_code3 pu_code3 0 0.0"
    assert lines[3] == "vpu_code1 pu_code1 0 1.2"
    assert lines[4] == "vpu_code0 pu_code0 0 0.0"


def test_clock_rises_at_start_with_half_period_spacing():
    points = stimulus.clock_points(2.0, 1.0, 4.0, 0.1, 1.2)
    rising = [points[index][0] for index in range(1, len(points), 2) if points[index + 1][1] == 1.2]
    falling = [points[index][0] for index in range(1, len(points), 2) if points[index + 1][1] == 0.0]
    assert rising == [1.0, 3.0]
    assert falling == [2.0]
