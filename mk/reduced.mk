# the whole-filter testbenches simulate each drawn block's extraction with its fingers merged;
# each block's own configuration extracts it and keeps Magic's netlist for its own rows
REDUCED_DIR := build/reduced
REDUCED_SOURCES := ota:ota cmfb:cmfb bias:bias_core bias:bias_start clkgen:clkgen sc_array:sc_array

.PHONY: reduced

reduced: layout
	mkdir -p $(REDUCED_DIR)
	@set -e; for item in $(REDUCED_SOURCES); do \
	  config=$${item%%:*}; cell=$${item##*:}; \
	  echo "$(SIGNOFF) extract signoff/$$config.toml $$cell"; \
	  $(SIGNOFF) extract signoff/$$config.toml $$cell > $(REDUCED_DIR)/$$cell.log 2>&1 || \
	    { cat $(REDUCED_DIR)/$$cell.log; exit 1; }; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice > $(REDUCED_DIR)/$$cell.tmp; \
	  mv $(REDUCED_DIR)/$$cell.tmp $(REDUCED_DIR)/$$cell.spice; \
	done
