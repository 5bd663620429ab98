"""The library's own layout rules for capacitor arrays, checked on the GDS.

These are the rules of ../shared/reference/000_7d2c6d6403d922a6.txt (section III) that RC
extraction cannot see: a missing dummy ring or an off-centre capacitor extracts to the
same netlist and nearly the same capacitances, yet loses matching on silicon.

  ring       every active plate has a full ring of neighbouring plates (8 directions,
             at the array pitch): no active unit sits on the array edge;
  equal      equal capacitors that are whole multiples of the unit share one centroid
             (within two grid steps); equal non-integer capacitors cannot (each has its own
             non-unit part) and are held to the centre tolerance only;
  centre     every capacitor's centroid (area-weighted over its MIM plates) lies within the
             tolerance of the array centre: by default 3/4 of one slot diagonal, i.e. the
             half-slot offset an even array forces on an odd part, plus the quarter slot a
             non-unit plate can sit off the middle of its two-slot footprint;
  channels   all routing channels are equally wide, all row streets equal, and the two
             equal (the same space between units in x and y);
  plates     every rectangular MIM plate is the unit square, and every non-rectangular
             (non-unit) plate keeps the unit's perimeter-to-area ratio (paper, III.C); a
             plain rectangle larger than the unit with its P/A is a non-unit (R near 1).

Which plate belongs to which capacitor is read from the GDS itself: MIM plates are joined to
their top-plate routing through Vmim and TopMetal1 and named by the pin labels (T<i>, VSS).
"""
from __future__ import annotations

import math
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from ..gdsfile import read_layout, top_cell_name
from ..tech import layer, rule

TOLERANCE = 0.75      # of one slot diagonal (see "centre" above)

# Conducting layers from TopMetal1 down to Metal1, and the cuts between them.
_STACK = ["TopMetal1", "TopVia1", "Metal5", "Via4", "Metal4", "Via3", "Metal3", "Via2", "Metal2",
          "Via1", "Metal1"]
_METALS = ["TopMetal1", "Metal5", "Metal4", "Metal3", "Metal2", "Metal1"]


@dataclass
class Plate:
    net: str                       # top-plate net (T<i>, VSS or "?")
    bottom: str
    area: float
    perimeter: float
    centroid: tuple[float, float]
    bbox: tuple[float, float, float, float]
    rect: bool


@dataclass
class RuleResult:
    name: str
    ok: bool
    detail: str


@dataclass
class CapbankCheck:
    cell: str
    results: list[RuleResult] = field(default_factory=list)
    centroids: dict[str, tuple[float, float]] = field(default_factory=dict)
    centre: tuple[float, float] = (0.0, 0.0)
    tolerance: float = 0.0
    pitch: tuple[float, float] = (0.0, 0.0)

    @property
    def ok(self) -> bool:
        return all(r.ok for r in self.results)

    def failed(self) -> list[str]:
        return [r.name for r in self.results if not r.ok]

    def table(self) -> str:
        lines = ["| rule | result | detail |", "|---|---|---|"]
        lines += [f"| {r.name} | {'pass' if r.ok else 'FAIL'} | {r.detail} |" for r in self.results]
        return "\n".join(lines)


# --------------------------------------------------------------------- reading the GDS

