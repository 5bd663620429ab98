"""Clock-route mismatch between the data and the edge samplers, in ps.

The floorplan makes the two samplers mirror images at the same x, each fed from its own
band's clock track by an identical riser; the clock pin sits on the data band's track, so
the edge half's clock arrives through the one Metal5 trunk (and its two Via4 landings) that
joins the two tracks, which stands on the data sampler's own clock escape. Everything else
of the two routes is common or mirrored, so the mismatch is the Elmore delay of that trunk
into what it drives:

    skew = (R_trunk + R_landings) * (C_wire / 2 + 4 W_clock Cgg)

The data input dp/dn reaches the edge sampler the same way (its gate load: the edge
sampler's tracking pair); its skew is stated beside the clock's.

R from the drawn trunk (length, width, cut counts) and the kit's sheet and via resistance
(drill.tech.parasitics); C_wire the clock net's wiring capacitance from the kpex extraction
(both halves load a clock with four equal clock devices, so the edge half is half of it);
Cgg per um of the clock devices from the kit model by AC (characterize.caps_per_um).
"""
from __future__ import annotations

from ....tech import layer
from ....tech.parasitics import sheet_ohm, via_ohm
from ....gen.floorplan import trunk_width
from .. import design
from .floorplan import routing


def _cuts(top, x0: float, x1: float, y0: float, y1: float) -> int:
    lay, dt = layer("Via4")
    n = 0
    for poly in top.get_polygons(layer=lay, datatype=dt, depth=0):
        (a, b), (c, d) = poly.bounding_box()
        n += a >= x0 - 1e-6 and c <= x1 + 1e-6 and b >= y0 - 1e-6 and d <= y1 + 1e-6
    return n


def clock_skew(b, flow, cell, out=None) -> dict:
    from ..characterize import caps_per_um
    p = design.load()
    ex = flow.extract(cell)
    c_net = {k.lower(): v for k, v in ex.net_c_ff.items()}
    ck = p["clock"]
    cgg = caps_per_um(ck["l"], p["bench"]["clk_cm_v"] - 0.2, 0.3)["cgg_f_per_um"]
    r = routing(p)
    res = {}
    for net in ("clkp", "clkn", "dp", "dn"):
        (x,) = b.trunks[net]
        w = trunk_width(net, r)
        t0, t2 = b.fp.tracks[f"{net}@0"], b.fp.tracks[f"{net}@2"]
        length = (t2.y0 + t2.y1) / 2 - (t0.y0 + t0.y1) / 2
        n0 = _cuts(b.fp.top, x - w / 2, x + w / 2, t0.y0, t0.y1)
        n2 = _cuts(b.fp.top, x - w / 2, x + w / 2, t2.y0, t2.y1)
        r_trunk = sheet_ohm("Metal5") * length / w
        r_land = via_ohm("Via4") / n0 + via_ohm("Via4") / n2
        # the edge half's gate load: four clock devices, or the edge sampler's tracking pair
        gates = 4 * ck["w"] if net.startswith("clk") else p["sampler_track"]["w"]
        cg = cgg if net.startswith("clk") else caps_per_um(p["sampler_track"]["l"], 0.55, 0.3)["cgg_f_per_um"]
        c_half = c_net[net] * 1e-15 / 2 + gates * cg
        res[net] = {"trunk_um": round(length, 2), "width_um": w, "via4_cuts": [n0, n2],
                    "r_ohm": round(r_trunk + r_land, 3), "c_wire_ff": round(c_net[net], 2),
                    "c_edge_half_ff": round(c_half * 1e15, 2),
                    "skew_ps": (r_trunk + r_land) * c_half * 1e12}
    res["skew_max_ps"] = max(res[n]["skew_ps"] for n in ("clkp", "clkn"))
    res["data_skew_max_ps"] = max(res[n]["skew_ps"] for n in ("dp", "dn"))
    return res
