"""Clock-route mismatch between the data and the edge samplers, in ps.

The floorplan makes the two samplers mirror images at the same x on either side of one
routing band; each clock net is one Metal4 track of that band, and the two samplers' clock
escapes land on it at the same x, the data sampler's riser from below, the edge sampler's
from above. Everything else of the two routes is common (the track from the pin to that x)
or mirrored (the escape inside each sampler cell), so the mismatch is the difference of the
two risers' Elmore delays into the sampler's clock gates:

    skew = |R_riser,edge - R_riser,data| * (W_clock Cgg + C_escape)

with R = Metal3 sheet resistance x length / width + the Via3 landing, and C_escape the
sampler's share of the net's extracted wiring (the net's wiring over the eight latches it
drives, an upper bound for the sampler's escape). The data input dp/dn reaches the two
samplers the same way (its load: the sampler's tracking pair); its skew is stated beside.

R from the drawn risers (length, width, cut count) and the kit's sheet and via resistance
(drill.tech.parasitics); Cgg per um of the clock devices from the kit model by AC
(characterize.caps_per_um).
"""
from __future__ import annotations

from ....tech import layer
from ....tech.parasitics import sheet_ohm, via_ohm
from .. import design


def _cuts(top, x0: float, x1: float, y0: float, y1: float) -> int:
    lay, dt = layer("Via3")
    n = 0
    for poly in top.get_polygons(layer=lay, datatype=dt, depth=0):
        (a, b), (c, d) = poly.bounding_box()
        n += a >= x0 - 1e-6 and c <= x1 + 1e-6 and b >= y0 - 1e-6 and d <= y1 + 1e-6
    return n


def risers(b, net: str, data: str = "bbpd_d1m", edge: str = "bbpd_e1m") -> dict:
    """The two samplers' risers of `net`: x span, lengths (um), Via3 cuts."""
    t = b.fp.tracks[f"{net}@1"]
    out = {}
    for name, below in ((data, True), (edge, False)):
        blk = next(k for k in b.blocks if k.name == name)
        ox, oy = b.fp.origins[name]
        e = next(x for x in blk.escapes if x.net == net)
        x0, x1 = ox + e.x0, ox + e.x1
        # an upward block's escape edge is its top (oy + bbox top); a mirrored one's its
        # bottom (oy - bbox top)
        y_edge = oy + blk.bbox[3] if below else oy - blk.bbox[3]
        length = (t.y1 - y_edge) if below else (y_edge - t.y0)
        out[name] = {"x": (round(x0, 3), round(x1, 3)), "length_um": round(length, 3),
                     "width_um": round(x1 - x0, 3), "cuts": _cuts(b.fp.top, x0, x1, t.y0, t.y1)}
    return out


def clock_skew(b, flow, cell, out=None) -> dict:
    from ..characterize import caps_per_um
    p = design.load()
    ex = flow.extract(cell)
    c_net = {k.lower(): v for k, v in ex.net_c_ff.items()}
    ck = p["clock"]
    res = {}
    for net in ("clkp", "clkn", "dp", "dn"):
        rs = risers(b, net)
        r = {k: sheet_ohm("Metal3") * v["length_um"] / v["width_um"] + via_ohm("Via3") / max(1, v["cuts"])
             for k, v in rs.items()}
        if net.startswith("clk"):
            gates, cg = ck["w"], caps_per_um(ck["l"], p["bench"]["clk_cm_v"] - 0.2, 0.3)["cgg_f_per_um"]
            share = 8                       # the clock runs to eight latches
        else:
            gates = p["sampler_track"]["w"]
            cg = caps_per_um(p["sampler_track"]["l"], 0.55, 0.3)["cgg_f_per_um"]
            share = 2                       # the data input to the two samplers
        c_load = c_net[net] * 1e-15 / share + gates * cg
        (rd, re) = (r["bbpd_d1m"], r["bbpd_e1m"])
        res[net] = {"riser_um": [rs["bbpd_d1m"]["length_um"], rs["bbpd_e1m"]["length_um"]],
                    "same_x": rs["bbpd_d1m"]["x"] == rs["bbpd_e1m"]["x"],
                    "width_um": rs["bbpd_d1m"]["width_um"],
                    "via3_cuts": [rs["bbpd_d1m"]["cuts"], rs["bbpd_e1m"]["cuts"]],
                    "r_ohm": [round(rd, 3), round(re, 3)], "c_wire_ff": round(c_net[net], 2),
                    "c_load_ff": round(c_load * 1e15, 2),
                    "skew_ps": abs(re - rd) * c_load * 1e12}
    res["skew_max_ps"] = max(res[n]["skew_ps"] for n in ("clkp", "clkn"))
    res["data_skew_max_ps"] = max(res[n]["skew_ps"] for n in ("dp", "dn"))
    return res
