"""CTLE resistor blocks: the rppd loads and the source degeneration with its gain trim.

ctle_load:  Rload1 (vdd-outn) and Rload2 (vdd-outp), each load.m parallel rppd segments,
            interleaved ABBA with end dummies: drill.gen.rstring(connect="parallel"),
            flattened one level into the block cell with its pin names mapped to CTLE nets.
ctle_degen: one row of rppd PCells, mirror-symmetric about Rrs0 in the middle:
                D  Rrg0a Rrg1a Rrg2a  Rrs0  Rrg2b Rrg1b Rrg0b  D
            s1 on a Metal2 track under the left half, s2 under the right half; above the
            row a three-level channel (level k: rg{k}a left, rg{k}b right of the middle)
            meets the three trim switches, which sit over Rrs0 with their gates up.
Both in a closed ptap ring (metal vss); every port leaves as a Metal3 escape to the top edge.
Device lines are taken verbatim from the CTLE's own LVS netlist (names, w/l/ng, values).
"""
from __future__ import annotations

import gdstk

from ....errors import DrillError
from ....gen.mos import Dims, Track, finger_width, gate_contact_y, load_row, um
from ....gen.mos_array import ring_gap
from ....gen.ring import tap_ring
from ....gen.rstring import _unit_geometry
from ....geom import rect, via_stack
from ....tech import rule, snap
from .. import design
from ..netlist import render as render_netlist
from ....gen.floorplan import Block, draw_escape, em_width
from ....gen.floorplan.rload import RLoad, rload_block
from ....gen.floorplan.rload import via2_on as _via2_on, check_gaps as _check_gaps, vss_escape as _vss_escape

W_SUPPLY = 1.0      # contract: supply / high-current escapes at least 1 um wide
ESC_GAP = 0.6       # contract: escapes at least this far apart (router Via3 pads)


def _ctle_lines(p: dict, names: list[str]) -> list[str]:
    """The device lines of ctle.cdl for these instance names, in that order."""
    lines = {ln.split()[0]: ln for ln in render_netlist(p, lvs=True).splitlines()
             if ln and ln[0] in "RMC" and len(ln.split()) > 2}
    missing = [n for n in names if n not in lines]
    if missing:
        raise DrillError(f"ctle netlist has no {', '.join(missing)}")
    return [lines[n] for n in names]


def _stub(cell: gdstk.Cell, cx: float, pad, t: Track, d: Dims) -> None:
    """Metal1 from a resistor pad (box) to a Metal2 track, with one Via1 (as rstring does)."""
    y_pad = (pad[1] + pad[3]) / 2
    end = t.y0 + (d.track_w - d.pad_l) / 2 if t.yc < y_pad else t.y1 - (d.track_w - d.pad_l) / 2
    rect(cell, "Metal1", cx - d.pad_w / 2, end, cx + d.pad_w / 2, y_pad)
    rect(cell, "Metal1", cx - d.pad_w / 2, t.yc - d.pad_l / 2, cx + d.pad_w / 2, t.yc + d.pad_l / 2)
    rect(cell, "Via1", cx - d.v1 / 2, t.yc - d.v1 / 2, cx + d.v1 / 2, t.yc + d.v1 / 2)


# ------------------------------------------------------------------------- loads

def build_load(p: dict | None = None, fault: str | None = None) -> Block:
    """Rload1 (vdd-outn) and Rload2 (vdd-outp), load.m parallel segments each, interleaved
    (drill.gen.floorplan.rload). Faults (tests): 'unit_l' draws one Rload2 segment 10 % long
    (rstring's own fault)."""
    p = p or design.load()
    ld = p["load"]
    i = design.side_current_ma()
    w_out = em_width(i, W_SUPPLY)
    w_vdd = em_width(2 * i, 2 * W_SUPPLY)    # vdd carries both branches
    spec = RLoad("ctle_load", ld["w"], ld["l"], (ld["m"], ld["m"]),
                 {"R1A": "vdd", "R2A": "vdd", "R1B": "outn", "R2B": "outp", "B": "vss"},
                 (("outn", w_out), ("vdd", w_vdd), ("outp", w_out)),
                 tuple(_ctle_lines(p, ["Rload1", "Rload2"])),
                 {"vdd": 2 * i, "outn": i, "outp": i}, ("vdd", "outp", "outn", "vss"))
    return rload_block(spec, fault)


