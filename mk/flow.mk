# ---------------------------------------------------------------------------
# flow.mk   Clock generator through the OpenROAD flow
# ---------------------------------------------------------------------------

FLOW_DIR := build/flow

.PHONY: flow flow-clean

flow: $(PYTHON)
	$(PYTHON) -m luzpar.bench_flow $(FLOW_DIR)

flow-clean:
	rm -rf $(FLOW_DIR)
