# mk/layout.mk sets LAYOUT_DIR only after this file is read, so the folder is spelt out here
BIAS_LAYOUT_DIR := build/layout
BIAS_CELLS := bias_core bias_start

.PHONY: bias-layout

layout: $(BIAS_CELLS:%=$(BIAS_LAYOUT_DIR)/%.gds)
bias-layout: $(BIAS_CELLS:%=$(BIAS_LAYOUT_DIR)/%.gds)

# one run of the script for each cell, each in a clean folder of its own
$(BIAS_CELLS:%=$(BIAS_LAYOUT_DIR)/%.gds): $(BIAS_LAYOUT_DIR)/%.gds: layout/bias.tcl
	rm -rf $(BIAS_LAYOUT_DIR)/work-$*
	mkdir -p $(BIAS_LAYOUT_DIR)/work-$*
	cd $(BIAS_LAYOUT_DIR)/work-$* && LAYOUT_CELL=$* LAYOUT_GDS=$(CURDIR)/$@ \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/bias.tcl > ../$*.log 2>&1
	test -s $@
