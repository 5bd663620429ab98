"""The CTLE specification table (spec.json) held against measured results.

For each row and check: the statement's figure, our limit, the value at typical, at each
extreme corner run, the worst over all corners run (with its corner), the margin (positive
= inside the limit) and PASS/FAIL. Rows measured later (extracted bank ratio) print LATER
with their source; they are not failures, and not passes.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..common import load_spec_table
from . import design

SPEC_FILE = design.HERE / "spec.json"
STATEMENT_ROWS = ("supply", "current", "peaking", "peak_freq", "monotonic", "offset",
                  "bank_ratio", "area")
TYPICAL = "tt_typ_typ_27C"
SCALE = {"V": (1e3, "mV"), "A": (1e3, "mA"), "Hz": (1e-9, "GHz")}


def load_spec(path: Path | None = None) -> dict:
    return load_spec_table(path or SPEC_FILE, STATEMENT_ROWS)


@dataclass
class Line:
    row: dict
    check: dict
    typical: float | None
    extremes: dict[str, float]
    worst: float | None
    worst_corner: str
    status: str                  # PASS / FAIL / LATER

    @property
    def margin(self) -> float | None:
        if self.worst is None:
            return None
        lim = self.check["limit"]
        return self.worst - lim if self.check["op"] == ">=" else lim - self.worst


def _ok(value: float, op: str, limit: float) -> bool:
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return False
    return value >= limit if op == ">=" else value <= limit


def per_corner_values(results: dict, metric: str) -> dict[str, float]:
    vals = {}
    for name, c in results["corners"].items():
        if metric in c["metrics"]:
            vals[name] = c["metrics"][metric]
    for name, m in results.get("mc", {}).items():
        if metric in m:
            vals[name] = m[metric]
    if metric in results:
        vals["estimate"] = results[metric]
    return vals


def evaluate(results: dict, spec: dict | None = None, extremes: list[str] | None = None) -> list[Line]:
    spec = spec or load_spec()
    lines = []
    for row in spec["rows"]:
        for chk in row["checks"]:
            if chk.get("later"):
                lines.append(Line(row, chk, None, {}, None, "", "LATER"))
                continue
            vals = per_corner_values(results, chk["metric"])
            if not vals:
                lines.append(Line(row, chk, None, {}, None, "no measurement", "FAIL"))
                continue
            worse = min if chk["op"] == ">=" else max
            worst_corner = worse(vals, key=lambda k: _nan_last(vals[k], chk["op"]))
            worst = vals[worst_corner]
            typ = vals.get(TYPICAL, vals.get("estimate"))
            ext = {k: vals[k] for k in (extremes or []) if k in vals}
            status = "PASS" if all(_ok(v, chk["op"], chk["limit"]) for v in vals.values()) else "FAIL"
            lines.append(Line(row, chk, typ, ext, worst, worst_corner, status))
    return lines


def _nan_last(v, op):
    # a NaN must come out as the worst value
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return -math.inf if op == ">=" else math.inf
    return v


def _fmt(v, unit: str) -> str:
    if v is None:
        return "-"
    k, u = SCALE.get(unit, (1.0, unit))
    if isinstance(v, float) and math.isinf(v):
        return "inf"
    return f"{v * k:.3g} {u}".strip()


def table(lines: list[Line], extremes: list[str]) -> list[list[str]]:
    head = ["row", "statement", "our limit", "check", "TT"] + list(extremes) + \
           ["worst (corner)", "margin", "result"]
    rows = [head]
    for ln in lines:
        u = ln.check["unit"]
        lim = f"{ln.check['op']} {_fmt(ln.check['limit'], u)}"
        if ln.status == "LATER":
            rows.append([ln.row["id"], ln.row["statement"], ln.row["limit"], lim, "-"]
                        + ["-"] * len(extremes) + [ln.row.get("source", "later"), "-", "LATER"])
            continue
        worst = f"{_fmt(ln.worst, u)} ({ln.worst_corner})"
        rows.append([ln.row["id"], ln.row["statement"], ln.row["limit"],
                     f"{ln.check['metric']} {lim}", _fmt(ln.typical, u)]
                    + [_fmt(ln.extremes.get(e), u) for e in extremes]
                    + [worst, _fmt(ln.margin, u), ln.status])
    return rows


def print_table(lines: list[Line], extremes: list[str], out) -> None:
    """Console form: one block per check (the limit texts are long)."""
    last = None
    for ln in lines:
        u = ln.check["unit"]
        if ln.row is not last:
            print(f"{ln.row['id']}: statement '{ln.row['statement']}'", file=out)
            print(f"        our limit: {ln.row['limit']}", file=out)
            if "reason" in ln.row:
                print(f"        revised because: {ln.row['reason']}", file=out)
            last = ln.row
        print(f"  [{ln.status}]", end="", file=out)
        if ln.status == "LATER":
            print(f" {ln.check['metric']} {ln.check['op']} {_fmt(ln.check['limit'], u)}: "
                  f"{ln.row.get('source', 'measured later')}", file=out)
            continue
        ext = "  ".join(f"{e}={_fmt(v, u)}" for e, v in ln.extremes.items())
        print(f" {ln.check['metric']} {ln.check['op']} {_fmt(ln.check['limit'], u)}: "
              f"TT={_fmt(ln.typical, u)}  {ext}  worst={_fmt(ln.worst, u)} ({ln.worst_corner})  "
              f"margin={_fmt(ln.margin, u)}", file=out)


def failed(lines: list[Line]) -> list[Line]:
    return [ln for ln in lines if ln.status == "FAIL"]
