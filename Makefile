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
