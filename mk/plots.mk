RINGDOWN_DAT ?= build/signoff/bisphase_bandpass/spec/ringdown/typical/ringdown/ringdown.dat
RINGDOWN_VDD ?= 1.2
MODEL_DIR ?= build/model
PLOTS_DIR := doc/plots

.PHONY: plots plot-ringdown plot-sweep plot-thd

plots: plot-ringdown plot-sweep plot-thd

plot-ringdown:
	$(PYTHON) $(PLOTS_DIR)/ringdown.py $(RINGDOWN_DAT) $(PLOTS_DIR)/ringdown.png --vdd $(RINGDOWN_VDD)

plot-sweep:
	$(PYTHON) $(PLOTS_DIR)/sweep.py $(MODEL_DIR) $(PLOTS_DIR)/sweep.png

plot-thd:
	$(PYTHON) $(PLOTS_DIR)/thd.py $(MODEL_DIR) $(PLOTS_DIR)/thd.png
