# Bang-bang phase detector (src/drill/blocks/bbpd): benches, Monte Carlo, spec check, datasheet.
#   make bbpd CORNER=ss [RES=typ TEMP=27]   every bench at one corner (short form), figures printed
#   make bbpd-mc N=100 [SEED=1 CORNER=tt]   sampler offset Monte Carlo, lock point spread
#   make bbpd-spec [BBPD_MC_N=100]          full form: cornerMOSlv x cornerRES x temperature,
#                                           exits non-zero on a failing row
#   make bbpd-datasheet                     regenerates the committed datasheet from bbpd-spec's results
#   make bbpd-views                         netlists, xschem symbol and schematic from params.json
#   make bbpd-hand                          the numbers behind hand_analysis.md
#   make bbpd-signoff [FORM=short|full]     layout: kit DRC, LVS (KLayout + netgen), own rules,
#                                           extraction, post-layout benches at tt and two extremes;
#                                           rewrites layout/signoff.md and layout/layout.png
CORNER ?= tt
RES    ?= typ
TEMP   ?= 27
N      ?= 400
SEED   ?= 1
BBPD_MC_N ?= 100
BBPD_CORNER_ARGS = --corner "$(CORNER)" --res "$(RES)" --temp "$(TEMP)"

bbpd: venv
	$(VENV)/bin/drill bbpd run $(BBPD_CORNER_ARGS)

bbpd-mc: venv
	$(VENV)/bin/drill bbpd mc --n "$(N)" --seed "$(SEED)" $(BBPD_CORNER_ARGS)

bbpd-spec: venv
	$(VENV)/bin/drill bbpd spec --form full --mc-n "$(BBPD_MC_N)" --seed "$(SEED)"

bbpd-datasheet: venv
	test -f build/bbpd/results_full.json || $(MAKE) bbpd-spec || true
	$(VENV)/bin/drill bbpd datasheet

bbpd-views: venv
	$(VENV)/bin/drill bbpd views

.PHONY: bbpd bbpd-mc bbpd-spec bbpd-datasheet bbpd-views

bbpd-hand: venv
	$(PY) -m drill.blocks.bbpd.characterize
	$(PY) -m drill.blocks.bbpd.characterize --what-if
.PHONY: bbpd-hand

FORM ?= short
bbpd-signoff: venv
	$(VENV)/bin/drill bbpd signoff --commit-report --form "$(FORM)"
.PHONY: bbpd-signoff