def _plates(gds: Path, top: str):
    import klayout.db as kdb

    ly = read_layout(gds)
    cell = ly.cell(top)
    cell.flatten(True)
    dbu = ly.dbu
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    regions = {}
    for name in _STACK + ["MIM", "Vmim"]:
        regions[name] = l2n.make_layer(ly.layer(*layer(name)), name)
    texts = {m: l2n.make_text_layer(ly.layer(*layer(m, "text")), m + "_text") for m in _METALS}
    for a, b in zip(_STACK, _STACK[1:]):
        l2n.connect(regions[a], regions[b])
    for m in _STACK + ["MIM", "Vmim"]:
        l2n.connect(regions[m])
    # TopVia1 joins TopMetal1 to Metal5 off the MIM; on the MIM, Vmim joins it to the top plate
    l2n.connect(regions["MIM"], regions["Vmim"])
    l2n.connect(regions["Vmim"], regions["TopMetal1"])
    for m, t in texts.items():
        l2n.connect(regions[m], t)
    l2n.extract_netlist()

    def net_at(region, pt) -> str:
        net = l2n.probe_net(region, pt)
        if net is None:
            return "?"
        return net.name or "?"

    mim = kdb.Region(cell.begin_shapes_rec(ly.layer(*layer("MIM")))).merged()
    plates = []
    for poly in mim.each():
        inner = kdb.Region(poly).sized(-10).each()
        first = next(iter(inner), None)
        if first is None:
            continue
        pt = first.each_point_hull().__next__().to_dtype(dbu)
        bb = poly.bbox().to_dtype(dbu)
        plates.append(Plate(net_at(regions["MIM"], pt), net_at(regions["Metal5"], pt),
                            poly.area() * dbu * dbu, poly.perimeter() * dbu,
                            _centroid(poly, dbu), (bb.left, bb.bottom, bb.right, bb.top),
                            poly.is_box()))
    m5 = kdb.Region(cell.begin_shapes_rec(ly.layer(*layer("Metal5")))).merged()
    return plates, (m5, dbu)


def _centroid(poly, dbu) -> tuple[float, float]:
    a = cx = cy = 0.0
    for t in poly.decompose_trapezoids():
        pts = [(p.x * dbu, p.y * dbu) for p in t.each_point()]
        for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]):
            c = x0 * y1 - x1 * y0
            a += c
            cx += (x0 + x1) * c
            cy += (y0 + y1) * c
    return cx / (3 * a), cy / (3 * a)


# --------------------------------------------------------------------- the rules

def _clusters(values: list[float], tol: float) -> list[float]:
    out: list[float] = []
    for v in sorted(values):
        if not out or v - out[-1] > tol:
            out.append(v)
    return out


