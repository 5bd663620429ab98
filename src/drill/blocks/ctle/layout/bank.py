"""CTLE block "ctle_bank": the 3-bit peaking cap_cmim bank, floating between s1 and s2.

    upper part   one common-centroid array (drill.gen.capbank) of ratios r0 r1 r2 r0 r1 r2:
                 capacitors 1..3 have their top plate on s1, 4..6 on s2; its dummy ring and
                 substrate tie are on vss. Top-plate bus lines T1..T6 run above it
                 (Metal3), bottom-plate lines B1..B6 below it.
    lower part   one nmos row (drill.gen.mos_array) of the switches Mswpk{k}_{side}, each
                 ratio[k] units of the per-unit switch, in a ptap ring (vss): side 1's
                 switches (left half) put their capacitor's bottom plate onto s2, side 2's
                 (right half) onto s1; one dummy gate (on vss) parts the two source nets.
    routing      T1..T3 and T4..T6 joined by Metal2 risers with Via2 on each line; B_i down
                 to its switch drain track by nested Metal2 L's on the left (the track
                 nearest the bank takes the riser nearest the row, so no two cross); gate
                 tracks out to the right to Metal3 risers; the row's s2 source track out to
                 a Metal3 riser at the far left, its s1 track to one at the far right, the
                 two the same distance from the bank's centre line.
Escapes (Metal3, to the top edge): s2 (far left), s1, s2 (over the bank), vss, pk0..pk2,
s1 (far right).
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
from .block import Block, Escape, draw_escape

NAME = "ctle_bank"
PORTS = ["s1", "s2", "pk0", "pk1", "pk2", "vss"]
FAULTS = ("cap_size", "switch_w", "plate_short", "mim_space")
WIDE = 1.0          # um: supply / high-current escapes and risers (contract minimum)
PIN_H = 0.5         # um: pin shape height at the top of each escape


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
    return RowPlan(gates, devs, strips, ["s2", "s1"] + cb, ["pk0", "pk1", "pk2"], "vss"), cb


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
    drawn = bank.route(shield=False)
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
    rpitch = snap(tw + rule("Mn_e"), up=True)
    xr0 = fr.plate_x0(0) + 1.0
    x_riser = {cb_nets[i]: snap(xr0 + (5 - i) * rpitch) for i in range(6)}
    dx = snap(max(x_riser.values()) + tw / 2 + sp - ax0)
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
        rect(top, "Metal2", x - tw / 2, ty0, x + tw / 2, yb + bt / 2)
        rect(top, "Metal2", x - tw / 2, ty0, tx0, ty1)
        _v2(top, x - tw / 2, yb - bt / 2, x + tw / 2, yb + bt / 2)
    # ---------------------------------------------------------------- right side: vss, pk
    xv0 = snap(max(bx1, ax1 + dx) + sp)
    xv1 = xv0 + WIDE
    x_pk = [snap(xv1 + sp + tw / 2 + k * (tw + sp)) for k in range(3)]
    # tops: everything below y_top - Mn_b except the escapes
    yT = {n: fr.top_bus_y(j) for j, n in enumerate(drawn.top_lines)}
    y_s1 = snap(max(yT.values()) + bt / 2 + sp)
    y_top = snap(max(by1, y_s1 + WIDE) + 2 * sp)
    esc: list[Escape] = []
    # vss: the top VSS line out to the riser; the ring's top side onto it in Metal1
    rect(top, "Metal3", bx1 - bt, yT["VSS"] - bt / 2, xv1, yT["VSS"] + bt / 2)
    ro, ri = info.ring.outer, info.ring.inner
    ry0, ry1 = ri[3] + dy, ro[3] + dy
    rect(top, "Metal1", ri[2] + dx, ry0, xv1, ry1)
    via_stack(top, "Metal1", "Metal3", xv0, ry0, xv1, ry1)
    esc.append(draw_escape(top, "vss", xv0, xv1, ry0, y_top, PIN_H))
    for k in range(3):
        gx0, gy0, gx1, gy1 = tracks[f"pk{k}"][0]
        x = x_pk[k]
        rect(top, "Metal2", gx1 - tw, gy0, x + tw / 2, gy1)
        _v2(top, x - tw / 2, gy0, x + tw / 2, gy1)
        esc.append(draw_escape(top, f"pk{k}", x - tw / 2, x + tw / 2, gy0, y_top, PIN_H))
    # the row's source tracks: s1 out to the right past the pk risers (Metal2 under them),
    # s2 out to the left (Metal3 over the B risers' Metal2), both to risers equally far
    # from the bank's centre line
    xc_bank = (fr.mim_x0(0) + fr.mim_x0(fr.cols - 1) + fr.unit.side) / 2
    xs1 = snap(x_pk[-1] + tw / 2 + sp)
    xs2 = snap(2 * xc_bank - xs1 - WIDE)
    if xs2 + WIDE + sp > min(bx0, min(x_riser.values()) - tw / 2):
        raise ValueError("bank: no room for the s2 riser left of the bank")
    sx0, sy0, sx1, sy1 = tracks["s1"][0]
    rect(top, "Metal2", sx1 - tw, sy0, xs1 + WIDE, sy1)
    _v2(top, xs1, sy0, xs1 + WIDE, sy1)
    esc.append(draw_escape(top, "s1", xs1, xs1 + WIDE, sy0, y_top, PIN_H))
    sx0, sy0, sx1, sy1 = tracks["s2"][0]
    _v2(top, sx0, sy0, sx0 + tw, sy1)
    rect(top, "Metal3", xs2, sy0, sx0 + tw, sy1)
    esc.append(draw_escape(top, "s2", xs2, xs2 + WIDE, sy0, y_top, PIN_H))
    # ---------------------------------------------------------------- s1, s2 over the bank
    cols = [fr.mim_x0(c) + fr.unit.side / 2 for c in range(fr.cols)]
    xs = {"s1": cols[len(cols) // 2 - 1], "s2": cols[len(cols) // 2]}
    for s, caps in (("s1", range(3)), ("s2", range(3, 6))):
        x0, x1 = xs[s] - WIDE / 2, xs[s] + WIDE / 2
        ys = [yT[f"T{i + 1}"] for i in caps]
        for y in ys:
            _v2(top, x0, y - bt / 2, x1, y + bt / 2)
        if s == "s1":                      # rises past T4..T6 in Metal2, then Metal3
            rect(top, "Metal2", x0, min(ys) - bt / 2, x1, y_s1 + WIDE)
            _v2(top, x0, y_s1, x1, y_s1 + WIDE)
            esc.append(draw_escape(top, s, x0, x1, y_s1, y_top, PIN_H))
        else:                              # T6 is the outermost line: straight up
            rect(top, "Metal2", x0, min(ys) - bt / 2, x1, max(ys) + bt / 2)
            esc.append(draw_escape(top, s, x0, x1, max(ys) - bt / 2, y_top, PIN_H))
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
