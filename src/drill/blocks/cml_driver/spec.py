"""The CML driver's specification table (spec.json) held against measured results.

The evaluation, table and console form are the CTLE's (ctle.spec): one row per statement
figure, TT, the extreme corners, the worst corner, the margin and PASS/FAIL.
"""
from __future__ import annotations

from pathlib import Path

from ..common import load_spec_table
from ..ctle.spec import Line, evaluate, failed, print_table, table  # noqa: F401
from . import design

SPEC_FILE = design.HERE / "spec.json"
STATEMENT_ROWS = ("supply", "rate", "swing", "deemphasis", "termination", "current", "saturation",
                  "area", "eye", "mismatch")
TYPICAL = "tt_typ_typ_27C"


def load_spec(path: Path | None = None) -> dict:
    return load_spec_table(path or SPEC_FILE, STATEMENT_ROWS)


def check(results: dict, extremes: list[str] | None = None) -> list[Line]:
    return evaluate(results, load_spec(), extremes)
