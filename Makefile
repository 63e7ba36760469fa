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

build: python-packages bpf_ctrl layout reduced model

unit: python-packages
	$(PYTHON) -m pytest -q tests

# the drawn blocks' own runs take two cores beside the whole filter's, whose ring-downs set the time:
# the array on one, the other blocks one after another on the second
CORES ?= $(shell nproc)
FILTER_CORES := $(shell n=$(CORES); [ $$n -gt 3 ] && echo $$((n - 2)) || echo 2)
CONFIGS := bias bisphase_bandpass clkgen cmfb ota sc_array
BLOCK_CONFIGS := ota cmfb bias clkgen

signoff: build
	@configs=$$(LC_ALL=C ls signoff/*.toml | grep -v "limits.toml$$" | sed 's|signoff/||; s|\.toml$$||' | paste -sd " "); \
	[ "$$configs" = "$(CONFIGS)" ] || \
	  { echo "signoff: the configurations are now $$configs; run each of them here"; exit 1; }; \
	mkdir -p build/logs; \
	$(SIGNOFF) run -j 1 signoff/sc_array.toml > build/logs/signoff-sc_array.log 2>&1 & array=$$!; \
	( status=0; for config in $(BLOCK_CONFIGS); do \
	    $(SIGNOFF) run -j 1 signoff/$$config.toml > build/logs/signoff-$$config.log 2>&1 || status=1; \
	  done; exit $$status ) & blocks=$$!; \
	echo "== $(SIGNOFF) run -j $(FILTER_CORES) signoff/bisphase_bandpass.toml"; \
	$(SIGNOFF) run -j $(FILTER_CORES) signoff/bisphase_bandpass.toml; filter=$$?; \
	wait $$array; array=$$?; wait $$blocks; blocks=$$?; \
	for config in sc_array $(BLOCK_CONFIGS); do \
	  echo "== $(SIGNOFF) run -j 1 signoff/$$config.toml"; cat build/logs/signoff-$$config.log; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	[ $$filter -eq 0 ] && [ $$array -eq 0 ] && [ $$blocks -eq 0 ]

test: build unit rules signoff

ringdown: build
	$(SIGNOFF) sim signoff/bisphase_bandpass.toml ringdown --corner typical

ringdown-slow: build
	/usr/bin/time -f "ringdown slow: %e s elapsed, %U s user" \
	  $(SIGNOFF) sim signoff/bisphase_bandpass.toml ringdown --corner slow

clean:
	rm -rf build
