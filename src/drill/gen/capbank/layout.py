"""Drawing a placed capacitor array with gdstk: units, non-units, dummy ring, fill, routing.

Layout rules of ../shared/reference/000_7d2c6d6403d922a6.txt, section III, as drawn here:
  * every unit has its own Metal5 bottom plate, larger than its MIM top plate by MIM.c;
  * a full ring of dummy units (both plates on VSS) around the array;
  * routing channels of one width between all columns, alternating top-plate (TopMetal1
    strips landing on Metal4 tracks) and bottom-plate (Metal5 stubs to Metal4 tracks), as
    narrow as their tracks allow; the streets between rows are as wide (same pitch in x, y);
    top-plate buses (Metal3) above the array, bottom-plate buses below: the two never meet;
  * each top-plate strip crosses its unit over two opposite edges, past the bottom plate on
    both sides, off the unit's centre; over a non-unit it is R times wider;
  * the unused part of a non-unit's two-unit footprint is filled with Metal5 dummy plate,
    the least wide-metal space (Mn.f) away, so its neighbours see a full slot;
  * with shield=True, grounded (VSS) tracks and bus lines run between signal routes.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from ...geom import cut_array, label, rect, via_stack
from ...pcell.export import export
from ...place import Placement
from ...tech import layer, rule, snap
from ...tech.capunits import UNITS, UnitCap
from ...tech.stack import CUTS
from .cells import Shape, nonunit_shape, unit_shape
from .frame import Frame

FAULTS = ("no_ring", "short", "mim_space", "unit_size", "unit_wrong")


@dataclass
class Item:
    """One drawn capacitor plate: a unit, a non-unit or a dummy."""
    cap: int | None          # capacitor index, None for a dummy
    row: int                 # grid row of the anchor (ring included)
    col: int
    shape: Shape
    span: int = 1            # rows covered
    ring: bool = False

    @property
    def t_net(self) -> str:
        return "VSS" if self.cap is None else f"T{self.cap + 1}"

    @property
    def b_net(self) -> str:
        return "VSS" if self.cap is None else f"B{self.cap + 1}"


@dataclass
class Device:
    name: str
    plus: str
    minus: str
    w: float
    l: float
    area: float
    perimeter: float
    style: str               # unit, slotted, stub, rectangle, dummy
    bbox: tuple[float, float] = (0.0, 0.0)


@dataclass
class Drawn:
    """What the layout holds, for netlists, reports and checks."""
    lib: gdstk.Library
    top: gdstk.Cell
    frame: Frame
    placement: Placement
    items: list[Item]
    devices: list[Device] = field(default_factory=list)
    centroids: dict[int, tuple[float, float]] = field(default_factory=dict)
    tracks: dict[int, list[str]] = field(default_factory=dict)
    top_lines: list[str] = field(default_factory=list)
    bottom_lines: list[str] = field(default_factory=list)


# --------------------------------------------------------------------- items and nets

def _items(p: Placement, unit: UnitCap, faults) -> list[Item]:
    us = unit_shape(unit)
    rows, cols = p.rows + 2, p.cols + 2
    items = []
    if "no_ring" not in faults:
        for r in range(rows):
            for c in range(cols):
                if r in (0, rows - 1) or c in (0, cols - 1):
                    items.append(Item(None, r, c, us, ring=True))
    shapes = {}
    for part in p.parts:
        r, c = part.row + 1, part.col + 1
        if part.kind == "nonunit":
            if part.weight not in shapes:
                shapes[part.weight] = nonunit_shape(unit, part.weight)
            items.append(Item(part.cap, r, c, shapes[part.weight], span=2))
        elif part.kind == "unit":
            items.append(Item(part.cap, r, c, us))
        else:
            items.append(Item(None, r, c, us))
    return items


def _channel_nets(items: list[Item], cols: int, shield: bool) -> dict[int, list[str]]:
    t_nets: dict[int, set] = {}
    b_nets: dict[int, set] = {}
    for it in items:
        t_nets.setdefault(Frame.t_channel(it.col), set()).add(it.t_net)
        b_nets.setdefault(Frame.b_channel(it.col), set()).add(it.b_net)
    # plate rows of each top-plate net per column: the last track of a channel runs along
    # the plates of the column to its right, so it goes to the capacitor with the fewest
    # plates there (a track beside its own bottom plates adds to its own C_TB, a track
    # beside another's only to the total)
    rows_in: dict[tuple[int, str], int] = {}
    for it in items:
        rows_in[(it.col, it.t_net)] = rows_in.get((it.col, it.t_net), 0) + it.span
    tracks = {}
    for k in range(cols + 1):
        nets = (t_nets if k % 2 == 0 else b_nets).get(k, set()) | {"VSS"}
        signals = sorted((n for n in nets if n != "VSS"), key=lambda n: int(n[1:]))
        if k % 2 == 0 and len(signals) > 1:
            last = min(reversed(signals), key=lambda n: rows_in.get((k, n), 0))
            signals = [n for n in signals if n != last] + [last]
        order = ["VSS"]
        for i, n in enumerate(signals):
            if shield and i > 0:
                order.append("VSS")
            order.append(n)
        tracks[k] = order
    return tracks


def _bus_lines(prefix: str, ncaps: int, shield: bool) -> list[str]:
    lines = ["VSS"]
    for i in range(ncaps):
        if shield and i > 0:
            lines.append("VSS")
        lines.append(f"{prefix}{i + 1}")
    return lines


# --------------------------------------------------------------------- plates

def _y_map(fr: Frame, it: Item):
    """Shape y (strip at 0 side) -> chip y; shapes are mirrored in high-strip columns."""
    if fr.strip_low(it.col):
        base = fr.mim_y0(it.row)
        return lambda y: round(base + y, 6)
    top = fr.mim_y0(it.row + it.span - 1) + fr.unit.side
    return lambda y: round(top - y, 6)


def _draw_plate(cell, fr: Frame, it: Item, grow: float = 0.0) -> dict:
    u, shp = fr.unit, it.shape
    x0 = fr.mim_x0(it.col)
    ym = _y_map(fr, it)
    side = u.side + grow
    # MIM top plate
    if shp.style in ("stub", "rectangle"):
        pts = [(x0 + x, ym(y)) for x, y in shp.outline]
        mim = gdstk.Polygon(pts, *layer("MIM"))
    else:
        mim = gdstk.rectangle((x0, ym(0)), (x0 + side, ym(shp.length + grow)), *layer("MIM"))
    if shp.hole:
        hx0, hy0, hx1, hy1 = shp.hole
        hole = gdstk.rectangle((x0 + hx0, ym(hy0)), (x0 + hx1, ym(hy1)))
        lay, dt = layer("MIM")
        mim = gdstk.boolean(mim, hole, "not", layer=lay, datatype=dt)[0]
    cell.add(mim)
    # own bottom plate, larger by MIM.c (follows a stub's outline)
    e = u.enclosure
    if shp.style == "stub":
        xl, xr = shp.outline[5][0], shp.outline[3][0]
        boxes = [(x0 - e, ym(-e), x0 + u.side + e, ym(u.side + e)),
                 (x0 + xl - e, ym(u.side), x0 + xr + e, ym(shp.length + e))]
        lay, dt = layer("Metal5")
        plate = gdstk.boolean([gdstk.rectangle((a, b), (c, d)) for a, b, c, d in boxes], [],
                              "or", layer=lay, datatype=dt)[0]
    else:
        plate = gdstk.rectangle((x0 - e, ym(-e)), (x0 + side + e, ym(shp.length + grow + e)),
                                *layer("Metal5"))
    cell.add(plate)
    # contact strip: TopMetal1 across the plate past both edges, Vmim under it
    sy0, sy1 = sorted((ym(shp.strip[0]), ym(shp.strip[1])))
    mx0, mx1 = (x0, x0 + side) if shp.style != "rectangle" else \
        (x0 + shp.x_range[0], x0 + shp.x_range[1])
    px0, px1 = mx0 - e, mx1 + e
    rect(cell, "TopMetal1", px0 - u.overhang, sy0, px1 + u.overhang, sy1)
    _vmim(cell, u, mx0, mx1, sy0, sy1)
    # bottom-plate stub band: the other side of the unit from the strip
    hb = snap(u.bottom_stub * shp.R, up=True)
    by0, by1 = sorted((ym(u.side - u.inset - hb), ym(u.side - u.inset)))
    return {"plate": (px0, px1), "strip": (sy0, sy1), "stub": (by0, by1), "mim": mim,
            "plate_poly": plate}


def _vmim(cell, u: UnitCap, x0, x1, y0, y1):
    """Rows of Vmim cuts under a strip, the kit PCell's size and pitch, inside MIM by MIM.d
    and inside the strip by the TopVia1 enclosure."""
    cut, pitch = u.via, u.via_pitch
    ex, ey = u.via_enclosure, rule("TV1_d")
    nx = int((x1 - x0 - 2 * ex - cut) // pitch + 1 + 1e-9)
    ny = max(1, int((y1 - y0 - 2 * ey - cut) // pitch + 1 + 1e-9))
    ox = snap(x0 + (x1 - x0 - ((nx - 1) * pitch + cut)) / 2)
    oy = snap(y0 + (y1 - y0 - ((ny - 1) * pitch + cut)) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, "Vmim", ox + i * pitch, oy + j * pitch, ox + i * pitch + cut, oy + j * pitch + cut)


def _fill(cell, fr: Frame, it: Item, plate_poly):
    """Metal5 dummy plate in the rest of a non-unit's two-unit footprint."""
    u = fr.unit
    x0 = fr.plate_x0(it.col)
    foot = gdstk.rectangle((x0, it.row * fr.row_pitch),
                           (x0 + u.plate, (it.row + 1) * fr.row_pitch + u.plate))
    # the least bottom-plate space (the rows' street before channels set it), so the second
    # slot of the domino is filled as fully as the rules allow
    keep = gdstk.offset(plate_poly, u.street - 2 * u.enclosure, join="miter")
    rest = gdstk.boolean(foot, keep, "not")
    m = rule("Mn_a") / 2 + rule("grid")
    rest = gdstk.offset(gdstk.offset(rest, -m, join="miter"), m, join="miter")  # no slivers
    for poly in rest:
        if poly.area() >= rule("Mn_d"):
            poly.layer, poly.datatype = layer("Metal5")
            cell.add(poly)


