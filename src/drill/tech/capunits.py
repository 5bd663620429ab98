"""Named unit capacitors (cap_cmim) for capacitor arrays, and the dimensions that follow
from the kit's rules. Project-chosen technology data; every rule value is read by name.

A unit is a square MIM plate of side W over its own Metal5 bottom plate, larger by MIM.c.
Its top plate is contacted by one TopMetal1 strip (width TM1.a) that crosses the unit over
two opposite edges, inset from the plate edge, with a row of Vmim cuts under it (the kit
cmim PCell's cut size and pitch). The bottom plate leaves by a Metal5 stub on the other side.
Layout method: ../shared/reference/000_7d2c6d6403d922a6.txt, section III.

    unit("cmim_u1").side      -> 7.0
    unit("cmim_u1").cap_ff()  -> kit model estimate (area + perimeter terms)
"""
from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass

from ..errors import DrillError
from .kit import kit_file
from .rules import rule, snap

# --- project choices (not rules) ---------------------------------------------------------
# The top-plate strip sits this far inside the MIM edge, so that a TopMetal1-to-MIM overlay
# shift leaves the strip on the plate and the strip-over-bottom-plate overlap unchanged.
STRIP_INSET = 0.20
# Metal5 stub to the bottom plate (um).
BOTTOM_STUB = 1.00


@dataclass(frozen=True)
class UnitCap:
    name: str
    side: float
    note: str

    # --- dimensions derived from rules --------------------------------------------------
    @property
    def enclosure(self) -> float:          # Metal5 beyond MIM (MIM.c)
        return rule("Mim_c")

    @property
    def strip(self) -> float:              # TopMetal1 strip width over a unit (TM1.a)
        return rule("TM1_a")

    @property
    def strip_space(self) -> float:        # TM1.b
        return rule("TM1_b")

    @property
    def inset(self) -> float:
        return STRIP_INSET

    @property
    def overhang(self) -> float:
        """The strip runs past both bottom-plate edges by this much (half of MIM.c), so a
        shift in x leaves its overlap with the bottom plate unchanged."""
        return snap(rule("Mim_c") / 2)

    @property
    def bottom_stub(self) -> float:
        return BOTTOM_STUB

    @property
    def via(self) -> float:                # Vmim cut: the kit PCell uses the TopVia1 size
        return rule("TV1_a")

    @property
    def via_pitch(self) -> float:          # kit cmim PCell: cut + 2 x TopVia1 space
        return rule("TV1_a") + 2 * rule("TV1_b")

    @property
    def via_enclosure(self) -> float:      # MIM around Vmim (MIM.d)
        return rule("Mim_d")

    @property
    def street(self) -> float:
        """Smallest MIM-to-MIM street: both plate enclosures plus the Metal5 space of wide
        lines (Mn.f). The array's street is its channel width plus both enclosures, at
        least this (drill.gen.capbank.frame): the same spacing in x and in y."""
        return snap(2 * rule("Mim_c") + rule("Mn_f"), up=True)

    @property
    def plate(self) -> float:              # bottom-plate side
        return self.side + 2 * self.enclosure

    # --- routing channel ---------------------------------------------------------------
    @property
    def track_width(self) -> float:
        """Metal4 track (and Metal3 bus line): the widest line that keeps the plain space
        Mn.b (Mn.e applies to lines wider than Mn_e_w); one Via3/Via4 column fits in it."""
        w = snap(rule("Mn_e_w"))
        if w < rule("Vn_a") + 2 * rule("Vn_c1"):
            raise DrillError("no via fits a Metal4 track of Mn_e_w")
        return w

    @property
    def track_pitch(self) -> float:
        """Tracks stay track-wide where a strip lands (only Metal5 and TopMetal1 widen
        there), so neighbouring tracks are one plain space apart."""
        return snap(self.track_width + rule("Mn_b"), up=True)

    @property
    def pad(self) -> float:
        """Metal5 landing of a strip on its track, across the track: one TopVia1 cut and
        its Metal5 enclosure (TV1.c). Pads of one channel never share a height."""
        return snap(rule("TV1_a") + 2 * rule("TV1_c"), up=True)

    @property
    def strip_reach(self) -> float:
        """A strip runs past its track's centre by half the TopVia1 cut plus TV1.d."""
        return snap(rule("TV1_a") / 2 + rule("TV1_d"), up=True)

    @property
    def channel_margin(self) -> float:
        """Plate edge to the pitch cell of the first track (track centre pitch/2 further).
        The centre keeps from the bottom plate beside it: a pad's Metal5 (Mn.e: pads and
        stubs are wide and run more than Mn_e_cr along the plate, never Mn_f_cr), a stub's
        via landing, and a strip's TopMetal1 end, MIM.e from the MIM and off the plate."""
        centre = max(self.pad / 2 + rule("Mn_e"),
                     self.track_width / 2 + rule("Mn_e"),
                     self.strip_reach + max(0.0, rule("Mim_e") - rule("Mim_c")))
        return snap(centre - self.track_pitch / 2, up=True)

    def channel(self, tracks: int) -> float:
        """Width of a channel of `tracks` tracks (plate edge to plate edge), at least the
        bottom plates' wide-metal space."""
        return snap(max(2 * self.channel_margin + tracks * self.track_pitch,
                        self.street - 2 * self.enclosure), up=True)

    def cap_ff(self, area: float | None = None, perimeter: float | None = None) -> float:
        """Kit model estimate (cap_typ): area and perimeter terms, in fF."""
        ca, cp = cmim_model()
        a = self.side ** 2 if area is None else area
        p = 4 * self.side if perimeter is None else perimeter
        return (ca * a + cp * p) * 1e15


