# CML driver block (src/drill/blocks/cml_driver): benches, link bench, spec check, datasheet.
#   make driver CODE=n CORNER=c [RES=typ TEMP=27]   benches at one de-emphasis code and corner
#   make driver-link [CTLE_NETLIST=build/ctle/signoff/ctle_pex.spice]
#   make driver-spec [DRIVER_MC_N=100]              full form; exits non-zero on a failing row
#   make driver-datasheet                           regenerates datasheet/ from driver-spec's results
#   make driver-views                               netlists, xschem symbol and schematic
#   make driver-signoff                             layout: kit DRC, LVS (both tools), own rules,
#                                                   electromigration, extraction, post-layout benches
#                                                   at typical and two extreme corners; rewrites
#                                                   blocks/cml_driver/layout/signoff.md and layout.png
DRIVER_MC_N ?= 100
CTLE_NETLIST ?=
DRIVER_CTLE_ARG = $(if $(CTLE_NETLIST),--ctle "$(CTLE_NETLIST)",)

driver: venv
	$(VENV)/bin/drill driver run --code "$(CODE)" --corner "$(CORNER)" --res "$(RES)" --temp "$(TEMP)"

driver-link: venv
	$(VENV)/bin/drill driver link --full $(DRIVER_CTLE_ARG)

driver-spec: venv
	$(VENV)/bin/drill driver spec --form full --mc-n "$(DRIVER_MC_N)" --seed "$(SEED)" $(DRIVER_CTLE_ARG)

driver-datasheet: venv
	test -f build/cml_driver/results_full.json || $(MAKE) driver-spec || true
	$(VENV)/bin/drill driver datasheet

driver-views: venv
	$(VENV)/bin/drill driver views

driver-signoff: setup
	DRILL_JOBS=$${DRILL_JOBS:-3} $(VENV)/bin/drill driver signoff --commit-report

.PHONY: driver driver-link driver-spec driver-datasheet driver-views driver-signoff
