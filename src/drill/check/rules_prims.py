"""The library's own layout rules for matched primitives (what RC extraction cannot see).

    PRIM.ring    a tap ring of each required kind is closed (no gap in its diffusion or
                 its Metal1) and its hole holds every device of the block;
    PRIM.dummy   every row of matched devices ends in at least N dummies on both sides
                 (a dummy MOS has source = drain; a dummy resistor has both heads on one net);
    PRIM.orient  matched devices share orientation: all gates (resistor bodies) of one
                 size run the same way, and every MOS device has the same share of
                 fingers with its source on the left (current-direction balance).

The layout is read from GDS and its nets are found by our own connectivity (klayout.db
LayoutToNetlist on the kit's layers): the rules read drawn geometry, never the
generator's intent, so a removed ring or dummy is caught in any cell.
Matching practice: Hurwitz tutorial, shared/reference/001_7587417308e89003.txt.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DrillError
from ..gdsfile import read_layout, top_cell_name
from ..tech import layer

RING_KINDS = ("ptap", "ntap")


@dataclass
class Violation:
    rule: str
    message: str


@dataclass
class RulesResult:
    cell: str
    violations: list[Violation] = field(default_factory=list)
    checked: list[str] = field(default_factory=list)
    fingers: int = 0
    resistors: int = 0

    @property
    def clean(self) -> bool:
        return not self.violations

    def table(self) -> str:
        head = (f"own rules {self.cell}: {len(self.violations)} violation(s) "
                f"[{', '.join(self.checked)}; {self.fingers} MOS fingers, {self.resistors} resistor bodies]")
        return "\n".join([head] + [f"  {v.rule:<12} {v.message}" for v in self.violations])


@dataclass
class Finger:
    box: tuple[float, float, float, float]
    gate: str
    a: str            # diffusion net left of (or below) the gate
    b: str            # right of (or above)
    orient: str       # 'H' current along x (poly vertical), 'V' along y
    row: int
    w: float
    l: float

    @property
    def dummy(self) -> bool:
        return self.a == self.b


@dataclass
class Body:
    box: tuple[float, float, float, float]
    a: str
    b: str
    orient: str       # 'V' body longer along y

    @property
    def dummy(self) -> bool:
        return self.a == self.b


# --------------------------------------------------------------------------- extraction

class _Extract:
    def __init__(self, gds: Path, top: str):
        import klayout.db as kdb

        self.kdb = kdb
        ly = read_layout(gds)
        cell = ly.cell(top)
        cell.flatten(True)      # one flat view: rows of mirrored PCells in top coordinates
        self.dbu = ly.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
        l2n = self.l2n

        def lay(name, purpose="drawing"):
            num, dt = layer(name, purpose)
            return l2n.make_layer(ly.layer(num, dt), f"{name}_{purpose}")

        def text(name):
            num, dt = layer(name, "text")
            return l2n.make_text_layer(ly.layer(num, dt), f"{name}_text")

        self.activ, self.poly, self.psd, self.nwell = (lay("Activ"), lay("GatPoly"), lay("pSD"),
                                                       lay("NWell"))
        polyres = lay("PolyRes")
        cont = self.cont = lay("Cont")
        metals = [lay(m) for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
        vias = [lay(v) for v in ("Via1", "Via2", "Via3", "Via4")]
        self.m1 = metals[0]
        self.polyres = polyres
        self.gates = (self.poly & self.activ) - polyres
        self.sd = self.activ - self.poly
        self.poly_con = self.poly - polyres
        for name, region in (("gates", self.gates), ("sd", self.sd), ("poly_con", self.poly_con)):
            l2n.register(region, name)
        for conductor in [self.sd, self.poly_con, cont] + metals + vias:
            l2n.connect(conductor)      # shapes of one layer join where they touch
        l2n.connect(self.sd, cont)
        l2n.connect(self.poly_con, cont)
        l2n.connect(cont, metals[0])
        for lo, via, hi in zip(metals, vias, metals[1:]):
            l2n.connect(lo, via)
            l2n.connect(via, hi)
        for name, m in zip(("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), metals):
            l2n.connect(m, text(name))
        l2n.extract_netlist()

    def _flat(self, region):
        return [p.to_dtype(self.dbu) for p in region.merged().each()]

    def _index(self):
        if hasattr(self, "_conts"):
            return
        self._conts = [p.bbox().center() for p in self._flat(self.cont)]
        self._sd = self._flat(self.sd)
        self._polycon = self._flat(self.poly_con)

    def net_of(self, poly, tag: str) -> str:
        """Net of a diffusion or poly polygon: through any contact on it to Metal1.
        A polygon with no contact is a net of its own (named by where it is)."""
        for c in self._conts:
            if poly.inside(c):
                n = self.l2n.probe_net(self.m1, c)
                if n is not None:
                    return n.expanded_name()
        b = poly.bbox()
        return f"{tag}@{b.left:.3f},{b.bottom:.3f}"

    def net_at(self, polys, x: float, y: float, tag: str) -> str | None:
        pt = self.kdb.DPoint(x, y)
        for p in polys:
            if p.inside(pt):
                return self.net_of(p, tag)
        return None

    def boxes(self, region):
        return [p.bbox() for p in self._flat(region)]

    def fingers(self) -> list[Finger]:
        self._index()
        rows = self._flat(self.activ)
        out = []
        eps = 0.01
        for b in self.boxes(self.gates):
            xc, yc = b.center().x, b.center().y
            ha = self.net_at(self._sd, b.left - eps, yc, "sd")
            hb = self.net_at(self._sd, b.right + eps, yc, "sd")
            if ha and hb:
                orient, a, n_b, w, l_ = "H", ha, hb, b.height(), b.width()
            else:
                va = self.net_at(self._sd, xc, b.bottom - eps, "sd")
                vb = self.net_at(self._sd, xc, b.top + eps, "sd")
                if not (va and vb):
                    continue        # not a transistor channel between two diffusions
                orient, a, n_b, w, l_ = "V", va, vb, b.width(), b.height()
            row = next((k for k, p in enumerate(rows) if p.inside(b.center())), -1)
            gate = self.net_at(self._polycon, xc, yc, "poly") or "?"
            out.append(Finger((b.left, b.bottom, b.right, b.top), gate, a, n_b, orient, row,
                              round(w, 4), round(l_, 4)))
        return out

    def bodies(self) -> list[Body]:
        self._index()
        out = []
        eps = 0.01
        for b in self.boxes(self.polyres):
            xc, yc = b.center().x, b.center().y
            if b.height() >= b.width():
                a = self.net_at(self._polycon, xc, b.bottom - eps, "poly")
                n_b = self.net_at(self._polycon, xc, b.top + eps, "poly")
                o = "V"
            else:
                a = self.net_at(self._polycon, b.left - eps, yc, "poly")
                n_b = self.net_at(self._polycon, b.right + eps, yc, "poly")
                o = "H"
            out.append(Body((b.left, b.bottom, b.right, b.top), a or "?", n_b or "?", o))
        return out

    def tap_region(self, kind: str):
        if kind == "ptap":
            return (self.activ & self.psd) - self.nwell - self.poly
        return (self.activ & self.nwell) - self.psd - self.poly


# --------------------------------------------------------------------------- rules

def _lead(items) -> int:
    """How many dummies a row starts with."""
    k = 0
    while k < len(items) and items[k].dummy:
        k += 1
    return k


def _end_dummies(fingers: list[Finger], bodies: list[Body], n: int) -> list[Violation]:
    out = []
    rows: dict[tuple, list] = defaultdict(list)
    for f in fingers:
        rows[("MOS row", f.row)].append(f)
    for b in bodies:   # resistor rows: bodies sharing their span across the row
        rows[("resistor row", round(b.box[1], 3), round(b.box[3], 3))].append(b)
    for key, items in rows.items():
        if all(i.dummy for i in items):
            continue
        along_x = getattr(items[0], "orient", "H") == "H" or key[0] == "resistor row"
        items.sort(key=lambda i: i.box[0] if along_x else i.box[1])
        for side, seq in (("first", items), ("last", items[::-1])):
            got = _lead(seq)
            if got < n:
                where = f"{key[0]} at ({items[0].box[0]:.2f}, {items[0].box[1]:.2f})"
                out.append(Violation("PRIM.dummy", f"{where}: {got} dummy(ies) at its {side} end, "
                                     f"{n} required"))
    return out


def _orientation(fingers: list[Finger], bodies: list[Body]) -> list[Violation]:
    out = []
    groups: dict[tuple, list[Finger]] = defaultdict(list)
    for f in fingers:
        if not f.dummy:
            groups[(f.w, f.l)].append(f)
    for (w, l), fs in groups.items():
        orients = {f.orient for f in fs}
        if len(orients) > 1:
            out.append(Violation("PRIM.orient", f"MOS fingers W={w:g} L={l:g} run both ways "
                                 f"({', '.join(sorted(orients))})"))
            continue
        # device = gate net + its two diffusion nets; its source = the net it shares with
        # the other devices (else the first by name)
        devs: dict[tuple, list[Finger]] = defaultdict(list)
        for f in fs:
            devs[(f.gate, frozenset((f.a, f.b)))].append(f)
        share = defaultdict(int)
        for (_, nets) in devs:
            for n in nets:
                share[n] += 1
        fractions = {}
        for (g, nets), dfs in devs.items():
            shared = [n for n in nets if share[n] > 1]
            src = shared[0] if len(shared) == 1 else sorted(nets)[0]
            fractions[(g, tuple(sorted(nets)))] = sum(1 for f in dfs if f.a == src) / len(dfs)
        if len(set(round(v, 6) for v in fractions.values())) > 1:
            detail = ", ".join(f"{g}:{v:.2f}" for (g, _), v in sorted(fractions.items()))
            out.append(Violation("PRIM.orient", "matched devices differ in the share of fingers with "
                                 f"source on the left/bottom ({detail})"))
    rgroups: dict[tuple, set] = defaultdict(set)
    for b in bodies:
        rgroups[(round(b.box[2] - b.box[0], 3) if b.orient == "V" else round(b.box[3] - b.box[1], 3))
                ].add(b.orient)
    for w, orients in rgroups.items():
        if len(orients) > 1:
            out.append(Violation("PRIM.orient", f"resistor bodies of width {w:g} run both ways"))
    return out


def _rings(ex: _Extract, kinds, fingers, bodies) -> list[Violation]:
    out = []
    devices = [f.box for f in fingers] + [b.box for b in bodies]
    if not devices:
        return [Violation("PRIM.ring", "no device found to be enclosed")]
    bx0 = min(b[0] for b in devices)
    by0 = min(b[1] for b in devices)
    bx1 = max(b[2] for b in devices)
    by1 = max(b[3] for b in devices)
    kdb = ex.kdb
    block = kdb.DBox(bx0, by0, bx1, by1)

    def closed_around(region) -> bool:
        for poly in region.merged().each():
            dpoly = poly.to_dtype(ex.dbu)
            for h in range(dpoly.holes()):
                hole = kdb.DPolygon(list(dpoly.each_point_hole(h)))
                if hole.bbox().contains(block.p1) and hole.bbox().contains(block.p2) and \
                        all(hole.inside(p) for p in (block.p1, block.p2,
                                                     kdb.DPoint(bx0, by1), kdb.DPoint(bx1, by0))):
                    return True
        return False

    for kind in kinds:
        if kind not in RING_KINDS:
            raise DrillError(f"unknown ring kind {kind!r} (one of {', '.join(RING_KINDS)})")
        tap = ex.tap_region(kind)
        if not closed_around(tap):
            out.append(Violation("PRIM.ring", f"no closed {kind} diffusion ring around the block "
                                 f"({bx0:.2f},{by0:.2f})-({bx1:.2f},{by1:.2f}): missing or broken"))
            continue
        if not closed_around(ex.m1.interacting(tap)):
            out.append(Violation("PRIM.ring", f"the {kind} ring's Metal1 is not closed around the block"))
    return out


def check_prims(gds: Path | str, top: str | None = None, dummies: int | None = None,
                rings: tuple[str, ...] | list[str] = (), orientation: bool = True) -> RulesResult:
    """Run the primitive rules asked for: end dummies (at least `dummies` per row end),
    closed rings of the given kinds, shared orientation."""
    gds = Path(gds)
    top = top_cell_name(gds, top)
    ex = _Extract(gds, top)
    fingers, bodies = ex.fingers(), ex.bodies()
    res = RulesResult(top, fingers=len(fingers), resistors=len(bodies))
    if dummies is not None:
        if dummies < 1:
            raise DrillError(f"required dummies must be at least 1, got {dummies}")
        res.checked.append(f"PRIM.dummy>={dummies}")
        res.violations += _end_dummies(fingers, bodies, dummies)
    if rings:
        res.checked.append("PRIM.ring " + "+".join(rings))
        res.violations += _rings(ex, rings, fingers, bodies)
    if orientation:
        res.checked.append("PRIM.orient")
        res.violations += _orientation(fingers, bodies)
    return res