def min_side() -> float:
    """Smallest side that admits every non-unit R < 2: the strip of a non-unit (R x TM1.a)
    and the opposite column's unit strip share a row of the routing channel, TM1.b apart."""
    w = rule("TM1_a")
    return 2 * STRIP_INSET + 3 * w + rule("TM1_b")


def _units() -> dict[str, UnitCap]:
    u1 = math.ceil(min_side() * 2) / 2          # to the half micron
    return {
        "cmim_u1": UnitCap("cmim_u1", u1, "smallest rule-clean unit for every R < 2"),
        "cmim_u2": UnitCap("cmim_u2", 10.0, "10 um unit"),
        "cmim_u3": UnitCap("cmim_u3", 14.0, "14 um unit: admits stubs down to R = 1.041"),
        "cmim_u4": UnitCap("cmim_u4", 12.0, "12 um unit"),
        "cmim_u5": UnitCap("cmim_u5", 5.5, "5.5 um unit for integer ratios only (CTLE floating peaking bank)"),
    }


UNITS = _units()


def unit(name: str) -> UnitCap:
    try:
        return UNITS[name]
    except KeyError:
        raise DrillError(f"unknown unit {name!r} (known: {', '.join(UNITS)})") from None


@functools.cache
def cmim_model() -> tuple[float, float]:
    """(area F/um^2, perimeter F/um) of the kit's cap_cmim model at cap_typ."""
    corner = kit_file("ngspice", "models", "cornerCAP.lib").read_text()
    typ = re.search(r"\.LIB\s+cap_typ\b(.*?)\.ENDL", corner, re.S | re.I)
    area = re.search(r"cap_carea\s*=\s*([0-9.eE+-]+)", typ.group(1) if typ else corner)
    model = kit_file("ngspice", "models", "capacitors_mod.lib").read_text()
    perim = re.search(r"\.model\s+cmim_core\s+C\s*\(.*?CJSW\s*=\s*([0-9.eE+-]+)", model, re.I)
    if not area or not perim:
        raise DrillError("cap_cmim model parameters not found in the kit")
    return float(area.group(1)), float(perim.group(1))
