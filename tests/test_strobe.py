from pathlib import Path

import numpy as np
import pytest

from birefdq import spice, strobe

CASES = Path(__file__).parent / "cases"


def linear_table(step=20.0, coarse=500.0, base=100.0):
    return base + step * np.arange(32)[None, :] + coarse * np.arange(4)[:, None]


def test_figures_of_a_linear_table():
    figures = strobe.dqs_delay_figures(linear_table())
    assert figures["step_max_ps"] == pytest.approx(20.0)
    assert figures["range_ps"] == pytest.approx(620.0)
    assert figures["reversals"] == 0
    assert figures["coarse_overlap_ps"] == pytest.approx([120.0, 120.0, 120.0])
    assert figures["sweep_span_ps"] == pytest.approx(2120.0)


def test_a_reversal_is_counted_and_the_next_step_is_the_largest():
    table = linear_table()
    table[2, 10] = table[2, 9] - 5.0
    figures = strobe.dqs_delay_figures(table)
    assert figures["reversals"] == 1
    assert figures["step_max_ps"] == pytest.approx(45.0)


def test_an_equal_neighbour_is_a_reversal():
    table = linear_table()
    table[0, 5] = table[0, 4]
    assert strobe.dqs_delay_figures(table)["reversals"] == 1


@pytest.mark.parametrize("coarse", [0, 3])
def test_the_largest_step_is_found_at_either_end(coarse):
    table = linear_table()
    table[coarse, 20:] += 13.0
    assert strobe.dqs_delay_figures(table)["step_max_ps"] == pytest.approx(33.0)


@pytest.mark.parametrize("short, long", [(1, 2), (2, 1)])
def test_the_range_is_the_shortest_over_coarse_settings(short, long):
    table = linear_table()
    table[short, 31] -= 40.0
    table[long, 31] += 40.0
    assert strobe.dqs_delay_figures(table)["range_ps"] == pytest.approx(580.0)


def test_a_coarse_step_longer_than_the_range_leaves_a_gap():
    table = linear_table(coarse=700.0)
    overlaps = strobe.dqs_delay_figures(table)["coarse_overlap_ps"]
    assert overlaps == pytest.approx([-80.0, -80.0, -80.0])


def test_a_gap_at_one_coarse_step_only():
    table = linear_table()
    table[2:] += 200.0
    assert strobe.dqs_delay_figures(table)["coarse_overlap_ps"] == pytest.approx([120.0, -80.0, 120.0])


@pytest.mark.parametrize("table", [np.zeros((4, 31)), np.zeros(128), np.full((4, 32), np.nan)])
def test_a_garbled_table_fails(table):
    with pytest.raises(ValueError):
        strobe.dqs_delay_figures(table)


def test_setting_bits_are_msb_first():
    assert strobe.setting_bits(0) == [0] * 7
    assert strobe.setting_bits(32 * 2 + 5) == [1, 0, 0, 0, 1, 0, 1]
    assert strobe.setting_bits(127) == [1] * 7
    with pytest.raises(ValueError):
        strobe.setting_bits(128)


def test_echoed_values_are_read_by_name_and_setting():
    log = (CASES / "strobe_echo.log").read_text()
    rise = strobe.echoed(log, "delay", [0, 1, 12])
    fall = strobe.echoed(log, "delay_fall", [0, 1])
    assert rise == pytest.approx([493.872e-12, 511.583e-12, 725.001e-12])
    assert fall == pytest.approx([501.234e-12, 519.876e-12])


def test_a_missing_echoed_value_fails():
    log = (CASES / "strobe_echo.log").read_text()
    with pytest.raises(spice.SimulationError):
        strobe.echoed(log, "delay_fall", [0, 1, 12])


def test_path_takes_its_offset_from_the_anchor_of_its_own_coarse_entry():
    table = linear_table()
    path, entry = strobe.compose_path(table, {0: 100.0 + 300.0, 127: table[3, 31] + 310.0})
    assert path[0] == pytest.approx(400.0)
    assert path[31] == pytest.approx(table[0, 31] + 300.0)
    assert path[32] == pytest.approx(table[1, 0] + 310.0)
    assert path[127] == pytest.approx(table[3, 31] + 310.0)
    assert entry == pytest.approx(10.0)


