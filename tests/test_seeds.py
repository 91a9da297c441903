import json
import sys

import numpy as np
import pytest

from birefdq import seeds
from birefdq.model import LinkModel

from test_sampler import TAP_V, flat_model

STEP_V = TAP_V[1] - TAP_V[0]
SKIP, WINDOW = 48, 384
CODES = {"pd_code": 17, "pu_code": 19, "tap_r": 35, "tap_f": 35, "setting": 61, "slip": 3}


# tracks from a trace

def trace_text(sums, extra=""):
    """A trace as the testbench writes it, with the sequencer's track sums at the end of the threshold step."""
    lines = ["wclk counter register timeouts faults step", "100 34 none 0 0 threshold", "101 63 tap_r 0 0 threshold",
             "102 63 tap_f 0 0 threshold"]
    lines += [f"1900 {value} {name} 0 0 threshold" for name, value in sums.items()]
    lines += ["1900 35 none 0 0 recentre"]
    return "\n".join(lines) + "\n" + extra


SUMS = {"sum_r_upper": 21000, "sum_r_lower": 5700, "sum_f_upper": 20736, "sum_f_lower": 6144}


def test_means_come_from_the_sums(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text(SUMS))
    means = seeds.track_means(seeds.read_trace(path), SKIP, WINDOW)
    assert means["r"] == {"upper": 21000 / 384, "lower": 5700 / 384, "midpoint": 26700 / 768}
    assert means["f"]["upper"] == 54.0 and means["f"]["lower"] == 16.0 and means["f"]["midpoint"] == 35.0


def test_the_last_threshold_step_counts(tmp_path):
    path = tmp_path / "trace.txt"
    later = "".join(f"4000 {value + 384} {name} 0 0 threshold\n" for name, value in SUMS.items())
    path.write_text(trace_text(SUMS, later))
    means = seeds.track_means(seeds.read_trace(path), SKIP, WINDOW)
    assert means["f"]["upper"] == 55.0 and means["r"]["lower"] == pytest.approx(5700 / 384 + 1)


def test_a_slicer_without_both_sums_gives_no_means(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text({name: value for name, value in SUMS.items() if name != "sum_f_lower"}))
    means = seeds.track_means(seeds.read_trace(path), SKIP, WINDOW)
    assert means["f"] is None and means["r"]["upper"] == 21000 / 384
    path.write_text(trace_text({}))
    assert seeds.track_means(seeds.read_trace(path), SKIP, WINDOW) == {"r": None, "f": None}


@pytest.mark.parametrize("sums", [{"sum_r_upper": 63 * 384 + 1}, {"sum_r_middle": 2000}])
def test_a_sum_out_of_range_or_unknown_fails(tmp_path, sums):
    path = tmp_path / "trace.txt"
    path.write_text(trace_text(sums))
    with pytest.raises(seeds.SeedRunError):
        seeds.track_means(seeds.read_trace(path), SKIP, WINDOW)


def test_a_window_of_no_updates_fails():
    with pytest.raises(seeds.SeedRunError):
        seeds.track_means([], SKIP, 0)


@pytest.mark.parametrize("text", ["", "wclk counter register\n1 2 tap_r\n",
                                  "wclk counter register timeouts faults step\n12 4x tap_r 0 0 threshold\n",
                                  "wclk counter register timeouts faults step\n12 40 tap_r 0 0\n"])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(seeds.SeedRunError):
        seeds.read_trace(path)


def test_track_lengths_come_from_the_sequencer(tmp_path):
    assert seeds.track_lengths() == (SKIP, WINDOW)
    path = tmp_path / "seq.sv"
    path.write_text("localparam int TRACK_SKIP = 48;\n")
    with pytest.raises(seeds.SeedRunError, match="TRACK_WINDOW"):
        seeds.track_lengths(path)


def sent_text(patterns):
    return "word value pattern\n" + "".join(f"{word} {1 if pattern == 'marker' else 0x40:02x} {pattern}\n"
                                               for word, pattern in enumerate(patterns))


def test_aggressor_phase_after_the_last_restart(tmp_path):
    path = tmp_path / "sent.txt"
    path.write_text(sent_text(["prbs"] * 5 + ["marker"] * 3 + ["prbs"] * 4 + ["marker"] * 2 + ["prbs"] * 30))
    assert seeds.aggressor_phase(path, 3) == (3 + 8 * 14) % 127
    assert seeds.aggressor_phase(path, 0) == 112
    path.write_text(sent_text(["prbs"] * 20 + ["marker"] * 4 + ["prbs"]))
    assert seeds.aggressor_phase(path, 5) == (5 + 8 * 24) % 127
    path.write_text(sent_text(["prbs"] * 20))
    assert seeds.aggressor_phase(path, 5) is None


