"""CTLE block "ctle_bank": the 3-bit peaking cap_cmim bank, floating between s1 and s2.

    upper part   one common-centroid array (drill.gen.capbank) of ratios r0 r1 r2 r0 r1 r2:
                 capacitors 1..3 have their top plate on s1, 4..6 on s2; its dummy ring and
                 substrate tie are on vss. Top-plate bus lines T1..T6 run above it
                 (Metal3), bottom-plate lines B1..B6 below it.
    lower part   one nmos row (drill.gen.mos_array) of the switches Mswpk{k}_{side}, each
                 ratio[k] units of the per-unit switch, in a ptap ring (vss): side 1's
                 switches (left half) put their capacitor's bottom plate onto s2, side 2's
                 (right half) onto s1; one dummy gate (on vss) parts the two source nets.
    routing      B_i down to its switch drain track by nested Metal2 L's on the left (the
                 track nearest the bank takes the riser nearest the row, so no two cross);
                 every port a Metal2 column from the switch row up through the array (which
                 draws no Metal2), Via2 onto its own top lines (s1: T1..T3, s2: T4..T6,
                 vss: the dummy ring's line), then a Metal3 escape: no wider than the array.
Escapes (Metal3, to the top edge): pk2, pk1, pk0, s2, vss, s1.
"""
from __future__ import annotations

import gdstk

from ....gen.capbank import cc_array
from ....gen.mos import Dims, RowPlan, finger_width, um
from ....gen.mos_array import ArraySpec, build_array
from ....geom import rect, via_stack
from ....tech import layer, rule, snap
from ....tech.capunits import UNITS
from .. import design
from ....gen.floorplan import Block, Escape, draw_escape

NAME = "ctle_bank"
PORTS = ["s1", "s2", "pk0", "pk1", "pk2", "vss"]
FAULTS = ("cap_size", "switch_w", "plate_short", "mim_space")
WIDE = 1.0          # um: supply / high-current escapes and risers (contract minimum)
RISER_W = 1.0       # um: bottom-plate risers to the switches, wide for a low series R
RISER_GAP = 1.4     # um between them (over the wide-metal space): bottom plates must hardly
                    # couple, an off bit's floats (hand_analysis.md section 11)
PIN_H = 0.5         # um: pin shape height at the top of each escape
# um: the source nets' columns and escapes, in series with the bank: 2.295 um puts the vss
# column between them exactly under the tails' vss riser (offset cut arrays on one track
# break V3.b) and takes the block's pair-to-plates resistance from 17.3 to ~14 ohm
# (hand_analysis.md s. 11); NECK: their first um over their leg is WIDE (M2.e: a wider line
# needs more space to the next leg over more than 1 um of run)
SRC_W = 2.295
NECK = 1.0


def unit_name(cb: dict) -> str:
    """The named cap unit whose side is the params' w x l (square units only)."""
    w, l_ = cb["unit"]["w"], cb["unit"]["l"]
    for name, u in UNITS.items():
        if abs(w - l_) < 1e-9 and abs(u.side - w) < 1e-9:
            return name
    raise ValueError(f"no named cap unit of {w} x {l_} um in drill.tech.capunits")


def _cap_nets(i: int) -> tuple[int, int]:
    """Bank capacitor index i (0-based) -> (bit k, side 1|2)."""
    return i % 3, i // 3 + 1


def _switch_plan(ratios: list[int], ng: int) -> tuple[RowPlan, list[str]]:
    """One row, no end dummies (switches need no matching): side 1 largest bit first,
    side 2 mirrored, so the row is symmetric. Units of ng fingers share source strips;
    side 1's sources are s2 and side 2's s1 (the bank floats between the sources), with a
    dummy gate between the halves."""
    gates, devs, strips = [], [], ["s2"]
    for side, bits, src in ((1, reversed(range(3)), "s2"), (2, range(3), "s1")):
        if side == 2:                      # the dummy parting s2 | s1
            gates.append("vss")
            devs.append("MD")
            strips.append("s1")
        for k in bits:
            for _ in range(ratios[k]):
                for f in range(ng):
                    gates.append(f"pk{k}")
                    devs.append(f"Mswpk{k}_{side}")
                    strips.append(f"cb{k}_{side}" if f % 2 == 0 else src)
    cb = [f"cb{k}_{s}" for s in (1, 2) for k in range(3)]   # B1..B6 order
    # the drain tracks (and their risers) with a bit's two bottom plates side by side: those
    # two switch together, so their coupling never makes one bit depend on another's state
    depth = [f"cb{k}_{s}" for k in range(3) for s in (1, 2)]
    return RowPlan(gates, devs, strips, ["s2", "s1"] + depth, ["pk0", "pk1", "pk2"], "vss"), cb


