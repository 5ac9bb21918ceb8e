CONFIG := signoff/sscg.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all benches table test signoff loop-whole plots clean

all: benches table

benches:
	signoff sim $(CONFIG) osc --corner $(CORNER)
	signoff sim $(CONFIG) loop --corner $(CORNER)

table:
	@cat build/signoff/sscg.sim.loop/spec/table.md build/signoff/sscg.sim.osc/spec/table.md

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

plots:
	benches/run_bench osc $(CORNER) >/dev/null
	benches/run_bench loop $(CORNER) >/dev/null
	$(PYTHON) -m pip install -q -r requirements-plots.txt
	$(PYTHON) -m benches.sscg.plots $(CORNER)

loop-whole:
	benches/run_bench loop $(CORNER) --whole

clean:
	rm -rf build
