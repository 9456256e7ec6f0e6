# ESTRA build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/estra.toml
OPAMP_CONFIG := signoff/estra_opamp.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPTS := layout/estra_opamp.tcl layout/estra_auxp.tcl layout/estra_auxn.tcl

.PHONY: all test signoff check demo lock clean model layout layout-png extracted im3 trim-sweep plots datasheet-table crossings budget

all: test

# measurement code tests
test:
	$(PYTHON) -m pytest -q tests

# op-amp model
model: build/model/estra_opamp.osdi

build/model/estra_opamp.osdi: model/estra_opamp.va
	mkdir -p build/model
	openvaf $< -o $@

# op-amp layout, drawn by the scripts in batch Magic
# A fresh folder every time, because Magic's load reads any stale .mag of the same name.
layout: build/layout/estra_opamp.gds

build/layout/estra_opamp.gds: $(LAYOUT_SCRIPTS)
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/estra_opamp.tcl </dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@if grep -qiE '^error|invalid command|can.t read|no such' build/layout/magic.log; then grep -iE '^error|invalid command|can.t read|no such' build/layout/magic.log; exit 1; fi
	test -s $@

# extracted op-amp for the model targets, matched against its schematic by signoff
extracted: build/extracted/estra_opamp.spice

build/extracted/estra_opamp.spice: build/layout/estra_opamp.gds $(OPAMP_CONFIG)
	signoff extract $(OPAMP_CONFIG) estra_opamp
	test -s $@

# layout picture for the datasheet
layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/estra_opamp.gds doc/estra_opamp_layout.png

# whole sign-off run of every configuration in signoff/, the drawn op-amp first; each one runs
# even when an earlier one fails, and the target fails if any did
CONFIGS := $(OPAMP_CONFIG) $(filter-out $(OPAMP_CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))

signoff: model layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the test command of the README
check: test signoff

# filter response, trim and HD3 at typical
demo: model layout
	signoff sim $(CONFIG) trim --corner tt
	signoff sim $(CONFIG) hd3 --corner tt

# two-tone IM3 of the model filter and the transistor filter at typical
im3: model extracted
	$(PYTHON) benches/model.py im3

# every trim code on the model filter at three corners
trim-sweep: model extracted
	$(PYTHON) benches/model.py trim-sweep

# datasheet curves, each from its own run folder under build/plots
# Every curve that its runs allow is drawn before the target fails on a missing one, and
# the cascade curve fails until the cascade_ac bench is in the configuration.
PLOTS := build/plots

# The trim run exits non-zero at slow_cold and fast_hot on the default-code row, which sign-off
# judges at tt alone, so the bench's finish at each corner is read from its figures instead.
plots: model layout extracted layout-png trim-sweep
	signoff sim $(CONFIG) trim --corner tt,slow_cold,fast_hot -j 2 --out $(PLOTS)/trim || true
	@test "$$(grep -c '^f3db_trimmed,' $(PLOTS)/trim/spec/values.csv 2>/dev/null)" = 3 || \
	  { echo "plots: the trim bench did not finish at tt, slow_cold and fast_hot, see $(PLOTS)/trim"; exit 1; }
	signoff sim $(CONFIG) hd3 --corner tt -j 1 --out $(PLOTS)/hd3
	signoff sim $(CONFIG) noise --corner tt -j 1 --out $(PLOTS)/noise
	signoff sim $(CONFIG) stability --corner tt -j 1 --out $(PLOTS)/stability
	@status=0; \
	if grep -q '^name = "cascade_ac"' $(CONFIG); then \
	  signoff sim $(CONFIG) cascade_ac --corner tt -j 1 --out $(PLOTS)/cascade_ac || status=1; \
	else \
	  echo "plots: $(CONFIG) has no bench cascade_ac, so the cascade curve cannot be drawn"; status=1; \
	fi; \
	$(PYTHON) -m estra.plots --runs $(PLOTS) --trim-sweep build/model/trim_sweep.csv --out doc || status=1; \
	exit $$status

# performance table of doc/datasheet.md from the last whole sign-off run
datasheet-table:
	$(PYTHON) -m estra.datasheet --config $(CONFIG) --values build/signoff/estra/spec/values.csv --into doc/datasheet.md

# compare the limits copies with the lock
lock:
	signoff lock

clean:
	rm -rf build spec

# each bench at the crossings of the specification's ranges, outside CI
crossings: model layout
	bash crossings/run.sh

# error budget beside the last whole sign-off run, op-amp figures from values.csv or BUDGET_OPTIONS
budget:
	$(PYTHON) -m estra.budget --values build/signoff/estra/spec/values.csv --model-logs build/signoff/estra/spec/model $(BUDGET_OPTIONS)

# cascade benches that CI runs at tt only, at the two extremes, outside CI
.PHONY: cascade-corners
CASCADE_CORNER_BENCHES := cascade_startup cascade_stability

cascade-corners: model layout
	@status=0; for corner in slow_cold fast_hot; do for bench in $(CASCADE_CORNER_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $$corner -j 1 --out build/cascade-corners/$$bench-$$corner || status=1; \
	done; done; exit $$status

# I/Q pair, outside CI: mismatch by device group at tt, and the I/Q benches at the extremes
.PHONY: iq-sources iq-corners

iq-sources: model layout
	$(PYTHON) benches/iq_sources.py --out build/iq-sources

iq-corners: model layout
	signoff sim $(CONFIG) iq_ac iq_crosstalk --corner slow_cold,fast_hot -j 3 --out build/iq-corners
