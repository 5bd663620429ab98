"""drill pair | mirror | rstring | ring | route | primcheck: the matched primitives.

Each generator writes four views beside each other (GDS, .cdl for LVS, .spice subcircuit,
.sym xschem symbol), then runs the library's own primitive rules on the GDS it wrote.
Bad input is refused before anything is written.
"""
from __future__ import annotations

from pathlib import Path


def _out(a, name: str) -> Path:
    from ..files import build_dir

    return Path(a.out) if a.out else build_dir() / f"{name}.gds"


def _finish(views, a, dummies=None, rings=()) -> int:
    from ..check.rules_prims import check_prims

    paths = views.write(_out(a, views.name))
    for kind, p in paths.items():
        print(f"{kind:<6} {p}")
    res = check_prims(paths["gds"], views.name, dummies=dummies, rings=rings)
    print(res.table())
    return 0 if res.clean else 1


def _tie(dev: str) -> list[str]:
    from ..gen.mos import DEVICES

    return ["ptap"] if DEVICES[dev][1] == "n" else ["ntap"]


def _pair(a) -> int:
    from ..gen.pair import pair

    v = pair(a.dev, a.w, a.l, a.fingers, a.style, a.dummies, a.name)
    print(f"{v.name}: {a.style}, rows " + " / ".join(v.info["rows"]))
    return _finish(v, a, v.info["dummies"], _tie(a.dev))


def _mirror(a) -> int:
    from ..gen.mirror import mirror

    v = mirror(a.dev, a.w, a.l, a.fingers, a.ratio, a.dummies, not a.no_diode, a.name)
    print(f"{v.name}: 1:{a.ratio}, groups {v.info['order']} "
          f"(centroid offset {v.info['centroid_offset']:.2f} group pitches)")
    return _finish(v, a, v.info["dummies"], _tie(a.dev))


def _rstring(a) -> int:
    from ..gen.rstring import rstring

    v = rstring(a.w, a.l, a.units, a.connect, a.dummies, a.name)
    print(f"{v.name}: units {v.info['units']} in {a.connect}, row {v.info['row']}, "
          f"Ru = {v.info['r_unit']:.1f} ohm (kit PCell)")
    return _finish(v, a, v.info["dummies"], ["ptap"])


def _ring(a) -> int:
    from ..gen.ring import guard_ring

    v = guard_ring(a.around, a.kind, a.clearance, a.netlist, a.top, a.name, a.sub_pin)
    rings = ["ptap", "ntap"] if a.kind == "double" else [a.kind]
    return _finish(v, a, None, rings)


def _route(a) -> int:
    from ..gen.route import ShieldStyle, parse_points, route_cell
    from ..gen.mos import parse_um

    st = ShieldStyle(a.layer, parse_um(a.width, "--width") if a.width else None,
                     parse_um(a.space, "--space") if a.space else None,
                     parse_um(a.shield_width, "--shield-width") if a.shield_width else None,
                     not a.no_below)
    nets = [n for n in a.nets.split(",") if n]
    v = route_cell(parse_points(a.points), nets, st, a.shield_net, a.name)
    r = v.info["route"]
    print(f"{v.name}: {'/'.join(nets)} on {st.layer}, {r.length:g} um, shields {a.shield_net}"
          f"{f', plane below with {r.vias} vias' if st.below else ''}")
    paths = v.write(_out(a, v.name))
    for kind, p in paths.items():
        print(f"{kind:<6} {p}")
    return 0


def _primcheck(a) -> int:
    from ..check.rules_prims import check_prims

    rings = {"none": [], "ptap": ["ptap"], "ntap": ["ntap"], "double": ["ptap", "ntap"]}[a.ring]
    res = check_prims(a.gds, a.top, dummies=a.dummies, rings=rings, orientation=not a.no_orient)
    print(res.table())
    return 0 if res.clean else 1


def register(sub):
    def common(p, dev=True):
        if dev:
            p.add_argument("--dev", default="sg13_lv_nmos", help="sg13_lv_nmos or sg13_lv_pmos")
        p.add_argument("-o", "--out", help="GDS path; the other views go beside it "
                       "(default build/<name>.gds)")
        p.add_argument("--name", help="cell name (default: from the parameters)")

    p = sub.add_parser("pair", help="matched MOS pair (crossquad, interdigitated, commoncentroid)")
    common(p)
    p.add_argument("--w", required=True, help="total width of each device, e.g. 4u")
    p.add_argument("--l", required=True, help="gate length, e.g. 0.13u")
    p.add_argument("--fingers", required=True, help="fingers per device")
    p.add_argument("--style", default="crossquad")
    p.add_argument("--dummies", default="2", help="dummy gates at each row end")
    p.set_defaults(func=_pair)

    p = sub.add_parser("mirror", help="1:N current mirror, units interleaved, end dummies")
    common(p)
    p.add_argument("--w", required=True, help="width of one unit (the reference device)")
    p.add_argument("--l", required=True)
    p.add_argument("--fingers", default="2", help="fingers per unit (even)")
    p.add_argument("--ratio", required=True, help="N: the output is N units")
    p.add_argument("--dummies", default="2")
    p.add_argument("--no-diode", action="store_true", help="reference gate as its own pin G")
    p.set_defaults(func=_mirror)

    p = sub.add_parser("rstring", help="interleaved rppd resistors from one unit segment")
    common(p, dev=False)
    p.add_argument("--w", required=True, help="segment width, e.g. 1u")
    p.add_argument("--l", required=True, help="segment length, e.g. 4u")
    p.add_argument("--units", required=True, help="segments per resistor, e.g. 1,2,4 or 4,4")
    p.add_argument("--connect", default="series", help="series (R = n Ru) or parallel (Ru / n)")
    p.add_argument("--dummies", default="1")
    p.set_defaults(func=_rstring)

    p = sub.add_parser("ring", help="a new cell: an existing cell inside a closed guard ring")
    common(p, dev=False)
    p.add_argument("--around", required=True, help="GDS of the block to enclose")
    p.add_argument("--top", help="the block's cell (default: the file's single top cell)")
    p.add_argument("--kind", default="ptap", help="ptap, ntap or double")
    p.add_argument("--clearance", help="block bounding box to ring (default from NW.b1 + NW.e)")
    p.add_argument("--netlist", help="the block's CDL, inlined into the ring cell's CDL")
    p.add_argument("--sub-pin", help="block pin the p-tap ring's tie resistance goes to (sim)")
    p.set_defaults(func=_ring)

    p = sub.add_parser("route", help="a shielded route (one net or a differential pair)")
    common(p, dev=False)
    p.add_argument("--points", required=True, help="Manhattan path in um: '0,0 40,0 40,20'")
    p.add_argument("--nets", default="SIG", help="one net or two (P,N)")
    p.add_argument("--layer", default="Metal3")
    p.add_argument("--width")
    p.add_argument("--space")
    p.add_argument("--shield-width")
    p.add_argument("--shield-net", default="VSS")
    p.add_argument("--no-below", action="store_true", help="no grounded plane on the metal below")
    p.set_defaults(func=_route)

    p = sub.add_parser("primcheck", help="the library's own primitive rules on a GDS")
    p.add_argument("gds")
    p.add_argument("--top")
    p.add_argument("--dummies", type=int, help="dummies required at each row end")
    p.add_argument("--ring", default="none", choices=["none", "ptap", "ntap", "double"])
    p.add_argument("--no-orient", action="store_true")
    p.set_defaults(func=_primcheck)
