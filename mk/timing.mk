STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
TIMING_CONFIG ?= signoff/bisphase_bandpass.toml

.PHONY: bpf_ctrl clkgen-check bpf_ctrl-check

bpf_ctrl: build/bpf_ctrl/bpf_ctrl.spice

build/bpf_ctrl/bpf_ctrl.json: rtl/bpf_ctrl.sv rtl/bpf_ctrl.tcl
	mkdir -p build/bpf_ctrl
	yosys -q -l build/bpf_ctrl/yosys.log -c rtl/bpf_ctrl.tcl

build/bpf_ctrl/bpf_ctrl.spice: build/bpf_ctrl/bpf_ctrl.json rtl/bpf_ctrl_spice.py
	python3 rtl/bpf_ctrl_spice.py $< $(STDCELL_SPICE) $@

clkgen-check:
	python3 -m pytest -q tests/test_clock_timing.py
	signoff sim $(TIMING_CONFIG) clkgen --corner typical,slow,fast -j 2 --out build/signoff/clkgen-check

bpf_ctrl-check: bpf_ctrl
	signoff sim $(TIMING_CONFIG) bpf_ctrl --corner typical,slow,fast -j 2 --out build/signoff/bpf_ctrl-check
