# ---------------------------------------------------------------------------
# logic.mk   Clock generator bench and reset test in Icarus
# ---------------------------------------------------------------------------

LOGIC_DIR := build/logic

.PHONY: logic logic-clean

# Prints the failures and unknown outputs, as the sign-off run does
logic: clockgen
	mkdir -p $(LOGIC_DIR)
	python3 -m luzpar.bench_logic

logic-clean:
	rm -rf $(LOGIC_DIR)
