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

# phase-line coupling into twin nets and the clock charge per cycle, for the layout of
# ARRAY_BEFORE (drawn again from its script) beside the present one
ARRAY_BEFORE ?= a3abd07
COUPLING_DIR := build/coupling

.PHONY: array-coupling

array-coupling: layout
	rm -rf $(COUPLING_DIR)
	mkdir -p $(COUPLING_DIR)/drawn/work
	git show $(ARRAY_BEFORE):layout/sc_array.tcl > $(COUPLING_DIR)/drawn/sc_array.tcl
	cd $(COUPLING_DIR)/drawn/work && LAYOUT_GDS=$(CURDIR)/$(COUPLING_DIR)/drawn/before.gds \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../sc_array.tcl > ../before.log 2>&1
	test -s $(COUPLING_DIR)/drawn/before.gds
	$(PYTHON) layout/coupling.py before=$(COUPLING_DIR)/drawn/before.gds after=$(LAYOUT_DIR)/sc_array.gds \
	  --out $(COUPLING_DIR) > $(COUPLING_DIR)/table.md
	cat $(COUPLING_DIR)/table.md
