# regulator model, its records and the logic testbench

MODEL_COMMON := model/model_params.sv model/regulator.sv rtl/calsar.sv
MODEL_FLAGS := --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style
MODEL_DIR ?= build/model
MODEL_PARAMS ?= model/typical.params
RECORDS := $(MODEL_DIR)/records
CALSAR_DIR ?= build/model

.PHONY: model model_records calsar_bench

model: $(MODEL_DIR)/obj_model/model $(CALSAR_DIR)/obj_calsar/calsar_bench

$(MODEL_DIR)/obj_model/model: $(MODEL_COMMON) model/model_top.sv
	@mkdir -p $(MODEL_DIR)
	verilator $(MODEL_FLAGS) --top-module model_top -Mdir $(MODEL_DIR)/obj_model -o model $^ \
	    > $(MODEL_DIR)/model_build.log 2>&1 || (cat $(MODEL_DIR)/model_build.log; exit 1)

$(CALSAR_DIR)/obj_calsar/calsar_bench: $(MODEL_COMMON) model/calsar_bench.sv
	@mkdir -p $(CALSAR_DIR)
	verilator $(MODEL_FLAGS) --top-module calsar_bench -Mdir $(CALSAR_DIR)/obj_calsar -o calsar_bench $^ \
	    > $(CALSAR_DIR)/calsar_build.log 2>&1 || (cat $(CALSAR_DIR)/calsar_build.log; exit 1)

# The logic testbench. The signoff bench calsar runs it with CALSAR_DIR in
# its own run folder, so nothing is shared with another run.
calsar_bench: $(CALSAR_DIR)/obj_calsar/calsar_bench
	$(CALSAR_DIR)/obj_calsar/calsar_bench

# Records of the model with the parameters fitted at typical. Each run
# writes its log, and a failed run stops the target.
RECORD = $(MODEL_DIR)/obj_model/model +params=$(MODEL_PARAMS)

model_records: $(MODEL_DIR)/obj_model/model $(MODEL_PARAMS)
	@mkdir -p $(RECORDS)
	@echo "== load step 0 to 50 uA and back"
	$(RECORD) +scenario=step +load_ua=50 +hold_us=40 > $(RECORDS)/step.log; \
	    status=$$?; cat $(RECORDS)/step.log; exit $$status
	@echo "== no load, 2 ms"
	$(RECORD) +scenario=regulate +load_ua=0 +settle_us=50 +window_us=2000 > $(RECORDS)/noload.log; \
	    status=$$?; cat $(RECORDS)/noload.log; exit $$status
	@echo "== 50 uA"
	$(RECORD) +scenario=regulate +load_ua=50 > $(RECORDS)/load50.log; \
	    status=$$?; cat $(RECORDS)/load50.log; exit $$status
	@echo "== trim coverage and yield"
	$(RECORD) +scenario=trim +from_mv=-30 +to_mv=30 +step_mv=0.1 +draws=10000 +sigma_mv=2.58 +unit_sigma_pct=10 \
	    > $(RECORDS)/trim.log; status=$$?; cat $(RECORDS)/trim.log; exit $$status
