"""Netlists, symbol and report of a drawn array, rendered from Jinja2 templates."""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

import jinja2

from ...place import Placement
from ...place.baselines import BASELINES, chessboard
from ...place.metrics import RHO_U, SLOPE, bowl_bound, figures, half_extent
from .layout import Drawn, tap_area_perimeter

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).with_name("templates")),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def um(x: float) -> str:
    return f"{x:.4f}".rstrip("0").rstrip(".") + "u"


@dataclass
class NonUnitView:
    style: str
    R: float
    dims: str
    w_eq: float
    l_eq: float


@dataclass
class CapView:
    index: int
    ratio: float
    kind: str
    units: int
    nonunit: NonUnitView | None
    drawn_ff: float
    drawn_error: float
    offset: tuple[float, float]


def equivalent_rectangle(area: float, perimeter: float) -> tuple[float, float]:
    """The w x l rectangle with this area and perimeter (the kit model is area + perimeter)."""
    half = perimeter / 4
    root = math.sqrt(max(half * half - area, 0.0))
    return half - root, half + root


def drawn_capacitance(d: Drawn) -> dict[int, float]:
    """Kit-model capacitance (fF) of each capacitor from its drawn plates."""
    c: dict[int, float] = {}
    unit = d.frame.unit
    for dev in d.devices:
        if dev.plus == "VSS":
            continue
        i = int(dev.plus[1:]) - 1
        c[i] = c.get(i, 0.0) + unit.cap_ff(dev.area, dev.perimeter)
    return c


def pairwise_errors(values: dict[int, float], ideal: dict[int, float]) -> dict[int, float]:
    """Error% (paper, equation 4) of C_i/C_1 against r_i/r_1, and 'worst' over all pairs."""
    first = min(values)
    out = {i: ((values[i] / values[first]) / (ideal[i] / ideal[first]) - 1) * 100 for i in values}
    worst = 0.0
    for i in values:
        for j in values:
            if i < j:
                worst = max(worst, abs((values[i] / values[j]) / (ideal[i] / ideal[j]) - 1) * 100)
    out["worst"] = worst
    return out


def cap_views(d: Drawn) -> list[CapView]:
    p: Placement = d.placement
    drawn = drawn_capacitance(d)
    ideal = {s.index: s.ratio for s in p.specs}
    errs = pairwise_errors(drawn, ideal)
    cx, cy = d.frame.centre
    shapes = {}
    for it in d.items:
        if it.span == 2:
            shapes[it.cap] = it.shape
    out = []
    for s in p.specs:
        nu = None
        if s.nonunit is not None:
            shp = shapes[s.index]
            w_eq, l_eq = equivalent_rectangle(shp.area, shp.perimeter)
            nu = NonUnitView(shp.style, s.nonunit,
                             ", ".join(f"{k}={v:g}" for k, v in shp.dims), w_eq, l_eq)
        x, y = d.centroids[s.index]
        out.append(CapView(s.index + 1, s.ratio, s.kind, s.units, nu, drawn[s.index],
                           errs[s.index], (x - cx, y - cy)))
    return out


def pins(n: int) -> list[str]:
    return [f"{k}{i + 1}" for i in range(n) for k in ("T", "B")] + ["VSS"]


def _common(d: Drawn, name: str, ratios_text: str) -> dict:
    return {"name": name, "ratios_text": ratios_text, "unit": d.frame.unit,
            "unit_ff": d.frame.unit.cap_ff(), "pins": pins(len(d.placement.specs)), "um": um}


def cdl(d: Drawn, name: str, ratios_text: str) -> str:
    units = [x for x in d.devices if x.style in ("unit", "rectangle")]
    nonunits = [x for x in d.devices if x.style in ("slotted", "stub")]
    dummies = [x for x in d.devices if x.style == "dummy"]
    return _ENV.get_template("capbank.cdl.j2").render(
        units=units, nonunits=nonunits, dummies=dummies, tap=tap_area_perimeter(),
        **_common(d, name, ratios_text))


def spice(d: Drawn, name: str, ratios_text: str) -> str:
    n_dummies = sum(1 for x in d.devices if x.style == "dummy")
    return _ENV.get_template("capbank.spice.j2").render(
        caps=cap_views(d), n_dummies=n_dummies, **_common(d, name, ratios_text))


def symbol(d: Drawn, name: str) -> str:
    n = len(d.placement.specs)
    step = 20
    half = max(2, n + 1) * step / 2 + 10
    left = [{"name": f"T{i + 1}", "y": -half + 20 + i * step} for i in range(n)]
    right = [{"name": f"B{i + 1}", "y": -half + 20 + i * step} for i in range(n)]
    right.append({"name": "VSS", "y": -half + 20 + n * step})
    return _ENV.get_template("capbank.sym.j2").render(left=left, right=right, half=half,
                                                      pins=pins(n), name=name)


def drawn_weights(d: Drawn) -> dict[float, float]:
    """Each non-unit R -> its kit-model drawn capacitance in units of the drawn unit."""
    unit = d.frame.unit
    cu = unit.cap_ff()
    return {it.shape.R: unit.cap_ff(it.shape.area, it.shape.perimeter) / cu
            for it in d.items if it.span == 2}


def gradient_table(p: Placement, col_pitch: float, row_pitch: float, weights=None) -> dict:
    """The three quality figures of the placement, of the two baselines it must beat, and
    of the chessboard (for information); the bowl floor of the paper's rules."""
    px, py = col_pitch, row_pitch
    shape = (p.rows, p.cols)
    ratios = [s.ratio for s in p.specs]
    ours = replace(figures(p, px, py, weights), method="common-centroid (this array)")
    base = [figures(f(ratios, shape), px, py, weights) for f in BASELINES.values()]
    info = replace(figures(chessboard(ratios, shape), px, py, weights),
                   method="chessboard (information)")
    floor = bowl_bound(p, px, py, weights=weights)
    worse = {b.method: ours.no_worse_than(b, floor) for b in base}
    return {"rows": [ours, *base, info], "slope_pct": SLOPE * 100 * 100, "rho_u": RHO_U,
            "depth_pct": SLOPE * half_extent(p, px, py) * 100, "floor": floor,
            "worse": worse, "ours": ours, "baselines": base}


def report(d: Drawn, name: str, ratios_text: str, seconds: float, shield: bool,
           rules_table: str, tolerance: float, signoff: str = "") -> str:
    caps = cap_views(d)
    drawn = drawn_capacitance(d)
    errs = pairwise_errors(drawn, {s.index: s.ratio for s in d.placement.specs})
    bb = d.top.bounding_box()
    size = (bb[1][0] - bb[0][0], bb[1][1] - bb[0][1])
    return _ENV.get_template("capbank_report.md.j2").render(
        caps=caps, scale=d.placement.scale, rows=d.placement.rows, cols=d.placement.cols,
        frame=d.frame, size=size, shield=shield, seconds=seconds,
        text_map=d.placement.text_map(), drawn_worst=errs["worst"], tolerance=tolerance,
        rules_table=rules_table, signoff=signoff,
        gradient=gradient_table(d.placement, d.frame.col_pitch, d.frame.row_pitch,
                                drawn_weights(d)),
        **_common(d, name, ratios_text))
