"""Post-layout checks of the primitives: the kpex RC netlist against the schematic.

    pair:    drain current of each side, extracted vs schematic (same bias), and the two
             drains' total capacitance (AC, devices + wiring) side against side;
    mirror:  output/reference current ratio at the nominal current, extracted vs schematic;
    rstring: every resistor's value and its ratio to the first, extracted vs schematic;
    ring:    the block's figure with its ring vs the block alone (both extracted);
    route:   coupling capacitance from an aggressor line to the shielded net, with and
             without the shields (kpex C).

Each function takes the cell's extraction (drill.signoff.flow.Extraction: computed once per
cell by Flow.extract and shared) and returns a dict of plain numbers (for reports and
assertions). Every deck runs with the kit models at the given corner (default typical, 27 C).
"""
from __future__ import annotations

import math
from pathlib import Path

from ..errors import DrillError
from ..sim.ngspice import Corner, Job, run
from ..check.netlist import si
from ..check.pex import subckt_ports

F_AC = 1e6      # drain capacitance read at 1 MHz: well below every pole of the cells


def _instance(ports: list[str], conn: dict[str, str], name: str, inst: str = "X1") -> str:
    nodes = []
    for p in ports:
        key = p.upper()
        if key not in conn:
            raise DrillError(f"extracted {name} has an unexpected port {p}")
        nodes.append(conn[key])
    return f"{inst} {' '.join(nodes)} {name}"


def _pair_body(inst: str, pol: str, vdd: float, vg: float, vd: float) -> str:
    sup = f"Vs s 0 {vdd if pol == 'p' else 0}\nVb b 0 {vdd if pol == 'p' else 0}"
    return f"""{inst}
{sup}
Vg g 0 {vg}
Vd1 d1 0 dc {vd} ac 1
Vd2 d2 0 dc {vd} ac 0
.control
op
echo "@@ id1 $&i(vd1)"
echo "@@ id2 $&i(vd2)"
ac lin 1 {F_AC:g} {F_AC:g}
let c1 = imag(i(vd1)) / (2 * pi * {F_AC:g})
echo "@@ cd1 $&c1"
alter vd1 acmag = 0
alter vd2 acmag = 1
ac lin 1 {F_AC:g} {F_AC:g}
let c2 = imag(i(vd2)) / (2 * pi * {F_AC:g})
echo "@@ cd2 $&c2"
.endc
"""


def pair_post(pex, spice, top: str, pol: str, out, vdd=1.2, vov=0.15, vd=0.6,
              corner: Corner | None = None, extra: dict[str, str] | None = None,
              pre_top: str | None = None) -> dict:
    """Drain currents and drain capacitances, schematic (pre) and extracted (post).

    Bias: gate at |Vth| + vov (|Vth| taken as 0.45 V), drains vd from the source rail.
    `extra` maps further ports (e.g. a guard ring's) to deck nodes ('0', 'vdd');
    pre_top names the schematic subcircuit in `spice` when it is not `top`."""
    out = Path(out)
    corner = corner or Corner()
    ports = pex.ports
    vg = 0.45 + vov if pol == "n" else vdd - 0.45 - vov
    vdn = vd if pol == "n" else vdd - vd
    conn = {"D1": "d1", "D2": "d2", "G1": "g", "G2": "g", "S": "s", "B": "b", "SUB!": "0"}
    conn |= {k.upper(): v for k, v in (extra or {}).items()}
    vsup = f"Vdd vdd 0 {vdd}\n" if "vdd" in conn.values() else ""
    pre_top = pre_top or top
    spice_ports = subckt_ports(Path(spice), pre_top)
    pre = run(Job(f"{top}_pre", f".include {Path(spice).name}\n" + vsup +
                  _pair_body(_instance(spice_ports, conn, pre_top), pol, vdd, vg, vdn), corner,
                  (Path(spice),)), out / "pre")
    post = run(Job(f"{top}_post", f".include {pex.netlist.name}\n" + vsup +
                   _pair_body(_instance(ports, conn, top), pol, vdd, vg, vdn), corner,
                   (pex.netlist,)), out / "post")
    r = {"vg": vg, "vd": vdn}
    for tag, res in (("pre", pre), ("post", post)):
        r[f"id1_{tag}"] = abs(res["id1"])
        r[f"id2_{tag}"] = abs(res["id2"])
        r[f"cd1_{tag}_ff"] = -res["cd1"] * 1e15 if res["cd1"] < 0 else res["cd1"] * 1e15
        r[f"cd2_{tag}_ff"] = -res["cd2"] * 1e15 if res["cd2"] < 0 else res["cd2"] * 1e15
    r["id_err"] = max(abs(r["id1_post"] / r["id1_pre"] - 1), abs(r["id2_post"] / r["id2_pre"] - 1))
    r["id_mismatch_post"] = abs(r["id1_post"] / r["id2_post"] - 1)
    r["cd_mismatch_post"] = abs(r["cd1_post_ff"] / r["cd2_post_ff"] - 1)
    r["wire_c_d1_ff"] = pex.net_c_ff.get("D1", math.nan)
    r["wire_c_d2_ff"] = pex.net_c_ff.get("D2", math.nan)
    r["pex_s"] = pex.seconds
    return r


