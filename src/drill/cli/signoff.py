"""drill signoff NAME...: one sign-off flow for any registered set or cell.

    drill signoff prims                 every primitive case
    drill signoff capbank --stages drc,lvs,rules
    drill signoff pair_stmt -o build/x  one cell of a set
    drill signoff --list                the names the registry knows

Writes report.md and report.json in the output folder; exits 1 when a figure fails and is
not on signoff/open-figures.toml, or a listed figure now passes.
"""
from __future__ import annotations

from pathlib import Path


def discover_blocks() -> list[str]:
    """Every block's sign-off registration (drill/blocks/<block>/signoff_cells.py), then the
    built-in sets: the names `drill signoff` knows."""
    import importlib
    import pkgutil

    from .. import blocks
    from ..signoff import registry

    for info in pkgutil.iter_modules(blocks.__path__):
        name = f"{blocks.__name__}.{info.name}.signoff_cells"
        try:
            importlib.import_module(name)
        except ModuleNotFoundError as e:
            if e.name != name:          # the module exists but something it imports is missing
                raise
    return registry.discover()


def _run(a) -> int:
    from ..errors import DrillError
    from ..files import build_dir
    from ..signoff import STAGES, Flow, registry

    known = discover_blocks()
    if a.list:
        print("\n".join(known))
        return 0
    if not a.names:
        raise DrillError("give a set or cell name (drill signoff --list shows them)")
    stages = tuple(s for s in a.stages.split(",") if s) if a.stages else STAGES
    bad = set(stages) - set(STAGES)
    if bad:
        raise DrillError(f"unknown stage(s) {', '.join(sorted(bad))} (of {', '.join(STAGES)})")
    out = Path(a.out) if a.out else build_dir() / "signoff" / "_".join(a.names)
    cells = [c for n in a.names for c in registry.cells(n, out / "cells")]
    report = Flow(out, jobs=a.jobs).run(cells, stages)
    md, js = report.write(out, f"Sign-off: {', '.join(a.names)}")
    print(md.read_text())
    print(f"report {md}\njson   {js}")
    problems = report.problems()
    for p in problems:
        print(f"FAIL {p}")
    return 1 if problems else 0


def register(sub) -> None:
    p = sub.add_parser("signoff", help="kit DRC, LVS, own rules, extraction, post-layout benches "
                                       "of a registered set or cell")
    p.add_argument("names", nargs="*", help="set or cell names (see --list)")
    p.add_argument("--list", action="store_true", help="print the known names")
    p.add_argument("--stages", help="comma list of drc,lvs,rules,pex,post (default: all)")
    p.add_argument("-o", "--out", help="output folder (default build/signoff/<names>)")
    p.add_argument("-j", "--jobs", type=int, default=2, help="parallel tool runs (default 2)")
    p.set_defaults(func=_run)