def _v2(cell, x0, y0, x1, y1):
    via_stack(cell, "Metal2", "Metal3", x0, y0, x1, y1)


def _adopt(lib: gdstk.Library, src: gdstk.Library):
    have = {c.name for c in lib.cells}
    for c in src.cells:
        if c.name not in have:
            lib.add(c)
            have.add(c.name)


def build(p: dict | None = None, fault: str | None = None) -> Block:
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown planted fault {fault!r} (known: {', '.join(FAULTS)})")
    p = p or design.load()
    cb = p["cap_bank"]
    ratios = [int(r) for r in cb["ratios"]]
    sw = cb["switch_per_unit"]
    d = Dims()
    tw = d.track_w
    sp = max(rule("Mn_f"), 0.6)            # wide-metal space, also the escape gap
    # ---------------------------------------------------------------- the bank (library)
    bank = cc_array(ratios=ratios + ratios, unit=unit_name(cb), name=f"{NAME}_caps")
    if fault == "cap_size":
        bank.faults = ("unit_size",)       # one unit of the largest capacitor 0.1 um larger
    elif fault == "plate_short":
        bank.faults = ("short",)           # a TopVia1 from a top-plate strip to its bottom plate
    elif fault == "mim_space":
        bank.faults = ("mim_space",)       # one MIM plate grown under MIM.b to the next row
    bank.place()
    # VSS between the bottom-plate bus lines: an off bit's bottom plate floats, and its
    # coupling to a neighbour's (on: tied to a source) made the bits interact (extracted
    # code step 0.41 LSB; hand_analysis.md section 11)
    drawn = bank.route(shield="bottom")
    fr = drawn.frame
    bt = fr.unit.track_width
    m3t = layer("Metal3", "text")
    for lab in [x for x in drawn.top.labels if (x.layer, x.texttype) == m3t]:
        drawn.top.remove(lab)              # our nets are named at the block level only
    (bx0, by0), (bx1, by1) = drawn.top.bounding_box()
    # ---------------------------------------------------------------- the switch row
    plan, cb_nets = _switch_plan(ratios, int(sw["ng"]))
    wf = finger_width(sw["w"], int(sw["ng"]))
    spec = ArraySpec(f"{NAME}_sw", "sg13_lv_nmos", wf, sw["l"], [plan], [], [], [], "vss",
                     "finger_w" if fault == "switch_w" else None)
    alib, info = build_array(spec)
    ax0, ay0, ax1, ay1 = info.bbox
    # B risers: B1 (highest drain track) nearest the row
    rpitch = snap(RISER_W + RISER_GAP, up=True)
    xr0 = fr.plate_x0(0) + 1.0
    # the deeper the drain track, the further its riser from the row: no two legs cross
    order = plan.sd_tracks[2:]
    x_riser = {net: snap(xr0 + (5 - order.index(net)) * rpitch) for net in cb_nets}
    dx = snap(max(x_riser.values()) + RISER_W / 2 + sp - ax0)
    dy = snap(by0 - sp - 1.0 - ay1)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell(NAME)
    _adopt(lib, drawn.lib)
    _adopt(lib, alib)
    top.add(gdstk.Reference(drawn.top, (0, 0)))
    top.add(gdstk.Reference(next(c for c in alib.cells if c.name == spec.name), (dx, dy)))
    tracks = {n: [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in v]
              for n, v in info.tracks.items()}
    for i, net in enumerate(cb_nets):
        x = x_riser[net]
        yb = fr.bottom_bus_y(drawn.bottom_lines.index(f"B{i + 1}"))
        tx0, ty0, _, ty1 = tracks[net][0]
        rect(top, "Metal2", x - RISER_W / 2, ty0, x + RISER_W / 2, yb + bt / 2)
        rect(top, "Metal2", x - RISER_W / 2, ty0, tx0, ty1)
        _v2(top, x - RISER_W / 2, yb - bt / 2, x + RISER_W / 2, yb + bt / 2)
    # ---------------------------------------------------------------- escapes, in the array
    # Metal2 is free over the whole array: every port rises in Metal2 from the switch row
    # through the bottom lines, the array and the top lines (Via2 on its own lines only) and
    # turns into a Metal3 escape above them. So the block is no wider than the array.
    # Left to right after the row: pk2, pk1, pk0 (from the gate tracks above the row, the
    # highest track nearest), s2 (the row's nearer source track), vss (the ring's top side,
    # in Metal1), s1 (the farther source track): each leg passes under the columns before it.
    yT = {n: fr.top_bus_y(j) for j, n in enumerate(drawn.top_lines)}
    y_via = snap(max(yT.values()) + bt / 2 + sp)
    y_top = snap(max(by1, y_via + WIDE) + 2 * sp)
    x = snap(ax1 + dx + sp)
    cols = {}
    for net, w in [(f"pk{k}", tw) for k in (2, 1, 0)] + [("s2", SRC_W), ("vss", WIDE), ("s1", SRC_W)]:
        cols[net] = (x, snap(x + w))
        x = snap(x + w + sp)
    if x > bx1:
        raise ValueError(f"bank: the escape columns end at x={x:g}, beyond the array ({bx1:g})")
    own = {"s1": [yT[f"T{i + 1}"] for i in range(3)], "s2": [yT[f"T{i + 1}"] for i in range(3, 6)],
           "vss": [yT["VSS"]]}
    esc: list[Escape] = []
    ro, ri = info.ring.outer, info.ring.inner
    ry0, ry1 = ri[3] + dy, ro[3] + dy
    for net, (x0, x1) in cols.items():
        if net.startswith("pk"):
            gx0, y0, gx1, gy1 = tracks[net][0]
            rect(top, "Metal2", gx1 - tw, y0, x1, gy1)
        elif net == "vss":                 # the row's ring, out in Metal1 to the column
            y0 = ry0
            rect(top, "Metal1", ri[2] + dx, ry0, x1, ry1)
            via_stack(top, "Metal1", "Metal2", x0, ry0, x1, ry1)
        else:
            sx0, y0, sx1, sy1 = tracks[net][0]
            rect(top, "Metal2", sx1 - tw, y0, x0 + WIDE, sy1)
            if x1 - x0 > WIDE:             # a WIDE neck over the leg: the wide column's
                rect(top, "Metal2", x0, y0, x0 + WIDE, y0 + NECK)   # edge keeps M2.e off
                y0 = y0 + NECK             # the next leg, which passes under it
        rect(top, "Metal2", x0, y0, x1, y_via + WIDE)
        for y in own.get(net, []):
            _v2(top, x0, y - bt / 2, x1, y + bt / 2)
        _v2(top, x0, y_via, x1, y_via + WIDE)
        esc.append(draw_escape(top, net, x0, x1, y_via, y_top, PIN_H))
    esc.sort(key=lambda e: e.x0)
    # ---------------------------------------------------------------- netlist
    cdl = _cdl(p, drawn, info)
    (X0, Y0), (X1, Y1) = top.bounding_box()
    notes = {"size_um": (round(X1 - X0, 3), round(Y1 - Y0, 3)), "unit": bank.unit.name,
             "placement": drawn.placement.text_map(),
             "bank_caps": {f"T{i + 1}/B{i + 1}": "Cpk{}_{}".format(*_cap_nets(i)) for i in range(6)},
             "centroids": {f"C{i + 1}": tuple(round(float(v), 3) for v in xy)
                           for i, xy in drawn.centroids.items()},
             "switch_row": "side1 bits 2,1,0 (sources s2) | dummy | side2 bits 0,1,2 (sources s1)",
             "bank_origin": (0.0, 0.0), "switch_origin": (dx, dy)}
    return Block(NAME, lib, cdl, list(PORTS), esc, notes)


