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

crossings: bpf_ctrl
	@rm -rf $(CROSSINGS_DIR)/runs
	@mkdir -p $(CROSSINGS_DIR)/runs
	@$(MAKE) --no-print-directory ota-dc-crossings OTA_DC_DIR=$(CROSSINGS_DIR)/ota_dc > /dev/null
	@sed -E "s/^([a-z0-9_]+) /\1 ota_dc: /" $(CROSSINGS_DIR)/ota_dc/summary.txt > $(CROSSINGS_DIR)/summary.txt
	@for crossing in $(CROSSINGS); do \
	  set -- $$(echo $$crossing | tr : " "); \
	  out=$(CROSSINGS_DIR)/runs/$$1; \
	  echo "== $$1: $$2 corner at $$3 C and $$4 V"; \
	  $(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$2 \
	    --at temp=$$3 --at vdd=$$4 --samples 0 -j $(CROSSINGS_JOBS) --out $$out > $$out.log 2>&1; \
	  for bench in $(CROSSINGS_BENCHES); do \
	    line=$$(grep -E "^$$bench $$2 temp=[-0-9.]+ vdd=[0-9.]+: " $$out.log | sed "s/^[a-z_]* [^:]*: //"); \
	    echo "$$1 $$bench: $${line:-no figure}" >> $(CROSSINGS_DIR)/summary.txt; \
	  done; \
	done
	@for crossing in $(PASSIVE_CROSSINGS); do \
	  set -- $$(echo $$crossing | tr : " "); \
	  echo "== $$1: decks of $$2 with $$3 passives"; \
	  for bench in $(CROSSINGS_BENCHES); do \
	    copy=$(CROSSINGS_DIR)/runs/$$1/$$bench; \
	    rm -rf $$copy; mkdir -p $$copy; \
	    cp $(CROSSINGS_DIR)/runs/$$2/spec/$$bench/*/run.sp $(CROSSINGS_DIR)/runs/$$2/spec/$$bench/*/cells.spice $$copy/; \
	    sed -i -E "s/ (res|cap|hbt)_(typ|wcs|bcs)$$/ \1_$$3/" $$copy/run.sp; \
	    (cd $$copy && ngspice -b run.sp > run.log 2>&1); \
	    post=""; \
	    [ $$bench = clkgen ] && post="$(crossing_post_clkgen)"; \
	    [ $$bench = bpf_ctrl ] && post="$(crossing_post_bpf_ctrl)"; \
	    if [ -n "$$post" ]; then SIGNOFF_DIR=$$copy $$post >> $$copy/run.log 2>&1; fi; \
	    figures=$$(grep -E "^[a-z_0-9]+ = [-+0-9.eE]+$$" $$copy/run.log | sed "s/ = /=/" | paste -sd " "); \
	    echo "$$1 $$bench: $${figures:-no figure}" >> $(CROSSINGS_DIR)/summary.txt; \
	  done; \
	done
	@cat $(CROSSINGS_DIR)/summary.txt

crossing-ringdowns: bpf_ctrl
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) ringdown --corner slow,fast --at temp=85 --at vdd=1.08 \
	  -j $(CROSSINGS_JOBS) --out $(CROSSINGS_DIR)/ringdowns

offset-corners:
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) ota_offset --corner slow --samples 30 \
	  -j $(CROSSINGS_JOBS) --out $(CROSSINGS_DIR)/offset-slow
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) ota_offset --corner fast --samples 30 \
	  -j $(CROSSINGS_JOBS) --out $(CROSSINGS_DIR)/offset-fast