@pytest.mark.parametrize("text", ["", "word value\n0 40\n", "word value pattern\n0 40 prbs\n2 30 prbs\n",
                                  "word value pattern\n0 40 idle\n"])
def test_garbled_words_sent_fail(tmp_path, text):
    path = tmp_path / "sent.txt"
    path.write_text(text)
    with pytest.raises(seeds.SeedRunError):
        seeds.aggressor_phase(path, 0)


def test_rounding_is_half_up():
    assert [seeds.rounded(value) for value in (34.49, 34.5, 35.0, 35.51)] == [34, 35, 35, 36]


# statistics

def test_spread_of_known_values():
    found = seeds.spread([2, 3, 4, 5], [1.0, 2.0, 3.0, 4.0])
    assert found["mean"] == 2.5 and found["std"] == pytest.approx(1.2909944)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_in_either_order(order):
    runs = [(2, 35.0), (3, 35.1), (4, 34.7), (5, 35.05)][::order]
    found = seeds.spread([seed for seed, _ in runs], [value for _, value in runs])
    assert found["worst_seed"] == 4 and found["worst"] == 34.7


@pytest.mark.parametrize("values", [[35.0], [35.0, float("nan")]])
def test_spread_needs_two_values(values):
    with pytest.raises(ValueError):
        seeds.spread(list(range(len(values))), values)


@pytest.mark.parametrize("codes", [[35, 35, 36, 34], [34, 36, 35, 35]])
def test_common_code_in_either_order(codes):
    assert seeds.common_code(codes) == (35, 2)


def test_pooled_deviation_about_each_group():
    assert seeds.pooled_std({3: [1.0, 3.0], 7: [10.0, 14.0], 9: [50.0]}) == pytest.approx(5 ** 0.5)
    assert seeds.pooled_std({3: [1.0], 7: [10.0]}) is None


def test_common_code_tie_and_empty():
    assert seeds.common_code([36, 35]) == (35, 1)
    with pytest.raises(ValueError):
        seeds.common_code([])


@pytest.fixture(scope="module")
def model():
    return LinkModel.from_dict(flat_model())


def test_threshold_error_uses_the_offset_and_the_ladder(model):
    centre = TAP_V[35]
    assert seeds.threshold_error_v(model, "r", centre, 35) == pytest.approx(4e-3)
    assert seeds.threshold_error_v(model, "f", centre, 35) == pytest.approx(-3e-3)
    assert seeds.threshold_error_v(model, "r", centre, 36) == pytest.approx(4e-3 + STEP_V)
    assert seeds.threshold_error_v(model, "r", centre, 34.5) == pytest.approx(4e-3 - 0.5 * STEP_V)


def fake_run(seed, tap_r, midpoint_r, flags=(), phase=None):
    tracks = {"r": {"upper": midpoint_r + 12, "lower": midpoint_r - 12, "midpoint": midpoint_r}, "f": None}
    return {"seed": seed, "aggressor_phase": phase, "codes": dict(CODES, tap_r=tap_r), "flags": list(flags),
            "failures": [], "tracks": tracks, "cpu_s": 9.0}


def test_slicer_figures_in_codes_and_millivolts(model):
    runs = [fake_run(2, 35, 35.0), fake_run(3, 35, 35.2), fake_run(4, 36, 35.6), fake_run(5, 35, 35.2)]
    found = seeds.slicer_figures(model, "r", TAP_V[35], runs)
    assert found["midpoint_code"] == pytest.approx(35.25)
    assert found["midpoint_code_std"] == pytest.approx(np.std([35.0, 35.2, 35.6, 35.2], ddof=1))
    assert found["midpoint_mv_std"] == pytest.approx(1e3 * STEP_V * found["midpoint_code_std"])
    assert found["three_sigma_mv"] == pytest.approx(3 * found["midpoint_mv_std"])
    assert found["worst_seed"] == 4 and found["worst_mv"] == pytest.approx(1e3 * 0.35 * STEP_V)
    assert found["code_mode"] == 35 and found["codes_off_mode"] == 1
    assert found["threshold_error_mv"] == pytest.approx(4 + 0.25 * 1e3 * STEP_V)
    assert found["fractional_error_mv"] == pytest.approx(4 + 0.25 * 1e3 * STEP_V)
    assert found["rounding_mismatches"] == 0
    assert found["upper_code"] == pytest.approx(47.25) and found["lower_code"] == pytest.approx(23.25)
    assert found["phases"] == 0 and "same_phase_mv_std" not in found


