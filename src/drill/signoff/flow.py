"""The one sign-off runner: kit DRC, LVS, own rules, extraction, post-layout benches.

    flow = Flow("build/signoff/prims", jobs=2)
    report = flow.run(cells)            # every stage, every cell; report.write(folder)
    flow.drc(cells)[name]               # or one stage at a time (what the tests do)
    flow.lvs(cell); flow.rules(cell); flow.extract(cell); flow.post(cell)

Kit DRC runs once for all the cells asked together (drill.check.drc.run_drc_batch: side by
side on one canvas, split back per cell by frame). DRC, LVS and extraction results are
kept in a content-keyed cache (drill.signoff.cache) so a test session, its workers and a
later report share them: one extraction per cell, whoever asks first computes it.
"""
from __future__ import annotations

import shutil
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..check import drc as drc_mod
from ..check import lvs as lvs_mod
from ..check import netlist as netlist_mod
from ..check import pex as pex_mod
from ..check.drc import DrcResult, run_drc_batch
from ..check.lvs import LvsResult, run_lvs
from ..errors import DrillError
from . import cache
from .cell import Cell, PexOptions
from .report import CellReport, Report

STAGES = ("drc", "lvs", "rules", "pex", "post")


@dataclass
class Extraction:
    cell: str
    netlist: Path               # kpex 2.5D RC netlist (subckt named after the top cell)
    folder: Path                # kpex's own output folder (its LVS database, logs)
    ports: list[str]            # the extracted subcircuit's port order
    net_c_ff: dict[str, float] = field(default_factory=dict)
    seconds: float = 0.0        # extraction time when it was computed
    cached: bool = False        # read from the cache in this call


