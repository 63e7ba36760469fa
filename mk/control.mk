CONTROL_DIR ?= build/control
CONTROL_FLOW_DIR ?= build/flow

.PHONY: control control-flow

control:
	mkdir -p $(CONTROL_DIR)
	SIGNOFF_DIR=$(CONTROL_DIR) $(PYTHON) benches/control.py

control-flow:
	mkdir -p $(CONTROL_FLOW_DIR)
	/usr/bin/time -o $(CONTROL_FLOW_DIR)/time.txt -f "flow: %e s elapsed, %U s user, %S s system" \
	  flow/bpf_ctrl.sh $(CONTROL_FLOW_DIR)/bpf_ctrl > $(CONTROL_FLOW_DIR)/flow.log 2>&1
	@cat $(CONTROL_FLOW_DIR)/time.txt
	$(PYTHON) benches/flow.py --reports $(CONTROL_FLOW_DIR)/bpf_ctrl
