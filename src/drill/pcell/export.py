"""Kit PCell cores (nmos, pmos, rppd, cmim, ptap1, ntap1, ...) exported per cell.

The kit's SG13_dev library is run under `klayout -zz`, never copied: each requested
parameter set becomes one flat cell in build/pcells/<name>.gds, cached by its parameters.
"""
from __future__ import annotations

import argparse
import fcntl
import json
import os
import re
import subprocess
import tempfile
from pathlib import Path

from ..errors import DrillError
from ..files import build_dir
from ..tech import env

SCRIPT = Path(__file__).with_name("klayout_export.py")
KNOWN = {"nmos", "pmos", "rppd", "rhigh", "rsil", "cmim", "ptap1", "ntap1", "via_stack"}


def cell_name(pcell: str, params: dict[str, str]) -> str:
    """A readable name that encodes every parameter: equal names mean equal cells."""
    parts = [pcell] + [f"{k}{v}" for k, v in sorted(params.items())]
    return re.sub(r"[^A-Za-z0-9]", "_", "_".join(parts).replace(".", "p"))


def export(requests: list[tuple[str, dict[str, str]]], out_dir: Path | None = None) -> list[Path]:
    """GDS path for each (pcell, params); runs klayout once for all that are not cached."""
    out_dir = Path(out_dir or build_dir() / "pcells")
    out_dir.mkdir(parents=True, exist_ok=True)
    # One export at a time per build folder, so parallel tests do not repeat the work.
    with open(out_dir / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _export_locked(requests, out_dir)


def _export_locked(requests, out_dir: Path) -> list[Path]:
    paths, todo = [], []
    for pcell, params in requests:
        if pcell not in KNOWN:
            raise DrillError(f"unknown kit PCell {pcell!r} (known: {', '.join(sorted(KNOWN))})")
        params = {k: str(v) for k, v in params.items()}
        name = cell_name(pcell, params)
        path = out_dir / f"{name}.gds"
        paths.append(path)
        if not path.exists() and all(t["out"] != str(path) for t in todo):
            todo.append({"pcell": pcell, "params": params, "name": name, "out": str(path)})
    if todo:
        e = env()
        e["DRILL_PCELL_REQ"] = json.dumps(todo)
        # The kit's PCell library writes preprocessed modules to a fixed name in the temp
        # folder; two klayout runs sharing it lose SG13_dev ("no PCell nmos"). Own TMPDIR.
        with tempfile.TemporaryDirectory(prefix="drill-pcell-") as tmp:
            e["TMPDIR"] = tmp
            r = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], env=e,
                               capture_output=True, text=True)
        missing = [t["out"] for t in todo if not os.path.exists(t["out"])]
        if r.returncode != 0 or missing:
            msg = (r.stderr.strip().splitlines() or ["no message"])[-1]
            raise DrillError(f"kit PCell export failed ({msg})")
    return paths


# The cores the library's generators and tests use by default (`make pcells`).
DEFAULT_SET = [
    ("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    ("ptap1", {"w": "0.78u", "l": "0.78u"}),
    ("cmim", {"w": "5u", "l": "5u"}),
]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m drill.pcell.export")
    ap.add_argument("--default-set", action="store_true")
    ap.add_argument("pcell", nargs="?")
    ap.add_argument("params", nargs="*", help="key=value, values as the kit expects ('4u')")
    a = ap.parse_args(argv)
    reqs = list(DEFAULT_SET) if a.default_set else []
    if a.pcell:
        reqs.append((a.pcell, dict(p.split("=", 1) for p in a.params)))
    for p in export(reqs):
        print(p)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
