# ==============================================================================
# Makefile  mux8 build, tests and sign-off
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff

include mk/cosim.mk

.PHONY: all main test pytest logic-reset tables signoff clean

all: cosim

# ------------------------------------------------------------------------------
# Main job: the whole circuit at tt, printing its figures
# ------------------------------------------------------------------------------
main: cosim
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
# Sign-off and tables
# ------------------------------------------------------------------------------
signoff: cosim
	$(SIGNOFF) run signoff/mux8.toml

tables:
	$(PYTHON) tools/sizing.py

clean:
	rm -rf build