def test_spread_with_the_phase_held(model):
    runs = [fake_run(2, 35, 35.0, phase=10), fake_run(3, 35, 35.2, phase=10), fake_run(4, 36, 35.6, phase=40),
            fake_run(5, 35, 35.2, phase=40), fake_run(6, 35, 34.2, phase=90)]
    found = seeds.slicer_figures(model, "r", TAP_V[35], runs)
    assert found["phases"] == 3 and found["phase_repeats"] == 4
    assert found["same_phase_mv_std"] == pytest.approx(1e3 * STEP_V * 0.05 ** 0.5)
    assert found["same_phase_three_sigma_mv"] == pytest.approx(3e3 * STEP_V * 0.05 ** 0.5)
    assert found["midpoint_mv_std"] > 2 * found["same_phase_mv_std"]


def test_slicer_without_tracks_gives_codes_only(model):
    found = seeds.slicer_figures(model, "f", TAP_V[35], [fake_run(2, 35, 35.0), fake_run(3, 35, 35.2)])
    assert found["tracked_runs"] == 0 and "three_sigma_mv" not in found and found["codes_off_mode"] == 0


# processes and the command

def writer(path, text):
    return [sys.executable, "-c", "import sys; open(sys.argv[1], 'w').write(sys.argv[2])", str(path), text]


def test_runs_come_back_in_order(tmp_path):
    tasks = [(tmp_path / f"run_{index}", writer(tmp_path / f"run_{index}" / seeds.RESULT_NAME,
                                                json.dumps({"seed": index}))) for index in range(5)]
    assert [run["seed"] for run in seeds.run_all(tasks, 3)] == list(range(5))


@pytest.mark.parametrize("failing", [
    [sys.executable, "-c", "raise SystemExit(3)"],
    [sys.executable, "-c", "pass"],
    "garbled",
    "written, then an error"])
def test_a_failed_run_fails_and_stops_the_rest(tmp_path, failing):
    bad = tmp_path / "run_0"
    if failing == "garbled":
        failing = writer(bad / seeds.RESULT_NAME, "{not json")
    elif failing == "written, then an error":
        failing = [sys.executable, "-c", "import sys; open(sys.argv[1], 'w').write('{}'); sys.exit(2)",
                   str(bad / seeds.RESULT_NAME)]
    later = tmp_path / "run_1"
    tasks = [(bad, failing), (later, writer(later / seeds.RESULT_NAME, "{}"))]
    with pytest.raises(seeds.SeedRunError, match="run_0"):
        seeds.run_all(tasks, 1)
    assert not (later / seeds.RESULT_NAME).exists()


@pytest.fixture
def command(tmp_path, monkeypatch):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(flat_model()))
    monkeypatch.setattr(seeds, "cold_codes", lambda inputs, folder, noise: dict(CODES))
    outcomes = {}

    def worker(model_path, folder, codes, seed, noise):
        return outcomes.get(seed) or writer(folder / seeds.RESULT_NAME,
                                            json.dumps(fake_run(seed, 35, 35.0 + 0.01 * seed ** 2)))

    monkeypatch.setattr(seeds, "worker_command", worker)
    return path, outcomes, ["--runs", "4", "--jobs", "2", "--folder", str(tmp_path / "work"), str(path)]


def test_command_prints_the_figures(command, capsys):
    _, _, argv = command
    assert seeds.main(argv) == 0
    out = capsys.readouterr().out
    assert "r_codes_off_mode = 0" in out and "r_worst_seed = 5" in out and "cpu_s = " in out


def test_command_fails_on_a_failed_run(command, capsys):
    _, outcomes, argv = command
    outcomes[4] = [sys.executable, "-c", "raise SystemExit(1)"]
    assert seeds.main(argv) == 1
    assert "seed_004" in capsys.readouterr().err


def test_command_fails_on_a_flagged_run(command, capsys, tmp_path):
    _, outcomes, argv = command
    outcomes[3] = writer(tmp_path / "work" / "seed_003" / seeds.RESULT_NAME,
                         json.dumps(fake_run(3, 35, 35.0, flags=["threshold:timeout"])))
    assert seeds.main(argv) == 1
    assert "seed 3: threshold:timeout" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["{}", "[]", json.dumps(dict(fake_run(3, 35, 35.0), codes={"tap_r": 35}))])
def test_command_fails_on_a_garbled_result(command, tmp_path, text):
    _, outcomes, argv = command
    outcomes[3] = writer(tmp_path / "work" / "seed_003" / seeds.RESULT_NAME, text)
    assert seeds.main(argv) == 1


@pytest.mark.parametrize("options", [["--jobs", "5"], ["--jobs", "0"], ["--runs", "1"]])
def test_command_refuses_bad_options(command, options):
    _, _, argv = command
    assert seeds.main(argv + options) == 1


def test_command_fails_on_a_garbled_model(command, tmp_path):
    path, _, argv = command
    path.write_text("{")
    assert seeds.main(argv) == 1
