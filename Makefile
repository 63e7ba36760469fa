PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test unit signoff ringdown ringdown-slow clean

all: build

include $(wildcard mk/*.mk)

build: bpf_ctrl layout

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending

test: build unit rules signoff

ringdown: build
	$(SIGNOFF) sim signoff/bisphase_bandpass.toml ringdown --corner typical

ringdown-slow: build
	/usr/bin/time -f "ringdown slow: %e s elapsed, %U s user" \
	  $(SIGNOFF) sim signoff/bisphase_bandpass.toml ringdown --corner slow

clean:
	rm -rf build
