# olotail make targets

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIGS := signoff/olotail.toml signoff/olotail_dualpre.toml

.PHONY: all test unit layout signoff channel fit crossings wake-mismatch budget mixed-passives model-records clean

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
crossings: layout
	$(call record,crossings,crossings)

# Run the wake rows over mismatch samples
wake-mismatch: layout
	$(call record,wake_mismatch,wake-mismatch)

# Print each block's gain, load drop and margins over supply, temperature and the corners
budget: layout
	$(call record,budget,budget)

# Run gain and noise with the resistors and capacitors on opposite corners
mixed-passives: layout
	$(call record,mixed_passives,mixed-passives)

# Run the model testbench at the five corners, then write its linearity and pile-up records
MODEL_RUN := build/sim/model5
MODEL_JOBS := 2
MODEL_COMMAND := signoff sim signoff/olotail.toml model model_gain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	-j $(MODEL_JOBS) --out $(MODEL_RUN)
model-records: layout
	rm -rf $(MODEL_RUN)
	$(MODEL_COMMAND); status=$$?; \
	$(PYTHON) model/records.py $(MODEL_RUN) --target "make model-records" --run-command "$(strip $(MODEL_COMMAND))" \
		--run-status $$status || status=1; exit $$status

clean:
	rm -rf build