class Flow:
    def __init__(self, out: Path | str, jobs: int = 2, cache_dir: Path | str | None = None):
        self.out = Path(out).resolve()
        self.jobs = max(1, jobs)
        self.cache = Path(cache_dir).resolve() if cache_dir else cache.root()

    def folder(self, cell: Cell, *parts: str) -> Path:
        """A fresh folder for one bench's decks: out/<cell>/<parts>."""
        d = self.out.joinpath(cell.name, *parts)
        shutil.rmtree(d, ignore_errors=True)
        d.mkdir(parents=True)
        return d

    # ----------------------------------------------------------------- kit DRC

    def drc(self, cells: list[Cell], final: bool = False) -> dict[str, DrcResult]:
        """Kit DRC of every cell, from one deck run over the cells not yet in the cache."""
        names = [c.name for c in cells]
        if len(set(names)) != len(names):
            raise DrillError(f"duplicate cell names in one DRC batch: {sorted(names)}")
        keys = {c.name: cache.key(Path(c.gds), c.top, final, drc_mod) for c in cells}
        path = {n: self.cache / "drc" / f"{k}.json" for n, k in keys.items()}
        with cache.locked(self.cache / "drc" / "batch"):
            todo = [c for c in cells if not path[c.name].exists()]
            if todo:
                res = run_drc_batch({c.name: (c.gds, c.top) for c in todo}, final=final)
                for c in todo:
                    r = res[c.name]
                    cache.write(path[c.name], {"counts": dict(r.counts), "seconds": r.seconds,
                                               "run_dir": str(r.run_dir), "batch": len(todo)})
        out = {}
        for c in cells:
            d = cache.read(path[c.name])
            out[c.name] = DrcResult(c.name, Counter(d["counts"]), Path(d["run_dir"]), d["seconds"])
        return out

    # ----------------------------------------------------------------- LVS

    def lvs(self, cell: Cell) -> LvsResult:
        if cell.lvs_netlist is None:
            raise DrillError(f"cell {cell.name} has no LVS netlist")
        gds, cdl = cell.layout_for_lvs, Path(cell.lvs_netlist)
        path = self.cache / "lvs" / f"{cache.key(gds, cdl, cell.top, lvs_mod, netlist_mod)}.json"
        with cache.locked(path):
            d = cache.read(path)
            if d is None:
                r = run_lvs(gds, cdl, cell.top)
                d = {"klayout_ok": r.klayout_ok, "netgen_ok": r.netgen_ok, "problems": r.problems,
                     "run_dir": str(r.run_dir), "seconds": r.seconds}
                cache.write(path, d)
        return LvsResult(cell.top, d["klayout_ok"], d["netgen_ok"], d["problems"],
                         Path(d["run_dir"]), d["seconds"])

    # ----------------------------------------------------------------- own rules

    def rules(self, cell: Cell) -> list[str]:
        return list(cell.rules(cell)) if cell.rules else []

    # ----------------------------------------------------------------- extraction

    def extract(self, cell: Cell, **options) -> Extraction:
        """kpex 2.5D RC of the cell (options override cell.pex, e.g. blackbox=False)."""
        opt = PexOptions(**{**cell.pex.__dict__, **options})
        gds = cell.layout_for_lvs
        cdl = Path(cell.lvs_netlist) if (cell.lvs_netlist and opt.schematic) else None
        k = cache.key(gds, cdl, cell.top, opt, pex_mod)
        d = self.cache / "pex" / f"{cell.top}-{k}"
        meta = d / "extraction.json"
        with cache.locked(d):
            m = cache.read(meta)
            cached = m is not None
            if m is None:
                shutil.rmtree(d, ignore_errors=True)
                (d / "kpex").mkdir(parents=True)
                t0 = time.time()
                raw = pex_mod.run_kpex(gds, cell.top, cdl, d / "kpex", blackbox=opt.blackbox,
                                       reduce_tau=opt.reduce_tau, mode=opt.mode)
                final = d / f"{cell.top}_pex.spice"
                shutil.copyfile(raw, final)
                m = {"netlist": final.name, "seconds": time.time() - t0,
                     "net_c_ff": pex_mod.net_capacitance(final)}
                cache.write(meta, m)
        netlist = d / m["netlist"]
        return Extraction(cell.name, netlist, d / "kpex", pex_mod.subckt_ports(netlist, cell.top),
                          m["net_c_ff"], m["seconds"], cached)

    # ----------------------------------------------------------------- post-layout benches

    def post(self, cell: Cell) -> dict[str, dict[str, float]]:
        """Every bench of the cell: bench name -> its figures."""
        return {b.name: b.run(self, cell) for b in cell.benches}

    # ----------------------------------------------------------------- everything

    def run(self, cells: list[Cell], stages=STAGES) -> Report:
        bad = set(stages) - set(STAGES)
        if bad:
            raise DrillError(f"unknown stage(s) {', '.join(sorted(bad))} (of {', '.join(STAGES)})")
        reps = {c.name: CellReport(c.name, c.block, c.top) for c in cells}
        seconds: dict[str, float] = {}

        def timed(stage, fn, items):
            t0 = time.time()
            with ThreadPoolExecutor(self.jobs) as pool:
                for c, r in zip(items, pool.map(fn, items)):
                    setattr(reps[c.name], stage, r)
            seconds[stage] = round(time.time() - t0, 1)

        if "drc" in stages:
            t0 = time.time()
            for n, r in self.drc(cells).items():
                reps[n].drc = dict(r.counts)
            seconds["drc"] = round(time.time() - t0, 1)
        if "lvs" in stages:
            timed("lvs", lambda c: _lvs_dict(self.lvs(c)),
                  [c for c in cells if c.lvs_netlist is not None])
        if "rules" in stages:
            timed("rules", self.rules, [c for c in cells if c.rules])
        with_benches = [c for c in cells if c.benches]
        if "pex" in stages:
            timed("pex", lambda c: _pex_dict(self.extract(c), c), with_benches)
        if "post" in stages:
            timed("post", lambda c: self.post_rows(c), with_benches)
        return Report(list(reps.values()), seconds, jobs=self.jobs)

    def post_rows(self, cell: Cell) -> dict:
        figs = self.post(cell)
        rows = []
        for b in cell.benches:
            for s in b.specs:
                if s.figure not in figs[b.name]:
                    raise DrillError(f"bench {b.name} of {cell.name} gave no figure {s.figure}")
                v = float(figs[b.name][s.figure])
                rows.append({"bench": b.name, "figure": s.figure, "corner": s.corner or cell.name,
                             "limit": s.limit, "value": v, "passed": s.passed(v)})
        return {"figures": figs, "specs": rows}


def _lvs_dict(r: LvsResult) -> dict:
    return {"match": r.ok, "klayout": r.klayout_ok, "netgen": r.netgen_ok,
            "problems": r.problems[:20]}


def _pex_dict(e: Extraction, cell: Cell) -> dict:
    known = {p.upper() for p in list(cell.pins()) + list(cell.probes)} | {"SUB!"}
    extra = [p for p in e.ports if p.upper() not in known] if cell.lvs_netlist else []
    return {"netlist": str(e.netlist), "seconds": round(e.seconds, 1), "cached": e.cached,
            "ports": e.ports, "unknown_ports": extra}