def _cdl(p: dict, drawn, info) -> str:
    cb = p["cap_bank"]
    u, sw = cb["unit"], cb["switch_per_unit"]
    lines = [f"* {NAME}: 3-bit peaking bank, both sides (drill.blocks.ctle.layout.bank)",
             f".SUBCKT {NAME} {' '.join(PORTS)}"]
    for k, r in enumerate(cb["ratios"]):
        for s in (1, 2):
            lines.append(f"Cpk{k}_{s} s{s} cb{k}_{s} cap_cmim w={um(u['w'])} l={um(u['l'])} m={r}")
            lines.append(f"Mswpk{k}_{s} cb{k}_{s} pk{k} s{3 - s} sub! sg13_lv_nmos w={um(sw['w'])} "
                         f"l={um(sw['l'])} ng={sw['ng']} m={r}")
    wf = finger_width(sw["w"], int(sw["ng"]))
    lines.append(f"MDsw s2 vss s1 sub! sg13_lv_nmos w={um(wf)} l={um(sw['l'])} ng=1 m=1")
    lines.append("* grounded dummy units of the bank (plates both on vss): netgen only, the kit")
    lines.append("* KLayout LVS drops a cap_cmim whose plates share a net")
    for n, dev in enumerate(x for x in drawn.devices if x.style == "dummy"):
        lines.append(f"*netgen: CD{n} vss vss cap_cmim w={um(dev.w)} l={um(dev.l)} m=1")
    from ....gen.capbank.layout import tap_area_perimeter
    a, per = tap_area_perimeter()
    lines.append(f"RTAPC vss sub! ptap1 A={a:.4f}p P={per:.3f}u")
    lines.append(f"RTAPS vss sub! ptap1 {info.ring.cdl_params()}")
    lines.append(f".ENDS {NAME}")
    return "\n".join(lines) + "\n"
