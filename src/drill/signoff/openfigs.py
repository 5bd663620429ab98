"""The one list of figures not yet met (signoff/open-figures.toml).

A test holds its measured figures against the list with `hold(block, measured)`:
a failing figure that is not listed is a problem, and so is a listed figure that now
passes (its row must be removed). Rows of figures the caller did not measure are left
alone. `python -m drill.signoff.openfigs` prints the list as a table with its row count
(CI prints it at the end of every run); `--check-empty` exits 1 while it has rows.
"""
from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
LIST = ROOT / "signoff" / "open-figures.toml"
FIELDS = ("block", "figure", "corner", "limit", "measured", "why")


@dataclass(frozen=True)
class Row:
    block: str
    figure: str
    corner: str
    limit: str
    measured: float | str
    why: str

    @property
    def key(self) -> tuple[str, str, str]:
        return self.block, self.figure, self.corner


@dataclass(frozen=True)
class Measured:
    """One figure as a bench measured it, and whether it met its limit."""
    figure: str
    corner: str
    value: float
    passed: bool


def load(path: Path = LIST) -> list[Row]:
    data = tomllib.loads(path.read_text()) if path.exists() else {}
    rows = []
    for i, r in enumerate(data.get("row", [])):
        missing = [f for f in FIELDS if f not in r]
        if missing or set(r) - set(FIELDS):
            raise ValueError(f"{path.name} row {i + 1}: fields must be exactly {FIELDS}")
        rows.append(Row(**{f: r[f] for f in FIELDS}))
    keys = [r.key for r in rows]
    dup = {k for k in keys if keys.count(k) > 1}
    if dup:
        raise ValueError(f"{path.name}: duplicate rows {sorted(dup)}")
    return rows


def hold(block: str, measured: list[Measured], rows: list[Row] | None = None) -> list[str]:
    """Problems of `measured` against the list: unlisted failures and listed passes."""
    listed = {r.key: r for r in (load() if rows is None else rows)}
    problems = []
    for m in measured:
        row = listed.get((block, m.figure, m.corner))
        if not m.passed and row is None:
            problems.append(f"{block} {m.figure} @ {m.corner} = {m.value:.4g} fails its limit "
                            f"and is not on {LIST.name}")
        elif m.passed and row is not None:
            problems.append(f"{block} {m.figure} @ {m.corner} = {m.value:.4g} now passes: "
                            f"remove its row from {LIST.name}")
    return problems


def table(rows: list[Row]) -> str:
    head = ("block", "figure", "corner", "limit", "measured", "why")
    body = [(r.block, r.figure, r.corner, r.limit,
             f"{r.measured:.4g}" if isinstance(r.measured, float) else str(r.measured), r.why)
            for r in rows]
    w = [max(len(str(x[i])) for x in [head, *body]) for i in range(len(head) - 1)]
    line = lambda x: "  ".join(str(c).ljust(n) for c, n in zip(x, w)) + "  " + x[-1]
    return "\n".join([line(head), *map(line, body), f"open figures: {len(rows)} row(s)"])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m drill.signoff.openfigs", description=__doc__)
    ap.add_argument("--check-empty", action="store_true", help="exit 1 while the list has rows")
    a = ap.parse_args(argv)
    rows = load()
    print(table(rows))
    return 1 if a.check_empty and rows else 0


if __name__ == "__main__":
    sys.exit(main())
