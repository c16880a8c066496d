PYTHON ?= python
CORNER ?= tt
JOBS ?=
CATRA = $(PYTHON) -m catra
JOBS_FLAG = $(if $(JOBS),-j $(JOBS),)

CI_CELLS = sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_4
# the other five cells of the brief stand in signoff/pending until their arcs are built
LIBRARY_CELLS = $(CI_CELLS)

.PHONY: test library characterise unit report clean

test: unit
	$(MAKE) characterise CELLS="$(CI_CELLS)"
	signoff run signoff/ci.toml

library:
	$(MAKE) characterise CELLS="$(LIBRARY_CELLS)"
	signoff run signoff/catra.toml

unit:
	$(PYTHON) -m pytest -q

characterise:
	$(CATRA) views --corner $(CORNER) $(CELLS)
	$(CATRA) characterise --corner $(CORNER) $(JOBS_FLAG) $(CELLS)
	$(CATRA) liberty --corner $(CORNER) $(CELLS)
	$(CATRA) gate --corner $(CORNER) $(CELLS)

report:
	$(CATRA) report --corner $(CORNER) $(CI_CELLS) --times $(sort $(wildcard reports/ci-time-*.json))

clean:
	rm -rf build
