"""The kit's full KLayout DRC deck, run in a fresh folder, counted from its report database.

One cell:   run_drc("a.gds", top="A")
Many cells: run_drc_batch({"a": ("a.gds", "A"), ...}) places every cell, flattened, on one
canvas far enough apart that no rule reaches across, runs the deck once (its start-up
costs ~20-35 s whatever the size), and gives each cell the violations inside its frame.
"""
from __future__ import annotations

import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DrillError
from ..files import fresh_run_dir
from ..gdsfile import read_layout, top_cell_name
from ..tech import env, kit_file

# Cells in a batch sit this far apart: beyond the widest reach of any non-density rule
# checked on a non-final tile (latch-up tie distance LU.b is 20 um).
BATCH_GAP_UM = 40.0


@dataclass
class DrcResult:
    cell: str
    counts: Counter = field(default_factory=Counter)
    run_dir: Path | None = None
    seconds: float = 0.0

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def table(self) -> str:
        lines = [f"DRC {self.cell}: {self.total} violation(s)"]
        lines += [f"  {rule:<24} {n:>6}" for rule, n in sorted(self.counts.items())]
        return "\n".join(lines)


def _deck() -> Path:
    return kit_file("klayout", "tech", "drc", "run_drc.py")


def _run_deck(gds: Path, top: str, run_dir: Path, final: bool) -> Path:
    cmd = [sys.executable, str(_deck()), f"--path={gds.resolve()}", f"--topcell={top}",
           f"--run_dir={run_dir.resolve()}", "--mp=1"]
    if not final:
        cmd.append("--no_density")
    log = run_dir / "run_drc.log"
    with open(log, "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env(), cwd=run_dir).returncode
    # run_drc.py: 0 clean, 1 violations; anything else, or no report, is a broken run
    reports = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if rc not in (0, 1) or len(reports) != 1:
        raise DrillError(f"DRC run did not complete (exit {rc}, {len(reports)} report(s)); see {log}")
    return reports[0]


def _items(lyrdb: Path):
    """(rule, bbox or None) for every item in a KLayout report database."""
    import klayout.rdb as rdb

    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    for item in db.each_item():
        rule = db.category_by_id(item.category_id()).name()
        yield rule, _item_bbox(item)


def _item_bbox(item):
    import klayout.db as kdb

    box = kdb.DBox()
    for v in item.each_value():
        for getter in ("box", "polygon", "edge", "edge_pair", "path"):
            is_it = getattr(v, f"is_{getter}", None)
            if is_it and is_it():
                box += getattr(v, getter)().bbox()
                break
    return None if box.empty() else box


def run_drc(gds: Path | str, top: str | None = None, final: bool = False) -> DrcResult:
    """Full deck on one cell; density and fill rules only when `final`."""
    gds = Path(gds)
    top = top_cell_name(gds, top)
    run_dir = fresh_run_dir("drc", top)
    t0 = time.time()
    report = _run_deck(gds, top, run_dir, final)
    res = DrcResult(top, Counter(rule for rule, _ in _items(report)), run_dir)
    res.seconds = time.time() - t0
    if res.total == 0 and report.stat().st_size == 0:
        raise DrillError(f"empty DRC report {report}")
    return res


def run_drc_batch(cells: dict[str, tuple[Path | str, str | None]], final: bool = False
                  ) -> dict[str, DrcResult]:
    """One deck run for many cells; each result holds the violations inside its frame."""
    import klayout.db as kdb

    if not cells:
        raise DrillError("no cells to check")
    batch = kdb.Layout()
    batch.dbu = 0.001
    top = batch.create_cell("DRC_BATCH")
    frames: dict[str, kdb.DBox] = {}
    x = 0.0
    for name, (path, cell) in cells.items():
        src = read_layout(path)
        cell = top_cell_name(path, cell)
        src_top = src.cell(cell)
        src_top.flatten(True)
        bbox = src_top.dbbox()
        if bbox.empty():
            raise DrillError(f"cell {cell} in {path} is empty")
        shift = kdb.DTrans(x - bbox.left, -bbox.bottom)
        for li in src.layer_indexes():
            info = src.get_info(li)
            top.shapes(batch.layer(info)).insert(src_top.shapes(li), shift.to_itype(batch.dbu))
        frames[name] = bbox.transformed(shift).enlarged(BATCH_GAP_UM / 2, BATCH_GAP_UM / 2)
        x += bbox.width() + BATCH_GAP_UM
    run_dir = fresh_run_dir("drc", "batch")
    gds = run_dir / "batch.gds"
    batch.write(str(gds))
    t0 = time.time()
    report = _run_deck(gds, "DRC_BATCH", run_dir, final)
    seconds = time.time() - t0
    results = {name: DrcResult(name, Counter(), run_dir, seconds) for name in cells}
    for rule, box in _items(report):
        owners = [n for n, f in frames.items() if box is not None and f.contains(box.center())]
        # a violation we cannot place is charged to every cell: never silently dropped
        for name in owners or list(cells):
            results[name].counts[rule] += 1
    return results
