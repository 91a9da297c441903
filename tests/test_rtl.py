"""Reset test, synthesis check and timing of the logic, each shown to catch a planted bug."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RESET_RUNNER = ROOT / "tb" / "reset" / "run.py"

UNDRIVEN_OUTPUT = """\
Deliberate test bug: dqs_en is left undriven, so the reset test must count one unknown output bit.
--- a/rtl/seq.sv
+++ b/rtl/seq.sv
@@ -643,7 +643,6 @@
     assign oe         = writing;
     assign odt        = powered && reading;
     assign vref_en    = powered;
-    assign dqs_en     = powered;
     assign idle       = state == S_IDLE || state == S_IDLE_OFF;
     assign cold_wclk  = cold_clock;
 
"""

UNRESET_OUTPUT = """\
Deliberate test bug: zq_strobe has no reset value, so it is unknown while reset is held.
--- a/rtl/seq.sv
+++ b/rtl/seq.sv
@@ -673,7 +673,6 @@
             fault_set           <= '0;
             zq_en               <= 1'b0;
             zq_sel_pu           <= 1'b0;
-            zq_strobe           <= 1'b0;
             coarse              <= '0;
             rx_clk_en           <= 1'b0;
             div_rst_n           <= 1'b0;
"""

EARLY_GATE = """\
Deliberate test bug: the strobe gate opens one word clock after the termination, before the DRAM's preamble.
--- a/rtl/seq.sv
+++ b/rtl/seq.sv
@@ -159,7 +159,7 @@
     // clocks after odt rises and closes six clocks after it falls, which puts
     // each gate edge at least 4 UI inside the preamble or postamble at every
     // word boundary, and at least 4 UI before the first strobe edge.
-    localparam int GATE_OPEN_WCLK     = 4;
+    localparam int GATE_OPEN_WCLK     = 1;
     localparam int GATE_CLOSE_WCLK    = 6;
 
     // Time-outs, twice each step's length with a quarter of the decisions
"""

SHUT_GATE = EARLY_GATE.replace("the strobe gate opens one word clock after the termination, before the DRAM's preamble",
                                "the strobe gate never opens at a start, because the settle step ends first").replace(
    "GATE_OPEN_WCLK     = 1;", "GATE_OPEN_WCLK     = 70;")

COUNTER_LATCH = """\
Deliberate test bug: the counter's next value lacks a default, which infers a latch.
--- a/rtl/sslms.sv
+++ b/rtl/sslms.sv
@@ -23,7 +23,6 @@
     assign limit = load ? load_top : top;
 
     always_comb begin
-        next_value = base;
         if (step) begin
             if (up && base < limit)
                 next_value = base + 6'd1;
"""

WIDE_MIDPOINT = """\
Deliberate test bug: the tap midpoint goes back to one wide multiply of the summed tracks, which misses the word clock at slow.
--- a/rtl/seq.sv
+++ b/rtl/seq.sv
@@ -603,8 +603,8 @@
         logic [15:0] product_f;
         total_r    = 17'(sum_r_upper) + 17'(sum_r_lower) + 17'(TRACK_WINDOW);
         total_f    = 17'(sum_f_upper) + 17'(sum_f_lower) + 17'(TRACK_WINDOW);
-        product_r  = 16'(total_r[16:8]) * 16'd171;
-        product_f  = 16'(total_f[16:8]) * 16'd171;
+        product_r  = 16'(34'(total_r) * 34'd87382 >> 17);
+        product_f  = 16'(34'(total_f) * 34'd87382 >> 17);
         midpoint_r = 6'(product_r >> 9);
         midpoint_f = 6'(product_f >> 9);
     end
"""

SWAPPED_SEARCH = """\
Deliberate test bug: each slicer's threshold track is served with the other slicer's conditioned bits.
--- a/rtl/seq.sv
+++ b/rtl/seq.sv
@@ -803,10 +803,10 @@
             sum_add      <= 1'b0;
             search_valid <= state == S_TH_TRACK && rd_valid;
             search_lower <= level_lower;
-            search_r     <= found_r;
-            search_r_bit <= rd_word[position_r];
-            search_f     <= found_f;
-            search_f_bit <= rd_word[position_f];
+            search_r     <= found_f;
+            search_r_bit <= rd_word[position_f];
+            search_f     <= found_r;
+            search_f_bit <= rd_word[position_r];
 
             // level sums from the counter as stepped
             if (sum_add) begin
