.PHONY: noise-groups

NOISE_CORNER ?= fast
NOISE_DIR := build/signoff/bisphase_bandpass.sim.noise/spec/noise/$(NOISE_CORNER)

# shares of the ota's noise by device group, from the noise bench's own decks at one corner
# the decks simulate the schematics, array included, because the groups are found by the
# schematic's device names, which the extracted ota does not keep
noise-groups: build
	$(SIGNOFF) sim signoff/bisphase_bandpass.toml noise --corner $(NOISE_CORNER) --schematic
	$(PYTHON) benches/noise_groups.py $(NOISE_DIR)