def check_capbank(gds: Path | str, top: str | None = None,
                  tolerance: float | None = None) -> CapbankCheck:
    gds = Path(gds)
    top = top_cell_name(gds, top)
    plates, m5 = _plates(gds, top)
    res = CapbankCheck(top)
    grid = rule("grid")
    squares = [p for p in plates if p.rect and abs((p.bbox[2] - p.bbox[0]) - (p.bbox[3] - p.bbox[1])) < grid / 2]
    if not squares:
        res.results.append(RuleResult("plates", False, "no square unit plate found"))
        return res
    side = Counter(round(p.bbox[2] - p.bbox[0], 4) for p in squares).most_common(1)[0][0]
    units = [p for p in squares if abs(p.bbox[2] - p.bbox[0] - side) < grid / 2]
    xs = _clusters([p.centroid[0] for p in units], side / 2)
    ys = _clusters([p.centroid[1] for p in units], side / 2)
    px = min((b - a for a, b in zip(xs, xs[1:])), default=side)
    py = min((b - a for a, b in zip(ys, ys[1:])), default=side)
    res.pitch = (px, py)
    res.centre = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)
    res.tolerance = tolerance if tolerance is not None else TOLERANCE * math.hypot(px, py)
    active = [p for p in plates if p.net.startswith("T")]

    # plates: unit squares and perimeter-compensated non-units
    bad = []
    def same_pa(p):          # a non-unit keeps the unit's perimeter-to-area ratio
        return abs(p.perimeter / p.area * side / 4 - 1) <= 1e-3

    # a plain rectangle of the unit's P/A and more than its area is a non-unit (R near 1)
    nonunit = [p for p in plates if not p.rect or (p not in units and p.area > side * side
                                                   and same_pa(p))]
    for p in plates:
        if p.rect and p not in units and p not in nonunit:
            bad.append(f"{p.net} plate {p.bbox[2] - p.bbox[0]:.3f} x {p.bbox[3] - p.bbox[1]:.3f} um "
                       f"at ({p.centroid[0]:.2f}, {p.centroid[1]:.2f}) is not the {side:g} um unit")
        if p in nonunit:
            ratio = p.perimeter / p.area * side / 4
            if not same_pa(p):
                bad.append(f"{p.net} non-unit plate at ({p.centroid[0]:.2f}, {p.centroid[1]:.2f}): "
                           f"P/A is {ratio:.4f} x the unit's")
    if any(p.net == "?" for p in plates):
        bad.append(f"{sum(p.net == '?' for p in plates)} plate(s) without a labelled top-plate net")
    for p in active:
        if p.bottom != "B" + p.net[1:]:
            bad.append(f"{p.net} plate at ({p.centroid[0]:.2f}, {p.centroid[1]:.2f}) has bottom "
                       f"plate on {p.bottom}")
    res.results.append(RuleResult("plates", not bad, "; ".join(bad[:4]) or
                                  f"{len(units)} unit squares of {side:g} um, "
                                  f"{len(nonunit)} non-unit plate(s) with the unit's P/A"))

    # ring: eight neighbours of every active plate are bottom plates of the array; a
    # non-unit holds two slots (a domino), anchored at a row's MIM edge at one end
    spots = []
    for p in active:
        cx = (p.bbox[0] + p.bbox[2]) / 2
        own = _slots_of(p, ys, side, grid)
        for sy in own:
            for dx in (-px, 0, px):
                for dy in (-py, 0, py):
                    if dx or not any(abs(sy + dy - o) < grid for o in own):
                        spots.append((p.net, cx + dx, sy + dy))
    missing = _uncovered(spots, m5, side)
    res.results.append(RuleResult(
        "ring", not missing,
        f"{len(missing)} missing neighbour(s), e.g. {missing[0][0]} at "
        f"({missing[0][1]:.2f}, {missing[0][2]:.2f})"
        if missing else f"every one of {len(active)} active plates has 8 neighbours"))

    # centroids
    caps: dict[str, list[Plate]] = defaultdict(list)
    for p in active:
        caps[p.net].append(p)
    for net, ps in caps.items():
        a = sum(p.area for p in ps)
        res.centroids[net] = (sum(p.area * p.centroid[0] for p in ps) / a,
                              sum(p.area * p.centroid[1] for p in ps) / a)
    far = []
    for net, (x, y) in sorted(res.centroids.items()):
        d = math.hypot(x - res.centre[0], y - res.centre[1])
        if d > res.tolerance:
            far.append(f"{net} {d:.3f} um")
    worst = max((math.hypot(x - res.centre[0], y - res.centre[1]) for x, y in res.centroids.values()),
                default=0.0)
    res.results.append(RuleResult(
        "centre", not far, ("off centre: " + ", ".join(far)) if far else
        f"worst offset {worst:.3f} um <= {res.tolerance:.3f} um"))

    # equal capacitors (kit-model capacitance equal), integer ones share one centroid;
    # single-unit ones (they cannot) sit symmetric about the centre, next to it
    from ..tech.capunits import cmim_model

    ca, cp = cmim_model()
    value = {n: sum(ca * p.area + cp * p.perimeter for p in ps) for n, ps in caps.items()}
    integer = {n: all(p.rect for p in ps) for n, ps in caps.items()}
    groups: list[list[str]] = []
    for n in sorted(value, key=lambda n: int(n[1:])):
        for g in groups:
            if abs(value[g[0]] / value[n] - 1) < 1e-6:
                g.append(n)
                break
        else:
            groups.append([n])
    split = []
    for g in groups:
        if len(g) < 2 or not all(integer[n] for n in g):
            continue
        if all(len(caps[n]) == 1 for n in g):
            # single units cannot share a centroid: the best is a group symmetric about the
            # array centre (mean on it) with every unit next to it (within one pitch)
            mx = sum(res.centroids[n][0] for n in g) / len(g)
            my = sum(res.centroids[n][1] for n in g) / len(g)
            reach = math.hypot(*res.pitch)
            if math.hypot(mx - res.centre[0], my - res.centre[1]) > 2 * grid or any(
                    math.hypot(res.centroids[n][0] - res.centre[0],
                               res.centroids[n][1] - res.centre[1]) > reach for n in g):
                split.append(f"single-unit group {'/'.join(g)} not symmetric about the centre")
            continue
        x0, y0 = res.centroids[g[0]]
        for n in g[1:]:
            x, y = res.centroids[n]
            if math.hypot(x - x0, y - y0) > 2 * grid:
                split.append(f"{g[0]} and {n} {math.hypot(x - x0, y - y0):.3f} um apart")
    eq = [g for g in groups if len(g) > 1]
    res.results.append(RuleResult(
        "equal", not split, "; ".join(split) if split else
        (f"{len(eq)} group(s) of equal capacitors share centroids" if eq else "no equal capacitors")))

    # channels and streets
    cols = defaultdict(list)
    rows = defaultdict(list)
    for p in units:
        cols[min(xs, key=lambda v: abs(v - p.centroid[0]))].append(p)
        rows[min(ys, key=lambda v: abs(v - p.centroid[1]))].append(p)
    gaps_x = [min(p.bbox[0] for p in cols[b]) - max(p.bbox[2] for p in cols[a])
              for a, b in zip(xs, xs[1:])]
    gaps_y = [min(p.bbox[1] for p in rows[b]) - max(p.bbox[3] for p in rows[a])
              for a, b in zip(ys, ys[1:])]
    uneven = []
    if gaps_x and max(gaps_x) - min(gaps_x) > grid / 2:
        uneven.append(f"channels {min(gaps_x):.3f} to {max(gaps_x):.3f} um")
    if gaps_y and max(gaps_y) - min(gaps_y) > grid / 2:
        uneven.append(f"row streets {min(gaps_y):.3f} to {max(gaps_y):.3f} um")
    if gaps_x and gaps_y and abs(max(gaps_x) - max(gaps_y)) > grid / 2:
        uneven.append(f"channels {max(gaps_x):.3f} um but row streets {max(gaps_y):.3f} um")
    res.results.append(RuleResult(
        "channels", not uneven, "; ".join(uneven) if uneven else
        f"{len(gaps_x)} channels of {gaps_x[0] if gaps_x else 0:.3f} um between plates, "
        f"row streets {gaps_y[0] if gaps_y else 0:.3f} um"))
    return res


