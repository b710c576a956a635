# ==============================================================================
# Makefile  mux8 build, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff

include mk/cosim.mk

.PHONY: all main test pytest logic-reset tables layout plots signoff crossings clean

all: cosim layout

# ------------------------------------------------------------------------------
# Main job: the whole circuit at tt, printing its figures
# ------------------------------------------------------------------------------
main: cosim layout
	$(SIGNOFF) sim signoff/mux8.toml system walk --corner tt

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: pytest logic-test

pytest:
	$(PYTHON) -m pytest -q tests

logic-reset: $(LOGIC_DIR)/reset_test.vvp
	$(VVP) -n $(LOGIC_DIR)/reset_test.vvp | tee $(LOGIC_DIR)/reset_test.log
	grep -q '^reset_value_errors = 0$$' $(LOGIC_DIR)/reset_test.log

# ------------------------------------------------------------------------------
# Layout of the drawn blocks
# ------------------------------------------------------------------------------
DRAWN := switch_bank charge_pump

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	@mkdir -p build/layout
	$(PYTHON) $< $@

# layout pictures for the documents, through the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

plots: layout
	$(KLAYOUT_PYTHON) tools/plot_layout.py build/layout/switch_bank.gds doc/switch_bank_layout.png 900
	$(KLAYOUT_PYTHON) tools/plot_layout.py build/layout/charge_pump.gds doc/charge_pump_layout.png 600

# ------------------------------------------------------------------------------
# Sign-off and tables
# ------------------------------------------------------------------------------
signoff: cosim layout
	$(SIGNOFF) run signoff/mux8.toml

tables:
	$(PYTHON) tools/sizing.py

# Block benches at the crossings of the supply, temperature and passive
# ranges, run once outside CI; every line that signoff prints is kept.
CROSSINGS := ss_high_supply ff_low_supply ss_low_passives ff_high_passives

crossings:
	@mkdir -p build/crossings
	{ echo "# crossings.txt  written by make crossings, do not edit"; \
	  for corner in $(CROSSINGS); do \
	    echo "## $$corner"; \
	    $(SIGNOFF) sim crossings/mux8_crossings.toml oscillator pump detector bank \
	      --corner $$corner --out build/crossings/$$corner 2>&1 || echo "exit status $$?"; \
	  done; } > doc/crossings.txt

clean:
	rm -rf build
