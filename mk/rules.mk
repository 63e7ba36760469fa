RULES_GDS ?= $(addprefix build/layout/,sc_array.gds ota.gds cmfb.gds bias_core.gds bias_start.gds clkgen.gds)

.PHONY: rules

# every drawn block, each judged on its own; one beyond its rule fails the target after all have run
rules: layout
	@status=0; for gds in $(RULES_GDS); do \
	  echo "== layout/rules.py $$gds"; $(PYTHON) layout/rules.py $$gds || status=1; \
	done; exit $$status
