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


@pytest.mark.parametrize("order", [(0, 31, 127), (127, 31, 0)])
def test_a_second_coarse_0_anchor_tilts_the_offset_across_the_fine_codes(order):
    table = linear_table()
    measured = {0: table[0, 0] + 300.0, 31: table[0, 31] + 269.0, 127: table[3, 31] + 310.0}
    path, entry = strobe.compose_path(table, {setting: measured[setting] for setting in order})
    assert path[0] == pytest.approx(table[0, 0] + 300.0)
    assert path[29] == pytest.approx(table[0, 29] + 300.0 - 29.0)
    assert path[31] == pytest.approx(table[0, 31] + 269.0)
    assert path[32] == pytest.approx(table[1, 0] + 310.0)
    assert entry == pytest.approx(10.0)


def test_path_anchors_span_both_ends_of_coarse_0():
    assert strobe.PATH_ANCHORS == (0, 31, 127)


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
    rise, fall = strobe.strobe_delays(*edges, [1, 3, 5], steps, settle=0.3e-9)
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
        strobe.strobe_delays(*edges, [1, 4], late, settle=0.3e-9)
    with pytest.raises(ValueError, match="settled"):
        strobe.strobe_delays(*edges, [1, 4], [edges[0][4] - 0.2e-9], settle=0.3e-9)
    rise, _ = strobe.strobe_delays(*edges, [1, 4], [edges[0][4] - 0.4e-9], settle=0.3e-9)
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


def test_only_a_step_to_a_later_tap_drains():
    assert strobe.drains([0, 127]) == [0, 1]
    assert strobe.drains([127, 0]) == [0, 0]
    assert strobe.drains([31, 32, 96, 64, 65]) == [0, 1, 1, 0, 0]


def test_the_run_order_steps_the_coarse_value_down_only():
    assert strobe.run_order([0, 127, 31, 32, 96]) == [96, 127, 32, 0, 31]
    order = strobe.run_order(strobe.TABLE_SETTINGS)
    assert sorted(order) == sorted(strobe.TABLE_SETTINGS)
    assert strobe.halts(order).count(1) == 3
    assert strobe.drains(order) == [0] * len(order)


def control(drains=None, tail_probe=None):
    gate = {"source": "vgate", "reset": "vreset", "high": 1.2, "offset": -0.2e-9}
    levels = {"vcode0": [0.0, 1.2]}
    return strobe.strobe_control("dout", 0.6, levels, [0, 1], gate, 20e-9, "10p", ["v(dout)"], "out.txt",
                                 drains=drains, tail_probe=tail_probe)


def test_the_control_script_drains_where_asked_and_at_every_halt_by_default():
    assert "compose drain values 0 1" in control()
    assert "compose drain values 0 0" in control([0, 0])
    assert "if drain[index + 1]" in control()
    with pytest.raises(ValueError, match="drain"):
        control([0])


def test_the_run_waits_for_the_tail_probe_only_when_given():
    script = control(tail_probe="clk_f")
    last_out = script.rindex("stop when v(dout) < 0.6")
    assert last_out < script.index("stop when v(clk_f) > 0.6") < script.index("wrdata")
    assert "clk_f" not in control()


# Tables from coarse 0 and the ends of each coarse value

def sparse(table):
    known = np.full((4, 32), np.nan)
    known[0] = table[0]
    known[1:, [0, 16, 31]] = table[1:, [0, 16, 31]]
    return known


def test_a_table_with_a_constant_coarse_offset_is_filled_exactly():
    table = linear_table(step=17.0, coarse=400.0)
    assert strobe.filled_table(sparse(table)) == pytest.approx(table)


def test_an_offset_that_bends_with_code_is_followed():
    table = linear_table()
    table[2] += np.linspace(0.0, 31.0, 32) + 0.02 * np.arange(32) ** 2
    filled = strobe.filled_table(sparse(table))
    assert filled[2] == pytest.approx(table[2])
    assert filled[1] == pytest.approx(table[1])
    assert filled[0] == pytest.approx(table[0])


