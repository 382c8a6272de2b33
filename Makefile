# olotail make targets

PYTHON ?= python3
CONFIG := signoff/olotail.toml

.PHONY: all test unit signoff channel fit clean

all: test

# Run the unit tests, then every sign-off check
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Run the whole channel at the typical corner
channel:
	signoff sim $(CONFIG) channel --corner tt

# Refit the shaper doublets to the ion tail
fit:
	$(PYTHON) model/tailfit.py

clean:
	rm -rf build
