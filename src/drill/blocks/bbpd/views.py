"""Committed views of the phase detector, rendered from params.json: simulation and LVS
(CDL) netlists, xschem symbol and schematic (the CTLE's view writers, kit symbols from
sg13g2_pr; xschem's LVS netlist of the schematic equals the CDL, tests check that)."""
from __future__ import annotations

from pathlib import Path

from ...files import write_atomic
from ..ctle import views as ctle_views
from . import design, netlist

VIEW_DIR = design.HERE / "views"
LEFT = ("vdd", "vss", "dp", "dn", "clkp", "clkn", "iref")
TITLE = "bbpd: rendered from params.json by drill.blocks.bbpd.views; do not edit"


def symbol(p: dict) -> str:
    return ctle_views.symbol(p, pins=design.PINS, left_names=LEFT, title="bbpd")


def schematic(p: dict) -> str:
    return ctle_views.schematic(p, cdl=netlist.render(p, lvs=True), pins=design.PINS, title=TITLE)


def write_all(folder: Path | None = None, p: dict | None = None) -> list[Path]:
    p = p or design.load()
    folder = Path(folder or VIEW_DIR)
    return [write_atomic(folder / "bbpd.spice", netlist.render(p)),
            write_atomic(folder / "bbpd.cdl", netlist.render(p, lvs=True)),
            write_atomic(folder / "bbpd.sym", symbol(p)),
            write_atomic(folder / "bbpd.sch", schematic(p))]
