PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all build test unit signoff ringdown ringdown-slow python-packages clean

all: build

include $(wildcard mk/*.mk)

# the benches, tests and plots import these; pip runs only when one is missing
PYTHON_PACKAGES := numpy pytest matplotlib klayout

python-packages:
	@$(PYTHON) -c "import numpy, pytest, matplotlib, klayout.db" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)

build: python-packages bpf_ctrl layout reduced macro macro-reduced model

unit: python-packages
	$(PYTHON) -m pytest -q tests

# beside the whole filter's run: the array and two blocks in one chain on one core, and the macro
# on two cores followed by the other blocks; the filter's ring-downs set the time
CORES ?= $(shell nproc)
FILTER_CORES := $(shell n=$(CORES); [ $$n -gt 5 ] && echo $$((n - 3)) || echo 2)
MACRO_CORES := $(shell n=$(CORES); [ $$n -gt 5 ] && echo 2 || echo 1)
CONFIGS := bias bisphase_bandpass clkgen cmfb macro ota sc_array
SIDE_CHAINS := sc_array:cmfb:bias macro:ota:clkgen
SIDE_CONFIGS := $(subst :, ,$(SIDE_CHAINS))

signoff: build
	@configs=$$(LC_ALL=C ls signoff/*.toml | grep -v "limits.toml$$" | sed 's|signoff/||; s|\.toml$$||' | paste -sd " "); \
	[ "$$configs" = "$(CONFIGS)" ] || \
	  { echo "signoff: the configurations are now $$configs; run each of them here"; exit 1; }; \
	mkdir -p build/logs; \
	pids=""; \
	for chain in $(SIDE_CHAINS); do \
	  ( status=0; for config in $$(echo $$chain | tr : " "); do \
	      jobs=1; [ $$config = macro ] && jobs=$(MACRO_CORES); \
	      $(SIGNOFF) run -j $$jobs signoff/$$config.toml > build/logs/signoff-$$config.log 2>&1 || status=1; \
	    done; exit $$status ) & pids="$$pids $$!"; \
	done; \
	echo "== $(SIGNOFF) run -j $(FILTER_CORES) signoff/bisphase_bandpass.toml"; \
	$(SIGNOFF) run -j $(FILTER_CORES) signoff/bisphase_bandpass.toml; status=$$?; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
	  echo "== $(SIGNOFF) run signoff/$$config.toml"; cat build/logs/signoff-$$config.log; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	[ $$status -eq 0 ]

test: build unit rules signoff

ringdown: build
	$(SIGNOFF) sim signoff/bisphase_bandpass.toml ringdown --corner typical

ringdown-slow: build
	/usr/bin/time -f "ringdown slow: %e s elapsed, %U s user" \
	  $(SIGNOFF) sim signoff/bisphase_bandpass.toml ringdown --corner slow

clean:
	rm -rf build
