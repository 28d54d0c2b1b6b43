# ---------------------------------------------------------------------------
# layout.mk   Drawn cells and their pictures
# ---------------------------------------------------------------------------

LAYOUT_DIR   := build/layout
DEMOD_GDS    := $(LAYOUT_DIR)/demod_core.gds
ARRAY_GDS    := $(LAYOUT_DIR)/cap_array.gds
CHOPPER_GDS  := $(LAYOUT_DIR)/chopper_in.gds
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE   ?= python3

.PHONY: layout layout-png layout-clean

layout: $(DEMOD_GDS) $(ARRAY_GDS) $(CHOPPER_GDS)

# one Magic script for each cell, with its log beside the GDS
$(LAYOUT_DIR)/%.gds: layout/%.tcl
	mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< $@ > $(LAYOUT_DIR)/$*.log 2>&1 \
		|| (tail -20 $(LAYOUT_DIR)/$*.log; exit 1)
	@grep -e "size" -e "DRC errors" $(LAYOUT_DIR)/$*.log
	@test -s $@

# Pictures for the documents
layout-png: $(DEMOD_GDS) $(ARRAY_GDS) $(CHOPPER_GDS) scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $(DEMOD_GDS) doc/demod_core_layout.png
	$(PYTHON_EXE) scripts/plot_layout.py $(ARRAY_GDS) doc/cap_array_layout.png
	$(PYTHON_EXE) scripts/plot_layout.py $(CHOPPER_GDS) doc/chopper_in_layout.png

layout-clean:
	rm -rf $(LAYOUT_DIR)
