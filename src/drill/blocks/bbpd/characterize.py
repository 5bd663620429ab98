"""Numbers behind hand_analysis.md (`make bbpd-hand`): the sampler latch at its
metastable point and the kit devices' real capacitances.

1. Operating point of the whole block with the data sampler (d1m) holding (clkp high)
   and dp = dn: the latch sits at its metastable point, so gm and gds of its cross pair and
   its tail current are the small-signal values of regeneration.
2. Capacitance per um of gate width (Cgg) and of drain (Cdd) of sg13_lv_nmos from AC
   (imag(i)/omega), since the OSDI instance caps leave out the overlap and fringe parts.
3. tau = C_node / (gm - 1/R - gds), the tracking gain gm_track R and the smallest settled
   input that resolves to 90 % of the full level within half a UI.
4. `--lock-seeds 0 4 5`: the lock point under single mismatch draws (a check of section 6).
"""
from __future__ import annotations

import math

from ...sim.ngspice import Corner, Job, run
from ..ctle.benches import CONTROL
from . import design, netlist


def op_metastable(p: dict, corner: Corner = Corner(), hold: bool = True) -> dict:
    """The block's operating point with dp = dn and the clock static: hold=True puts the
    data sampler in its hold phase (metastable point), False in its tracking phase."""
    b = p["bench"]
    ca = b["clk_swing_vppd"] / 4 * (1 if hold else -1)
    lines = [netlist.render(p), f"Vdd vdd 0 {p['supply_v']:g}", f"Iref vdd iref {p['iref_a']:g}",
             f"Vdp dp 0 {b['data_cm_v']:g}", f"Vdn dn 0 {b['data_cm_v']:g}",
             f"Vckp clkp 0 {b['clk_cm_v'] + ca:g}", f"Vckn clkn 0 {b['clk_cm_v'] - ca:g}",
             f"Xdut {' '.join(design.PINS)} bbpd".replace(" vss ", " 0 ", 1), CONTROL, "op"]
    for dev in ("cx1", "tr1", "tl", "ck2"):
        for q in ("ids", "gm", "gds"):
            lines += [f"let {q}_{dev} = @n.xdut.xd1m_{dev}.nsg13_lv_nmos[{q}]", f"print {q}_{dev}"]
    lines += ["let vout = v(xdut.d1mp)", "print vout", ".endc"]
    return dict(run(Job(f"bbpd_hand_op_{'hold' if hold else 'track'}_{corner.name}", "\n".join(lines), corner)))


def caps_per_um(l: float, vgs: float, vds: float, corner: Corner = Corner()) -> dict:
    """Cgg, Cdd and Cgd per um of width of an ng=4, 8 um sg13_lv_nmos at its bias, from AC
    (Cgd: current into the AC-grounded gate from an AC drain)."""
    body = f"""Vd d 0 {vds:g}
Vg g 0 dc {vgs:g} ac 1
XM1 d g 0 0 sg13_lv_nmos w=8u l={l:g}u ng=4
Vd2 d2 0 dc {vds:g} ac 1
Vg2 g2 0 {vgs:g}
XM2 d2 g2 0 0 sg13_lv_nmos w=8u l={l:g}u ng=4
{CONTROL}
ac lin 1 1e9 1e9
let cg = imag(-i(vg)) / (2 * pi * 1e9) / 8
let cd = imag(-i(vd2)) / (2 * pi * 1e9) / 8
let cgd = imag(i(vg2)) / (2 * pi * 1e9) / 8
print cg cd cgd
.endc"""
    r = run(Job(f"bbpd_hand_caps_l{l:g}_{corner.name}", body, corner))
    return {"cgg_f_per_um": r["cg"], "cdd_f_per_um": r["cd"], "cgd_f_per_um": r["cgd"]}


