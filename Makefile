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

# The benches run side by side without the mismatch samples that make signoff adds. The model bench runs at
# the slow corner, where the specification takes the peak reduction, because a run at another corner cannot
# measure that row and would end the job with a failure.
MODEL_CORNER ?= ss

benches:
	@status=0; \
	signoff sim $(CONFIG) osc loop pump --corner $(CORNER) --samples 0 --out build/signoff/main & path=$$!; \
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --out build/signoff/main-model & model=$$!; \
	wait $$path || status=1; wait $$model || status=1; exit $$status

table:
	@cat build/signoff/main/spec/table.md build/signoff/main-model/spec/table.md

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
