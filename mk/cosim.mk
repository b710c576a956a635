# ==============================================================================
# cosim.mk  co-simulation image and Icarus tests of the logic
# ==============================================================================
IVERILOG   ?= iverilog
VVP        ?= vvp
NGSPICE    ?= ngspice

LOGIC_RTL  := $(wildcard rtl/*.sv)
COSIM_DIR  := build/cosim
LOGIC_DIR  := build/logic
SMOKE_DIR  := build/logic-work

.PHONY: cosim logic-test cosim-smoke

# ------------------------------------------------------------------------------
# Image loaded by d_cosim
# ------------------------------------------------------------------------------
cosim: $(COSIM_DIR)/mux8_cosim.vvp

$(COSIM_DIR)/mux8_cosim.vvp: benches/mux8_cosim.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s mux8_cosim -o $@ $^

# ------------------------------------------------------------------------------
# Icarus tests
# ------------------------------------------------------------------------------
$(LOGIC_DIR)/%.vvp: tests/logic/%.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s $* -o $@ $^

logic-test: $(LOGIC_DIR)/tb_mux8_ctrl.vvp $(LOGIC_DIR)/reset_test.vvp
	$(VVP) -n $(LOGIC_DIR)/tb_mux8_ctrl.vvp | tee $(LOGIC_DIR)/tb_mux8_ctrl.log
	$(VVP) -n $(LOGIC_DIR)/reset_test.vvp | tee $(LOGIC_DIR)/reset_test.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(LOGIC_DIR)/tb_mux8_ctrl.log
	grep -q '^reset_value_errors = 0$$' $(LOGIC_DIR)/reset_test.log
	grep -q '^reset_unknowns = 0$$' $(LOGIC_DIR)/reset_test.log

# ------------------------------------------------------------------------------
# d_cosim smoke run
# ------------------------------------------------------------------------------
# signoff replaces $ROOT and supplies vdd, so a plain run does both here.
cosim-smoke: $(COSIM_DIR)/mux8_cosim.vvp tests/cases/cosim_smoke.sp
	@mkdir -p $(SMOKE_DIR)
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > $(SMOKE_DIR)/.spiceinit
	sed -e '1a .param vdd=1.8' -e 's|$$ROOT|$(CURDIR)|g' tests/cases/cosim_smoke.sp \
	    > $(SMOKE_DIR)/cosim_smoke.sp
	cd $(SMOKE_DIR) && $(NGSPICE) -b cosim_smoke.sp > cosim_smoke.log 2>&1
	grep -E '^(cal_done_ms|held_code|cal_fail|selected_channel) = ' $(SMOKE_DIR)/cosim_smoke.log
	grep -q '^held_code = 2$$' $(SMOKE_DIR)/cosim_smoke.log