"""


def planted_copy(tmp_path, patch_text):
    """Copy of rtl/ with a deliberate test bug applied."""
    if shutil.which("patch") is None:
        pytest.fail("patch not found")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch"], input=patch_text,
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return tmp_path / "rtl"


def run_reset(rtl=None):
    command = [sys.executable, str(RESET_RUNNER)]
    if rtl is not None:
        command += ["--rtl", str(rtl)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


GATE_FIGURES = {"gate_open_wclk": 4, "gate_close_wclk": 6, "gate_open_at_rest": 0}


def figures(stdout):
    lines = stdout.splitlines()
    assert len(lines) == 5, stdout
    values = dict(re.fullmatch(r"(\w+) = (\d+)", line).groups() for line in lines)
    return {name: int(value) for name, value in values.items()}


def run_sta(rtl, folder):
    return subprocess.run(["make", "-s", "sta", f"RTL_DIR={rtl}", f"STA_DIR={folder}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def slacks(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (-?[\d.]+)$", stdout, re.M)}


def run_synth(rtl, folder):
    return subprocess.run(["make", "-s", "synth", f"RTL_DIR={rtl}", f"SYNTH_DIR={folder}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# reset test

def test_reset_leaves_no_unknown_output():
    result = run_reset()
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unknown_outputs": 0, "outputs_checked": 351, **GATE_FIGURES}


def test_reset_test_times_the_gate(tmp_path):
    result = run_reset(planted_copy(tmp_path, EARLY_GATE))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["gate_open_wclk"] == 1 and found["gate_close_wclk"] == 6 and found["unknown_outputs"] == 0


def test_reset_counts_an_undriven_output(tmp_path):
    result = run_reset(planted_copy(tmp_path, UNDRIVEN_OUTPUT))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] == 1


def test_reset_counts_an_output_without_reset_value(tmp_path):
    result = run_reset(planted_copy(tmp_path, UNRESET_OUTPUT))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] == 1


def test_reset_test_fails_when_the_gate_never_opens(tmp_path):
    result = run_reset(planted_copy(tmp_path, SHUT_GATE))
    assert result.returncode != 0 and result.stdout == ""
    assert "gate_open_wclk" in result.stderr


def test_reset_fails_without_the_module(tmp_path):
    result = run_reset(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "dq_logic" in result.stderr


def test_reset_fails_on_a_build_error(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    with open(rtl / "sslms.sv", "a") as source:
        source.write("module broken (\n")
    result = run_reset(rtl)
    assert result.returncode != 0
    assert result.stdout == ""


# synthesis

def test_synthesis_passes_without_latches(tmp_path):
    result = run_synth(ROOT / "rtl", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = re.search(r"^cells = (\d+)$", result.stdout, re.M)
    assert cells and int(cells.group(1)) > 1000, result.stdout


def test_synthesis_fails_on_a_latch(tmp_path):
    result = run_synth(planted_copy(tmp_path, COUNTER_LATCH), tmp_path / "synth")
    assert result.returncode != 0
    assert "cells =" not in result.stdout


# timing on the kit's cells

def test_sta_meets_setup_at_both_corners(tmp_path):
    result = run_sta(ROOT / "rtl", tmp_path / "sta")
    assert result.returncode == 0, result.stdout + result.stderr
    found = slacks(result.stdout)
    for clock in ("wclk", "tx_clk", "rx_clk"):
        for corner in ("slow", "fast"):
            assert found[f"{clock}_setup_{corner}"] >= 0
            assert f"{clock}_hold_{corner}" in found


def test_sta_fails_on_a_slow_midpoint(tmp_path):
    result = run_sta(planted_copy(tmp_path, WIDE_MIDPOINT), tmp_path / "sta")
    assert result.returncode != 0
    assert slacks(result.stdout)["wclk_setup_slow"] < 0
    assert "write_tap" in result.stderr


# module known answers and a few closed-loop cases on the behavioural lane

def test_modules_give_known_answers(tmp_path):
    image = tmp_path / "modules_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "modules_tb", "-o", str(image),
                            str(ROOT / "tb" / "unit" / "modules_tb.sv")] + sorted(str(path) for path in
                                                                            (ROOT / "rtl").glob("*.sv")),
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    words = [int(value, 16) for value in re.findall(r"^prbs_word = ([0-9a-f]{2})$", run.stdout, re.M)]
    values = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", run.stdout, re.M)}

    from birefdq.prbs import prbs7
    bits = prbs7(8 * 64, 0x7F)
    assert words == [sum(int(bits[8 * word + index]) << index for index in range(8)) for word in range(64)]
    assert words[0] == 0x40

    assert values["zero_refused"] == 1 and values["zero_locked"] == 0
    assert values["seed_locked"] == 1 and values["stream_errors"] == 0
    assert values["late_errors"] == 0 and values["late_errors_at_shift_0"] > 8
    assert values["preload_errors"] == 0
    assert values["counter_top"] == 31 and values["counter_bottom"] == 0
    assert values["select_before"] == 34 and values["select_gap"] == 1
    assert values["select_after"] == 9 and values["bank_after"] == 1
    assert values["serial_start"] >= 0 and values["serial_breaks"] == 0


def test_offsets_case_catches_swapped_slicers(tmp_path):
    planted_copy(tmp_path, SWAPPED_SEARCH)
    shutil.copytree(ROOT / "tb" / "unit", tmp_path / "tb" / "unit")
    run = subprocess.run([sys.executable, str(tmp_path / "tb" / "unit" / "run.py"), "offsets_10mv"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode != 0
    assert "tap_r = " in run.stdout and "failures = 1" in run.stdout


@pytest.mark.parametrize("case", ["cold", "dead_lane", "word_boundary_3", "idle_exit_phase_1", "offsets_10mv"])
def test_closed_loop_case(case):
    run = subprocess.run([sys.executable, str(ROOT / "tb" / "unit" / "run.py"), case], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "failures = 0" in run.stdout
