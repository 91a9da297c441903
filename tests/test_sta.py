import shutil
from pathlib import Path

import pytest

from birefdq import sta

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# one report

def test_known_setup_report():
    worst = sta.worst_path(case("sta_slow_wclk_setup.rpt"), "wclk", "max", "slow")
    assert worst.slack == 0.545
    assert worst.start.startswith("sequencer.state[1]")
    assert worst.end.startswith("sequencer.zq_sum[9]")


def test_violated_report_keeps_its_sign():
    worst = sta.worst_path(case("sta_slow_wclk_setup_violated.rpt"), "wclk", "max", "slow")
    assert worst.slack == -1.881
    assert worst.end.startswith("sequencer.sum_f_lower[14]")


def test_hold_report():
    assert sta.worst_path(case("sta_fast_rx_clk_hold.rpt"), "rx_clk", "min", "fast").slack == 0.118


@pytest.mark.parametrize("name", ["sta_slow_wclk_setup.rpt", "sta_slow_wclk_setup_reordered.rpt"])
def test_worst_path_in_either_order(name):
    paths = sta.paths_of(case(name), "wclk", "max", "slow")
    assert sorted(path.slack for path in paths) == [0.545, 0.650, 0.724]
    assert sta.worst_path(case(name), "wclk", "max", "slow").slack == 0.545


def test_truncated_report_fails():
    with pytest.raises(sta.StaReportError, match="path 2 has"):
        sta.worst_path(case("sta_slow_wclk_setup_truncated.rpt"), "wclk", "max", "slow")


def test_empty_report_fails():
    with pytest.raises(sta.StaReportError, match="no path"):
        sta.worst_path("No paths found.\n", "wclk", "max", "slow")


@pytest.mark.parametrize("group, delay, corner", [("rx_clk", "max", "slow"), ("wclk", "min", "slow"),
                                                  ("wclk", "max", "fast")])
def test_report_of_another_check_fails(group, delay, corner):
    with pytest.raises(sta.StaReportError, match="not"):
        sta.worst_path(case("sta_slow_wclk_setup.rpt"), group, delay, corner)


def test_verdict_against_sign_fails():
    text = case("sta_slow_wclk_setup.rpt").replace("0.650   slack (MET)", "0.650   slack (VIOLATED)")
    with pytest.raises(sta.StaReportError, match="VIOLATED at 0.65"):
        sta.worst_path(text, "wclk", "max", "slow")


# a folder of reports

def fill(folder, setup_case="sta_slow_wclk_setup.rpt"):
    """Every report make sta writes, made from the excerpts with each one's own group, type and corner."""
    setup = case(setup_case)
    hold = case("sta_fast_rx_clk_hold.rpt")
    for corner in sta.CORNERS:
        for group in sta.CLOCKS + (sta.RESET_GROUP,):
            checks = ("recovery", "removal") if group == sta.RESET_GROUP else ("setup", "hold")
            for check, text, old_group, old_corner in ((checks[0], setup, "wclk", "slow"),
                                                       (checks[1], hold, "rx_clk", "fast")):
                text = text.replace(f"Path Group: {old_group}", f"Path Group: {group}")
                text = text.replace(f"Corner: {old_corner}", f"Corner: {corner}")
                (folder / sta.report_name(corner, group, check)).write_text(text)


def test_folder_figures(tmp_path, capsys):
    fill(tmp_path)
    assert sta.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "wclk_setup_slow = 0.545" in lines
    assert "rx_clk_hold_fast = 0.118" in lines
    assert "reset_recovery_fast = 0.545" in lines
    assert len([line for line in lines if " = " in line]) == 16


def test_missing_report_fails(tmp_path, capsys):
    fill(tmp_path)
    (tmp_path / "fast_tx_clk_hold.rpt").unlink()
    assert sta.main([str(tmp_path)]) == 1
    assert "fast_tx_clk_hold.rpt" in capsys.readouterr().err


def test_garbled_report_in_folder_fails(tmp_path, capsys):
    fill(tmp_path)
    shutil.copy(CASES / "sta_slow_wclk_setup_truncated.rpt", tmp_path / "slow_wclk_setup.rpt")
    assert sta.main([str(tmp_path)]) == 1
    assert "slow_wclk_setup.rpt" in capsys.readouterr().err


def test_negative_setup_slack_fails(tmp_path, capsys):
    fill(tmp_path, "sta_slow_wclk_setup_violated.rpt")
    assert sta.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "wclk_setup_slow = -1.881" in captured.out
    assert "wclk_setup_slow = -1.881 ns" in captured.err


def test_negative_recovery_slack_is_shown_not_gated(tmp_path, capsys):
    fill(tmp_path)
    for corner in sta.CORNERS:
        (tmp_path / sta.report_name(corner, sta.RESET_GROUP, "recovery")).write_text(
            case("sta_slow_wclk_setup_violated.rpt").replace("Path Group: wclk", "Path Group: asynchronous")
            .replace("Corner: slow", f"Corner: {corner}"))
    assert sta.main([str(tmp_path)]) == 0
    assert "reset_recovery_slow = -1.881" in capsys.readouterr().out
