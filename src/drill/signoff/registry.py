"""Names `drill signoff NAME` knows: sets of cells, each built by a factory.

How a block registers itself
----------------------------
Write a module `drill/blocks/<block>/signoff_cells.py` that describes its cells and
registers a factory under the block's name:

    from pathlib import Path
    from drill.signoff import Bench, Cell, Spec, register

    def cells(out: Path) -> list[Cell]:
        b = build(out)                                   # draw and write the views
        return [Cell("ctle", "ctle", b.gds, "ctle", lvs_netlist=b.cdl, sim_netlist=...,
                     rules=lambda c: own_rule_texts(...),
                     benches=(Bench("ac", run_ac, (Spec("f_peak_ghz", ">= 2.5", "tt_typ_typ_27C"),)),),
                     lvs_gds=b.flat_gds, pex=PexOptions(reduce_tau="0.1p"))]

    register("ctle", cells)

`discover()` imports the built-in sets (drill.signoff.capbank, drill.signoff.prims); the
`drill signoff` command (cli/, above blocks/) also imports every
`drill.blocks.*.signoff_cells`, so a registration needs no edit here or there. In Python,
import the block's signoff_cells module before asking the registry for its name. A name may also be one cell of a set:
`drill signoff pair_stmt` builds the set that holds it and runs that cell alone.
"""
from __future__ import annotations

import importlib
from pathlib import Path
from typing import Callable

from ..errors import DrillError
from .cell import Cell

Factory = Callable[[Path], list[Cell]]
_SETS: dict[str, Factory] = {}
_CELL_NAMES: dict[str, tuple[str, ...]] = {}
BUILTIN = ("drill.signoff.capbank", "drill.signoff.prims")


def register(name: str, factory: Factory, cell_names: tuple[str, ...] = ()) -> None:
    """Make `factory(out) -> [Cell, ...]` known as `name` (re-registering replaces it);
    `cell_names` lets `drill signoff <cell>` find a single cell without building every set."""
    if not name or not name.replace("_", "").replace("-", "").isalnum():
        raise DrillError(f"sign-off set name {name!r}: letters, digits, '_' and '-' only")
    _SETS[name] = factory
    _CELL_NAMES[name] = tuple(cell_names)


def names() -> list[str]:
    return sorted(_SETS)


def discover() -> list[str]:
    """Import the built-in sets; the known names."""
    for mod in BUILTIN:
        importlib.import_module(mod)
    return names()


def cells(name: str, out: Path) -> list[Cell]:
    """The cells of set `name`, or the one cell called `name` in a registered set."""
    out = Path(out)
    if name in _SETS:
        return _check(_SETS[name](out / name), name)
    for set_name, factory in _SETS.items():
        if name in _CELL_NAMES.get(set_name, ()):
            return [c for c in _check(factory(out / set_name), set_name) if c.name == name]
    raise DrillError(f"unknown sign-off name {name!r}; known sets: {', '.join(names()) or 'none'}")


def _check(cs: list[Cell], name: str) -> list[Cell]:
    seen = [c.name for c in cs]
    if not cs or len(set(seen)) != len(seen):
        raise DrillError(f"sign-off set {name} gave {'no cells' if not cs else 'duplicate names'}")
    return cs