@pytest.mark.parametrize("hole", [(0, 7), (3, 31), (1, 0), (2, 16)])
def test_a_table_without_a_needed_setting_fails(hole):
    known = sparse(linear_table())
    known[hole] = np.nan
    with pytest.raises(ValueError):
        strobe.filled_table(known)


def test_the_table_settings_hold_every_fine_code_and_each_coarse_end():
    assert set(range(32)) <= set(strobe.TABLE_SETTINGS)
    assert {32, 48, 63, 64, 80, 95, 96, 112, 127} <= set(strobe.TABLE_SETTINGS)


# Path figures

def anchors(reference="launch"):
    return {"rise": {0: 900.0, 127: 3000.0}, "fall": {0: 880.0, 127: 2990.0}, "pullup_code": 12,
            "reference": reference, "line_rise": {0: 341.0, 127: 2401.0}, "line_fall": {0: 330.5, 127: 2390.0}}


def test_path_samples_say_where_they_are_counted_from():
    tables = (linear_table(), linear_table(base=90.0))
    assert strobe.path_samples(tables, anchors())["reference"] == "launch"
    old = anchors()
    del old["reference"]
    assert strobe.path_samples(tables, old)["reference"] == "pad"
    with pytest.raises(ValueError):
        strobe.path_samples(tables, anchors("dram"))


def test_the_fall_instants_follow_the_fall_table_and_anchors():
    tables = (linear_table(), linear_table(base=90.0))
    samples = strobe.path_samples(tables, anchors(), aperture_ps=5.0)
    assert samples["sample_r_ps"][0] == pytest.approx(905.0)
    assert samples["sample_f_ps"][0] == pytest.approx(885.0)
    assert samples["path_min_ps"] == pytest.approx(880.0)


def test_supply_sensitivity_has_the_sign_and_size_of_the_change():
    assert strobe.supply_sensitivity((500e-12, 510e-12), (490e-12, 498e-12), 0.02) == pytest.approx(-5.5)
    assert strobe.supply_sensitivity((490e-12,), (500e-12,), 0.02) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        strobe.supply_sensitivity((500e-12,), (490e-12, 480e-12), 0.02)
    with pytest.raises(ValueError):
        strobe.supply_sensitivity((500e-12,), (float("nan"),), 0.02)


@pytest.mark.parametrize("early, late", [("rise", "fall"), ("fall", "rise")])
def test_the_spacing_error_is_the_fall_delay_less_the_rise_delay(early, late):
    found = {early: {0: 700.0, 127: 2600.0}, late: {0: 712.0, 127: 2640.0}}
    sign = 1 if late == "fall" else -1
    assert strobe.spacing_errors(found) == pytest.approx({0: sign * 12.0, 127: sign * 40.0})


@pytest.mark.parametrize("fall", [{0: 690.0}, {0: 690.0, 127: float("nan")}, {}])
def test_a_missing_or_garbled_anchor_fails_the_spacing(fall):
    with pytest.raises(ValueError):
        strobe.spacing_errors({"rise": {0: 700.0, 127: 2600.0} if fall else {}, "fall": fall})


@pytest.mark.parametrize("swap", [False, True])
def test_each_stage_takes_its_own_growth_of_the_spacing_error(swap):
    stages = [("dqs_rx", [150.0, 152.0], [140.0, 147.0]), ("dqs_delay", [600.0, 1400.0], [596.0, 1410.0]),
              ("clkbuf", [750.0, 1550.0], [748.0, 1557.0])]
    if swap:
        stages = [(name, fall, rise) for name, rise, fall in stages]
    shares = strobe.spacing_shares(stages)
    sign = -1 if swap else 1
    assert list(shares) == ["dqs_rx", "dqs_delay", "clkbuf"]
    assert shares["dqs_rx"] == pytest.approx([sign * -10.0, sign * -5.0])
    assert shares["dqs_delay"] == pytest.approx([sign * 6.0, sign * 15.0])
    assert shares["clkbuf"] == pytest.approx([sign * 2.0, sign * -3.0])


@pytest.mark.parametrize("stages", [[], [("dqs_rx", [150.0], [float("nan")])], [("dqs_rx", [150.0, 151.0], [140.0])],
                                    [("dqs_rx", [150.0], [140.0]), ("dqs_rx", [160.0], [150.0])]])
