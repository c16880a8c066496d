PYTHON_BASE ?= python3.11
VENV = .venv
PYTHON ?= $(VENV)/bin/python
CORNER ?= tt
JOBS ?=
CATRA = $(PYTHON) -m catra
JOBS_FLAG = $(if $(JOBS),-j $(JOBS),)
SIGNOFF = signoff run -D python=$(PYTHON)

# Only our own .venv is made and kept up to date. An interpreter given as PYTHON is taken as it is.
SETUP = $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/.installed)

CI_CELLS = sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_4
# the constraint tables that make test measures of the CI sample; make library measures every one
CI_TABLES = .ci/constraint-tables
# the other three cells of the brief stand in signoff/pending until their arcs are built
LIBRARY_CELLS = $(CI_CELLS) sky130_fd_sc_hd__dlxtn_2 sky130_fd_sc_hd__sdlclkp_2
# the signoff configuration whose reference table the gate reads, and the gate's record of it
CONFIGURATION ?= ci
KIT_TYPES = build/tables/$(CORNER)/kit-types.json
# equivalence and playback need no characterisation, so they run on every cell of the study
MODEL_CELLS = sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__sdlclkp_2 sky130_fd_sc_hd__dlxtp_1 \
              sky130_fd_sc_hd__dlxtn_2 sky130_fd_sc_hd__sdfxtp_4 sky130_fd_sc_hd__sedfxtp_1

.PHONY: test library models characterise unit report library-report equivalence-report predictions-report \
        calibration-report cost-report step-report history-report extraction-report library-sample clean

test: unit
	$(MAKE) models CELLS="$(MODEL_CELLS)"
	$(MAKE) characterise CELLS="$(CI_CELLS)" TABLE_LIST=$(CI_TABLES) CONFIGURATION=ci
	$(SIGNOFF) signoff/ci.toml

library: $(SETUP)
	$(MAKE) models CELLS="$(MODEL_CELLS)"
	$(MAKE) characterise CELLS="$(LIBRARY_CELLS)" CONFIGURATION=catra
	$(SIGNOFF) signoff/catra.toml
	$(CATRA) summary --corner $(CORNER) --leave-out $(KIT_TYPES) $(LIBRARY_CELLS)

models: $(SETUP)
	$(CATRA) views --corner $(CORNER) $(CELLS)
	$(CATRA) calibrate --corner $(CORNER)
	$(CATRA) equivalence --corner $(CORNER) $(JOBS_FLAG) $(CELLS)
	$(CATRA) predictions $(CELLS)

unit: $(SETUP)
	$(PYTHON) -m pytest -q

# The Liberty is written of every cell, signoff's reference check sets our entries beside the kit's, and the gate leaves
# out whole each cell whose own median misses on an arc type that misses; the Liberty is then written again without them.
characterise: $(SETUP)
	$(CATRA) views --corner $(CORNER) $(CELLS)
	$(CATRA) characterise --corner $(CORNER) $(JOBS_FLAG) $(if $(TABLE_LIST),--constraint-tables $(TABLE_LIST),) $(CELLS)
	$(CATRA) liberty --corner $(CORNER) $(CELLS)
	$(SIGNOFF) signoff/$(CONFIGURATION).toml --only reference
	$(CATRA) gate --corner $(CORNER) --configuration $(CONFIGURATION) --kit-types $(KIT_TYPES) $(CELLS)
	$(CATRA) liberty --corner $(CORNER) --leave-out $(KIT_TYPES) $(CELLS)

report: $(SETUP)
	$(CATRA) report --corner $(CORNER) $(CI_CELLS) --times $(sort $(wildcard reports/ci-time-*.json))

library-report: $(SETUP)
	$(CATRA) library-report --corner $(CORNER) $(LIBRARY_CELLS)

# the Liberty and Verilog view of sdlclkp_2 alone, written from the tables of the last make library into
# tests/cases/library, where tests/test_library_points.py reads them
library-sample: $(SETUP)
	$(CATRA) liberty --corner $(CORNER) --out tests/cases/library sky130_fd_sc_hd__sdlclkp_2

equivalence-report: $(SETUP)
	$(CATRA) equivalence-report $(MODEL_CELLS)

predictions-report: $(SETUP)
	$(CATRA) predictions-report $(MODEL_CELLS)

calibration-report: $(SETUP)
	$(CATRA) calibration-report --corner $(CORNER)

cost-report: $(SETUP)
	$(CATRA) cost --corner $(CORNER)

history-report: $(SETUP)
	$(CATRA) history --corner $(CORNER) $(JOBS_FLAG) $(CI_CELLS)

# the extracted netlist of the kit's layout, beside the plain one, for one latch
extraction-report: $(SETUP)
	signoff extract signoff/ci.toml sky130_fd_sc_hd__dlxtp_1
	$(CATRA) extraction --corner $(CORNER) $(JOBS_FLAG) sky130_fd_sc_hd__dlxtp_1

step-report: $(SETUP)
	$(CATRA) steps --corner $(CORNER) $(JOBS_FLAG) $(CI_CELLS)

clean:
	rm -rf build

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	@if [ ! -x $(VENV)/bin/python ]; then \
	    base=$$($(PYTHON_BASE) -c 'import sys; assert sys.version_info[:2] == (3, 11); print(sys.executable)' 2>/dev/null) \
	        || { echo "making $(VENV) needs Python 3.11, and $(PYTHON_BASE) is absent or another version (PYTHON_BASE names the interpreter)" >&2; exit 1; }; \
	    echo "making $(VENV) with $$base"; \
	    "$$base" -m venv $(VENV); \
	fi
	@$(VENV)/bin/python -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' \
	    || { echo "$(VENV) is not Python 3.11; remove it and run make again" >&2; exit 1; }
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -e ".[test]"
	@touch $@
