"""Shielded routes: a sensitive or differential net with grounded shield lines either side
and, optionally, a grounded plane on the metal below, tied to the shields by via rows.

    from drill.gen.route import ShieldStyle, shielded_route
    r = shielded_route(cell, [(0, 0), (40, 0), (40, 20)], nets=("INP", "INN"),
                       style=ShieldStyle(layer="Metal3", below=True), shield_net="VSS")
    r.ends["INP"]        # ((x, y) start, (x, y) end) of each signal line, to connect to
    r.shield_polys       # the shield shapes (for a caller's own checks)

Manhattan paths only. Every dimension defaults to a rule of the routing metal (width,
space, and the wide-metal space when a line is wider than the kit's wide-metal width);
lines are gdstk FlexPaths with natural (mitred) joins, so parallel lines stay parallel
round corners. Routing practice (shielded routing channels, quiet shield supplies):
shared/reference/001_7587417308e89003.txt.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from ..errors import DrillError
from ..geom import rect
from .pins import pin
from ..tech import layer, rule, snap
from ..tech.stack import METALS, cut_between

ROUTE_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")


def _prefix(metal: str) -> str:
    return "M1" if metal == "Metal1" else "Mn"


@dataclass(frozen=True)
class ShieldStyle:
    layer: str = "Metal3"
    width: float | None = None          # signal line width
    space: float | None = None          # signal-to-signal and signal-to-shield space
    shield_width: float | None = None
    below: bool = True                  # grounded plane on the metal below
    via_pitch: float | None = None      # shield-to-plane via spacing along the line

    def resolved(self) -> "ShieldStyle":
        if self.layer not in ROUTE_METALS:
            raise DrillError(f"shielded routes run on {', '.join(ROUTE_METALS)}, not {self.layer!r}")
        p = _prefix(self.layer)
        cut = cut_between(METALS[METALS.index(self.layer) - 1], self.layer)
        w = snap(self.width if self.width is not None else rule(f"{p}_a"), up=True)
        sw = snap(self.shield_width if self.shield_width is not None else
                  max(rule(f"{p}_a"), cut.size + 2 * cut.above_enc), up=True)
        wide = max(w, sw) > rule(f"{p}_e_w")
        s_min = rule(f"{p}_e") if wide else rule(f"{p}_b")
        s = snap(self.space if self.space is not None else s_min, up=True)
        for what, v, lo in (("width", w, rule(f"{p}_a")), ("shield width", sw, rule(f"{p}_a")),
                            ("space", s, s_min)):
            if v < lo - 1e-9:
                raise DrillError(f"shielded route {what} {v:g} um is below the {self.layer} "
                                 f"minimum {lo:g} um")
        pitch = snap(self.via_pitch if self.via_pitch is not None else 4 * (cut.size + cut.space), up=True)
        return ShieldStyle(self.layer, w, s, sw, self.below, pitch)


@dataclass
class Route:
    nets: tuple[str, ...]
    shield_net: str
    style: ShieldStyle
    ends: dict[str, tuple[tuple[float, float], tuple[float, float]]] = field(default_factory=dict)
    shield_polys: list[gdstk.Polygon] = field(default_factory=list)
    plane_polys: list[gdstk.Polygon] = field(default_factory=list)
    vias: int = 0
    length: float = 0.0


def _check_points(points) -> list[tuple[float, float]]:
    try:
        pts = [(snap(float(x)), snap(float(y))) for x, y in points]
    except (TypeError, ValueError):
        raise DrillError("route points must be (x, y) number pairs") from None
    if len(pts) < 2:
        raise DrillError("a route needs at least two points")
    for a, b in zip(pts, pts[1:]):
        if a == b:
            raise DrillError(f"route has a zero-length segment at {a}")
        if a[0] != b[0] and a[1] != b[1]:
            raise DrillError(f"route segment {a} -> {b} is not horizontal or vertical")
    for a, b, c in zip(pts, pts[1:], pts[2:]):
        d1 = (b[0] - a[0], b[1] - a[1])
        d2 = (c[0] - b[0], c[1] - b[1])
        if d1[0] * d2[0] + d1[1] * d2[1] < 0:
            raise DrillError(f"route doubles back on itself at {b}")
    return pts


def offset_polyline(pts, d: float) -> list[tuple[float, float]]:
    """The Manhattan polyline moved d to the left of its direction (mitred corners)."""
    def normal(a, b):
        dx, dy = b[0] - a[0], b[1] - a[1]
        n = abs(dx) + abs(dy)
        return (-dy / n, dx / n)
    out = []
    for k, p in enumerate(pts):
        ns = []
        if k > 0:
            ns.append(normal(pts[k - 1], p))
        if k < len(pts) - 1:
            ns.append(normal(p, pts[k + 1]))
        if len(ns) == 2 and ns[0] != ns[1]:        # a corner: the offset lines meet at d, d
            nx, ny = ns[0][0] + ns[1][0], ns[0][1] + ns[1][1]
        else:
            nx, ny = ns[0]
        out.append((snap(p[0] + d * nx), snap(p[1] + d * ny)))
    return out


def _end_pin(cell, name, line, metal, half):
    """The pin square just inside the line's start (a pin shape must lie on its metal)."""
    (x0, y0), (x1, y1) = line[0], line[1]
    n = abs(x1 - x0) + abs(y1 - y0)
    pin(cell, name, snap(x0 + (x1 - x0) / n * half), snap(y0 + (y1 - y0) / n * half), metal, half)


def _add_line(cell, pts, width, lay):
    path = gdstk.FlexPath(pts, width, joins="natural", ends="flush", layer=lay[0], datatype=lay[1])
    polys = [gdstk.Polygon([(snap(x), snap(y)) for x, y in p.points], layer=lay[0], datatype=lay[1])
             for p in path.to_polygons()]
    cell.add(*polys)
    return polys


