CONFIG := signoff/sscg.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all benches table test signoff lock clean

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

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