# --------------------------------------------------------------------- routing

def _route_item(cell, fr: Frame, it: Item, geo: dict, tracks, t_ext, b_ext):
    u = fr.unit
    px0, px1 = geo["plate"]
    # top plate: strip on to the pad on its track in the T channel
    k = fr.t_channel(it.col)
    tx = fr.track_x(k, tracks[k].index(it.t_net))
    sy0, sy1 = geo["strip"]
    near, far = (px0, tx - u.strip_reach) if k == it.col else (px1, tx + u.strip_reach)
    a, b = sorted((near, far))
    rect(cell, "TopMetal1", a, sy0, b, sy1)
    _land_strip(cell, u, tx, sy0, sy1)
    key = (k, tracks[k].index(it.t_net))
    t_ext[key] = min(t_ext.get(key, sy0), sy0)
    # bottom plate: Metal5 stub on to the pad on its track in the B channel
    k = fr.b_channel(it.col)
    t = tracks[k].index(it.b_net)
    tx = fr.track_x(k, t)
    by0, by1 = geo["stub"]
    tw = u.track_width
    near, far = (px0, tx - tw / 2) if k == it.col else (px1, tx + tw / 2)
    a, b = sorted((near, far))
    rect(cell, "Metal5", a, by0, b, by1)
    via_stack(cell, "Metal4", "Metal5", tx - tw / 2, by0, tx + tw / 2, by1)
    t_ext[(k, t)] = max(t_ext.get((k, t), by1), by1)


