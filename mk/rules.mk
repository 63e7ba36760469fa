RULES_GDS ?= build/layout/sc_array.gds

.PHONY: rules

rules:
	$(PYTHON) layout/rules.py $(RULES_GDS)
