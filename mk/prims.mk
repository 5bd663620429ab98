# Matched primitives (issue 4): the full sign-off set with its report -> build/prims/report.md
prims: setup
	$(PY) -m drill.signoff.prims -o build/prims

.PHONY: prims
