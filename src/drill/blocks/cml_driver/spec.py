"""The CML driver's specification table (spec.json) held against measured results.

The evaluation, table and console form are the CTLE's (ctle.spec): one row per statement
figure, TT, the extreme corners, the worst corner, the margin and PASS/FAIL.
"""
from __future__ import annotations

import json
from pathlib import Path

from ...errors import DrillError
from ..ctle.spec import Line, evaluate, failed, print_table, table  # noqa: F401
from . import design

SPEC_FILE = design.HERE / "spec.json"
STATEMENT_ROWS = ("supply", "rate", "swing", "deemphasis", "termination", "current", "saturation",
                  "area", "eye", "mismatch")
TYPICAL = "tt_typ_typ_27C"


def load_spec(path: Path | None = None) -> dict:
    p = Path(path or SPEC_FILE)
    try:
        spec = json.loads(p.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise DrillError(f"cannot read spec table {p}: {e}") from None
    ids = [r["id"] for r in spec["rows"]]
    missing = [r for r in STATEMENT_ROWS if r not in ids]
    if missing:
        raise DrillError(f"spec table drops statement rows: {', '.join(missing)}")
    for r in spec["rows"]:
        if r.get("revised") and not r.get("reason"):
            raise DrillError(f"spec row {r['id']}: a revised limit needs its written reason")
    return spec


def check(results: dict, extremes: list[str] | None = None) -> list[Line]:
    return evaluate(results, load_spec(), extremes)
