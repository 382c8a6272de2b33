# olotail make targets

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := signoff/olotail.toml signoff/olotail_dualpre.toml

.PHONY: all test unit layout signoff channel fit clean

all: test

# Run the unit tests, then every sign-off check
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Draw the dual preamplifier from the PDK's PCells
layout:
	mkdir -p build/tmp
	PYTHONDONTWRITEBYTECODE=1 TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/olotail_dualpre.py

signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Run the whole channel at the typical corner
channel: layout
	signoff sim signoff/olotail.toml channel --corner tt

# Refit the shaper doublets to the ion tail
fit:
	$(PYTHON) model/tailfit.py

clean:
	rm -rf build