def shielded_route(cell: gdstk.Cell, points, nets=("SIG",), style: ShieldStyle | None = None,
                   shield_net: str = "VSS", labels: bool = True) -> Route:
    """Draw one signal (or a differential pair: two nets, side by side) between grounded
    shields, with an optional plane below. Returns where each line starts and ends."""
    st = (style or ShieldStyle()).resolved()
    nets = tuple(nets)
    if not 1 <= len(nets) <= 2 or len(set(nets)) != len(nets) or shield_net in nets:
        raise DrillError("a shielded route carries one net or a differential pair of two "
                         "distinct nets, none of them the shield net")
    pts = _check_points(points)
    lay = layer(st.layer)
    # line centre offsets across the route (left of travel is positive)
    n = len(nets)
    sig_off = [(k - (n - 1) / 2) * (st.width + st.space) for k in range(n)]
    edge = sig_off[-1] + st.width / 2
    sh_off = edge + st.space + st.shield_width / 2
    route = Route(nets, shield_net, st)
    for net, off in zip(nets, sig_off):
        line = offset_polyline(pts, off)
        _add_line(cell, line, st.width, lay)
        route.ends[net] = (line[0], line[-1])
        if labels:
            _end_pin(cell, net, line, st.layer, st.width / 2)
    shields = [offset_polyline(pts, s) for s in (sh_off, -sh_off)]
    for line in shields:
        route.shield_polys += _add_line(cell, line, st.shield_width, lay)
    if labels:
        _end_pin(cell, shield_net, shields[0], st.layer, st.shield_width / 2)
    route.length = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(pts, pts[1:]))
    if st.below:
        lower = METALS[METALS.index(st.layer) - 1]
        total = 2 * sh_off + st.shield_width
        route.plane_polys = _add_line(cell, pts, total, layer(lower))
        cut = cut_between(lower, st.layer)
        for line in shields:
            route.vias += _via_row(cell, line, cut, st)
    return route


def _via_row(cell, line, cut, st: ShieldStyle) -> int:
    """Vias along each straight piece of a shield, clear of its ends and corners."""
    count = 0
    margin = st.shield_width / 2 + cut.above_enc + cut.size
    for a, b in zip(line, line[1:]):
        length = abs(b[0] - a[0]) + abs(b[1] - a[1])
        usable = length - 2 * margin
        if usable < cut.size:
            continue
        k = int(usable // st.via_pitch) + 1
        step = usable / (k - 1) if k > 1 else 0.0
        ux, uy = (b[0] - a[0]) / length, (b[1] - a[1]) / length
        for i in range(k):
            t = margin + (i * step if k > 1 else usable / 2)
            cx, cy = snap(a[0] + ux * t), snap(a[1] + uy * t)
            h = cut.size / 2
            rect(cell, cut.layer, cx - h, cy - h, cx + h, cy + h)
            count += 1
    return count


def _plain_route(cell, pts, nets, st: ShieldStyle) -> Route:
    """The signal lines of shielded_route at the same places, without shields or plane."""
    route = Route(tuple(nets), "", st)
    n = len(nets)
    for k, net in enumerate(nets):
        line = offset_polyline(_check_points(pts), (k - (n - 1) / 2) * (st.width + st.space))
        _add_line(cell, line, st.width, layer(st.layer))
        _end_pin(cell, net, line, st.layer, st.width / 2)
        route.ends[net] = (line[0], line[-1])
    route.length = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(pts, pts[1:]))
    return route


def parse_points(text: str) -> list[tuple[float, float]]:
    """'0,0 40,0 40,20' (um) -> [(0, 0), (40, 0), (40, 20)]."""
    try:
        return [tuple(float(v) for v in p.split(",")) for p in str(text).replace(";", " ").split()]
    except ValueError:
        raise DrillError(f"--points: give x,y pairs in um like '0,0 40,0 40,20', got {text!r}") from None


def route_cell(points, nets=("SIG",), style: ShieldStyle | None = None, shield_net: str = "VSS",
               name: str | None = None, aggressor: float | None = None, shields: bool = True):
    """A stand-alone cell holding one shielded route (its views: GDS, CDL with the nets
    as pins, a wire-only simulation subcircuit, a symbol). `aggressor` (um) adds an
    unshielded line of another net ('AGG') that far outside the route, for tests;
    shields=False draws the same lines with no shield and no plane (the comparison case)."""
    from .views import Views, render, symbol

    pts = [tuple(p) for p in points]
    nets = tuple(nets)
    st = (style or ShieldStyle()).resolved()
    name = name or f"route_{st.layer.lower()}_{'_'.join(n.lower() for n in nets)}" \
        f"{'_below' if st.below else ''}"
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    if shields:
        r = shielded_route(cell, pts, nets, st, shield_net)
        pins = list(nets) + [shield_net]
    else:
        r = _plain_route(cell, pts, nets, st)
        pins = list(nets)
    if aggressor is not None:
        n = len(nets)
        half = (n * st.width + (n - 1) * st.space) / 2 + st.space + st.shield_width
        line = offset_polyline(_check_points(pts), half + aggressor + st.width / 2)
        _add_line(cell, line, st.width, layer(st.layer))
        _end_pin(cell, "AGG", line, st.layer, st.width / 2)
        pins.append("AGG")
    values = dict(name=name, pins=pins, nets=nets, shield_net=shield_net, layer=st.layer,
                  length=r.length, below=st.below)
    return Views(name, lib, render("route.cdl.j2", **values), render("route.spice.j2", **values),
                 symbol(name, list(nets), [p for p in pins if p not in nets], "shielded route", pins),
                 pins, {"route": r, "style": st})
