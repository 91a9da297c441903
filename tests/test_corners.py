import pytest

from birefdq import corners

ZQ_LOG = """pd_code = 14
pu_code = 18
flags = 0
pullup_ohm = 40.3
pulldown_ohm = 40.1
termination_ohm = 60.5
# wall 91 s
"""

DELAY_LOG = "step_max_ps = 21.8\nrange_ps = 552\nreversals = 0\npath_min_ps = 793\n"

MODEL_LOG = "cold_training_wclk = 3621\ntraining_flags = 0\nidle_exit_wclk = 20\n"


def write_run(base, bench, corner, log, status=0):
    folder = base / f"crossed_{bench}_{corner}"
    (folder / "spec" / bench / corner).mkdir(parents=True)
    (folder / "spec" / bench / corner / "command.log").write_text(log)
    (folder / "status").write_text(f"{status}\n")
    return folder


def zq_verdict(tmp_path, log):
    folder = write_run(tmp_path, "zq", "slow_cold", log)
    return corners.judge(folder, "zq", "slow_cold", corners.limit_rows(["zq"]))


def test_locked_rows_are_read_at_their_limits():
    rows = {row.name: row for row in corners.limit_rows(["zq", "dqs_delay", "model"])}
    assert (rows["pullup"].low, rows["pullup"].high) == (36, 44)
    assert (rows["termination"].low, rows["termination"].high) == (54, 66)
    assert (rows["dqs_step"].low, rows["dqs_step"].high) == (None, 30)
    assert (rows["dqs_range"].low, rows["dqs_range"].high) == (330, None)
    assert rows["idle_exit"].high == 128 and rows["cold_training"].high == 8192
    assert "idle_exit_stretch" not in rows and "prbs" not in rows
    assert (rows["pd_code_spare"].low, rows["pd_code_spare"].high) == (3, 28)


def test_figures_in_range_pass(tmp_path):
    verdict = zq_verdict(tmp_path, ZQ_LOG)
    assert verdict.passed and verdict.text() == "pass"
    assert verdict.figures["termination_ohm"] == pytest.approx(60.5)


@pytest.mark.parametrize("figure, value", [("pullup_ohm", 44.5), ("pullup_ohm", 35.9), ("pulldown_ohm", 44.1),
                                           ("termination_ohm", 53.9), ("termination_ohm", 66.2)])
def test_an_impedance_outside_its_row_misses(tmp_path, figure, value):
    log = "\n".join(f"{figure} = {value}" if line.startswith(figure) else line for line in ZQ_LOG.splitlines())
    verdict = zq_verdict(tmp_path, log)
    assert not verdict.passed and not verdict.error
    assert len(verdict.misses) == 1 and figure in verdict.misses[0]


@pytest.mark.parametrize("code, passed", [(2, False), (3, True), (28, True), (29, False), (0, False), (31, False)])
def test_zq_codes_need_three_to_spare_at_each_end(tmp_path, code, passed):
    log = ZQ_LOG.replace("pu_code = 18", f"pu_code = {code}")
    assert zq_verdict(tmp_path, log).passed is passed


def test_strobe_and_model_rows_miss_in_the_right_direction(tmp_path):
    rows = corners.limit_rows(["dqs_delay", "model"])
    slow = write_run(tmp_path, "dqs_delay", "slow_cold", DELAY_LOG.replace("21.8", "30.4"))
    short = write_run(tmp_path, "dqs_delay", "ff_res_wcs", DELAY_LOG.replace("552", "329"))
    late = write_run(tmp_path, "model", "slow_cold", MODEL_LOG.replace("= 20", "= 129"))
    good = write_run(tmp_path, "model", "ff_res_wcs", MODEL_LOG)
    assert corners.judge(slow, "dqs_delay", "slow_cold", rows).misses[0].startswith("dqs_step")
    assert corners.judge(short, "dqs_delay", "ff_res_wcs", rows).misses[0].startswith("dqs_range")
    assert corners.judge(late, "model", "slow_cold", rows).misses[0].startswith("idle_exit")
    assert corners.judge(good, "model", "ff_res_wcs", rows).passed


def test_a_missing_figure_or_a_failed_run_fails(tmp_path):
    rows = corners.limit_rows(["zq"])
    missing = write_run(tmp_path, "zq", "slow_cold", ZQ_LOG.replace("termination_ohm = 60.5\n", ""))
    crashed = write_run(tmp_path, "zq", "ss_res_bcs", ZQ_LOG, status=1)
    assert "termination_ohm" in corners.judge(missing, "zq", "slow_cold", rows).error
    assert "ended with 1" in corners.judge(crashed, "zq", "ss_res_bcs", rows).error
    assert "no run status" in corners.judge(tmp_path / "nothing", "zq", "slow_cold", rows).error


@pytest.mark.parametrize("line", ["pullup_ohm = 4o.3", "pullup_ohm = nan", "pullup_ohm = ", "flags = 0\nflags = 1"])
def test_a_garbled_or_repeated_figure_fails(tmp_path, line):
    verdict = zq_verdict(tmp_path, ZQ_LOG + line + "\n")
    assert verdict.error and not verdict.passed


def test_the_summary_fails_when_any_run_fails(tmp_path, capsys):
    write_run(tmp_path, "zq", "slow_cold", ZQ_LOG)
    write_run(tmp_path, "zq", "ff_res_wcs", ZQ_LOG)
    arguments = ["--benches", "zq", "--corners", "slow_cold ff_res_wcs", str(tmp_path)]
    assert corners.main(arguments) == 0
    assert corners.main(["--benches", "zq", "--corners", "slow_cold ss_res_bcs", str(tmp_path)]) == 1
    assert "| ss_res_bcs | zq | - | - | failed: " in capsys.readouterr().out


def test_cpu_seconds_are_user_plus_system(tmp_path):
    folder = write_run(tmp_path, "zq", "slow_cold", ZQ_LOG)
    (folder / "cpu").write_text("150.25 9.75\n")
    assert corners.judge(folder, "zq", "slow_cold", corners.limit_rows(["zq"])).cpu_s == pytest.approx(160.0)
    (folder / "cpu").write_text("garbled\n")
    assert corners.run_cpu_seconds(folder) is None
