MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_DIR := build/layout

.PHONY: layout layout-png

# one script for each block of one cell; the bias draws two cells (mk/bias.mk)
LAYOUT_CELLS := sc_array ota cmfb clkgen

# magic runs in a clean folder so that no stale .mag file shadows a generated cell
layout: $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

$(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds): $(LAYOUT_DIR)/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf $(LAYOUT_DIR)/$*-work
	mkdir -p $(LAYOUT_DIR)/$*-work
	cd $(LAYOUT_DIR)/$*-work && LAYOUT_GDS=$(CURDIR)/$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > ../$*.log 2>&1
	test -s $@

# each block's picture, from the GDS that its script draws
LAYOUT_PNGS := $(foreach cell,$(LAYOUT_CELLS),$(cell):$(cell)) $(foreach cell,$(BIAS_CELLS),$(cell):bias)

layout-png: layout
	@for item in $(LAYOUT_PNGS); do \
	  cell=$${item%%:*}; script=$${item##*:}; \
	  echo "$(KLAYOUT_PYTHON) layout/plot.py $(LAYOUT_DIR)/$$cell.gds doc/$${cell}_layout.png layout/$$script.tcl"; \
	  $(KLAYOUT_PYTHON) layout/plot.py $(LAYOUT_DIR)/$$cell.gds doc/$${cell}_layout.png layout/$$script.tcl || exit 1; \
	done
