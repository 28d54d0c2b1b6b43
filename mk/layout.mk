# ---------------------------------------------------------------------------
# layout.mk   Demodulator core layout and its picture
# ---------------------------------------------------------------------------

LAYOUT_DIR   := build/layout
DEMOD_GDS    := $(LAYOUT_DIR)/demod_core.gds
MAGIC_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PNG   := doc/demod_core_layout.png
PYTHON_EXE   ?= python3

.PHONY: layout layout-png layout-clean

layout: $(DEMOD_GDS)

$(DEMOD_GDS): layout/demod_core.tcl
	mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/demod_core.tcl $@ > $(LAYOUT_DIR)/magic.log 2>&1 \
		|| (tail -20 $(LAYOUT_DIR)/magic.log; exit 1)
	@grep -e "size" -e "DRC errors" $(LAYOUT_DIR)/magic.log
	@test -s $@

# Picture for the documents
layout-png: $(DEMOD_GDS) scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $(DEMOD_GDS) $(LAYOUT_PNG)

layout-clean:
	rm -rf $(LAYOUT_DIR)
