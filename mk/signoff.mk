# One sign-off flow (drill.signoff): a set or cell by name, and the stage times of the sets.
#   make signoff-set NAME=prims        -> build/signoff/<NAME>/report.md + report.json
#   make bench-signoff [SETS=capbank,prims,ctle,cml_driver,bbpd] [CPUS=0,1]
SETS ?= capbank,prims,ctle,cml_driver,bbpd
bench-signoff: setup
	$(if $(CPUS),taskset -c $(CPUS)) $(PY) -m drill.signoff.bench --sets $(SETS) $(foreach b,ctle cml_driver bbpd,--register drill.blocks.$(b).signoff_cells)

signoff-set: setup
	$(VENV)/bin/drill signoff $(NAME)

.PHONY: bench-signoff signoff-set