def test_path_needs_an_anchor_on_each_side():
    with pytest.raises(ValueError):
        strobe.compose_path(linear_table(), {0: 400.0, 5: 500.0})
    with pytest.raises(ValueError):
        strobe.compose_path(np.zeros((4, 32)) * np.nan, {0: 400.0, 127: 500.0})


# A running strobe in one transient

PERIOD = strobe.STROBE_PERIOD


def strobe_edges(count, delays, width=0.833e-9, start=0.1e-9):
    """Input and output edges of count pulses one strobe period apart, each with its (rise, fall) delay."""
    rise_in = start + PERIOD * np.arange(count)
    fall_in = rise_in + width
    rise_out = rise_in + np.array([delay[0] for delay in delays])
    fall_out = fall_in + np.array([delay[1] for delay in delays])
    return rise_in, fall_in, rise_out, fall_out


def test_the_measured_pulses_are_picked_between_steps():
    delays = [(0.5e-9, 0.6e-9), (0.51e-9, 0.62e-9), (0.9e-9, 0.8e-9), (1.2e-9, 1.3e-9), (1.21e-9, 1.33e-9),
              (2.0e-9, 2.1e-9)]
    edges = strobe_edges(6, delays)
    steps = [edges[3][1] + 50e-12, edges[3][3] + 50e-12]
    rise, fall = strobe.strobe_delays(*edges, [1, 3, 5], steps)
    assert rise == pytest.approx([0.51e-9, 1.2e-9, 2.0e-9], abs=1e-15)
    assert fall == pytest.approx([0.62e-9, 1.3e-9, 2.1e-9], abs=1e-15)


def test_a_glitch_or_a_lost_pulse_fails_on_the_counts():
    rise_in, fall_in, rise_out, fall_out = strobe_edges(4, [(0.5e-9, 0.6e-9)] * 4)
    glitch = (np.sort(np.append(rise_out, 2.5e-9)), np.sort(np.append(fall_out, 2.6e-9)))
    with pytest.raises(ValueError, match="counts"):
        strobe.strobe_delays(rise_in, fall_in, *glitch, [1], [])
    with pytest.raises(ValueError, match="counts"):
        strobe.strobe_delays(rise_in, fall_in, rise_out[:-1], fall_out[:-1], [1], [])
    with pytest.raises(ValueError, match="of 4"):
        strobe.strobe_delays(rise_in, fall_in, rise_out, fall_out, [4], [])


def test_a_step_inside_a_measured_pulse_fails():
    edges = strobe_edges(6, [(1.5e-9, 1.6e-9)] * 6)
    late = [edges[3][1] - 10e-12]
    with pytest.raises(ValueError, match="before a measured pulse had left"):
        strobe.strobe_delays(*edges, [1, 4], late)
    with pytest.raises(ValueError, match="settled"):
        strobe.strobe_delays(*edges, [1, 4], [edges[0][4] - 0.2e-9])
    rise, _ = strobe.strobe_delays(*edges, [1, 4], [edges[0][4] - 0.4e-9])
    assert rise == pytest.approx([1.5e-9, 1.5e-9], abs=1e-15)


def test_swapped_or_missing_edges_fail():
    rise_in, fall_in, rise_out, fall_out = strobe_edges(4, [(0.5e-9, 0.6e-9)] * 4)
    with pytest.raises(ValueError, match="counts"):
        strobe.strobe_delays(rise_in, fall_in, rise_out[:-1], fall_out, [1], [])
    with pytest.raises(ValueError, match="order"):
        strobe.strobe_delays(rise_in, fall_in, fall_out, rise_out, [1], [])
    for measured, steps in (([0], []), ([2, 1], [1e-9]), ([1, 3], []), ([1], [1e-9])):
        with pytest.raises(ValueError):
            strobe.strobe_delays(rise_in, fall_in, rise_out, fall_out, measured, steps)


def test_the_strobe_is_held_only_where_the_coarse_value_changes():
    assert strobe.halts([30, 31, 32, 33, 95, 96]) == [0, 0, 1, 0, 1, 1]
    assert strobe.halts(list(range(128))).count(1) == 3
