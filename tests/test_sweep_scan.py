import pytest

from birefdq import sweep_scan

INSIDE = [[28, 0, 0], [31, 1, 0], [32, 0, 0], [36, 1, 0], [104, 0, 0], [100, 1, 0], [101, 1, 0], [102, 0, 0],
          [33, 0, 0], [34, 1, 0]]
COARSE_END = [[28, 0, 0], [31, 1, 0], [32, 0, 0], [29, 1, 0], [30, 1, 0]]


def result(window=(34, 101), measured=INSIDE, flags=(), failures=()):
    return {"sweep_window": list(window), "sweep_measured": measured, "flags": list(flags),
            "failures": list(failures)}


@pytest.mark.parametrize("found, outcome", [
    (result(), "bounded"),
    (result((30, 31), COARSE_END), "coarse_change"),
    (result((0, 0), [], ["dqs:no_window"]), "no_window"),
    (result(flags=["dqs:timeout"]), "other"),
    (result((34, 101), INSIDE[:-2] + [[34, 1, 0]]), "other"),
    (result(failures=["wclk 5: coarse is unknown"]), "other"),
    (result((0, 0), [], ["dqs:no_window"], ["wclk 5: coarse is unknown"]), "other"),
])
def test_classify(found, outcome):
    assert sweep_scan.classify(found) == outcome


def run(shift, outcome, sampling=None):
    return {"shift_ps": shift, "outcome": outcome, "sampling_ps": sampling}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_counts_and_worst_sampling(order):
    runs = [run(-20, "bounded", {"r": -40.0, "f": 12.0}), run(-10, "coarse_change", {"r": -300.0, "f": -355.0}),
            run(0, "bounded", {"r": 5.0, "f": 61.5}), run(10, "no_window"), run(20, "other")][::order]
    found = sweep_scan.summary(runs)
    assert (found["shifts"], found["bounded"], found["coarse_change"], found["no_window"], found["other"]) == \
        (5, 2, 1, 1, 1)
    assert found["bounded_worst_sampling_ps"] == 61.5
    assert found["coarse_change_shifts_ps"] == [-10] and found["no_window_shifts_ps"] == [10]


def test_summary_of_a_garbled_run_fails():
    with pytest.raises(KeyError):
        sweep_scan.summary([run(0, "sideways")])


def test_shifts_and_jobs():
    assert len(sweep_scan.SHIFTS_PS) == 85 and sweep_scan.SHIFTS_PS[0] == -420 and sweep_scan.SHIFTS_PS[-1] == 420
    assert sweep_scan.main(["--jobs", "3", "--folder", "unused"]) == 1
    assert sweep_scan.main(["--shift", "-40"]) == 1


def test_missing_fast_parameters_fail(tmp_path, monkeypatch):
    missing = tmp_path / "model_fast.json"
    for name in sweep_scan.THREAD_VARIABLES:
        monkeypatch.setenv(name, "1")
    assert sweep_scan.main(["--corners", "fast", "--fast", str(missing), "--folder", str(tmp_path / "scan")]) == 1
