# drill-cells: every set-up step a fresh machine needs is a target here.
SHELL := /bin/bash
.DEFAULT_GOAL := help

PYTHON3    ?= python3
PYTHON312  ?= $(firstword $(wildcard /root/.pyenv/versions/3.12.*/bin/python3.12) $(shell command -v python3.12))
VENV       := .venv
PY         := $(VENV)/bin/python
KPEX_VENV  := .venv-kpex
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PATH := $(CURDIR)/$(VENV)/bin:$(CURDIR)/$(KPEX_VENV)/bin:$(PATH)
# keep BLAS single-threaded: parallelism comes from independent jobs
export OMP_NUM_THREADS := 1

help:
	@echo "make ctle CODE=5 CORNER=ss   CTLE benches at one code/corner; make mc N=400; make ctle-spec"
	@echo "make signoff          CTLE layout: DRC, LVS, own rules, extraction, post-layout -> blocks/ctle/layout/signoff.md"
	@echo "make driver CODE=n CORNER=c   CML driver benches; make driver-spec; make driver-link; make driver-datasheet"
	@echo "make capbank          the statement's example capacitor bank -> build/"
	@echo "make capbank-signoff  DRC, LVS, extracted ratios, placement quality of the issue-3 and issue-11 banks -> src/drill/gen/capbank/signoff.md"
	@echo "make test             all tests (what CI runs)"
	@echo "make bench-signoff    stage times of the one sign-off flow (CPUS=0,1 to pin 2 cores)"
	@echo "make release          release gate: empty open-figures list, CHANGELOG entry, datasheets"
	@echo "make pcells           export the kit PCell cores the generators use -> build/pcells/"
	@echo "make venv kpex        set up the Python environments"

$(VENV)/.installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@
venv: $(VENV)/.installed

# klayout-pex needs Python 3.12 and brings its own klayout wheel: its own venv
$(KPEX_VENV)/.installed:
	@test -n "$(PYTHON312)" || { echo "error: klayout-pex needs python3.12 (pyenv 3.12.1 on this machine kind)"; exit 1; }
	$(PYTHON312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q klayout-pex==0.6.12
	touch $@
kpex: $(KPEX_VENV)/.installed

setup: venv kpex

pcells: venv
	$(PY) -m drill.pcell.export --default-set

capbank: setup
	$(VENV)/bin/drill capbank --ratios 1.2,5.8,7,7,8 --unit cmim_u1 -o build/capbank.gds

capbank-signoff: setup
	$(PY) -m drill.signoff.capbank --field --out build/capbank_signoff --md src/drill/gen/capbank/signoff.md

test: setup
	$(PY) -m pytest -q -p no:cacheprovider -n auto $(PYTEST_ARGS)

clean:
	rm -rf build

include $(wildcard mk/*.mk src/drill/blocks/*/block.mk)

.PHONY: help venv kpex setup pcells capbank capbank-signoff test clean
