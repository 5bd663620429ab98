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
import importlib

# cheap import of the package (CI prints the open-figures list with a bare python):
# the flow and its checkers load only when asked for
_WHERE = {"Bench": "cell", "Cell": "cell", "PexOptions": "cell", "Spec": "cell",
          "STAGES": "flow", "Extraction": "flow", "Flow": "flow", "register": "registry",
          "CellReport": "report", "Report": "report"}


def __getattr__(name):
    if name in _WHERE:
        return getattr(importlib.import_module(f".{_WHERE[name]}", __name__), name)
    raise AttributeError(f"module 'drill.signoff' has no attribute {name!r}")


__all__ = sorted(_WHERE)
