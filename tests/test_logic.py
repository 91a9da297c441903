import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from birefdq import logic
from birefdq.model import LinkModel, ModelInputError
from birefdq.prbs import prbs7
from birefdq.sampler import BenchDram, ReadLane, word_value

from test_sampler import BASE_V, ONE_V, flat_model

CASES = Path(__file__).parent / "cases"
ALL_ON = (1 << 64) - 1


@pytest.fixture(scope="module")
def typical():
    return json.loads((CASES / "model_typical.json").read_text())


@pytest.fixture(scope="module")
def model(typical):
    return LinkModel.from_dict(typical)


def shown(code):
    if code is None:
        return 0, ALL_ON, 0, 0xFF
    tap, bank = 1 << code, 1 << code // 8
    return tap, ~tap & ALL_ON, bank, ~bank & 0xFF


# tap selects

def test_break_before_make_passes():
    checker = logic.SelectChecker("r")
    for clock, code in enumerate([None, 34, 34, None, 20, 20, None, None, 63]):
        assert checker.check(clock, *shown(code))
    assert checker.code == 63 and not checker.violations


@pytest.mark.parametrize("codes", [(34, 20), (20, 34)])
def test_change_without_a_gap_fails(codes):
    checker = logic.SelectChecker("f")
    checker.check(0, *shown(codes[0]))
    assert not checker.check(1, *shown(codes[1]))
    assert f"tap {codes[0]} to {codes[1]}" in checker.violations[0]


def test_two_taps_wrong_bank_and_bad_complements_fail():
    checker = logic.SelectChecker("r")
    tap, tap_off, bank, bank_off = shown(34)
    assert not checker.check(0, tap | 1 << 35, ~(tap | 1 << 35) & ALL_ON, bank, bank_off)
    assert not checker.check(1, tap, tap_off, 1 << 3, ~(1 << 3) & 0xFF)
    assert not checker.check(2, tap, tap_off ^ 1, bank, bank_off)
    assert not checker.check(3, tap, tap_off, bank, bank_off ^ 0x80)
    assert not checker.check(4, tap, tap_off, 0, 0xFF)
    assert len(checker.violations) == 5


# words read against words sent

