PYTHON := .venv/bin/python
CONFIG := signoff/birefdq.toml

.PHONY: install lane test signoff plots clean

install: .venv/.installed

.venv/.installed: requirements.txt tools/install
	tools/install
	touch $@

# transistor lane at typical: errors, bits, eye, energy, eye plot
lane: install
	signoff sim $(CONFIG) lane --corner typical
	$(PYTHON) -m birefdq.plots eye build/signoff/birefdq.sim.lane/spec/lane/typical

test: install
	$(PYTHON) -m pytest -q tests

signoff: install
	signoff run $(CONFIG)

plots: install
	$(PYTHON) -m birefdq.plots channel

clean:
	rm -rf build runs

.PHONY: reset synth

RTL_DIR ?= rtl
SYNTH_DIR ?= build/synth

# Icarus reset test of the logic: unknown output bits after reset
reset: install
	$(PYTHON) tb/reset/run.py --rtl $(RTL_DIR)

# Yosys synthesis of the logic, failing on any latch (a combinational loop, with read_slang) or error; prints the cell count
synth:
	mkdir -p $(SYNTH_DIR)
	yosys -q -l $(SYNTH_DIR)/yosys.log -p 'read_slang $(sort $(wildcard $(RTL_DIR)/*.sv)) --top dq_logic; synth -top dq_logic; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$sr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*; check -assert; tee -q -o $(SYNTH_DIR)/stat.txt stat'
	@awk '/ cells$$/ {print "cells = " $$1; found = 1; exit} END {exit !found}' $(SYNTH_DIR)/stat.txt

.PHONY: sta

STA_DIR ?= build/sta
LIBERTY_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# dq_logic on the kit's cells, timed by OpenSTA at the slow and fast Liberty with a 5 % derate; worst slack a clock and corner
sta: install
	rm -rf $(STA_DIR)
	mkdir -p $(STA_DIR)
	RTL_DIR=$(RTL_DIR) LIBERTY=$(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib OUT_DIR=$(STA_DIR) \
	  yosys -q -l $(STA_DIR)/yosys.log -c flow/synth.tcl > $(STA_DIR)/yosys.out 2>&1 || { tail -20 $(STA_DIR)/yosys.out; exit 1; }
	LIB_DIR=$(LIBERTY_DIR) OUT_DIR=$(STA_DIR) SDC=flow/dq_logic.sdc sta -no_init -no_splash -exit flow/sta.tcl > $(STA_DIR)/sta.log 2>&1
	@awk '/ cells$$/ {print "cells = " $$1; exit}' $(STA_DIR)/stat.txt
	$(PYTHON) -m birefdq.sta $(STA_DIR)

.PHONY: logic training-trace

# logic bench: dq_logic in Icarus on the link model, every case, at the committed typical parameters
logic: install
	$(PYTHON) -m birefdq.logic bench

plots: training-trace

# shared counter and flags of the logic bench's cold training, doc/plots/training_trace.png
training-trace: install
	$(PYTHON) -m birefdq.plots trace

.PHONY: seeds

SEED_JOBS ?= 4

# threshold training over 200 seeds of the logic bench's model, from held codes (doc/threshold_seeds.rst)
seeds: install
	$(PYTHON) -m birefdq.seeds --runs 200 --jobs $(SEED_JOBS) "$$($(PYTHON) -c 'from birefdq.logic import MODEL_PARAMETERS; print(MODEL_PARAMETERS)')"

.PHONY: accuracy

# lane decks' simulator settings against a tight reference run, and the delay-line table in one transient against one run a setting, at typical (Simulator accuracy)
accuracy: install
	$(PYTHON) -m birefdq.accuracy
	$(PYTHON) -m birefdq.accuracy --line

.PHONY: model-params

PARAMS_CORNERS ?= typical fast

# model parameters of the logic bench, tb/logic/model_CORNER.json, from the block benches at the locked typical and
# fast corners with signoff's own header and netlist (bench/params.toml, outside CI); two ngspice runs at a time
model-params: install
	@for corner in $(PARAMS_CORNERS); do \
	  echo "model-params: $$corner"; \
	  BIREFDQ_WORKERS=2 signoff sim bench/params.toml params --corner $$corner --out build/signoff/params_$$corner \
	    || exit 1; \
	done

.PHONY: crossed

CROSSED_CONFIG := bench/crossed.toml
CROSSED_BENCHES ?= zq dqs_delay model
CROSSED_CORNERS ?= slow_cold fast_hot_low vdd_low_vddq_high vdd_high_vddq_low ss_res_bcs ff_res_wcs

# zq, dqs_delay and model at the crossed corners, one run at a time, outside CI (doc/corners.rst).
# Every run goes ahead whatever the one before did; the summary fails on a failed run or a missed limit.
crossed: SHELL := /bin/bash
crossed: install
	@mkdir -p build/signoff
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  out=build/signoff/crossed_$${bench}_$${corner}; \
	  echo "crossed: $$bench at $$corner"; \
	  TIMEFORMAT='%U %S'; \
	  { time BIREFDQ_WORKERS=1 signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner --out $$out > $$out.log 2>&1; } 2> $$out.cpu; \
	  status=$$?; mkdir -p $$out; mv $$out.log $$out/sim.log; mv $$out.cpu $$out/cpu; echo $$status > $$out/status; \
	done; done
	$(PYTHON) -m birefdq.corners --benches "$(CROSSED_BENCHES)" --corners "$(CROSSED_CORNERS)" build/signoff

.PHONY: zq-flips

# the logic's ZQ steps on the committed typical tables over flip seeds 1 to 100, outside CI (doc/zq_flips.rst)
zq-flips: install
	$(PYTHON) -m birefdq.zq_flips --jobs 2

.PHONY: sweep-scan

SCAN_DIR ?= runs/sweep_scan

# strobe sweep alone over strobe-path shifts of -420 to +420 ps at typical and fast, no noise, two runs at once, outside CI (doc/sweep_scan.rst)
sweep-scan: install
	$(PYTHON) -m birefdq.sweep_scan --jobs 2 --rtl $(RTL_DIR) --folder $(SCAN_DIR)

.PHONY: jitter supply-noise

NOISE_CONFIG := bench/noise.toml
JITTER_CORNERS ?= typical slow fast
SUPPLY_NOISE_CORNERS ?= typical vdd_low_vddq_high vdd_high_vddq_low

# strobe jitter from 120 noisy edges at the trained setting, and the byte eye with it, one ngspice run at a time,
# outside CI (Supply noise, strobe jitter and the reference)
jitter: install
	@mkdir -p build/signoff
	@status=0; for corner in $(JITTER_CORNERS); do \
	  echo "jitter: $$corner"; \
	  BIREFDQ_WORKERS=1 signoff sim $(NOISE_CONFIG) jitter --corner $$corner --out build/signoff/jitter_$$corner \
	    || status=1; \
	done; exit $$status

# transistor lane with seeded board noise on VDD and VDDQ through the package, two ngspice runs at a time, outside CI
# (Supply noise, strobe jitter and the reference); SUPPLY_BENCH=supply_quiet runs the same package without the noise
SUPPLY_BENCH ?= supply_noise

supply-noise: install
	@mkdir -p build/signoff
	@status=0; for corner in $(SUPPLY_NOISE_CORNERS); do \
	  echo "$(SUPPLY_BENCH): $$corner"; \
	  BIREFDQ_WORKERS=2 signoff sim $(NOISE_CONFIG) $(SUPPLY_BENCH) --corner $$corner \
	    --out build/signoff/$(SUPPLY_BENCH)_$$corner || status=1; \
	done; exit $$status
