# ESTRA build and checks

PYTHON ?= python3
CONFIG := signoff/estra.toml

.PHONY: all test signoff check demo lock clean model im3 trim-sweep crossings

all: test

# measurement code tests
test:
	$(PYTHON) -m pytest -q tests

# op-amp model
model: build/model/estra_opamp.osdi

build/model/estra_opamp.osdi: model/estra_opamp.va
	mkdir -p build/model
	openvaf $< -o $@

# whole sign-off run, every corner
signoff: model
	signoff run $(CONFIG)

# the test command of the README
check: test signoff

# filter response, trim and HD3 at typical
demo:
	signoff sim $(CONFIG) trim --corner tt
	signoff sim $(CONFIG) hd3 --corner tt

# two-tone IM3 of the model filter at typical
im3: model
	$(PYTHON) benches/model.py im3

# every trim code on the model filter at three corners
trim-sweep: model
	$(PYTHON) benches/model.py trim-sweep

# compare the limits copy with the lock
lock:
	signoff lock

clean:
	rm -rf build spec

# each bench at the crossings of the specification's ranges, outside CI
crossings:
	bash crossings/run.sh

# error budget beside the last whole sign-off run, op-amp figures from values.csv or BUDGET_OPTIONS
.PHONY: budget
budget:
	$(PYTHON) -m estra.budget --values build/signoff/estra/spec/values.csv --model-logs build/signoff/estra/spec/model $(BUDGET_OPTIONS)