def prbs_words(count):
    bits = np.tile(prbs7(127), 8 * count // 127 + 2)
    return [word_value(bits[8 * index:8 * index + 8]) for index in range(count)]


def reads_at(words, latency, clocks, slip=0):
    """Valid words at each clock, latency words behind the newest sent (newest sent = clock)."""
    bits = np.concatenate([np.array([(word >> bit) & 1 for bit in range(8)]) for word in words + [0]])
    reads = []
    for clock in clocks:
        index = clock - latency
        reads.append((clock, word_value(bits[8 * index + slip:8 * index + slip + 8]), clock))
    return reads


def test_error_free_run_finds_the_latency():
    words = prbs_words(300)
    reads = reads_at(words, 5, range(40, 200))
    assert logic.error_free_run(reads, words) == (40, 5, 160)


def test_error_free_run_starts_after_the_last_wrong_word():
    words = prbs_words(300)
    reads = reads_at(words, 5, range(40, 200))
    reads[100] = (reads[100][0], reads[100][1] ^ 0x10, reads[100][2])
    assert logic.error_free_run(reads, words)[0] == reads[101][0]


@pytest.mark.parametrize("slip", [1, 7])
def test_misaligned_words_never_match(slip):
    words = prbs_words(300)
    reads = reads_at(words, 5, range(40, 200), slip=slip)
    assert logic.error_free_run(reads, words) == (None, None, 0)


def test_latency_beyond_the_window_is_no_match():
    words = prbs_words(300)
    reads = reads_at(words, logic.MATCH_WINDOW_WORDS + 1, range(40, 200))
    assert logic.error_free_run(reads, words)[0] is None


def test_first_error_free_waits_for_trained():
    words = prbs_words(300)
    reads = reads_at(words, 5, range(40, 200))
    assert logic.first_error_free(reads, words, 120)["wclk"] == 120
    early = logic.first_error_free(reads, words, 30)
    assert early["wclk"] == 40 and early["wrong_while_trained"] == 0

    # a wrong word while trained is counted
    reads[10] = (reads[10][0], reads[10][1] ^ 1, reads[10][2])
    early = logic.first_error_free(reads, words, 30)
    assert early["wclk"] == 51 and early["wrong_while_trained"] == 11
    assert logic.first_error_free(reads, words, None)["wclk"] is None


# register fields

def test_register_fields():
    assert logic.step_enables(("zq_pd", "zq_pu", "rx")) == 0xFE
    assert logic.step_enables(("align", "check")) == (1 << 4) | (1 << 7)
    codes = {"pd_code": 17, "pu_code": 19, "tap_r": 35, "tap_f": 36, "setting": 66, "slip": 5}
    writes = logic.code_writes(codes)
    assert writes == [(logic.ZQ, 17 | 19 << 8), (logic.TAPS, 35 | 36 << 8), (logic.STROBE, 66 | 5 << 8)]
    registers = {"zq": writes[0][1], "taps": writes[1][1], "strobe": writes[2][1]}
    assert logic.decode_codes(registers) == codes
    assert logic.flag_names(0b1, 0b100) == ["zq_pd:timeout", "dqs:no_window"]
    assert logic.flag_names(0x80, 0x100) == ["idle_exit:timeout", "recentre:fail"]


@pytest.mark.parametrize("bad", [{"pd_code": 32, "pu_code": 1}, {"pd_code": 3}, {"tap": 3}])
def test_bad_codes_fail(bad):
    with pytest.raises(ValueError):
        logic.code_writes(bad)


def test_unknown_step_fails():
    with pytest.raises(ValueError):
        logic.step_enables(("zq_pd", "sweep"))


# what the model says is right

def test_eye_centre_of_a_flat_channel():
    model = LinkModel.from_dict(flat_model(crosstalk_v=0.0))
    centre = logic.eye_centre(model, "r", 0)
    assert centre["centre_v"] == pytest.approx(BASE_V + ONE_V / 2, abs=1e-6)
    assert centre["height_v"] == pytest.approx(ONE_V, abs=1e-6)
    assert centre["bit_offset"] == 0
    assert logic.eye_centre(model, "f", 80)["bit_offset"] == 1


def right_codes(model, setting=62):
    nearest = logic.nearest_codes(model)
    codes = {"pd_code": nearest["pd_code"], "pu_code": nearest["pu_code_pull_up"], "setting": setting, "slip": 0}
    for slicer in ("r", "f"):
        centre = logic.eye_centre(model, slicer, setting)["centre_v"]
        codes[f"tap_{slicer}"] = int(np.argmin(np.abs(model.tap_v + model.threshold_v(slicer, 0, centre)
                                                      - model.tap_v[0] - centre)))
    return codes


def test_judge_passes_the_right_codes(model):
    codes = right_codes(model)
    assert (codes["pd_code"], codes["pu_code"]) == (16, 18)
    assert logic.judge_codes(model, codes) == []


@pytest.mark.parametrize("change, text", [
    ({"pd_code": +2}, "pd_code"), ({"pd_code": -2}, "pd_code"), ({"pu_code": +2}, "pu_code"),
    ({"tap_r": +2}, "slicer_r threshold"), ({"tap_f": -2}, "slicer_f threshold"),
    ({"setting": -24}, "samples"), ({"setting": +24}, "samples")])
def test_judge_catches_a_wrong_code(model, change, text):
    codes = right_codes(model)
    for key, step in change.items():
        codes[key] += step
    misses = logic.judge_codes(model, codes)
    assert misses and all(text in miss for miss in misses[:1])


def test_judge_of_a_dead_lane():
    result = {"failures": [], "trained": False, "training": {"trained_from_wclk": None},
              "registers": {"cold_wclk": logic.NO_COUNT}, "flags": ["dqs:no_window"]}
    assert logic.judge_dead_lane(result) == []
    result["registers"]["cold_wclk"] = 3000
    assert logic.judge_dead_lane(result)


def flagged_run(flags, pd_code=0, trained_wclk=0, cold_wclk=logic.NO_COUNT, steps=("zq_pd", "zq_pu", "check")):
    return {"failures": [], "flags": list(flags), "codes": {"pd_code": pd_code}, "trained_wclk": trained_wclk,
            "steps_wclk": {step: 10 for step in steps}, "registers": {"cold_wclk": cold_wclk, "status": 0}}


def test_judge_of_an_open_zq_resistor_with_every_step():
    flags = ["zq_pd:timeout", "zq_pd:trim_end"]
    assert logic.judge_zq_open_every_step(flagged_run(flags)) == []
    for run, text in ((flagged_run(flags[:1]), "no zq_pd:trim_end"), (flagged_run(flags, pd_code=1), "pd_code 1"),
                      (flagged_run(flags, trained_wclk=67), "trained high for 67"),
                      (flagged_run(flags, cold_wclk=3604), "after 3604"),
                      (flagged_run(flags, steps=("zq_pd", "zq_pu")), "before the check")):
        misses = logic.judge_zq_open_every_step(run)
        assert len(misses) == 1 and text in misses[0]


def test_judge_of_a_zq_resistor_opening_in_the_window():
    assert logic.judge_zq_open_in_window(flagged_run(["zq_pd:trim_end"], pd_code=4)) == []
    assert logic.judge_zq_open_in_window(flagged_run([], pd_code=4)) == ["no zq_pd:trim_end flag"]
    assert logic.judge_zq_open_in_window(flagged_run(["zq_pd:timeout", "zq_pd:trim_end"])) == ["zq_pd:timeout flag"]


def test_nearest_coarse_step():
    assert [logic.nearest_coarse_step(setting) for setting in (0, 47, 49, 64, 127)] == [1, 1, 2, 2, 3]


# strobe path shift

@pytest.mark.parametrize("setting, shift, bit", [(70, 30.0, 0), (70, 40.0, 1), (74, -10.0, 0), (74, 0.0, 1)])
def test_strobe_shift_moves_the_sampling_instant(setting, shift, bit):
    # the flat channel's bit e ends at 933 ps, so 930 ps takes bit e and 940 ps bit e + 1
    inputs = flat_model()
    shifted = LinkModel.from_dict(logic.shift_strobe(inputs, shift))
    plain = LinkModel.from_dict(inputs)
    for slicer in ("r", "f"):
        moved = shifted.sample_delay(slicer, setting) - plain.sample_delay(slicer, setting)
        assert moved == pytest.approx(1e-12 * shift, abs=1e-18)
    dram = BenchDram()
    for _ in range(40):
        dram.send(False)
    edges = np.arange(200)
    lane = ReadLane(shifted, dram)
    assert lane.decide(edges, setting, 34, 34) == dram.bits(210)[edges + bit].tolist()


def test_strobe_shift_needs_the_sampling_instants():
    inputs = flat_model()
    del inputs["dqs_path"]["sample_f_ps"]
    with pytest.raises(ModelInputError):
        logic.shift_strobe(inputs, -40.0)
    assert logic.shift_strobe(flat_model(), 0.0)["dqs_path"] == flat_model()["dqs_path"]


def test_train_runs_on_the_shifted_model(typical, tmp_path, monkeypatch):
    seen = {}

    def simulate(folder, case_path, rtl=None):
        seen.update(json.loads(Path(case_path).read_text()))
        raise logic.LogicRunError("stopped before the simulation")

    monkeypatch.setattr(logic, "_simulate", simulate)
    with pytest.raises(logic.LogicRunError):
        logic.train(typical, tmp_path, steps=("dqs",), strobe_shift_ps=-150.0)
    for slicer in ("r", "f"):
        moved = np.subtract(seen["model_inputs"]["dqs_path"][f"sample_{slicer}_ps"],
                            typical["dqs_path"][f"sample_{slicer}_ps"])
        assert np.allclose(moved, -150.0, atol=1e-9)
    assert seen["strobe_shift_ps"] == -150.0


# ends of the sweep window

def measured(*rows):
    return [list(row) for row in rows]


INSIDE = measured((28, 0, 0), (31, 1, 0), (32, 0, 0), (36, 1, 0), (40, 1, 0), (104, 0, 0), (100, 1, 0),
                  (101, 1, 0), (102, 0, 0), (33, 0, 0), (34, 1, 0), (35, 1, 0), (36, 1, 0))
STEPS = measured((8, 1, 0), (12, 1, 1), (12, 1, 0), (13, 1, 0), (14, 1, 1), (9, 1, 0), (10, 1, 1), (11, 1, 0))


@pytest.mark.parametrize("window, rows", [((34, 101), INSIDE), ((10, 13), STEPS)])
def test_window_bounded_inside_its_coarse_values_passes(window, rows):
    assert logic.sweep_bound_misses(window, rows) == []


@pytest.mark.parametrize("window, rows, text", [
    ((29, 31), measured((28, 0, 0), (31, 1, 0), (32, 0, 0), (29, 1, 0), (30, 1, 0)),
     "right edge 31 is bounded by a coarse change"),
    ((32, 33), measured((31, 0, 0), (32, 1, 0), (36, 0, 0), (32, 1, 0), (33, 1, 0), (34, 0, 0)),
     "left edge 32 is bounded by a coarse change"),
    ((34, 101), measured(*INSIDE[:-4], (34, 1, 0)), "left edge 34: setting 33 neither failed"),
    ((34, 101), INSIDE[:8] + INSIDE[9:], "right edge 101: setting 102 neither failed"),
    ((34, 101), INSIDE + measured((33, 1, 0)), "left edge 34: setting 33 neither failed"),
    ((10, 13), measured((8, 1, 0), (10, 1, 1), (12, 1, 0), (13, 1, 0), (14, 1, 1)),
     "left edge 10: setting 9 neither failed"),
    ((10, 13), STEPS[:4] + STEPS[5:] + STEPS[4:5], "right edge 13: setting 14 neither failed"),
])
def test_window_bounded_otherwise_fails(window, rows, text):
    misses = logic.sweep_bound_misses(window, rows)
    assert len(misses) == 1 and misses[0].startswith(text)


@pytest.mark.parametrize("window, rows", [(None, INSIDE), ((34, 101), None), ((101, 34), INSIDE),
                                          ((34, 128), INSIDE), ((34,), INSIDE)])
def test_garbled_window_fails(window, rows):
    assert logic.sweep_bound_misses(window, rows)


def test_no_window_flag_passes_and_other_flags_fail():
    result = {"failures": [], "flags": ["dqs:no_window"], "sweep_window": [0, 0], "sweep_measured": []}
    assert logic.judge_sweep_bounds(result) == []
    result = {"failures": [], "flags": ["dqs:timeout"], "sweep_window": [34, 101], "sweep_measured": INSIDE}
    assert logic.judge_sweep_bounds(result) == ["flags dqs:timeout"]
    result = {"failures": ["wclk 9: coarse is unknown"], "flags": [], "sweep_window": [34, 101],
              "sweep_measured": INSIDE}
    assert logic.judge_sweep_bounds(result) == ["wclk 9: coarse is unknown"]


# runs of the logic in Icarus

def test_zq_alone_trains_on_the_comparator(typical, model, tmp_path):
    result = logic.train({"zq": typical["zq"]}, tmp_path, steps=("zq_pd", "zq_pu"))
    nearest = logic.nearest_codes(model)
    assert abs(result["codes"]["pd_code"] - nearest["pd_code"]) <= 1
    assert abs(result["codes"]["pu_code"] - nearest["pu_code_termination"]) <= 1
    assert result["flags"] == [] and result["failures"] == []
    assert result["cold_training_wclk"] is None
    assert result["selects"]["tap_on_r"] == 1 << 34 and result["selects"]["bank_on_f"] == 1 << 4
    assert result["selects"]["tap_off_f"] == ALL_ON ^ 1 << 34
    assert Path(result["trace"]).read_text().startswith("wclk counter register")


def test_missing_pull_up_table_is_named(typical, tmp_path):
    zq = dict(typical["zq"])
    zq["pu"] = {"5": typical["zq"]["pu"]["5"]}
    with pytest.raises(ModelInputError, match="pd_code 1[5-8]"):
        logic.train({"zq": zq}, tmp_path, steps=("zq_pd", "zq_pu"))


def test_receive_steps_need_the_whole_model(typical, tmp_path):
    with pytest.raises(ModelInputError):
        logic.train({"zq": typical["zq"]}, tmp_path, steps=("zq_pd", "rx"))
    with pytest.raises(ModelInputError):
        logic.train({"zq": {"pd": typical["zq"]["pd"], "pu": lambda code: [0] * 32, "sense": 1}}, tmp_path,
                    steps=("zq_pd",))


# strobe gate against the DRAM's bursts

def bursts_at(boundary=3):
    """odt seen from 100 to 300 ns, 1 ns a UI: data in words 17 to 41, preambles 15 and 16, postambles 42 and 43."""
    bursts = logic.StrobeBursts(boundary, 1000)
    for time_ps, odt in ((0, False), (100_000, True), (300_000, False)):
        bursts.record(time_ps, odt)
    return bursts


def gate_of(*changes):
    gate = logic.StepTrace()
    for time_ps, value in changes:
        gate.record(time_ps, value)
    return gate


def test_bursts_follow_the_termination():
    bursts = bursts_at()
    assert [bursts.status(word) for word in (14, 15, 16, 17, 41, 42, 43, 44)] == [
        "parked", "preamble", "preamble", "data", "data", "postamble", "postamble", "parked"]
    assert bursts.launch_ps(17) == 139_000
    assert bursts.toggling(139) and not bursts.toggling(138) and not bursts.toggling(3 + 8 * 42)
    assert [logic.StrobeBursts(7, 1000).word_of(edge) for edge in (6, 7, 15)] == [-1, 0, 1]


def test_gate_inside_preamble_and_postamble_passes():
    found = logic.gate_timing(bursts_at(), gate_of((0, False), (130_000, True), (345_000, False)), 50)
    assert found == {"bursts": 1, "late": 0, "parked_open": 0, "lead_min_ui": 9.0, "misses": []}


def test_gate_closed_and_opened_within_a_burst_passes():
    gate = gate_of((0, False), (130_000, True), (200_000, False), (210_000, True), (345_000, False))
    assert logic.gate_timing(bursts_at(), gate, 50)["misses"] == []


@pytest.mark.parametrize("changes, late, parked", [
    (((138_500, True), (345_000, False)), 1, 0),
    (((139_500, True), (345_000, False)), 1, 0),
    (((120_000, True), (345_000, False)), 0, 1),
    (((130_000, True), (356_000, False)), 0, 1),
    (((100_000, True),), 0, 10)])
def test_gate_late_or_open_over_parked_pads_fails(changes, late, parked):
    found = logic.gate_timing(bursts_at(), gate_of((0, False), *changes), 50)
    assert (found["late"], found["parked_open"]) == (late, parked)
    assert len(found["misses"]) == late + parked


def test_every_burst_is_counted():
    bursts = logic.StrobeBursts(0, 1000)
    for time_ps, odt in ((0, False), (50_000, True), (150_000, False), (250_000, True)):
        bursts.record(time_ps, odt)
    gate = gate_of((0, False), (75_000, True), (195_000, False), (275_000, True))
    found = logic.gate_timing(bursts, gate, 60)
    assert found["bursts"] == 2 and found["misses"] == [] and found["lead_min_ui"] == 13.0


def test_garbled_burst_inputs_fail():
    with pytest.raises(ValueError):
        logic.StrobeBursts(8, 1000)
    with pytest.raises(ValueError):
        logic.StrobeBursts(0, 1000, delay=1)
    bursts = bursts_at()
    with pytest.raises(ValueError):
        bursts.record(200_000, True)
    with pytest.raises(ValueError):
        gate_of((10, True), (5, False))


EARLY_GATE = """\
Deliberate test bug: the strobe gate opens one word clock after the termination, before the DRAM's preamble.
--- a/rtl/seq.sv
+++ b/rtl/seq.sv
@@ -161,3 +161,3 @@
     // word boundary, and at least 4 UI before the first strobe edge.
-    localparam int GATE_OPEN_WCLK     = 4;
+    localparam int GATE_OPEN_WCLK     = 1;
     localparam int GATE_CLOSE_WCLK    = 6;
"""


def test_the_bench_catches_a_gate_open_over_parked_pads(typical, tmp_path, monkeypatch):
    import subprocess

    rtl = tmp_path / "rtl"
    shutil.copytree(logic.RTL, rtl)
    applied = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch"], input=EARLY_GATE,
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    monkeypatch.setattr(logic, "RTL", rtl)
    codes = {"pd_code": 12, "pu_code": 19, "tap_r": 35, "tap_f": 35, "setting": 34, "slip": 3}
    result = logic.train(logic.load_parameters(), tmp_path / "run", steps=("align", "check"), codes=codes,
                         write_wclk=logic.WRITE_WCLK, idle_exit=True)
    assert result["gate"]["parked_open"] >= 3 and result["gate"]["late"] == 0
    assert any("parked" in miss for miss in logic.judge_strobe_gate(result))


COARSE_BOUND = """\
Deliberate test bug: a failing setting bounds the sweep window across a coarse change.
--- a/rtl/seq.sv
+++ b/rtl/seq.sv
@@ -521,2 +521,2 @@
-    assign coarse_boundary = sweep_prev_valid && sweep_same && (!sweep_prev_pass || !measure_pass || measure_step);
-    assign coarse_window   = run_valid && sweep_prev_pass && sweep_same && (!measure_pass || measure_step);
+    assign coarse_boundary = sweep_prev_valid && (!sweep_prev_pass || !measure_pass || measure_step);
+    assign coarse_window   = run_valid && sweep_prev_pass && (!measure_pass || measure_step);
"""


@pytest.mark.parametrize("shift, end", [(160.0, "right edge 31"), (-80.0, "left edge 32")])
def test_the_sweep_judge_catches_a_window_bounded_by_a_coarse_change(typical, tmp_path, shift, end):
    import subprocess

    rtl = tmp_path / "rtl"
    shutil.copytree(logic.RTL, rtl)
    applied = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch"], input=COARSE_BOUND,
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    sweep = {"steps": ("dqs",), "codes": {"pd_code": 12, "pu_code": 19}, "strobe_shift_ps": shift}
    planted = logic.train(typical, tmp_path / "planted", rtl=rtl, **sweep)
    assert logic.judge_sweep_bounds(planted) == [f"{end} is bounded by a coarse change"]
    product = logic.train(typical, tmp_path / "product", **sweep)
    assert logic.judge_sweep_bounds(product) == []


def test_broken_logic_does_not_build(typical, tmp_path, monkeypatch):
    rtl = tmp_path / "rtl"
    shutil.copytree(logic.RTL, rtl)
    (rtl / "dq_logic.sv").write_text((rtl / "dq_logic.sv").read_text().replace("endmodule", ""))
    monkeypatch.setattr(logic, "RTL", rtl)
    with pytest.raises(logic.LogicRunError):
        logic.train({"zq": typical["zq"]}, tmp_path / "run", steps=("zq_pd",))


def test_training_trace_plot(tmp_path):
    from birefdq import plots

    trace = tmp_path / "trace.txt"
    lines = ["wclk counter register timeouts faults step"]
    lines += [f"{clock} {16 + clock % 3} pd_code 0 0 zq_pd" for clock in range(70, 200)]
    lines += [f"{clock} {40 - clock % 5} tap_r 0 {int(clock > 400)} threshold" for clock in range(200, 500)]
    trace.write_text("\n".join(lines) + "\n")
    path = plots.training_trace(trace, tmp_path / "trace.png")
    assert path.stat().st_size > 1000
    trace.write_text("wclk counter register\n70 16 pd_code\n")
    with pytest.raises(ValueError):
        plots.training_trace(trace, tmp_path / "broken.png")
