"""Interleaved rppd resistor strings: two or more resistors built from one unit segment.

    drill rstring --w 1u --l 4u --units 1,2,4 --connect series --dummies 1
    drill rstring --w 2u --l 10u --units 4,4 --connect parallel         (a load pair)

Resistor i is units[i] identical rppd segments (kit PCell, never copied), joined in metal
in series (R = n Ru) or in parallel (R = Ru / n). All segments stand side by side in one
row in the same orientation; their order spreads each resistor evenly and symmetrically
(1:2:4 -> C B C A C B C; 4:4 -> ABBA ABBA), with dummy segments at both ends tied to the
substrate ring. Every terminal has the same Metal1 stub and one Via1 onto a Metal2 track
of equal length. Matching practice: shared/reference/001_7587417308e89003.txt.
"""
from __future__ import annotations

import re

import gdstk

from ..errors import DrillError
from ..geom import rect
from .pins import pin
from ..pcell.export import export
from ..tech import layer, rule, snap
from .mos import Dims, Track, parse_um, um
from .mos_array import ring_gap
from .ring import tap_ring
from .views import Views, render, symbol

MAX_UNITS = 64
CONNECT = ("series", "parallel")


def parse_units(text) -> list[int]:
    parts = text if isinstance(text, (list, tuple)) else str(text).split(",")
    try:
        units = [int(str(p).strip()) for p in parts]
    except ValueError:
        raise DrillError(f"--units: give whole numbers like 1,2,4, got {text!r}") from None
    if len(units) < 2:
        raise DrillError("--units: a string needs at least two resistors to match")
    if any(u < 1 for u in units) or sum(units) > MAX_UNITS:
        raise DrillError(f"--units: each at least 1, at most {MAX_UNITS} in all, got {text!r}")
    return units


def interleave(units: list[int]) -> list[int]:
    """Resistor index per slot: ideal positions (k + 1/2) T / n merged in order; ties
    alternate which resistor goes first, so equal resistors come out ABBA."""
    total = sum(units)
    keyed = []
    for i, n in enumerate(units):
        for k in range(n):
            keyed.append(((k + 0.5) * total / n, k, i))
    keyed.sort(key=lambda t: (round(t[0], 9), (t[2] + t[1]) % len(units), t[2]))
    return [i for _, _, i in keyed]


def centroids(order: list[int], count: int) -> list[float]:
    return [sum(j for j, i in enumerate(order) if i == r) / order.count(r) for r in range(count)]


def _unit_geometry(w: float, l: float):
    (path,) = export([("rppd", {"w": um(w), "l": um(l)})])
    cell = gdstk.read_gds(str(path)).top_level()[0]
    m1 = sorted({tuple(round(v, 4) for v in (*p.bounding_box()[0], *p.bounding_box()[1]))
                 for p in cell.polygons if (p.layer, p.datatype) == (8, 0)}, key=lambda b: b[1])
    r = next((float(m.group(1)) for lb in cell.labels
              if (m := re.search(r"r=([0-9.eE+-]+)", lb.text))), None)
    psd = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer("pSD")]
    if len(m1) != 2 or r is None or not psd:
        raise DrillError("kit rppd PCell: unexpected geometry (two Metal1 pads, pSD, r= label)")
    psd_ext = -min(b[0][0] for b in psd)      # pSD beyond the body, each side
    return cell, m1[0], m1[1], r, psd_ext


