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


@pytest.mark.parametrize("clock, lead_ui", [("ph0", 0), ("ph90", 3), ("ph180", 2), ("ph270", 1)])
def test_launch_edge_is_the_last_rise_at_or_before_window_0(clock, lead_ui):
    assert stimulus.launch_edge(clock, 10e-9) == pytest.approx(10e-9 - lead_ui * stimulus.UI)


def test_launch_edge_refuses_an_unknown_clock():
    with pytest.raises(ValueError):
        stimulus.launch_edge("ph45", 10e-9)


def source_points(lines, name):
    line = next(line for line in lines if line.startswith(f"v{name}_src "))
    values = [float(value) for value in line[line.index("(") + 1:line.rindex(")")].split()]
    return list(zip(values[::2], values[1::2]))


@pytest.mark.parametrize("clock", ["ph0", "ph270"])
def test_launch_flops_run_on_the_clock_with_data_half_a_period_away(clock):
    bits = [0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0]
    start = 10e-9
    lines = stimulus.launch_stimulus(bits, start, 1.2, 1.2, clock=clock)
    flops = [line.split() for line in lines if "sg13g2_dfrbp_1" in line]
    assert [flop[1] for flop in flops] == ["d0", "d1", "d2", "d3"]
    assert all(flop[3] == "tx_clk" and flop[5] == "tx_rst_n" for flop in flops)
    tree = {line.split()[0]: line.split() for line in lines if line.startswith("xtx_tree")}
    assert tree["xtx_tree1"][2] == clock and tree["xtx_tree2"][2] == tree["xtx_tree1"][1]
    # d0 of nibble 1 rises half a nibble before the edge that launches nibble 1
    rise = source_points(lines, "tx_d0")[1][0]
    assert rise == pytest.approx(stimulus.launch_edge(clock, start + stimulus.NIBBLE) - stimulus.NIBBLE / 2)
    # the phases start a nibble early, so that edge has one before it
    assert source_points(lines, "ph0")[1][0] == pytest.approx(start - stimulus.NIBBLE)


def test_launch_flops_leave_reset_before_the_phases_start():
    lines = stimulus.launch_stimulus([0] * 8, 10e-9, 1.2, 1.2)
    reset = next(line for line in lines if line.startswith("vtx_rst_n"))
    values = [float(value) for value in reset[reset.index("(") + 1:reset.rindex(")")].split()]
    assert values[-1] == 1.2 and values[-2] < 10e-9 - stimulus.NIBBLE
