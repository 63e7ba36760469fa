MODEL_DIR := build/model
MODEL_SOURCES := model/bpf_model.sv model/bpf_run.sv
MODEL_SIMULATOR ?= verilator
MODEL_CORNERS ?= typical slow fast
MODEL_PARAMS_DIR ?= $(MODEL_DIR)/params
MODEL_RESULTS ?= $(MODEL_DIR)
MODEL_TYPICAL ?= $(MODEL_PARAMS_DIR)/typical/model.params
MODEL_THD_VPP ?= 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
MODEL_Q_SIGMA ?= $(MODEL_RESULTS)/q_sigma
MODEL_GAINS ?=
RUN_MODEL := $(PYTHON) model/run_model.py

.PHONY: model model-sweep model-thd model-q-sigma model-ota-fault

model: $(MODEL_DIR)/icarus/bpf_run.vvp $(MODEL_DIR)/verilator/bpf_run

$(MODEL_DIR)/icarus/bpf_run.vvp: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES)

# one make job, so the build stays on one core
$(MODEL_DIR)/verilator/bpf_run: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator --binary -j 1 --Mdir $(@D) --top-module bpf_run -o bpf_run $(MODEL_SOURCES) > $(@D)/build.log

model-sweep: model
	@for corner in $(MODEL_CORNERS); do \
	  $(RUN_MODEL) sweep --params $(MODEL_PARAMS_DIR)/$$corner/model.params --simulator $(MODEL_SIMULATOR) \
	    --workdir $(MODEL_RESULTS)/work/sweep_$$corner --csv $(MODEL_RESULTS)/sweep_$$corner.csv > /dev/null || exit 1; \
	  echo "wrote $(MODEL_RESULTS)/sweep_$$corner.csv"; \
	done

model-thd: model
	@for corner in $(MODEL_CORNERS); do \
	  $(RUN_MODEL) thd --params $(MODEL_PARAMS_DIR)/$$corner/model.params --simulator $(MODEL_SIMULATOR) \
	    --workdir $(MODEL_RESULTS)/work/thd_$$corner --output-vpp $(MODEL_THD_VPP) \
	    --csv $(MODEL_RESULTS)/thd_$$corner.csv || exit 1; \
	done

model-q-sigma: model
	$(RUN_MODEL) q-sigma --params $(MODEL_TYPICAL) --simulator $(MODEL_SIMULATOR) \
	  --workdir $(MODEL_RESULTS)/work/q_sigma --samples $(MODEL_Q_SIGMA) --count 30

model-ota-fault: model
	@test -n "$(MODEL_GAINS)" || { echo "model-ota-fault: give MODEL_GAINS=FILE with gain_a and gain_b" >&2; exit 1; }
	$(RUN_MODEL) ota-fault --params $(MODEL_TYPICAL) --gains $(MODEL_GAINS) \
	  --workdir $(MODEL_RESULTS)/work/ota_fault

# parameter files of the three corners, from the block benches that the ring-down also runs
.PHONY: model-params
model-params: build
	$(SIGNOFF) sim signoff/bisphase_bandpass.toml model_parameters --corner typical,slow,fast -j 3 \
	  --out $(MODEL_DIR)/params/runs
	@for corner in $(MODEL_CORNERS); do \
	  mkdir -p $(MODEL_PARAMS_DIR)/$$corner; \
	  cp $(MODEL_DIR)/params/runs/spec/model_parameters/$$corner/model.params $(MODEL_PARAMS_DIR)/$$corner/ || exit 1; \
	done