def test_missing_garbled_or_repeated_stages_fail(stages):
    with pytest.raises(ValueError):
        strobe.spacing_shares(stages)


@pytest.mark.parametrize("first, second", [(1.0, -3.0), (-3.0, 1.0)])
def test_the_load_shift_is_the_larger_difference_either_way(first, second):
    tables = (linear_table(), linear_table())
    found = anchors()
    found["line_rise"] = {0: tables[0][0, 0] + first, 127: tables[0][3, 31]}
    found["line_fall"] = {0: tables[1][0, 0] + second, 127: tables[1][3, 31]}
    assert strobe.load_shift(tables, found) == pytest.approx(-3.0)


def test_a_load_shift_without_anchors_fails():
    found = anchors()
    found["line_rise"], found["line_fall"] = {}, {}
    with pytest.raises(ValueError):
        strobe.load_shift((linear_table(), linear_table()), found)


# Launch to slicer clock across a closed gate

def gated_run(delay=0.8e-9, through=0.5e-9):
    launch = 0.1e-9 + PERIOD * np.arange(12)
    passed = np.r_[0:4, 7:12]
    gated = launch[passed] + through
    return launch, gated, gated + (delay - through)


def test_a_pulse_after_the_gap_is_timed_from_its_own_launch():
    launch, gated, clock = gated_run()
    delays = strobe.launch_delays(launch, gated, clock, [1, 5])
    assert delays == pytest.approx([0.8e-9, 0.8e-9], abs=1e-15)


def test_a_lost_clock_edge_fails():
    launch, gated, clock = gated_run()
    with pytest.raises(ValueError, match="clock edges"):
        strobe.launch_delays(launch, gated, clock[:-1], [1])


def test_an_edge_more_than_half_a_period_after_its_launch_fails():
    launch, gated, clock = gated_run(delay=1.2e-9, through=0.9e-9)
    with pytest.raises(ValueError, match="half a period"):
        strobe.launch_delays(launch, gated, clock, [1])


def test_a_clock_edge_ahead_of_its_strobe_edge_fails():
    launch, gated, clock = gated_run()
    with pytest.raises(ValueError, match="before its strobe edge"):
        strobe.launch_delays(launch, gated, gated - 1e-12, [1])


# Path deck waves

LAUNCH_WIDTH = 0.733e-9


def edge_wave(t, rises, falls, low=0.0, high=1.2, edge=20e-12):
    """A wave that rises at each time of rises and falls at each of falls, with linear edges."""
    times, values = [0.0], [low]
    for at, level in sorted([(at, high) for at in rises] + [(at, low) for at in falls]):
        times += [at - edge / 2, at + edge / 2]
        values += [values[-1], level]
    times.append(t[-1] + 1e-9)
    values.append(values[-1])
    return np.interp(t, times, values)


def path_waves(rise_clock=0.1e-9, fall_clock=0.15e-9):
    """Nine strobe pulses through a line of 400 ps, with clk_r rise_clock after dout rises and clk_f
    fall_clock after it falls, so that launch to clk_r takes 800 ps and launch to clk_f 850 ps by default."""
    t = np.arange(0, 16e-9, 2e-12)
    launch = 0.1e-9 + strobe.STROBE_PERIOD * np.arange(9)
    ends = launch + LAUNCH_WIDTH
    drive = edge_wave(t, launch, ends)
    pads = edge_wave(t, launch + 0.2e-9, ends + 0.2e-9)
    line_in = (launch + 0.3e-9, ends + 0.3e-9)
    line_out = (line_in[0] + 0.4e-9, line_in[1] + 0.4e-9)
    return {"time": t, "drive_t": drive, "drive_c": 1.2 - drive, "pad_t": pads, "pad_c": 1.2 - pads,
            "din": edge_wave(t, *line_in), "dout": edge_wave(t, *line_out),
            "clk_r": edge_wave(t, line_out[0] + rise_clock, line_out[1] + rise_clock),
            "clk_f": edge_wave(t, line_out[1] + fall_clock, line_out[0][1:] + fall_clock)}


