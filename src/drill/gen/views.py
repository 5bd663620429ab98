"""The four views every generator writes: GDS, LVS netlist (CDL), simulation subcircuit
and xschem symbol. Netlists and symbols are rendered from Jinja2 templates in templates/.

All four are rendered in memory first and written only when every one rendered, each via
a temporary file and a rename, so bad input never leaves a partial set.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import jinja2

from ..files import check_writable, write_atomic, write_gds_atomic

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).with_name("templates")),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                          trim_blocks=True, lstrip_blocks=True)

SUFFIXES = {"gds": ".gds", "cdl": ".cdl", "spice": ".spice", "sym": ".sym"}


def render(template: str, **values) -> str:
    return _ENV.get_template(template).render(**values)


def symbol(name: str, left: list[str], right: list[str], title: str = "",
           order: list[str] | None = None) -> str:
    """An xschem symbol for a subcircuit netlisted elsewhere (type=primitive: xschem
    looks for no schematic). Pins are drawn left and right of a box; the instance line
    lists them explicitly in the .subckt order `order` (default: left then right)."""
    order = order or left + right
    if sorted(order) != sorted(left + right):
        raise ValueError("symbol pins on the sides differ from the subcircuit pins")
    n = max(len(left), len(right), 1)
    h = 20 * n + 10
    pins = []
    for side, names in ((-1, left), (1, right)):
        for k, p in enumerate(names):
            y = -h / 2 + 15 + 20 * k
            pins.append({"name": p, "x": side * 60, "y": y, "x_in": side * 40,
                         "tx": side * 35 - (0 if side < 0 else 0), "side": side})
    fmt = "@name " + " ".join(f"@@{p}" for p in order) + " @symname"
    return render("symbol.sym.j2", name=name, pins=pins, h=h, title=title or name, fmt=fmt)


@dataclass
class Views:
    name: str
    lib: gdstk.Library
    cdl: str
    spice: str
    sym: str
    pins: list[str]
    info: dict = field(default_factory=dict)

    def paths(self, gds: Path | str) -> dict[str, Path]:
        gds = Path(gds)
        return {k: gds.with_suffix(s) for k, s in SUFFIXES.items()}

    def write(self, gds: Path | str) -> dict[str, Path]:
        paths = self.paths(gds)
        for p in paths.values():
            check_writable(p)
        write_atomic(paths["cdl"], self.cdl)
        write_atomic(paths["spice"], self.spice)
        write_atomic(paths["sym"], self.sym)
        write_gds_atomic(self.lib, paths["gds"])
        return paths