# ------------------------------------------------------------------------- degeneration

def build_degen(p: dict | None = None, fault: str | None = None) -> Block:
    """Faults (tests): 'trim_l' draws Rrg1b 10 % longer than the netlist says."""
    p = p or design.load()
    name = "ctle_degen"
    d = Dims()
    tr = p["rs_trim"]
    nbits = tr["bits"]
    rs = p["rs_base"]
    if rs.get("m", 1) != 1:
        raise DrillError("ctle_degen draws rs_base as one segment (m=1)")
    halves = tr["half"]
    l_max = max(h["l"] for h in halves)
    w_dum = halves[0]["w"]
    # slots left to right: (device, w, l, lo net, hi net); mirror-symmetric about Rrs0
    left = [(f"Rrg{k}a", halves[k]["w"], halves[k]["l"], "s1", f"rg{k}a") for k in range(nbits)]
    right = [(f"Rrg{k}b", halves[k]["w"], halves[k]["l"], "s2", f"rg{k}b") for k in reversed(range(nbits))]
    slots = ([("D", w_dum, l_max, "vss", "vss")] + left + [("Rrs0", rs["w"], rs["l"], "s1", "s2")]
             + right + [("D", w_dum, l_max, "vss", "vss")])
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell(name)
    geoms = {}

    def geom(w, l):
        if (w, l) not in geoms:
            geoms[(w, l)] = _unit_geometry(w, l)
            if geoms[(w, l)][0].name not in {c.name for c in lib.cells}:
                lib.add(geoms[(w, l)][0])
        return geoms[(w, l)]

    placed = []     # (dev, x, w, pad_lo, pad_hi, lo, hi)
    x = 0.0
    for dev, w, l, lo, hi in slots:
        l_draw = snap(l * 1.1) if (fault == "trim_l" and dev == "Rrg1b") else l
        cell, pad_lo, pad_hi, _, psd_ext = geom(w, l_draw)
        top.add(gdstk.Reference(cell, (x, 0)))
        placed.append((dev, x, w, (pad_lo[0] + x, pad_lo[1], pad_lo[2] + x, pad_lo[3]),
                       (pad_hi[0] + x, pad_hi[1], pad_hi[2] + x, pad_hi[3]), lo, hi))
        # pSD of equal neighbours abuts (as rstring); unequal ones are set apart by the
        # SalBlock/EXTBlock/pSD spaces (abutting, one's SalBlock is within Sal.d of the
        # other's contact head)
        nxt = slots[len(placed)] if len(placed) < len(slots) else None
        same = nxt is not None and (nxt[1], nxt[2]) == (w, l)
        ext = -cell.bounding_box()[0][0]             # SalBlock/EXTBlock beyond the body
        x = snap(x + w + 2 * psd_ext if same else
                 x + w + 2 * ext + max(rule("Sal_b"), rule("EXTB_b"), rule("pSD_b")), up=True)
    mid = next(s for s in placed if s[0] == "Rrs0")
    x_rs, w_rs = mid[1], mid[2]
    xc = snap(x_rs + w_rs / 2)
    x_first, x_last = placed[0][1], placed[-1][1] + placed[-1][2]
    tw, tp = d.track_w, d.track_pitch
    # --- bottom tracks: s1 left of the middle, s2 right, on one level
    y_s1 = snap(min(s[3][1] for s in placed) - d.m2_s)
    s_y = (y_s1 - tw, y_s1)
    esc_s1 = (snap(x_first - ESC_GAP - W_SUPPLY), snap(x_first - ESC_GAP))
    esc_s2 = (snap(x_last + ESC_GAP), snap(x_last + ESC_GAP + W_SUPPLY))
    rs_lo_x = snap(x_rs + w_rs / 4)                  # Rrs0 lo pad -> s1
    link = (snap(xc + w_rs / 4 - W_SUPPLY / 2), snap(xc + w_rs / 4 + W_SUPPLY / 2))  # Rrs0 hi -> s2
    s1 = Track("s1", *s_y)
    s2 = Track("s2", *s_y)
    rect(top, "Metal2", esc_s1[0], s1.y0, rs_lo_x + d.pad_w / 2, s1.y1)
    rect(top, "Metal2", link[0], s2.y0, esc_s2[1], s2.y1)
    if link[0] - (rs_lo_x + d.pad_w / 2) < d.m2_s:
        raise DrillError("ctle_degen: s1 and s2 tracks too close under Rrs0")
    # --- top channel: level k holds rg{k}a (left) and rg{k}b (right)
    y_c0 = snap(max(s[4][3] for s in placed) + d.m2_s, up=True)
    lvl = {k: (y_c0 + k * tp, y_c0 + k * tp + tw) for k in range(nbits)}
    ch_top = lvl[nbits - 1][1]
    # --- switches over Rrs0, gates up, side by side: bit k at the k-th of the middle slots
    sw_rows = []
    for k in range(nbits):
        s = tr["switch"][k]
        ng = int(s.get("ng", 1))
        sw_rows.append(load_row("sg13_lv_nmos", finger_width(s["w"], ng), s["l"], ng))
        if sw_rows[-1].cell.name not in {c.name for c in lib.cells}:
            lib.add(sw_rows[-1].cell)
    w_sig = snap(2 * tw, up=True)
    sw_pitch = snap(max(r.strips_x[-1] - r.strips_x[0] for r in sw_rows) + d.pad_w + w_sig
                    + ESC_GAP, up=True)
    order = sorted(range(nbits), key=lambda k: abs(k - (nbits - 1) / 2))   # middle bit central
    gx_of = {}
    for i, k in enumerate(order):
        side = 0 if i == 0 else (-1 if i % 2 else 1)
        gx_of[k] = snap(xc + side * ((i + 1) // 2) * sw_pitch)
    y_sw = snap(ch_top + 2 * d.m2_s - min(min(r.act_y[0], r.poly_y[0]) for r in sw_rows), up=True)
    # --- wiring: resistor pads to their tracks
    chan: dict[str, list[float]] = {}          # net -> x of its stubs on the channel
    for dev, xs, w, plo, phi, lo, hi in placed:
        cx = snap(xs + w / 2)
        if dev == "D":
            continue
        if dev == "Rrs0":
            _stub(top, rs_lo_x, plo, s1, d)
            via_stack(top, "Metal1", "Metal3", link[0], phi[1], link[1], phi[3])
            rect(top, "Metal3", link[0], s2.y0, link[1], phi[3])
            _via2_on(top, link[0], link[1], s2, d)
            continue
        _stub(top, cx, plo, s1 if lo == "s1" else s2, d)
        k = int(hi[2])
        _stub(top, cx, phi, Track(hi, *lvl[k]), d)
        chan.setdefault(hi, []).append(cx)
    # --- switches: PCell, strips down to level k, gate contact up to a Metal3 escape
    gate_top = []
    for k in range(nbits):
        r, gx = sw_rows[k], gx_of[k]
        dx = snap(gx - r.gates_x[len(r.gates_x) // 2]) if len(r.gates_x) % 2 else snap(gx - r.gates_x[0])
        top.add(gdstk.Reference(r.cell, (dx, y_sw)))
        t_lvl = lvl[k]
        for j, sx in enumerate(r.strips_x):
            net = f"rg{k}a" if j % 2 == 0 else f"rg{k}b"
            x_ = snap(sx + dx)
            yc_t = (t_lvl[0] + t_lvl[1]) / 2
            rect(top, "Metal1", x_ - d.m1_w / 2, yc_t, x_ + d.m1_w / 2, y_sw + r.strip_y[0] + d.m1_w)
            rect(top, "Metal1", x_ - d.pad_w / 2, yc_t - d.pad_l / 2, x_ + d.pad_w / 2, yc_t + d.pad_l / 2)
            rect(top, "Via1", x_ - d.v1 / 2, yc_t - d.v1 / 2, x_ + d.v1 / 2, yc_t + d.v1 / 2)
            chan.setdefault(net, []).append(x_)
        yc = y_sw + gate_contact_y(r, d)
        pad_poly = max(r.l, d.cont + 2 * d.poly_enc)
        for g in r.gates_x:
            x_ = snap(g + dx)
            rect(top, "GatPoly", x_ - r.l / 2, y_sw + r.poly_y[1] - r.l / 2, x_ + r.l / 2, yc)
            rect(top, "GatPoly", x_ - pad_poly / 2, yc - d.poly_enc, x_ + pad_poly / 2, yc + d.cont + d.poly_enc)
            rect(top, "Cont", x_ - d.cont / 2, yc, x_ + d.cont / 2, yc + d.cont)
            y_v = snap(yc + d.cont + d.m1_end, up=True)
            rect(top, "Metal1", x_ - d.m1_w / 2, yc - d.m1_end, x_ + d.m1_w / 2, y_v)
        # one via stack on a Metal1 bar over all gates of the switch
        g0, g1 = snap(r.gates_x[0] + dx), snap(r.gates_x[-1] + dx)
        y_v = snap(yc + d.cont + d.m1_end, up=True)
        bx0, bx1 = snap(min(g0, gx - w_sig / 2)), snap(max(g1, gx + w_sig / 2))
        via_stack(top, "Metal1", "Metal3", bx0, y_v, bx1, y_v + w_sig)
        gate_top.append((k, gx, y_v))
    # --- channel tracks: each net from its leftmost to its rightmost stub
    for net, xs_ in chan.items():
        k = int(net[2])
        rect(top, "Metal2", min(xs_) - d.pad_w / 2, lvl[k][0], max(xs_) + d.pad_w / 2, lvl[k][1])
    for k in range(nbits):
        a, b = chan[f"rg{k}a"], chan[f"rg{k}b"]
        if min(b) - max(a) - d.pad_w < d.m2_s - 1e-9:
            raise DrillError(f"ctle_degen: rg{k}a and rg{k}b overlap on their channel level")
    # --- ring, dummy ties, escapes
    bb = top.bounding_box()
    gap = ring_gap()
    ring = tap_ring(top, "ptap", (bb[0][0] - gap, bb[0][1] - gap, bb[1][0] + gap, bb[1][1] + gap),
                    gap_at="left" if fault == "ring_gap" else None)
    for dev, xs, w, plo, phi, lo, hi in placed:
        if dev != "D":
            continue
        cx = snap(xs + w / 2)
        rect(top, "Metal1", cx - d.pad_w / 2, ring.inner[1] - d.m1_w, cx + d.pad_w / 2, (plo[1] + plo[3]) / 2)
        rect(top, "Metal1", cx - d.pad_w / 2, (phi[1] + phi[3]) / 2, cx + d.pad_w / 2, ring.inner[3] + d.m1_w)
    Y1 = top.bounding_box()[1][1]            # the ring's pSD
    escapes = [draw_escape(top, "s1", *esc_s1, s1.y0, Y1, tw), draw_escape(top, "s2", *esc_s2, s2.y0, Y1, tw)]
    _via2_on(top, *esc_s1, s1, d)
    _via2_on(top, *esc_s2, s2, d)
    for k, gx, y_v in gate_top:
        escapes.append(draw_escape(top, f"g{k}", snap(gx - w_sig / 2), snap(gx + w_sig / 2), y_v, Y1, tw))
    # vss on the ring's top side, over the outer trim halves (clear of s1/s2 and the gates)
    xa0 = next(s for s in placed if s[0] == "Rrg0a")[1]
    xb0 = next(s for s in placed if s[0] == "Rrg0b")
    escapes.append(_vss_escape(top, ring, xa0, snap(xa0 + W_SUPPLY), Y1))
    escapes.append(_vss_escape(top, ring, snap(xb0[1] + xb0[2] - W_SUPPLY), snap(xb0[1] + xb0[2]), Y1))
    _check_gaps(escapes, name)
    # --- netlist
    devs = _ctle_lines(p, ["Rrs0"] + [n for k in range(nbits)
                                      for n in (f"Rrg{k}a", f"Mswg{k}", f"Rrg{k}b")])
    r_dum = geom(w_dum, l_max)[3]
    extra = [f"RDUM_{name} vss vss {r_dum:.6g} $SUB=sub! $[rppd] w={um(w_dum)} l={um(l_max)} b=0 m=2",
             f"RTAP_{name} vss sub! {ring.device} {ring.cdl_params()}"]
    ports = ["s1", "s2"] + [f"g{k}" for k in range(nbits)] + ["vss"]
    row = " ".join(s[0] for s in slots)
    cdl = (f"* {name}: source degeneration and gain trim, row {row}\n"
           f".SUBCKT {name} {' '.join(ports)}\n" + "\n".join(devs + extra) + "\n.ENDS\n")
    (bx0, by0), (bx1, by1) = top.bounding_box()
    return Block(name, lib, cdl, ports, escapes,
                 {"row": row, "switch_x": gx_of, "size_um": (bx1 - bx0, by1 - by0),
                  "area_um2": (bx1 - bx0) * (by1 - by0)})