def _slots_of(p: Plate, ys: list[float], side: float, grid: float) -> list[float]:
    """Row centres of the slots a plate holds: its own for a unit, two for a non-unit."""
    lo = min(ys, key=lambda v: abs(v - (p.bbox[1] + side / 2)))
    if p.bbox[3] - p.bbox[1] < side + grid / 2:
        return [lo]
    i = ys.index(lo)
    if abs(lo - side / 2 - p.bbox[1]) < grid / 2 and i + 1 < len(ys):
        return [lo, ys[i + 1]]                          # anchored at its bottom edge
    hi = min(ys, key=lambda v: abs(v - (p.bbox[3] - side / 2)))
    j = ys.index(hi)
    if abs(hi + side / 2 - p.bbox[3]) < grid / 2 and j > 0:
        return [ys[j - 1], hi]                          # anchored at its top edge
    return sorted({lo, hi})


def _uncovered(spots, m5, side):
    """Spots not inside a bottom plate of the array (Metal5 pieces of at least a quarter
    unit: plates and non-unit fill, not routing stubs or pads)."""
    import klayout.db as kdb

    region, dbu = m5
    big = region.with_area(int(0.25 * side * side / dbu / dbu), None, False)
    probes = kdb.Region()
    probes.merged_semantics = False      # probes of two plates may touch: keep each one
    for _, x, y in spots:
        ix, iy = round(x / dbu), round(y / dbu)
        probes.insert(kdb.Box(ix - 1, iy - 1, ix + 1, iy + 1))
    inside = {(b.bbox().center().x, b.bbox().center().y) for b in probes.inside(big).each()}
    return [(n, x, y) for n, x, y in spots if (round(x / dbu), round(y / dbu)) not in inside]
