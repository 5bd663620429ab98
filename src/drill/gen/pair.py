"""Matched MOS pairs: cross-quad, interdigitated (ABBA) and common-centroid.

    drill pair --dev sg13_lv_nmos --w 4u --l 0.13u --fingers 8 --style crossquad --dummies 2

W is each device's total width, split into `fingers` fingers; fingers come in units of two
sharing a drain (S D S), so both current directions appear equally in every device. The
unit order per style (A = M1, B = M2; rows of two are mirrored about the shared channel):

    interdigitated   one row   ABBA ABBA ...            fingers divisible by 4
    crossquad        two rows  A..AB..B / B..BA..A      fingers divisible by 4 (quadrants)
    commoncentroid   two rows  ABBA.. / BAAB..          fingers divisible by 8

Each row ends in `dummies` dummy gates per side, gate tied to the bulk ring (off), on the
same diffusion. Matching practice: Hurwitz tutorial, shared/reference/001_7587417308e89003.txt
(same orientation, centroid layout, end dummies; metal-matched cross-quad).
"""
from __future__ import annotations

from ..errors import DrillError
from .mos import DEVICES, RowPlan, check_device, check_l, finger_width, parse_um, um
from .mos_array import ArraySpec, build_array
from .views import Views, render, symbol

STYLES = {"interdigitated": 4, "crossquad": 4, "commoncentroid": 8}
PINS = ["D1", "D2", "G1", "G2", "S", "B"]


def unit_rows(style: str, fingers: int) -> list[str]:
    """Unit sequence of each row ('A'/'B', one letter per two-finger unit)."""
    if style not in STYLES:
        raise DrillError(f"unknown style {style!r} (one of {', '.join(STYLES)})")
    div = STYLES[style]
    if fingers <= 0 or fingers % div:
        raise DrillError(f"style {style} needs fingers divisible by {div}, got {fingers}")
    if style == "interdigitated":
        return ["ABBA" * (fingers // 4)]
    if style == "crossquad":
        q = fingers // 4
        return ["A" * q + "B" * q, "B" * q + "A" * q]
    return ["ABBA" * (fingers // 8), "BAAB" * (fingers // 8)]


def row_plan(units: str, dummies: int, index: int) -> RowPlan:
    dev = {"A": "M1", "B": "M2"}
    gate = {"A": "G1", "B": "G2"}
    drain = {"A": "D1", "B": "D2"}
    gates = ["B"] * dummies + [gate[u] for u in units for _ in (0, 1)] + ["B"] * dummies
    device = ["MD"] * dummies + [dev[u] for u in units for _ in (0, 1)] + ["MD"] * dummies
    strips = ["S"] * (dummies + 1)
    for u in units:
        strips += [drain[u], "S"]
    strips += ["S"] * dummies
    even = index % 2 == 0
    return RowPlan(gates, device, strips,
                   ["S", "D1", "D2", "S"] if even else ["S", "D2", "D1", "S"],
                   ["G1", "G2"] if even else ["G2", "G1"])


def default_name(dev: str, w: float, l: float, fingers: int, style: str, dummies: int) -> str:
    pol = DEVICES[dev][1]
    s = f"pair_{pol}_w{w:g}_l{l:g}_f{fingers}_{style}_d{dummies}"
    return s.replace(".", "p")


def pair(dev: str, w, l, fingers, style: str = "crossquad", dummies=2,
         name: str | None = None, fault: str | None = None) -> Views:
    """All four views of a matched pair (nothing written)."""
    check_device(dev)
    w = parse_um(w, "--w")
    l = check_l(parse_um(l, "--l"))
    try:
        fingers, dummies = int(fingers), int(dummies)
    except (TypeError, ValueError):
        raise DrillError(f"fingers and dummies must be integers, got {fingers!r}, {dummies!r}") from None
    if dummies < 1:
        raise DrillError(f"a matched pair needs at least one end dummy per side, got {dummies}")
    rows = unit_rows(style, fingers)
    wf = finger_width(w, fingers)
    name = name or default_name(dev, w, l, fingers, style, dummies)
    plans = [row_plan(u, dummies, k) for k, u in enumerate(rows)]
    spec = ArraySpec(name, dev, wf, l, plans, ["D1", "D2", "G1", "G2", "S"],
                     ["D2", "D1", "G2", "G1", "S"], ["D1", "D2", "G1", "G2", "S"], "B", fault)
    lib, info = build_array(spec)
    pol = DEVICES[dev][1]
    ndum = 2 * dummies * len(rows)
    values = dict(name=name, dev=dev, w=um(w), l=um(l), ng=fingers, wd=um(wf * ndum), ngd=ndum,
                  bulk="sub!" if pol == "n" else "well", tap=info.ring.device,
                  tap_params=info.ring.cdl_params(), style=style, dummies=dummies,
                  rows=[f"{'D' * dummies} {u} {'D' * dummies}" for u in rows])
    return Views(name, lib, render("pair.cdl.j2", **values), render("pair.spice.j2", **values),
                 symbol(name, ["G1", "G2", "B"], ["D1", "D2", "S"], f"matched pair {style}", PINS),
                 PINS, {"style": style, "fingers": fingers, "dummies": dummies, "rows": values["rows"],
                        "wf": wf, "dev": dev, "w": w, "l": l, "bbox": info.bbox,
                        "tracks": info.tracks, "spines": info.spines,
                        "devices": {"M1": ("D1", "G1"), "M2": ("D2", "G2")}})
