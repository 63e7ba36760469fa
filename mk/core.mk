.PHONY: ota-dc-crossings

PDK_ROOT ?= /opt/pdk
OTA_DC_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OTA_DC_DIR := build/ota_dc_crossings

# the signoff corners and the hot, low-supply crossings: name, process, passives, temperature, supply
OTA_DC_CROSSINGS := typical:tt:typ:27:1.2 slow:ss:wcs:-40:1.08 fast:ff:bcs:85:1.32 \
  ss_85c_1v08:ss:wcs:85:1.08 ss_bcs_85c_1v08:ss:bcs:85:1.08 \
  ff_85c_1v08:ff:bcs:85:1.08 ff_wcs_85c_1v08:ff:wcs:85:1.08

ota-dc-crossings: benches/ota_dc.sp circuit/ota.spice circuit/cmfb.spice circuit/bias_core.spice circuit/bias_start.spice
	@mkdir -p $(OTA_DC_DIR)
	@rm -f $(OTA_DC_DIR)/summary.txt
	@failed=""; \
	for crossing in $(OTA_DC_CROSSINGS); do \
	  set -- $$(echo $$crossing | tr : " "); \
	  dir=$(OTA_DC_DIR)/$$1; mkdir -p $$dir; \
	  { head -n 1 benches/ota_dc.sp; \
	    echo ".lib $(OTA_DC_MODELS)/cornerMOSlv.lib mos_$$2"; \
	    echo ".lib $(OTA_DC_MODELS)/cornerRES.lib res_$$3"; \
	    echo ".lib $(OTA_DC_MODELS)/cornerCAP.lib cap_$$3"; \
	    echo ".option seed=1 num_threads=1"; \
	    echo ".temp $$4"; \
	    echo ".param vdd=$$5"; \
	    echo ".param vcm=0.6"; \
	    for cell in ota cmfb bias_core bias_start; do echo ".include $(CURDIR)/circuit/$$cell.spice"; done; \
	    tail -n +2 benches/ota_dc.sp | grep -v "^\.include \.\./circuit/"; \
	  } > $$dir/run.sp; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$dir/; \
	  figures=""; \
	  if (cd $$dir && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ngspice -b run.sp > run.log 2>&1); then \
	    figures=$$(grep -E "^[a-z_]+ = [-+0-9.eE]+$$" $$dir/run.log | sed "s/ = /=/" | paste -sd " "); \
	  else failed="$$failed $$1"; fi; \
	  echo "$$1 $${figures:-no figure}" >> $(OTA_DC_DIR)/summary.txt; \
	done; \
	cat $(OTA_DC_DIR)/summary.txt; \
	if [ -n "$$failed" ]; then echo "ngspice failed at:$$failed" >&2; exit 1; fi