def rstring(w, l, units, connect: str = "series", dummies=1, name: str | None = None,
            fault: str | None = None) -> Views:
    w = parse_um(w, "--w")
    l = parse_um(l, "--l")
    if w < rule("Rppd_a") - 1e-9:
        raise DrillError(f"rppd width {w:g} um is below the kit minimum {rule('Rppd_a'):g} um")
    if l < rule("Rppd_e") - 1e-9:
        raise DrillError(f"rppd length {l:g} um is below the kit minimum {rule('Rppd_e'):g} um")
    units = parse_units(units)
    if connect not in CONNECT:
        raise DrillError(f"--connect must be one of {', '.join(CONNECT)}, got {connect!r}")
    try:
        dummies = int(dummies)
    except (TypeError, ValueError):
        raise DrillError(f"dummies must be an integer, got {dummies!r}") from None
    if dummies < 1:
        raise DrillError(f"a resistor string needs at least one end dummy per side, got {dummies}")
    name = name or re.sub(r"\.", "p", f"rstring_w{w:g}_l{l:g}_{connect[0]}"
                          f"{'_'.join(map(str, units))}_d{dummies}")
    cell, pad_lo, pad_hi, r_unit, psd_ext = _unit_geometry(w, l)
    # planted fault (tests): the first segment of the last resistor drawn 10 % longer
    odd_cell = _unit_geometry(w, snap(l * 1.1))[0] if fault == "unit_l" else None
    order = interleave(units)
    slots = [None] * dummies + order + [None] * dummies     # None: dummy
    n_res = len(units)
    # terminals: (slot, 'lo'|'hi') -> net; devices for the netlists
    nets: dict[tuple[int, str], str] = {}
    devices = []    # (name, net_lo_or_a, net_b)
    for i in range(n_res):
        mine = [s for s, r in enumerate(slots) if r == i]
        a, b = f"R{i + 1}A", f"R{i + 1}B"
        if connect == "parallel":
            for s in mine:
                nets[(s, "lo")], nets[(s, "hi")] = a, b
                devices.append((f"R{i + 1}_{s}", a, b))
            continue
        node = a
        side_in = "lo"
        for k, s in enumerate(mine):
            side_out = "hi" if side_in == "lo" else "lo"
            nxt = b if k == len(mine) - 1 else f"R{i + 1}_N{k + 1}"
            nets[(s, side_in)], nets[(s, side_out)] = node, nxt
            devices.append((f"R{i + 1}_{s}", node, nxt))
            node, side_in = nxt, side_out
    for s, r in enumerate(slots):
        if r is None:
            nets[(s, "lo")] = nets[(s, "hi")] = "B"
    lo_nets = _ordered({v for (s, side), v in nets.items() if side == "lo" and v != "B"})
    hi_nets = _ordered({v for (s, side), v in nets.items() if side == "hi" and v != "B"})
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    if odd_cell is not None:
        lib.add(odd_cell)
    top = lib.new_cell(name)
    d = Dims()
    pitch = snap(w + 2 * psd_ext, up=True)   # pSD (and EXTBlock) of neighbours abut
    tw, tp = d.track_w, d.track_pitch
    xs = [s * pitch for s in range(len(slots))]
    odd_slot = slots.index(n_res - 1) if odd_cell is not None else None
    for s_, x in enumerate(xs):
        top.add(gdstk.Reference(odd_cell if s_ == odd_slot else cell, (x, 0)))
    x_lo, x_hi = xs[0] - tp, xs[-1] + w + tp
    y_lo0 = snap(pad_lo[1] - d.m2_s)           # first bottom track top
    y_hi0 = snap(pad_hi[3] + d.m2_s)           # first top track bottom
    lo_tracks = [Track(n, y_lo0 - k * tp - tw, y_lo0 - k * tp) for k, n in enumerate(lo_nets)]
    hi_tracks = [Track(n, y_hi0 + k * tp, y_hi0 + k * tp + tw) for k, n in enumerate(hi_nets)]
    for t in lo_tracks + hi_tracks:
        rect(top, "Metal2", x_lo, t.y0, x_hi, t.y1)
    lo_end = lo_tracks[-1].y0 + (tw - d.pad_l) / 2 if lo_tracks else pad_lo[1]
    hi_end = hi_tracks[-1].y1 - (tw - d.pad_l) / 2 if hi_tracks else pad_hi[3]
    dummy_stubs = []
    for s, x in enumerate(xs):
        cx = snap(x + w / 2)
        for side, pad, tracks, end in (("lo", pad_lo, lo_tracks, lo_end), ("hi", pad_hi, hi_tracks, hi_end)):
            net = nets[(s, side)]
            if net == "B":
                dummy_stubs.append((cx, side, pad))
                continue
            rect(top, "Metal1", cx - d.pad_w / 2, end, cx + d.pad_w / 2, (pad[1] + pad[3]) / 2)
            t = next(t for t in tracks if t.net == net)
            rect(top, "Metal1", cx - d.pad_w / 2, t.yc - d.pad_l / 2, cx + d.pad_w / 2, t.yc + d.pad_l / 2)
            rect(top, "Via1", cx - d.v1 / 2, t.yc - d.v1 / 2, cx + d.v1 / 2, t.yc + d.v1 / 2)
    bb = top.bounding_box()
    gap = ring_gap()
    inner = (bb[0][0] - gap, bb[0][1] - gap, bb[1][0] + gap, bb[1][1] + gap)
    ring = tap_ring(top, "ptap", inner, label="B", gap_at="left" if fault == "ring_gap" else None)
    for cx, side, pad in dummy_stubs:
        y_to = ring.inner[1] - d.m1_w if side == "lo" else ring.inner[3] + d.m1_w
        rect(top, "Metal1", cx - d.pad_w / 2, (pad[1] + pad[3]) / 2, cx + d.pad_w / 2, y_to)
    pins = [p for i in range(n_res) for p in (f"R{i + 1}A", f"R{i + 1}B")]
    for t in lo_tracks + hi_tracks:
        if t.net in pins:
            pin(top, t.net, x_lo + tw / 2, t.yc, "Metal2", tw / 2)
    n_dum = 2 * dummies
    values = dict(name=name, pins=" ".join(pins + ["B"]), devices=devices, r=f"{r_unit:.6g}",
                  w=um(w), l=um(l), n_dum=n_dum, tap=ring.device, tap_params=ring.cdl_params(),
                  units=units, connect=connect,
                  row=" ".join("D" if r is None else chr(ord("A") + r) for r in slots))
    ratio_r = [n if connect == "series" else 1 / n for n in units]
    return Views(name, lib, render("rstring.cdl.j2", **values), render("rstring.spice.j2", **values),
                 symbol(name, [p for p in pins if p.endswith("A")] + ["B"],
                        [p for p in pins if p.endswith("B")], f"rppd string {units}", pins + ["B"]),
                 pins + ["B"], {"units": units, "connect": connect, "dummies": dummies,
                                "order": order, "r_unit": r_unit, "ratios": ratio_r,
                                "centroids": centroids(order, n_res), "w": w, "l": l,
                                "row": values["row"], "bbox": (bb[0][0], bb[0][1], bb[1][0], bb[1][1])})


def _ordered(nets: set[str]) -> list[str]:
    """Pins first (R1A, R1B, R2A ...), then internal nodes, in a stable order."""
    return sorted(nets, key=lambda n: ("_" in n, n))
