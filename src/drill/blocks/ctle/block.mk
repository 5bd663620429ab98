# CTLE block (src/drill/blocks/ctle): benches, Monte Carlo, spec check, datasheet.
#   make ctle CODE=5 CORNER=ss [GAIN=0 RES=typ CAP=typ TEMP=27]
#   make mc N=400 [SEED=1 CORNER=tt]
#   make ctle-spec [MC_N=400]      full form: every corner, exits non-zero on a failing row
#   make ctle-datasheet            regenerates the committed datasheet from ctle-spec's results
#   make signoff                   layout: DRC, LVS, own rules, extraction, post-layout benches;
#                                  rewrites blocks/ctle/layout/signoff.md and layout.png
CODE   ?= 7
GAIN   ?= 0
CORNER ?= tt
RES    ?= typ
CAP    ?= typ
TEMP   ?= 27
N      ?= 400
SEED   ?= 1
MC_N   ?= 400
FORM   ?= short
CTLE_CORNER_ARGS = --corner "$(CORNER)" --res "$(RES)" --cap "$(CAP)" --temp "$(TEMP)"

ctle: venv
	$(VENV)/bin/drill ctle run --code "$(CODE)" --gain "$(GAIN)" $(CTLE_CORNER_ARGS)

mc: venv
	$(VENV)/bin/drill ctle mc --n "$(N)" --seed "$(SEED)" $(CTLE_CORNER_ARGS)

ctle-spec: venv
	$(VENV)/bin/drill ctle spec --form full --mc-n "$(MC_N)" --seed "$(SEED)"

ctle-datasheet: venv
	test -f build/ctle/results_full.json || $(MAKE) ctle-spec || true
	$(VENV)/bin/drill ctle datasheet

ctle-views: venv
	$(VENV)/bin/drill ctle views

.PHONY: ctle mc ctle-spec ctle-datasheet ctle-views

ctle-hand: venv
	$(PY) -m drill.blocks.ctle.characterize
.PHONY: ctle-hand

signoff: setup
	$(VENV)/bin/drill ctle signoff --commit-report --form "$(FORM)"
.PHONY: signoff