def test_path_figures_time_each_launch_edge_to_its_own_clock():
    values = {"measured0": 1, "measured1": 5, "step0": 5e-9}
    found = strobe.path_figures(path_waves(), values, [0, 127], 1.2)
    assert found["rise"] == pytest.approx({0: 800.0, 127: 800.0}, abs=0.5)
    assert found["fall"] == pytest.approx({0: 850.0, 127: 850.0}, abs=0.5)
    assert found["line_rise"] == pytest.approx({0: 400.0, 127: 400.0}, abs=0.5)
    assert found["pad_min_ps"] == pytest.approx(600.0, abs=0.5)

    # the other way round, so the worse of the two comes from the other clock
    found = strobe.path_figures(path_waves(0.15e-9, 0.1e-9), values, [0, 127], 1.2)
    assert found["rise"][0] == pytest.approx(850.0, abs=0.5)
    assert found["fall"][0] == pytest.approx(800.0, abs=0.5)
    assert found["pad_min_ps"] == pytest.approx(600.0, abs=0.5)


def test_path_figures_refuse_a_lost_clock_edge():
    waves = path_waves()
    waves["clk_r"] = np.where(waves["time"] > 12e-9, 0.0, waves["clk_r"])
    with pytest.raises(ValueError):
        strobe.path_figures(waves, {"measured0": 1, "measured1": 5, "step0": 5e-9}, [0, 127], 1.2)


# Decision delays on the path deck

CENTRE = 0.84
FLIPS_PS = {"rise_r": 70.0, "fall_r": 80.0, "rise_f": 60.0, "fall_f": 66.0}


def searched_offsets(cycles, flips_ps):
    """Step offsets (ps) of each test, bisected as the control script does, and whether each was taken."""
    span, follow = strobe.DECISION_SPAN, strobe.DECISION_FOLLOW_SPAN
    bounds, tests = {}, []
    for index, pair in enumerate(cycles):
        row = {}
        for slicer, direction in zip("rf", pair):
            name = f"{direction}_{slicer}"
            if name not in bounds:
                previous = [key for key in bounds if key.endswith(slicer)]
                if previous:
                    middle = sum(bounds[previous[-1]]) / 2
                    bounds[name] = [middle - follow / 2, middle + follow / 2]
                else:
                    bounds[name] = list(span)
            shift = sum(bounds[name]) / 2
            taken = shift < flips_ps[name] * 1e-12
            bounds[name][0 if taken else 1] = shift
            row[slicer] = (direction, shift, taken)
        tests.append(row)
    return tests


def decision_waves(tests, anchor_fault=None, slow=None):
    """clk_r, clk_f, din and both decisions for the given tests, clk_f 20 ps later than half a period."""
    period = strobe.STROBE_PERIOD
    first = 1e-9 + 0.2e-9
    count = 2 * len(tests) + 2
    rises = {"r": first + period * np.arange(count + 1)}
    rises["f"] = rises["r"] + period / 2 + 20e-12
    t = np.arange(0, rises["r"][-1] + period, 2e-12)
    waves = {"time": t}
    for slicer in "rf":
        waves[f"clk_{slicer}"] = edge_wave(t, rises[slicer], rises[slicer] + period / 2 - 50e-12)
    low, high = CENTRE - 0.05, CENTRE + 0.05
    level = {"rise": (low, high), "fall": (high, low)}
    changes = []
    decided = {"r": [], "f": []}
    for index, row in enumerate(tests):
        for slicer in "rf":
            direction, shift, taken = row[slicer]
            anchor, test = rises[slicer][2 * index + 1], rises[slicer][2 * index + 2]
            start, end = level[direction]
            changes += [(anchor - strobe.DECISION_LEAD, start), (test - strobe.DECISION_LEAD, start),
                        (test + shift, end)]
            starting = 0 if direction == "rise" else 1
            held = 1 - starting if anchor_fault == (slicer, index) else starting
            decided[slicer] += [(anchor, held), (test, 1 - starting if taken else starting)]
    times, values = [0.0], [high]
    for at, value in sorted(changes):
        times += [at - 10e-12, at + 10e-12]
        values += [values[-1], value]
    times.append(t[-1] + 1e-9)
    values.append(values[-1])
    waves["data"] = np.interp(t, times, values)
    for slicer in "rf":
        times, values = [0.0], [1.2]
        for at, bit in decided[slicer]:
            times += [at + 190e-12, at + 210e-12]
            values += [values[-1], 0.6 if slow == (slicer, at) else 1.2 * bit]
        times.append(t[-1] + 1e-9)
        values.append(values[-1])
        waves[f"q_{slicer}"] = np.interp(t, times, values)
    return waves, rises