def _land_strip(cell, u: UnitCap, x, y0, y1):
    """Strip onto its track: Via4 in the track-wide Metal4, a Metal5 pad just wide enough
    for one TopVia1 column (TV1.c), the strip over it by TV1.d. The track keeps its width,
    so the next track is one plain space away."""
    tw = u.track_width
    via_stack(cell, "Metal4", "Metal5", x - tw / 2, y0, x + tw / 2, y1)
    rect(cell, "Metal5", x - u.pad / 2, y0, x + u.pad / 2, y1)
    c, d = rule("TV1_a"), rule("TV1_d")
    if cut_array(cell, CUTS["TopVia1"], x - c / 2, y0 + d, x + c / 2, y1 - d) == 0:
        raise ValueError("strip too narrow for a TopVia1")


def _route_channels(cell, fr: Frame, tracks, ext, top_lines, bottom_lines):
    u = fr.unit
    tw = u.track_width
    top_y = {n: fr.top_bus_y(j) for j, n in reversed(list(enumerate(top_lines)))}
    bot_y = {n: fr.bottom_bus_y(j) for j, n in reversed(list(enumerate(bottom_lines)))}
    top_y["VSS"], bot_y["VSS"] = fr.top_bus_y(0), fr.bottom_bus_y(0)   # innermost VSS line
    outer = (0, fr.cols)
    for k, nets in tracks.items():
        t_type = k % 2 == 0
        for t, net in enumerate(nets):
            x = fr.track_x(k, t)
            if net == "VSS" and k in outer:
                y0, y1 = bot_y["VSS"], top_y["VSS"]
            elif net == "VSS":
                y0, y1 = (0.0, top_y["VSS"]) if t_type else (bot_y["VSS"], fr.array_top)
            elif (k, t) in ext:
                y0, y1 = (ext[(k, t)], top_y[net]) if t_type else (bot_y[net], ext[(k, t)])
            else:
                continue
            rect(cell, "Metal4", x - tw / 2, y0 - (tw / 2 if y0 < 0 else 0), x + tw / 2,
                 y1 + (tw / 2 if y1 > fr.array_top else 0))
            for yb in {y for y in (y0, y1) if y < 0 or y > fr.array_top}:
                via_stack(cell, "Metal3", "Metal4", x - tw / 2, yb - tw / 2, x + tw / 2, yb + tw / 2)
    # bus lines, the spine joining each region's VSS lines, pin labels
    for lines, ypos in ((top_lines, fr.top_bus_y), (bottom_lines, fr.bottom_bus_y)):
        vss = [ypos(j) for j, n in enumerate(lines) if n == "VSS"]
        for j, net in enumerate(lines):
            y = ypos(j)
            rect(cell, "Metal3", fr.spine_x - tw / 2, y - tw / 2, fr.right_x, y + tw / 2)
            if net != "VSS" or j == 0:
                label(cell, net, fr.spine_x + u.track_pitch, y, "Metal3")
        lo, hi = min(vss), max(vss)
        rect(cell, "Metal4", fr.spine_x - tw / 2, lo - tw / 2, fr.spine_x + tw / 2, hi + tw / 2)
        for y in vss:
            via_stack(cell, "Metal3", "Metal4", fr.spine_x - tw / 2, y - tw / 2,
                      fr.spine_x + tw / 2, y + tw / 2)


