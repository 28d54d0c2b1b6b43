# ----------------------------------------------------------------------------
# Makefile   Luzpar channel build, tests and sign-off
# ----------------------------------------------------------------------------

VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# benches call python3 -m luzpar..., which must find numpy and scipy
export PATH := $(abspath $(VENV))/bin:$(PATH)

# a value single-quoted for the shell, so that a run name may hold any quote
quote = '$(subst ','\'',$(1))'

.PHONY: all channel test pytest signoff crossings records thd-curve openinput-mismatch cpu-parts cm-modulation plots clean

all: clockgen layout

include mk/clockgen.mk
include mk/layout.mk
include mk/logic.mk
include mk/flow.mk

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

channel: all $(PYTHON)
	signoff sim signoff/luzpar.toml channel --corner tt

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: all $(PYTHON)
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

# ----------------------------------------------------------------------------
# Longer runs, outside CI
# ----------------------------------------------------------------------------

# block testbenches at the range crossings, recorded in crossings/record.md
crossings: all $(PYTHON)
	python3 scripts/crossings.py -j 3

# model records at each corner, in records/
records: all $(PYTHON)
	python3 scripts/model_records.py

# channel THD against amplitude at tt, each run trimmed by the production
# procedure, in records/, two runs at once
thd-curve: all $(PYTHON)
	python3 scripts/thd_curve.py -j 2

# open-input loop gain over 10 mismatch samples at tt, in records/
openinput-mismatch: all $(PYTHON)
	python3 scripts/openinput_mismatch.py -j 3

# channel CPU time with one part made ideal in each copy, in records/
cpu-parts: all $(PYTHON)
	signoff sim signoff/luzpar.toml openinput --corner tt --out build/cpu_source
	python3 scripts/cpu_parts.py build/cpu_source/spec/openinput/tt -j 3 --ms 4

# sidebands of a 1 mVpp 100 Hz tone under 100 mVpp of 50 Hz common mode, at
# tt and the rejection bench's code, in records/, two runs at once
cm-modulation: all $(PYTHON)
	python3 scripts/cm_modulation.py

# datasheet curves from records/; SIGNOFF_RUN names a sign-off run folder
# (build/signoff/luzpar) whose codes bench gives the transistor points, and
# RUN_NAME says which run that was
plots: $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	RUN_NAME=$(call quote,$(RUN_NAME)) $(PYTHON) scripts/plot_datasheet.py $(if $(SIGNOFF_RUN),--signoff $(SIGNOFF_RUN) --name "$$RUN_NAME")

clean: clockgen-clean layout-clean logic-clean flow-clean
	rm -rf build/signoff
