"""The BBPD specification table (spec.json) held against measured results, through the
CTLE's evaluator (drill.blocks.ctle.spec: per check the value at typical, at each extreme,
the worst with its corner, the margin and PASS/FAIL)."""
from __future__ import annotations

from pathlib import Path

from ..common import load_spec_table
from ..ctle.spec import (TYPICAL, _ok, evaluate, failed, per_corner_values,  # noqa: F401
                         print_table, table)
from ...signoff.openfigs import Measured
from . import design

SPEC_FILE = design.HERE / "spec.json"
STATEMENT_ROWS = ("supply", "rate", "tau", "metastability", "sensitivity", "offset",
                  "pd_characteristic", "current", "area")


def load_spec(path: Path | None = None) -> dict:
    return load_spec_table(path or SPEC_FILE, STATEMENT_ROWS, need_proposed=True)


def check(results: dict, extremes: list[str], spec: dict | None = None):
    return evaluate(results, spec or load_spec(), extremes=extremes)


def passes(value, chk: dict) -> bool:
    return _ok(value, chk["op"], chk["limit"])


def measured(results: dict, lines) -> list[Measured]:
    """Every check at every corner it was measured at (and the estimate), each with its own
    pass/fail: what tests hold against signoff/open-figures.toml."""
    out = []
    for ln in lines:
        for corner, v in per_corner_values(results, ln.check["metric"]).items():
            out.append(Measured(ln.check["metric"], corner, float(v), passes(v, ln.check)))
    return out
