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

.PHONY: logic training-trace

# logic bench: dq_logic in Icarus on the link model, every case, at the committed typical parameters
logic: install
	$(PYTHON) -m birefdq.logic bench

plots: training-trace

# shared counter and flags of the logic bench's cold training, doc/plots/training_trace.png
training-trace: install
	$(PYTHON) -m birefdq.plots trace

.PHONY: seeds

# threshold training over 200 seeds of the logic bench's model, from held codes (doc/threshold_seeds.rst)
seeds: install
	$(PYTHON) -m birefdq.seeds --runs 200 --jobs 4 "$$($(PYTHON) -c 'from birefdq.logic import MODEL_PARAMETERS; print(MODEL_PARAMETERS)')"

.PHONY: accuracy

# lane decks' simulator settings against a tight reference run, and the delay-line table in one transient against one run a setting, at typical (Simulator accuracy)
accuracy: install
	$(PYTHON) -m birefdq.accuracy
	$(PYTHON) -m birefdq.accuracy --line

.PHONY: model-params

# model parameters of the logic bench, from the block benches at typical (development header, outside signoff)
model-params: install
	SIGNOFF_DIR=runs/model-params $(PYTHON) -m birefdq.bench params tb/logic/model_typical.json