def _substrate_tie(lib, cell, fr: Frame, bottom_lines):
    """A kit ptap1 under the end of the bottom spine ties VSS to the substrate, so VSS is a
    real net with a device: the kit LVS would otherwise purge it (its dummies are shorted
    devices, which the deck's netlist simplification removes) and lose the VSS pin."""
    (path,) = export([("ptap1", TAP)])
    tap = gdstk.read_gds(str(path)).top_level()[0]
    lib.add(tap)
    tw = fr.unit.track_width
    (mx0, my0), (mx1, my1) = _layer_box(tap, "Metal1")
    y_last = fr.bottom_bus_y(len(bottom_lines) - 1)
    oy = round(y_last - fr.unit.track_pitch - my1, 6)
    ox = round(fr.spine_x - (mx0 + mx1) / 2, 6)
    cell.add(gdstk.Reference(tap, (ox, oy)))
    via_stack(cell, "Metal1", "Metal4", ox + mx0, oy + my0, ox + mx1, oy + my1)
    rect(cell, "Metal4", fr.spine_x - tw / 2, oy + my0, fr.spine_x + tw / 2, fr.bottom_bus_y(0))


TAP = {"w": "0.78u", "l": "0.78u"}


def tap_area_perimeter() -> tuple[float, float]:
    w = float(TAP["w"].rstrip("u"))
    l_ = float(TAP["l"].rstrip("u"))
    return w * l_, 2 * (w + l_)


