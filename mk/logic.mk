# Search logic: Icarus testbenches and the d_cosim builds

LOGIC_BUILD ?= build/logic
COSIM_BUILD ?= build/cosim
LOGIC_RTL := rtl/namtick_cal.sv
LOGIC_TB := tests/logic/tb_namtick_cal.sv
LOGIC_MODEL_TB := tests/logic/tb_namtick_model.sv
LOGIC_MODEL := model/namtick_model.sv
LOGIC_MODEL_PARAMS := tests/cases/model_tt.params
IVERILOG ?= iverilog
VVP ?= vvp

# transistor run: whole.sp's search sees ready at 5 us, so its first window opens at 16 us, 1 us after the loop settles
LOGIC_RUN_PARAMS := START=7 SETTLE=4 WINDOW=4

.PHONY: cosim logic-test logic-reset logic-ready logic-wake logic-model

cosim: $(COSIM_BUILD)/namtick_cal_run.vvp $(COSIM_BUILD)/namtick_cal.vvp

# The run builds also follow this file, which holds their parameters.
$(COSIM_BUILD)/namtick_cal_run.vvp: $(LOGIC_RTL) mk/logic.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s namtick_cal $(LOGIC_RUN_PARAMS:%=-Pnamtick_cal.%) -o $@ $<

$(COSIM_BUILD)/namtick_cal.vvp: $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s namtick_cal -o $@ $<

$(LOGIC_BUILD)/tb_run.vvp: $(LOGIC_RTL) $(LOGIC_TB) mk/logic.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s tb_namtick_cal $(LOGIC_RUN_PARAMS:%=-Ptb_namtick_cal.%) -o $@ $(LOGIC_RTL) $(LOGIC_TB)

$(LOGIC_BUILD)/tb_product.vvp: $(LOGIC_RTL) $(LOGIC_TB)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s tb_namtick_cal -o $@ $^

$(LOGIC_BUILD)/tb_model.vvp: $(LOGIC_RTL) $(LOGIC_MODEL) $(LOGIC_MODEL_TB)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s tb_namtick_model -o $@ $^

logic-test: cosim
	python3 -m pytest -q tests/test_logic.py tests/test_cosim.py tests/test_measure.py

# Prints unknown_outputs for the logic bench and fails on any failed check.
logic-reset: $(LOGIC_BUILD)/tb_run.vvp
	$(VVP) -n $< +cases=reset > $(LOGIC_BUILD)/reset.log
	grep -E '^unknown_outputs = [0-9]+$$' $(LOGIC_BUILD)/reset.log
	grep -qx 'failures = 0' $(LOGIC_BUILD)/reset.log

# Prints the failures of late ready (a search released long before vdda is up) and of ready
# dropping inside a window, with and without the reference.
logic-ready: $(LOGIC_BUILD)/tb_run.vvp
	$(VVP) -n $< +cases=ready > $(LOGIC_BUILD)/ready.log
	grep -E '^failures = [0-9]+$$' $(LOGIC_BUILD)/ready.log
	grep -qE '^(PASS|FAIL): late ready: no trial before ready$$' $(LOGIC_BUILD)/ready.log
	grep -qE '^(PASS|FAIL): brown-out: search again from code' $(LOGIC_BUILD)/ready.log
	grep -qE '^(PASS|FAIL): brown-out without reference: search again from code' $(LOGIC_BUILD)/ready.log

# Prints the failures of sleep and wake: lock low from ready's fall until the wake count, code kept.
logic-wake: $(LOGIC_BUILD)/tb_run.vvp
	$(VVP) -n $< +cases=wake > $(LOGIC_BUILD)/wake.log
	grep -E '^failures = [0-9]+$$' $(LOGIC_BUILD)/wake.log
	grep -qE '^(PASS|FAIL): wake with a reference: code [0-9]+ kept' $(LOGIC_BUILD)/wake.log

# Prints the failures of the product's search against the real-number model at tt, and each
# failed check. A run that stops early prints no figure and fails.
logic-model: $(LOGIC_BUILD)/tb_model.vvp
	$(VVP) -n $< +model_params=$(LOGIC_MODEL_PARAMS) > $(LOGIC_BUILD)/model.log
	grep -E '^FAIL: ' $(LOGIC_BUILD)/model.log || true
	grep -E '^failures = [0-9]+$$' $(LOGIC_BUILD)/model.log
