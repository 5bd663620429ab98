"""The cells one test session signs off, and the shared runner.

Every test worker draws the same cells (generation is deterministic and cheap) into its
own folder; kit DRC runs once for all of them, side by side (drill.signoff.Flow.drc), in
the background from the first test of a module that asks for it (drc_started), and
DRC, LVS and extraction results are shared between workers through the content-keyed
cache: whichever worker asks first computes, the others wait and read.

Besides the capacitor banks and the primitives the batch holds planted DRC faults: the
generator's MIM-space fault, and a spacing fault planted beside three cells of different
kinds on three metals, each of which must land in its own cell only.
"""
from __future__ import annotations

import os
from concurrent.futures import Future, ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import gdstk

from capbank_cases import BANKS, NEW_BANKS, bank
from drill.signoff import Cell, Flow, capbank, prims
from drill.tech import layer, rule

ROOT = Path(__file__).resolve().parents[2]
# (cell it goes beside, metal, width rule, space rule, the deck's name for the space rule)
SPACING_FAULTS = {
    "pair_stmt_m1space": ("pair_stmt", "Metal1", "M1_a", "M1_b", "M1.b"),
    "mirror_n4_m2space": ("mirror_n4", "Metal2", "Mn_a", "Mn_b", "M2.b"),
    "cb_bin3_m3space": ("cb_bin3", "Metal3", "Mn_a", "Mn_b", "M3.b"),
}


def worker_dir() -> Path:
    d = ROOT / "build" / "tests" / f"signoff_{os.environ.get('PYTEST_XDIST_WORKER', 'main')}"
    d.mkdir(parents=True, exist_ok=True)
    return d


@lru_cache(maxsize=None)
def flow() -> Flow:
    return Flow(worker_dir() / "flow", jobs=1)


@lru_cache(maxsize=None)
def capbank_cells() -> dict[str, Cell]:
    out = worker_dir() / "capbank"
    cells = {}
    for name in {**BANKS, **NEW_BANKS}:
        b, paths = bank(out, name)
        cells[name] = capbank.bank_cell(b, paths)
    b, paths = bank(out, "cb_stmt_sh", *BANKS["cb_stmt"], shield=True)
    cells["cb_stmt_sh"] = capbank.bank_cell(b, paths)
    return cells


@lru_cache(maxsize=None)
def prims_cells() -> dict[str, Cell]:
    return {c.name: c for c in prims.cells(worker_dir() / "prims")}


def plant_spacing(cell: Cell, name: str, metal: str, w_rule: str, s_rule: str, out: Path) -> Cell:
    """A copy of `cell` with two lines of `metal` beside it, one grid step closer than the
    space rule allows (and nothing else wrong with them)."""
    lib = gdstk.read_gds(str(cell.gds))
    top = next(c for c in lib.cells if c.name == cell.top)
    (x0, y0), (x1, y1) = top.bounding_box()
    w, s, ly = 3 * rule(w_rule), rule(s_rule) - 0.01, layer(metal)
    x = round(x1 + 2.0, 3)
    for k in range(2):
        xa = round(x + k * (w + s), 3)
        top.add(gdstk.rectangle((xa, y0), (round(xa + w, 3), y0 + 3.0), layer=ly[0], datatype=ly[1]))
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{name}.gds"
    lib.write_gds(str(gds))
    return Cell(name, cell.block, gds, cell.top)


@lru_cache(maxsize=None)
def drc_fault_cells() -> dict[str, Cell]:
    out = worker_dir() / "drc_faults"
    b, paths = bank(out / "mim", "cb_bin3", faults=("mim_space",))
    cells = {"cb_bin3_mim_space": Cell("cb_bin3_mim_space", "capbank", paths["gds"], "cb_bin3")}
    every = capbank_cells() | prims_cells()
    for name, (host, metal, w_rule, s_rule, _) in SPACING_FAULTS.items():
        cells[name] = plant_spacing(every[host], name, metal, w_rule, s_rule, out)
    return cells


def all_cells() -> dict[str, Cell]:
    return capbank_cells() | prims_cells() | drc_fault_cells()


_BACKGROUND = ThreadPoolExecutor(1)


@lru_cache(maxsize=None)
def drc_started() -> Future:
    """Start the session's kit DRC in a background thread: the worker that runs it, and the
    one that waits for its result, go on with their other tests meanwhile."""
    cells = list(all_cells().values())
    return _BACKGROUND.submit(flow().drc, cells)


def drc():
    """Kit DRC of every cell of the session: one deck run (or the cache's answer)."""
    return drc_started().result()


def post(cell: Cell):
    """The cell's benches through the flow: its CellReport (figures, spec rows, measured)."""
    return flow().run([cell], ("post",)).cells[0]


def rows(rep) -> dict[tuple[str, str], dict]:
    """(bench, figure) -> spec row of a CellReport."""
    return {(r["bench"], r["figure"]): r for r in rep.post["specs"]}
