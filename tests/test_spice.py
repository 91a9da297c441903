import time

import pytest

from birefdq import spice

RC = """* rc
v1 a 0 1
r1 a b 1k
c1 b 0 1p
.control
op
let half = v(a) / 2
print half
{extra}
.endc
.end
"""


def test_a_run_returns_its_values_and_its_own_cpu_time(tmp_path):
    values = spice.run(RC.format(extra=""), tmp_path, expect=["half"])
    assert values["half"] == pytest.approx(0.5)
    assert values.cpu_s >= 0.0
    assert float((tmp_path / "cpu_s").read_text()) == pytest.approx(values.cpu_s, abs=1e-3)


def test_a_missing_value_or_an_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no value printed"):
        spice.run(RC.format(extra=""), tmp_path / "missing", expect=["quarter"])
    with pytest.raises(spice.SimulationError):
        spice.run(RC.format(extra="print v(nowhere)"), tmp_path / "error")


def test_a_run_past_its_time_out_fails(tmp_path):
    started = time.time()
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.run(RC.format(extra="tran 1f 1m"), tmp_path, timeout=1)
    assert time.time() - started < 30


def test_parallel_jobs_all_finish_before_a_failure_is_raised():
    finished = []

    def good(name):
        def job():
            time.sleep(0.05)
            finished.append(name)
            return name
        return job

    def bad():
        raise ValueError("broken")

    assert spice.in_parallel({"a": good("a"), "b": good("b")}, workers=2) == {"a": "a", "b": "b"}
    finished.clear()
    with pytest.raises(spice.SimulationError, match="bad: broken"):
        spice.in_parallel({"bad": bad, "a": good("a"), "b": good("b")}, workers=2)
    assert sorted(finished) == ["a", "b"]
