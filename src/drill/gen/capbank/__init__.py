"""Common-centroid capacitor arrays of arbitrary ratios on cap_cmim.

    bank = cc_array(ratios=[1, 2, 4], unit="cmim_u1")
    bank.place()              # common-centroid placement (drill.place)
    bank.route(shield=True)   # draw plates, dummy ring, channels, buses (gdstk)
    bank.write("build/")      # GDS, CDL, simulation subcircuit, xschem symbol, report

Method: ../shared/reference/000_7d2c6d6403d922a6.txt (Khalil et al.).
"""
from __future__ import annotations

import re
import tempfile
import time
from pathlib import Path

from ...errors import DrillError
from ...files import check_writable, write_atomic
from ...place import Placement, decompose, parse_ratios, place
from ...tech.capunits import UNITS, unit as find_unit
from . import views
from .layout import Drawn, draw


def _cell_name(name: str) -> str:
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]{0,63}", name):
        raise DrillError(f"cell name {name!r}: use letters, digits and _ (not starting with a digit)")
    return name


class CapArray:
    def __init__(self, ratios, unit: str = "cmim_u1", shape: tuple[int, int] | None = None,
                 name: str = "capbank"):
        self.ratios = parse_ratios(ratios)
        decompose(self.ratios)                 # every input error before any work
        self.unit = find_unit(unit)
        self.shape = shape
        self.name = _cell_name(name)
        self.placement: Placement | None = None
        self.drawn: Drawn | None = None
        self.shield = False
        self.seconds = 0.0
        self.faults: tuple[str, ...] = ()      # planted faults, for the test suite only

    @property
    def ratios_text(self) -> str:
        return ":".join(f"{r:g}" for r in self.ratios)

    def place(self) -> Placement:
        t0 = time.perf_counter()
        # the unit pitch is the same in x and y (drill.gen.capbank.frame)
        self.placement = place(self.ratios, self.shape, aspect=1.0)
        self.seconds += time.perf_counter() - t0
        return self.placement

    def route(self, shield: bool | str = False) -> Drawn:
        """shield: True (VSS between all routes), False, or "bottom" (between the bottom-plate
        bus lines only)."""
        if self.placement is None:
            self.place()
        t0 = time.perf_counter()
        self.shield = shield if shield == "bottom" else bool(shield)
        self.drawn = draw(self.placement, self.unit, self.name, self.shield, self.faults)
        self.seconds += time.perf_counter() - t0
        return self.drawn

    def gds_bytes(self) -> bytes:
        if self.drawn is None:
            self.route(self.shield)
        self.drawn.top.flatten()
        for c in list(self.drawn.lib.cells):
            if c is not self.drawn.top:
                self.drawn.lib.remove(c)
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "a.gds"
            self.drawn.lib.write_gds(str(path))
            return path.read_bytes()

    def write(self, out: str | Path = "build/", signoff: str = "") -> dict[str, Path]:
        """Write <out>/<name>.gds, .cdl, .spice, .sym and _report.md (or, if `out` ends in
        .gds, that file and its siblings). Every file is written whole or not at all."""
        out = Path(out)
        if out.suffix.lower() == ".gds":
            folder, stem = out.parent, out.stem
        else:
            folder, stem = out, self.name
        paths = {k: folder / f"{stem}{ext}" for k, ext in
                 (("gds", ".gds"), ("cdl", ".cdl"), ("spice", ".spice"), ("sym", ".sym"),
                  ("report", "_report.md"))}
        for p in paths.values():
            check_writable(p)
        if self.drawn is None:
            self.route(self.shield)
        t0 = time.perf_counter()
        gds = self.gds_bytes()
        self.seconds += time.perf_counter() - t0
        d = self.drawn
        texts = {"cdl": views.cdl(d, self.name, self.ratios_text),
                 "spice": views.spice(d, self.name, self.ratios_text),
                 "sym": views.symbol(d, self.name)}
        write_atomic(paths["gds"], gds)
        from ...check.rules_capbank import check_capbank

        self.check = check_capbank(paths["gds"], self.name)
        texts["report"] = views.report(d, self.name, self.ratios_text, self.seconds, self.shield,
                                       self.check.table(), self.check.tolerance, signoff)
        for k, text in texts.items():
            write_atomic(paths[k], text)
        return paths


def cc_array(ratios, unit: str = "cmim_u1", shape: tuple[int, int] | None = None,
             name: str = "capbank") -> CapArray:
    """A common-centroid capacitor array of `ratios` (multiples of the unit capacitor)."""
    return CapArray(ratios, unit, shape, name)


__all__ = ["UNITS", "CapArray", "cc_array"]