def _layer_box(cell, name):
    lay, dt = layer(name)
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)), \
        (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


# --------------------------------------------------------------------- faults (for tests)

def _plant(cell, fr: Frame, items, geos, faults):
    """Planted faults that the sign-off checks must catch (used by the test suite only)."""
    if not faults:
        return
    u = fr.unit
    first = next(i for i, it in enumerate(items) if it.cap is not None and it.shape.style == "unit")
    it, geo = items[first], geos[first]
    if "short" in faults:
        # TopVia1 from the strip down to the bottom plate where the strip crosses its edge
        px0, _ = geo["plate"]
        sy0, sy1 = geo["strip"]
        c = rule("TV1_a")
        yc = (sy0 + sy1) / 2
        rect(cell, "TopVia1", px0 + 0.09, yc - c / 2, px0 + 0.09 + c, yc + c / 2)
    if "mim_space" in faults:
        # the MIM of one unit grown towards the next row until the MIM space is under MIM.b
        x0 = fr.mim_x0(it.col)
        y1 = fr.mim_y0(it.row) + u.side
        gap = rule("Mim_b") - rule("grid")
        rect(cell, "MIM", x0, y1 - 1.0, x0 + u.side, fr.mim_y0(it.row + 1) - gap)


# --------------------------------------------------------------------- entry point

def draw(p: Placement, unit: UnitCap, name: str, shield: bool | str = False,
         faults: tuple[str, ...] = ()) -> Drawn:
    """shield: True puts a VSS line between every two signal routes (channels and buses);
    "bottom" only between the bottom-plate bus lines (a bank whose bottom plates float
    while a bit is off: their coupling to each other would make the bits interact)."""
    if shield not in (True, False, "bottom"):
        raise ValueError(f"shield must be True, False or 'bottom', got {shield!r}")
    for f in faults:
        if f not in FAULTS:
            raise ValueError(f"unknown planted fault {f!r}")
    items = _items(p, unit, faults)
    ncaps = len(p.specs)
    tracks = _channel_nets(items, p.cols + 2, shield is True)
    top_lines = _bus_lines("T", ncaps, shield is True)
    bottom_lines = _bus_lines("B", ncaps, bool(shield))
    fr = Frame(unit, p.rows, p.cols, max(len(t) for t in tracks.values()),
               len(top_lines), len(bottom_lines))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    drawn = Drawn(lib, cell, fr, p, items, tracks=tracks, top_lines=top_lines,
                  bottom_lines=bottom_lines)
    ext: dict = {}
    geos = []
    wrong = None
    if "unit_size" in faults or "unit_wrong" in faults:
        # a slip in the largest capacitor; the wrong unit in the smallest (its ratio moves most)
        pick = max if "unit_size" in faults else min
        cap = pick((i for i in range(ncaps) if p.specs[i].units), key=lambda i: p.specs[i].units)
        wrong = next(i for i, it in enumerate(items) if it.cap == cap and it.shape.style == "unit")
    # unit_size: one unit 0.1 um larger (a drawing slip); unit_wrong: one unit drawn with
    # another named unit's side instead of its own (the wrong unit capacitor): the smallest,
    # or the next larger when the bank's own unit is the smallest
    others = sorted(u.side for u in UNITS.values() if abs(u.side - unit.side) > 1e-9)
    wrong_side = others[0] if others[0] < unit.side else min(others)
    slip = snap(0.1) if "unit_size" in faults else snap(wrong_side - unit.side)
    sums: dict[int, list[float]] = {}
    for i, it in enumerate(items):
        grow = slip if i == wrong else 0.0
        geo = _draw_plate(cell, fr, it, grow)
        geos.append(geo)
        if it.span == 2:
            _fill(cell, fr, it, geo["plate_poly"])
        _route_item(cell, fr, it, geo, tracks, ext, ext)
        _record(drawn, it, geo["mim"], grow)
        if it.cap is not None:
            a = geo["mim"].area()
            (cx, cy) = _poly_centroid(geo["mim"])
            s = sums.setdefault(it.cap, [0.0, 0.0, 0.0])
            s[0] += a
            s[1] += a * cx
            s[2] += a * cy
    _route_channels(cell, fr, tracks, ext, top_lines, bottom_lines)
    _substrate_tie(lib, cell, fr, bottom_lines)
    _plant(cell, fr, items, geos, faults)
    drawn.centroids = {c: (s[1] / s[0], s[2] / s[0]) for c, s in sums.items()}
    return drawn


def _poly_centroid(poly) -> tuple[float, float]:
    pts = poly.points
    a = cx = cy = 0.0
    for (x0, y0), (x1, y1) in zip(pts, list(pts[1:]) + [pts[0]]):
        c = x0 * y1 - x1 * y0
        a += c
        cx += (x0 + x1) * c
        cy += (y0 + y1) * c
    return cx / (3 * a), cy / (3 * a)


def _record(drawn: Drawn, it: Item, mim, grow: float):
    shp = it.shape
    n = len(drawn.devices) + 1
    if shp.style == "unit":
        side = shp.width + grow
        drawn.devices.append(Device(f"C{n}", it.t_net, it.b_net, side, side, side * side,
                                    4 * side, "unit" if it.cap is not None else "dummy",
                                    (side, side)))
    elif shp.style == "rectangle":      # a real rectangle: both extractors size it
        b, a = shp.x_range[1] - shp.x_range[0], shp.length
        drawn.devices.append(Device(f"C{n}", it.t_net, it.b_net, round(b, 6), a, shp.area,
                                    shp.perimeter, shp.style, (b, a)))
    else:
        drawn.devices.append(Device(f"C{n}", it.t_net, it.b_net, 0.0, 0.0, shp.area,
                                    shp.perimeter, shp.style, (shp.width, shp.length)))
