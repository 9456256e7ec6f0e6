# ESTRA build and checks

PYTHON ?= python3
CONFIG := signoff/estra.toml

.PHONY: all test signoff check demo lock clean

all: test

# measurement code tests
test:
	$(PYTHON) -m pytest -q tests

# whole sign-off run, every corner
signoff:
	signoff run $(CONFIG)

# the test command of the README
check: test signoff

# filter response, trim and HD3 at typical
demo:
	signoff sim $(CONFIG) trim --corner tt
	signoff sim $(CONFIG) hd3 --corner tt

# compare the limits copy with the lock
lock:
	signoff lock

clean:
	rm -rf build spec