def mirror_post(pex, spice, top: str, pol: str, ratio: int, i_ref: float, out,
                vdd=1.2, vd=None, diode=True, corner: Corner | None = None) -> dict:
    """Output/reference current ratio at i_ref, schematic vs extracted. The output drain
    is held at the reference's own drain voltage (from the schematic run) unless vd is
    given, so channel-length modulation does not mask the layout's ratio error."""
    if not diode:
        raise DrillError("mirror_post expects the diode-connected mirror")
    out = Path(out)
    corner = corner or Corner()
    ports = pex.ports
    rail = 0 if pol == "n" else vdd
    src = f"Iref 0 d1 dc {i_ref:g}" if pol == "n" else f"Iref d1 0 dc {i_ref:g}"
    conn = {"D1": "d1", "D2": "d2", "S": "s", "B": "b", "SUB!": "0"}

    def body(inst, vdn):
        return f"""{inst}
Vs s 0 {rail}
Vb b 0 {rail}
{src}
Vd2 d2 0 {vdn}
.control
op
echo "@@ i2 $&i(vd2)"
echo "@@ v1 $&v(d1)"
.endc
"""
    inc = f".include {Path(spice).name}\n"
    if vd is None:   # first find the reference's drain voltage
        vd1 = run(Job(f"{top}_vd1", inc + body(f"X1 d1 d2 s b {top}", rail), corner,
                      (Path(spice),)), out / "vd1")["v1"]
    else:
        vd1 = vd if pol == "n" else vdd - vd
    pre = run(Job(f"{top}_pre", inc + body(f"X1 d1 d2 s b {top}", vd1), corner, (Path(spice),)),
              out / "pre")
    post = run(Job(f"{top}_post", f".include {pex.netlist.name}\n" +
                   body(_instance(ports, conn, top), vd1), corner, (pex.netlist,)), out / "post")
    r = {"i_ref": i_ref, "ratio_ideal": ratio, "vd2": vd1}
    for tag, res in (("pre", pre), ("post", post)):
        r[f"ratio_{tag}"] = abs(res["i2"]) / i_ref
        r[f"vd1_{tag}"] = res["v1"]
    r["ratio_err_post_vs_pre"] = abs(r["ratio_post"] / r["ratio_pre"] - 1)
    r["ratio_err_post_vs_ideal"] = abs(r["ratio_post"] / ratio - 1)
    r["pex_s"] = pex.seconds
    return r


