# every cell that the layout scripts draw (mk/layout.mk and mk/bias.mk), and the macro
RULES_GDS ?= $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds) $(BIAS_CELLS:%=$(BIAS_LAYOUT_DIR)/%.gds) \
  $(MACRO_DIR)/bisphase_bandpass.gds

.PHONY: rules

# every drawn block, each judged on its own; one beyond its rule fails the target after all have run
rules: layout macro
	@status=0; for gds in $(RULES_GDS); do \
	  echo "== layout/rules.py $$gds"; $(PYTHON) layout/rules.py $$gds || status=1; \
	done; exit $$status
