"""Sign-off: one flow for every cell, and the one list of figures not yet met.

    from drill.signoff import Bench, Cell, Flow, Spec, register

A block describes each of its cells once (`Cell`: GDS, top cell, LVS and simulation
netlists, ports, own-rule set, post-layout benches with their spec rows) and registers a
factory for them (`register(name, factory)`, see drill.signoff.registry). `Flow(out).run(cells)`
takes them through kit DRC (one batched run), LVS (KLayout and netgen), own rules,
extraction (kpex, once per cell content) and the benches, and returns a `Report`
(report.md + report.json; every figure held against signoff/open-figures.toml).
`drill signoff NAME` does the same from the command line.
"""
from .cell import Bench, Cell, PexOptions, Spec
from .flow import STAGES, Extraction, Flow
from .registry import register
from .report import CellReport, Report

__all__ = ["Bench", "Cell", "CellReport", "Extraction", "Flow", "PexOptions", "Report",
           "STAGES", "Spec", "register"]