def rstring_post(pex, spice, top: str, n_res: int, out, corner: Corner | None = None) -> dict:
    """Each resistor's value (1 V across it, every other end at 0 V), pre and post."""
    out = Path(out)
    corner = corner or Corner()
    ports = pex.ports
    pins = [p for i in range(n_res) for p in (f"R{i + 1}A", f"R{i + 1}B")]
    conn = {p.upper(): p.lower() for p in pins} | {"B": "0", "SUB!": "0"}

    def body(inst):
        # every end held by a 0 V source; one resistor at a time gets 1 V on its A end
        lines = [inst]
        ctl = [".control"]
        for i in range(n_res):
            lines += [f"Va{i + 1} r{i + 1}a 0 dc 0", f"Vb{i + 1} r{i + 1}b 0 dc 0"]
            ctl += [f"alter va{i + 1} dc = 1", "op",
                    f'let r = -1 / i(va{i + 1})', f'echo "@@ r{i + 1} $&r"',
                    f"alter va{i + 1} dc = 0"]
        return "\n".join(lines + ctl + [".endc"]) + "\n"
    pre = run(Job(f"{top}_pre", f".include {Path(spice).name}\n" +
                  body(f"X1 {' '.join(p.lower() for p in pins)} 0 {top}"), corner, (Path(spice),)),
              out / "pre")
    post = run(Job(f"{top}_post", f".include {pex.netlist.name}\n" + body(_instance(ports, conn, top)),
                   corner, (pex.netlist,)), out / "post")
    r = {}
    for tag, res in (("pre", pre), ("post", post)):
        vals = [abs(res[f"r{i + 1}"]) for i in range(n_res)]
        for i, v in enumerate(vals):
            r[f"r{i + 1}_{tag}"] = v
            r[f"ratio{i + 1}_{tag}"] = v / vals[0]
    r["ratio_err"] = max(abs(r[f"ratio{i + 1}_post"] / r[f"ratio{i + 1}_pre"] - 1) for i in range(n_res))
    r["r_err"] = max(abs(r[f"r{i + 1}_post"] / r[f"r{i + 1}_pre"] - 1) for i in range(n_res))
    r["pex_s"] = pex.seconds
    return r


def coupling_ff(netlist: Path, a: str, b: str) -> float:
    """Total capacitance between two nets in a kpex netlist (fF), sub-nodes included."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0][0] in "Cc":
            na, nb = tok[1].split(".")[0].upper(), tok[2].split(".")[0].upper()
            if {na, nb} == {a.upper(), b.upper()}:
                total += si(tok[3]) * 1e15
    return total


def ring_post(ring_pex, inner_pex, inner_spice, ring_top: str, inner_top: str, pol: str, out,
              **kw) -> dict:
    """A pair inside a guard ring against the pair alone, both extracted: the ring must
    not change the block (drain current and drain capacitance)."""
    out = Path(out)
    extra = {"GRP": "0", "GRN": "vdd"}
    inner = pair_post(inner_pex, inner_spice, inner_top, pol, out / "inner", **kw)
    ringed = pair_post(ring_pex, inner_spice, ring_top, pol, out / "ring", extra=extra,
                       pre_top=inner_top, **kw)
    return {"id_inner": inner["id1_post"], "id_ring": ringed["id1_post"],
            "id_change": abs(ringed["id1_post"] / inner["id1_post"] - 1),
            "cd_inner_ff": inner["cd1_post_ff"], "cd_ring_ff": ringed["cd1_post_ff"],
            "cd_change": abs(ringed["cd1_post_ff"] / inner["cd1_post_ff"] - 1),
            "cd_mismatch_ring": ringed["cd_mismatch_post"]}


def route_post(a, b, net: str) -> dict:
    """Aggressor-to-net coupling capacitance with the shields (extraction a) and without (b)."""
    c_sh = coupling_ff(a.netlist, net, "AGG")
    c_pl = coupling_ff(b.netlist, net, "AGG")
    return {"c_agg_shielded_ff": c_sh, "c_agg_plain_ff": c_pl,
            "c_net_shielded_ff": a.net_c_ff.get(net, math.nan),
            "c_net_plain_ff": b.net_c_ff.get(net, math.nan),
            "coupling_reduction": c_pl / c_sh if c_sh > 0 else math.inf}
