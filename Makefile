CONFIG := signoff/sscg.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all model layout benches table test logic-test signoff loop-whole plots flow clean

all: model layout benches table

model:
	$(MAKE) -C model

layout:
	$(PYTHON) layout/oscillator.py
	signoff extract -D merged= signoff/oscillator.toml oscillator
	$(PYTHON) layout/merge_parallel.py build/extracted/oscillator.spice build/layout/oscillator.spice

# The four benches run side by side at one corner, without the mismatch samples that make signoff adds.
benches:
	signoff sim $(CONFIG) osc loop pump model --corner $(CORNER) --samples 0 --out build/signoff/main

table:
	@cat build/signoff/main/spec/table.md

test: logic-test
	$(PYTHON) -m pytest -q tests

logic-test:
	tests/logic/run_cases
	$(PYTHON) -m benches.sscg.logic_reset

signoff: layout
	signoff run signoff/oscillator.toml
	signoff run $(CONFIG)

plots:
	benches/run_bench osc $(CORNER) >/dev/null
	benches/run_bench loop $(CORNER) >/dev/null
	$(PYTHON) -m pip install -q -r requirements-plots.txt
	$(PYTHON) -m benches.sscg.plots $(CORNER)

loop-whole:
	benches/run_bench loop $(CORNER) --whole

flow:
	$(PYTHON) -m benches.sscg.flow

clean:
	rm -rf build model/build
