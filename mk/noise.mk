.PHONY: noise-groups

NOISE_CORNER ?= fast
NOISE_DIR := build/signoff/bisphase_bandpass.sim.noise/spec/noise/$(NOISE_CORNER)

# shares of the ota's noise by device group, from the noise bench's own decks at one corner
noise-groups: build
	$(SIGNOFF) sim signoff/bisphase_bandpass.toml noise --corner $(NOISE_CORNER)
	$(PYTHON) benches/noise_groups.py $(NOISE_DIR)
