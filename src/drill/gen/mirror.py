"""Current mirrors 1:N: unit devices interleaved in one row, end dummies on both sides.

    drill mirror --dev sg13_lv_nmos --w 1u --l 0.5u --fingers 2 --ratio 4 --dummies 2

The reference M1 is one unit (W, L, `fingers`); the output M2 is N units. Units are split
into two-finger groups (S D S) and the reference groups are spread evenly and
symmetrically among the output groups (for N=4, 2 fingers: O O R O O), so both devices
share a centroid where the counts allow it; `centroid_offset` reports what remains.
With --diode (default) the reference gate is tied to its drain (pin D1); otherwise the
gate is a pin G of its own. Matching practice: shared/reference/001_7587417308e89003.txt.
"""
from __future__ import annotations

import math

from ..errors import DrillError
from .mos import DEVICES, RowPlan, check_device, check_l, finger_width, parse_um, um
from .mos_array import ArraySpec, build_array
from .views import Views, render, symbol

MAX_RATIO = 64


def group_order(ref_groups: int, out_groups: int) -> str:
    """'R'/'O' per two-finger group: reference groups spread evenly, symmetric if possible."""
    total = ref_groups + out_groups
    pos = set()
    for k in range(ref_groups // 2):            # first half evenly, second half mirrored
        p = math.floor((k + 0.5) * total / ref_groups - 0.5 + 1e-9)
        pos |= {p, total - 1 - p}
    if ref_groups % 2:                           # the odd one in the middle
        pos.add((total - 1) // 2)
    return "".join("R" if i in pos else "O" for i in range(total))


def centroid_offset(order: str) -> float:
    """Distance between the reference and output centroids, in group pitches."""
    r = [i for i, c in enumerate(order) if c == "R"]
    o = [i for i, c in enumerate(order) if c == "O"]
    return abs(sum(r) / len(r) - sum(o) / len(o))


def default_name(dev, w, l, fingers, ratio, dummies, diode):
    pol = DEVICES[dev][1]
    s = f"mirror_{pol}_w{w:g}_l{l:g}_f{fingers}_x{ratio}_d{dummies}{'' if diode else '_g'}"
    return s.replace(".", "p")


def mirror(dev: str, w, l, fingers=2, ratio=1, dummies=2, diode: bool = True,
           name: str | None = None, fault: str | None = None) -> Views:
    check_device(dev)
    w = parse_um(w, "--w")
    l = check_l(parse_um(l, "--l"))
    try:
        fingers, ratio, dummies = int(fingers), int(ratio), int(dummies)
    except (TypeError, ValueError):
        raise DrillError("fingers, ratio and dummies must be integers") from None
    if fingers < 2 or fingers % 2:
        raise DrillError(f"mirror units need an even number of fingers (S D S groups), got {fingers}")
    if not 1 <= ratio <= MAX_RATIO:
        raise DrillError(f"ratio N must be an integer 1..{MAX_RATIO}, got {ratio}")
    if dummies < 1:
        raise DrillError(f"a mirror needs at least one end dummy per side, got {dummies}")
    wf = finger_width(w, fingers)
    name = name or default_name(dev, w, l, fingers, ratio, dummies, diode)
    order = group_order(fingers // 2, ratio * fingers // 2)
    g = "D1" if diode else "G"
    gates = ["B"] * dummies + [g] * (2 * len(order)) + ["B"] * dummies
    device = ["MD"] * dummies + [("M1" if c == "R" else "M2") for c in order for _ in (0, 1)] \
        + ["MD"] * dummies
    strips = ["S"] * (dummies + 1)
    for c in order:
        strips += ["D1" if c == "R" else "D2", "S"]
    strips += ["S"] * dummies
    plan = RowPlan(gates, device, strips, ["S", "D1", "D2", "S"], [g])
    pins = ["D1", "D2", "S"] + ([] if diode else ["G"])
    spec = ArraySpec(name, dev, wf, l, [plan], ["D1", "S"] if diode else ["S"],
                     ["D1", "S"] if diode else ["S"], pins, "B", fault)
    lib, info = build_array(spec)
    pol = DEVICES[dev][1]
    ndum = 2 * dummies
    values = dict(name=name, dev=dev, w1=um(w), w2=um(w * ratio), l=um(l), ng1=fingers,
                  ng2=fingers * ratio, wd=um(wf * ndum), ngd=ndum, g=g, diode=diode,
                  pins=" ".join(pins + ["B"]), bulk="sub!" if pol == "n" else "well",
                  tap=info.ring.device, tap_params=info.ring.cdl_params(), ratio=ratio,
                  row=f"{'D' * dummies} {order} {'D' * dummies}")
    return Views(name, lib, render("mirror.cdl.j2", **values), render("mirror.spice.j2", **values),
                 symbol(name, ["D1"] + ([] if diode else ["G"]) + ["B"], ["D2", "S"], f"mirror 1:{ratio}", pins + ["B"]),
                 pins + ["B"], {"ratio": ratio, "fingers": fingers, "dummies": dummies,
                                "order": order, "centroid_offset": centroid_offset(order),
                                "wf": wf, "dev": dev, "w": w, "l": l, "diode": diode,
                                "bbox": info.bbox})