def analysis(p: dict | None = None, corner: Corner = Corner()) -> dict:
    p = p or design.load()
    ui = design.ui(p)
    op = op_metastable(p, corner)
    c13 = caps_per_um(0.13, 0.65, 0.6, corner)
    c18 = caps_per_um(0.18, 0.65, 0.6, corner)
    r_load = design.rppd_ohm(**p["sampler_load"])
    st, sx, tr = p["sampler_track"], p["sampler_cross"], p["track"]
    # output node: cross pair drain and the other cross device's gate, whose gate-drain part
    # counts twice more (the two outputs swing in opposite directions: Miller), the tracking
    # pair's drain and the slave's tracking gate
    c_node = (sx["w"] * (c13["cdd_f_per_um"] + c13["cgg_f_per_um"] + 2 * c13["cgd_f_per_um"])
              + st["w"] * c18["cdd_f_per_um"] + tr["w"] * c13["cgg_f_per_um"])
    g_net = op["gm_cx1"] - 1 / r_load - op["gds_cx1"]
    tau = c_node / g_net
    vfull = op["ids_tl"] * r_load                       # all of the tail in one load
    trk = op_metastable(p, corner, hold=False)
    a_track = trk["gm_tr1"] * r_load / (1 + trk["gds_tr1"] * r_load)
    tau_track = r_load * c_node
    # smallest settled input reaching 90 % of the full level half a UI after the edge
    v_min = 0.9 * vfull * math.exp(-0.5 * ui / tau) / a_track
    b = p["bench"]
    small, rise = b["small_input_v"], b["data_rise_ui"] * ui
    window = 2 * v_min / (2 * small) * rise if v_min < small else ui   # linear edge -small..+small
    return {"op_hold": op, "op_track": trk, "caps_l013": c13, "caps_l018": c18, "r_load": r_load,
            "c_node": c_node, "g_net": g_net, "gm_r": op["gm_cx1"] * r_load, "tau": tau,
            "vfull": vfull, "a_track": a_track, "tau_track": tau_track, "v_min": v_min,
            "window": window, "ui": ui}


def lock_under_mismatch(seeds, p: dict | None = None) -> dict[int, float]:
    """Check of the offset-based lock spread: the PD's lock point (short-form pattern, 7
    bisection steps) with one mismatch draw held through every re-parse (setseed before each
    reset, the draw mc_loop gives sample seed+idx). Seed 0: no mismatch."""
    from . import benches, report
    p = p or design.load()
    f = report.forms(p, "short")
    out = {}
    for sd in seeds:
        j = benches.pd_job(p, Corner(), f["phases"], f["nbits"], lock_steps=7, tag=f"_seed{sd}")
        body = j.body.replace("\nreset", f"\nsetseed {sd}\nreset")
        out[sd] = run(Job(j.name, body, Corner(mismatch=sd > 0), timeout=1800))["lock_ui"]
    return out


# sampler what-ifs of section 5 (one parameter change each): can sizing alone resolve 5 mV?
WHAT_IFS = {
    "as drawn": [],
    "cross 8 um (ng 4)": [("sampler_cross.w", 8.0)],
    "cross 6 um (ng 2)": [("sampler_cross.w", 6.0), ("sampler_cross.ng", 2)],
    "track 10 um, L 0.13": [("sampler_track.w", 10.0), ("sampler_track.l", 0.13), ("sampler_track.ng", 4)],
    "load 6 um long (R +30 %)": [("sampler_load.l", 6.0)],
    "tail x1.5, load 3 um": [("sampler_tail.w", 144.0), ("sampler_tail.ng", 36), ("sampler_load.l", 3.0)],
}
WHAT_IF_CORNERS = (Corner(), Corner("ss", "bcs", "typ", 125.0))


def what_ifs(p: dict | None = None) -> list[tuple[str, str, dict]]:
    """The sampler's tau, full level, tracking gain and smallest resolving input per what-if."""
    p = p or design.load()
    out = []
    for name, changes in WHAT_IFS.items():
        q = p
        for path, v in changes:
            q = design.mutate(q, path, v)
        for c in WHAT_IF_CORNERS:
            out.append((name, c.name, analysis(q, c)))
    return out


HAND_CORNERS = (Corner(), Corner("ss", "wcs", "typ", 125.0), Corner("ff", "bcs", "typ", -40.0))


def main(argv=None) -> int:
    import sys
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--lock-seeds"]:
        for sd, lock in lock_under_mismatch([int(x) for x in argv[1:]]).items():
            print(f"seed {sd}: lock point {lock:+.4f} UI")
        return 0
    if argv[:1] == ["--what-if"]:
        for name, corner, a in what_ifs():
            print(f"{name:26s} {corner:17s} tau {a['tau'] * 1e12:5.1f} ps  gmR {a['gm_r']:.2f}  "
                  f"Vfull {a['vfull']:.3f} V  A_track {a['a_track']:.2f}  v_min {a['v_min'] * 1e3:5.1f} mV")
        return 0
    for c in HAND_CORNERS:
        a = analysis(corner=c)
        print(f"== {c.name}")
        for k in ("r_load", "c_node", "gm_r", "g_net", "tau", "vfull", "a_track", "tau_track",
                  "v_min", "window"):
            print(f"  {k}: {a[k]:.4g}")
        print(f"  caps L=0.13 (F/um): {a['caps_l013']}")
        print(f"  cross pair at the metastable point: Id {a['op_hold']['ids_cx1']:.4g} A, "
              f"gm {a['op_hold']['gm_cx1']:.4g} S, gds {a['op_hold']['gds_cx1']:.4g} S; tail "
              f"{a['op_hold']['ids_tl']:.4g} A; tracking gm {a['op_track']['gm_tr1']:.4g} S")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
