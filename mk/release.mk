# Release gate (issue 10): refuses while signoff/open-figures.toml holds a row (rows printed),
# or without a pyproject version, its CHANGELOG.md entry and the generated datasheets.
OPEN_FIGURES ?= signoff/open-figures.toml
release-gate:
	PYTHONPATH=src $(PYTHON3) -m drill.signoff.release --list $(OPEN_FIGURES)

release: release-gate setup
	$(PY) -m pip wheel -q --no-deps -w build/dist .
	@echo "wheel in build/dist"

.PHONY: release release-gate
