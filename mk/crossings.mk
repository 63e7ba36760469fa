.PHONY: crossings crossing-ringdowns offset-corners

CROSSINGS_CONFIG ?= signoff/bisphase_bandpass.toml
CROSSINGS_DIR ?= build/crossings
CROSSINGS_JOBS ?= 2
CROSSINGS_BENCHES := ota_loop startup clkgen bpf_ctrl ratios

# name, signoff corner, temperature and supply, at the corner's own passives
CROSSINGS := slow_cold:slow:-40:1.08 \
  ff_hot_low_supply:fast:85:1.08 \
  ss_hot_low_supply:slow:85:1.08

# name, the crossing whose decks are copied, and the passives swapped into the copies
# ss with bcs passives carries the most branch current in the least supply, and ff with wcs
# passives the least gm against the largest capacitors, so both run at 85 C and 1.08 V
PASSIVE_CROSSINGS := ss_bcs_hot_low_supply:ss_hot_low_supply:bcs \
  ff_wcs_hot_low_supply:ff_hot_low_supply:wcs

crossing_post_clkgen := python3 benches/clock_timing.py clkgen clkgen.txt
crossing_post_bpf_ctrl := python3 benches/clock_timing.py release release.txt

crossings: bpf_ctrl layout
	@rm -rf $(CROSSINGS_DIR)/runs
	@mkdir -p $(CROSSINGS_DIR)/runs
	@$(MAKE) --no-print-directory ota-dc-crossings OTA_DC_DIR=$(CROSSINGS_DIR)/ota_dc > /dev/null || true
	@sed -E "s/^([a-z0-9_]+) /\1 ota_dc: /" $(CROSSINGS_DIR)/ota_dc/summary.txt > $(CROSSINGS_DIR)/summary.txt
	@for crossing in $(CROSSINGS); do \
	  set -- $$(echo $$crossing | tr : " "); \
	  out=$(CROSSINGS_DIR)/runs/$$1; \
	  echo "== $$1: $$2 corner at $$3 C and $$4 V"; \
	  $(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$2 \
	    --at temp=$$3 --at vdd=$$4 --samples 0 -j $(CROSSINGS_JOBS) --out $$out > $$out.log 2>&1; \
	  for bench in $(CROSSINGS_BENCHES); do \
	    figures=$$(grep -E "^$$bench $$2 temp=[-0-9.]+ vdd=[0-9.]+: " $$out.log | sed "s/^[^:]*: //" \
	      | grep -oE "[a-z_0-9]+=[-+0-9.eE]+" | paste -sd " "); \
	    echo "$$1 $$bench: $${figures:-no figure}" >> $(CROSSINGS_DIR)/summary.txt; \
	  done; \
	done
	@for crossing in $(PASSIVE_CROSSINGS); do \
	  set -- $$(echo $$crossing | tr : " "); \
	  echo "== $$1: decks of $$2 with $$3 passives"; \
	  for bench in $(CROSSINGS_BENCHES); do \
	    copy=$(CROSSINGS_DIR)/runs/$$1/$$bench; \
	    rm -rf $$copy; mkdir -p $$copy; \
	    cp $(CROSSINGS_DIR)/runs/$$2/spec/$$bench/*/run.sp $(CROSSINGS_DIR)/runs/$$2/spec/$$bench/*/cells.spice \
	      $(CROSSINGS_DIR)/runs/$$2/spice/.spiceinit $$copy/; \
	    sed -i -E -e "1s/(res|cap|hbt) (typ|wcs|bcs)/\1 $$3/g" -e "s/ (res|cap|hbt)_(typ|wcs|bcs)$$/ \1_$$3/" $$copy/run.sp; \
	    post=""; \
	    [ $$bench = clkgen ] && post="$(crossing_post_clkgen)"; \
	    [ $$bench = bpf_ctrl ] && post="$(crossing_post_bpf_ctrl)"; \
	    figures=""; \
	    if (cd $$copy && ngspice -b run.sp > run.log 2>&1) \
	      && { [ -z "$$post" ] || SIGNOFF_DIR=$$copy $$post >> $$copy/run.log 2>&1; }; then \
	      figures=$$(grep -E "^[a-z_0-9]+ = [-+0-9.eE]+$$" $$copy/run.log | sed "s/ = /=/" | paste -sd " "); \
	    fi; \
	    echo "$$1 $$bench: $${figures:-no figure}" >> $(CROSSINGS_DIR)/summary.txt; \
	  done; \
	done
	@cat $(CROSSINGS_DIR)/summary.txt
	@if grep -q ": no figure$$" $(CROSSINGS_DIR)/summary.txt; then \
	  echo "crossings: a bench printed no figure" >&2; exit 1; fi

crossing-ringdowns: bpf_ctrl layout
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) ringdown --corner slow,fast --at temp=85 --at vdd=1.08 \
	  -j $(CROSSINGS_JOBS) --out $(CROSSINGS_DIR)/ringdowns

# every corner runs even when one fails, and the target then fails
offset-corners:
	@status=0; \
	for corner in typical slow fast; do \
	  $(SIGNOFF) sim $(CROSSINGS_CONFIG) ota_offset --corner $$corner --samples 30 \
	    -j $(CROSSINGS_JOBS) --out $(CROSSINGS_DIR)/offset-$$corner || status=1; \
	done; \
	exit $$status