def test_decision_delays_are_the_mean_of_each_slicers_own_flips():
    cycles = strobe.decision_cycles()
    waves, _ = decision_waves(searched_offsets(cycles, FLIPS_PS))
    delays, flips = strobe.decision_delays(waves, cycles, CENTRE, 1.2, 1e-9, waves["time"][-1])
    for name, value in FLIPS_PS.items():
        assert flips[name] == pytest.approx(value * 1e-12, abs=strobe.DECISION_TOLERANCE)
    assert delays["r"] == pytest.approx(75e-12, abs=1.5e-12)
    assert delays["f"] == pytest.approx(63e-12, abs=1.5e-12)


@pytest.mark.parametrize("fault", [("r", 0), ("f", 5), ("r", 9)])
def test_an_anchor_that_decided_the_wrong_level_fails(fault):
    cycles = strobe.decision_cycles()
    waves, _ = decision_waves(searched_offsets(cycles, FLIPS_PS), anchor_fault=fault)
    with pytest.raises(ValueError, match="anchor"):
        strobe.decision_delays(waves, cycles, CENTRE, 1.2, 1e-9, waves["time"][-1])


def test_a_decision_left_between_the_rails_fails():
    cycles = strobe.decision_cycles()
    tests = searched_offsets(cycles, FLIPS_PS)
    _, rises = decision_waves(tests)
    waves, _ = decision_waves(tests, slow=("f", rises["f"][6]))
    with pytest.raises(ValueError, match="not decided"):
        strobe.decision_delays(waves, cycles, CENTRE, 1.2, 1e-9, waves["time"][-1])


def test_a_flip_outside_the_search_and_a_short_record_fail():
    cycles = strobe.decision_cycles()
    late = dict(FLIPS_PS, rise_r=400.0)
    waves, _ = decision_waves(searched_offsets(cycles, late))
    with pytest.raises(ValueError, match="brackets"):
        strobe.decision_delays(waves, cycles, CENTRE, 1.2, 1e-9, waves["time"][-1])
    waves, rises = decision_waves(searched_offsets(cycles, FLIPS_PS))
    with pytest.raises(ValueError, match="edges"):
        strobe.decision_delays(waves, cycles, CENTRE, 1.2, 1e-9, rises["r"][10])


def test_the_decision_control_leaves_din_and_the_pulse_count_right():
    cycles = strobe.decision_cycles()
    lines = strobe.decision_control(cycles, CENTRE, 0.6)
    alters = [line for line in lines if line.startswith("alter @vdin[pwl]")]
    assert len(alters) == 2 * len(cycles)
    assert alters[0].split()[5] == f"{CENTRE + 0.05:.6f}"
    assert alters[-1].split()[-2] == f"{CENTRE + 0.05:.6f}"
    assert lines[-1] == "let fallen = fallen + passed"
    assert sum("let taken" in line for line in lines) == 2 * len(cycles)
    with pytest.raises(ValueError):
        strobe.decision_control(cycles[:-1] + [("rise", "fall")], CENTRE, 0.6)


def test_extra_control_lines_run_after_their_setting_has_left():
    gate = {"source": "vgate", "reset": "vreset", "high": 1.2, "offset": -0.2e-9}
    script = strobe.strobe_control("dout", 0.6, {"vcode0": [0.0, 1.2]}, [0, 1], gate, 20e-9, "10p", ["v(dout)"],
                                   "out.txt", extra={1: ["echo extra"]})
    assert script.index("count pulses leaving") < script.index("if index eq 1") < script.index("echo extra")
    assert script.index("echo extra") < script.index("* next setting")
