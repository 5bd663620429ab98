"""What every block folder shares: its parameter what-ifs, its specification table's loader
and its datasheet's table and picture helpers (one copy, the blocks call these)."""
from __future__ import annotations

import copy
import io
import json
from pathlib import Path

from ..errors import DrillError


def with_entry(p: dict, path: str, value, what: str) -> dict:
    """A copy of parameter set `p` with one entry changed ('cap_bank.ratios.2' = 2): planted
    faults and what-ifs; `what` names the block in the error. The caller validates."""
    q = copy.deepcopy(p)
    node, keys = q, path.split(".")
    for k in keys[:-1]:
        node = node[int(k)] if isinstance(node, list) else node[k]
    last = keys[-1]
    if isinstance(node, list):
        node[int(last)] = value
    elif last not in node:
        raise DrillError(f"{what} parameters: no entry {path!r}")
    else:
        node[last] = value
    return q


def load_spec_table(path: Path, statement_rows, need_proposed: bool = False) -> dict:
    """A block's spec.json: every statement row kept, a revised limit with its written
    reason (and, if asked, the proposed figure beside it)."""
    p = Path(path)
    try:
        spec = json.loads(p.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise DrillError(f"cannot read spec table {p}: {e}") from None
    ids = [r["id"] for r in spec["rows"]]
    missing = [r for r in statement_rows if r not in ids]
    if missing:
        raise DrillError(f"spec table drops statement rows: {', '.join(missing)}")
    for r in spec["rows"]:
        if need_proposed and r.get("revised") and not (r.get("reason") and r.get("proposed")):
            raise DrillError(f"spec row {r['id']}: a revised limit needs its written reason "
                             "and the proposed figure beside it")
        if r.get("revised") and not r.get("reason"):
            raise DrillError(f"spec row {r['id']}: a revised limit needs its written reason")
    return spec


def png(fig, dpi: int = 80) -> bytes:
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=dpi)
    return buf.getvalue()


def md_table(rows: list[list[str]]) -> str:
    esc = [[str(c).replace("|", "\\|") for c in r] for r in rows]
    lines = ["| " + " | ".join(esc[0]) + " |", "|" + "---|" * len(esc[0])]
    lines += ["| " + " | ".join(r) + " |" for r in esc[1:]]
    return "\n".join(lines)
