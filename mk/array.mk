ARRAY_CONFIG ?= signoff/bisphase_bandpass.toml

.PHONY: sc_array sc_array-test sc_array-check

sc_array:
	python3 circuit/sc_array.py -o circuit/sc_array.spice

sc_array-test:
	python3 -m pytest -q tests/test_sc_array.py

# ratios with 30 mismatch samples at typical, and once at each corner
sc_array-check: sc_array-test
	signoff sim $(ARRAY_CONFIG) ratios --corner typical --samples 30 -j 2 --out build/signoff/ratios-check
	signoff sim $(ARRAY_CONFIG) ratios --corner typical,slow,fast --samples 0 -j 2 --out build/signoff/ratios-corners
