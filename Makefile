# olotail make targets

PYTHON ?= python3
CONFIG := signoff/olotail.toml

.PHONY: all test unit signoff channel fit crossings wake-mismatch clean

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

# Run a record configuration, then write its document whatever the verdict
RECORD_JOBS := 3
define record
rm -rf build/records/$(1)
run="signoff run records/$(1).toml -j $(RECORD_JOBS) --out build/records/$(1)"; start=$$(date +%s); \
$$run; status=$$?; \
$(PYTHON) records/record.py records/$(1).toml build/records/$(1) doc/$(1).md --intro records/$(1)_intro.md \
	--target "make $(2)" --run "$$run" --status $$status --seconds $$(( $$(date +%s) - start ))
endef

# Run each block's shortest bench at the crossing corners
crossings:
	$(call record,crossings,crossings)

# Run the wake rows over mismatch samples
wake-mismatch:
	$(call record,wake_mismatch,wake-mismatch)

clean:
	rm -rf build
