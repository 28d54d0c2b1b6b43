# ---------------------------------------------------------------------------
# clockgen.mk   Clock generator netlist from RTL
# ---------------------------------------------------------------------------

CLOCKGEN_DIR   := build/clockgen
CLOCKGEN_JSON  := $(CLOCKGEN_DIR)/clockgen.json
CLOCKGEN_SPICE := $(CLOCKGEN_DIR)/clockgen.spice

.PHONY: clockgen clockgen-clean

clockgen: $(CLOCKGEN_SPICE)

# Synthesis
$(CLOCKGEN_JSON): rtl/clockgen.sv scripts/synth_clockgen.tcl
	mkdir -p $(CLOCKGEN_DIR)
	TMPDIR=/tmp yosys -q -l $(CLOCKGEN_DIR)/synth.log -c scripts/synth_clockgen.tcl

# Kit-cell subcircuit
$(CLOCKGEN_SPICE): $(CLOCKGEN_JSON) scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py $< -o $@

clockgen-clean:
	rm -rf $(CLOCKGEN_DIR)
