"""The sweeps behind hand_analysis.md: sg13_lv_nmos gm/Id, Vdsat and fT at the CTLE's
sizes, the kit's rppd and cap_cmim values, the switch on-resistances, and the offset budget
split by device group (mismatch on one group at a time). `make ctle-hand` prints them."""
from __future__ import annotations

import re
import sys

import numpy as np

from ...sim.ngspice import Corner, Job, mc_loop, run_many
from . import benches, design, netlist, report, spec

DENSITIES_UA_PER_UM = (2, 5, 10, 18.3, 30, 50)


def _mos_op_job(name, w, l, ng, ids, vds, corner=Corner()):
    """Vgs found by a DC sweep for the target current, then op values and fT (|h21| = 1)."""
    body = f"""Vd d 0 dc {vds:g}
Vg g 0 dc 0.6 ac 1
XM1 d g 0 0 sg13_lv_nmos w={w:g}u l={l:g}u ng={ng}
{benches.CONTROL}
dc vg 0.2 1.2 0.001
let idd = -i(vd)
meas dc vgs when idd={ids:g}
alter vg dc=$&vgs
op
let gm = @n.xm1.nsg13_lv_nmos[gm]
let gds = @n.xm1.nsg13_lv_nmos[gds]
let vdsat = @n.xm1.nsg13_lv_nmos[vdss]
let vth = @n.xm1.nsg13_lv_nmos[vth]
let id = @n.xm1.nsg13_lv_nmos[ids]
let cdrain = @n.xm1.nsg13_lv_nmos[cjd] + @n.xm1.nsg13_lv_nmos[cgdol]
let csource = @n.xm1.nsg13_lv_nmos[cjs]
let gmb = @n.xm1.nsg13_lv_nmos[gmb]
print gm gds vdsat vth id cdrain csource gmb
ac dec 50 1e8 1e12
let h21 = mag(i(vd)/i(vg))
meas ac ft when h21=1
.endc
"""
    return Job(name, body, corner, timeout=120)


def mos_table(p: dict) -> list[dict]:
    pair, tail = p["pair"], p["tail"]
    i_tail = p["iref_a"] * (tail["w"] / tail["l"]) / (p["ref"]["w"] / p["ref"]["l"])
    cases = [(f"density_{d}", pair["w"], pair["l"], pair["ng"], d * 1e-6 * pair["w"], 0.45)
             for d in DENSITIES_UA_PER_UM]
    cases += [("pair", pair["w"], pair["l"], pair["ng"], i_tail, 0.45),
              ("pair_013", pair["w"], 0.13, pair["ng"], i_tail, 0.45),
              ("tail", tail["w"], tail["l"], tail["ng"], i_tail, 0.35)]
    res = run_many([_mos_op_job(*c) for c in cases], progress=False)
    rows = []
    for c, r in zip(cases, res):
        rows.append({"case": c[0], "w": c[1], "l": c[2], "id": r["id"], "vgs": r["vgs"],
                     "gm": r["gm"], "gm_id": r["gm"] / r["id"], "vdsat": r["vdsat"],
                     "vth": r["vth"], "gm_ro": r["gm"] / r["gds"], "ft": r.get("ft", float("nan")),
                     "cdrain": r["cdrain"], "csource": r["csource"], "gmb": r["gmb"], "gds": r["gds"]})
    return rows


# the bank switch's source sits on the other side's source node (floating bank), whose
# typical DC level is this (section 4), its bulk on vss
SOURCE_NODE_V = 0.4


def passives(p: dict) -> dict:
    s = design.summary(p)
    body = f"""Vt t 0 dc 1 ac 1
Xrl t 0 0 rppd w={p['load']['w']:g}u l={p['load']['l']:g}u m={p['load']['m']} b=0
Vu u 0 dc 0 ac 1
Xcu u 0 cap_cmim w={p['cap_bank']['unit']['w']:g}u l={p['cap_bank']['unit']['l']:g}u m=1
Vsrc src 0 dc {SOURCE_NODE_V:g}
Vs sd src dc 0.02
Xsw sd gsw src 0 sg13_lv_nmos w={p['cap_bank']['switch_per_unit']['w']:g}u l={p['cap_bank']['switch_per_unit']['l']:g}u ng={p['cap_bank']['switch_per_unit']['ng']}
Vgsw gsw 0 dc {p['supply_v']:g}
{benches.CONTROL}
op
let rl = -1/i(vt)
let ron = -0.02/i(vs)
print rl ron
ac lin 1 1e9 1e9
let cu = mag(i(vu))/(2*3.14159265*1e9)
print cu
.endc
"""
    r = run_many([Job("ctle_hand_passives", body, Corner(), timeout=60)], progress=False)[0]
    return {"rl_sim": r["rl"], "rl_formula": s["rl_ohm"], "cu_sim": r["cu"],
            "cu_formula": s["cap_unit_ff"] * 1e-15, "ron_unit": r["ron"]}


GROUPS = {"input pair": ("Xin",), "tails and reference": ("Xtail", "Xref"),
          "loads": ("Xload",), "offset DAC and switches": ("Xdac", "Xswp", "Xswn", "Xinv"),
          "degeneration, bank, switches": ("Xrs0", "Xrg", "Xswg", "Xpk", "Xswpk")}


def offset_budget(p: dict, n: int = 200, seed: int = 3) -> dict[str, float]:
    """Input-referred offset sigma with the kit mismatch on one device group at a time."""
    jobs = []
    for g, prefixes in GROUPS.items():
        lines = []
        for ln in benches.bench(p, design.Codes()).splitlines():
            if ln.startswith("X") and not ln.startswith("Xdut") and not ln.startswith(prefixes):
                ln += " mm_ok=0"
            lines.append(ln)
        per = ("dc vip -0.03 0.03 0.0005\nlet vd = v(outp)-v(outn)\nmeas dc vos when vd=0\n"
               'echo "@@ vos[$&idx] $&vos"\ndestroy all')
        jobs.append(Job(f"ctle_budget_{g.split()[0]}", "\n".join(lines) + "\n" + benches.CONTROL + "\n"
                        + mc_loop(n, seed, per) + ".endc\n", Corner(mismatch=True), timeout=600))
    res = run_many(jobs, progress=False)
    return {g: float(np.std(r.vector("vos"))) * 1e3 for g, r in zip(GROUPS, res)}


# ---------------------------------------------------------------- hand model
RPPD_CA_F_PER_UM2 = 90e-18      # resistors_mod.lib rppd cax: area capacitance to substrate
DAC_SWITCH_C_PER_UM = 1.0e-15   # drain junction + overlap per um of switch width (estimate)


def hand_model(p: dict, gm: float, gmb: float, gds: float, c_drain: float, c_source: float,
               ron_unit: float, code: int, gain: int = 0, f=None):
    """|H(f)| of the half circuit, degenerated common source with finite ro:
    H = -gm RL ro / (ro + RL + Z (1 + (gm + gmb) ro)) / (1 + s (RL || Rout) C_out),
    Z = Rs/2 || bank || C_source (pair source junction + tail drain),
    bank bit k floats between s1 and s2: 2 r_k units (both orientations) of Cu in series with
    Ron/(2 r_k), i.e. per side 4 r_k Cu in series with Ron/(4 r_k).
    H = Gm RL / (1 + s RL C_out)."""
    f = np.logspace(6, np.log10(4e10), 2000) if f is None else f
    s = 2j * np.pi * f
    rs = 1 / (1 / design.rppd_ohm(**p["rs_base"]) + sum(
        1 / (2 * design.rppd_ohm(h["w"], h["l"])) for k, h in enumerate(p["rs_trim"]["half"])
        if gain >> k & 1))
    rl = design.rppd_ohm(**p["load"])
    cu = design.cmim_ff(**p["cap_bank"]["unit"]) * 1e-15
    y = 2 / rs + s * c_source
    for k, r in enumerate(p["cap_bank"]["ratios"]):
        if code >> k & 1:
            y = y + 1 / (ron_unit / (4 * r) + 1 / (s * 4 * r * cu))
    load = p["load"]
    c_rl = RPPD_CA_F_PER_UM2 * load["w"] * load["l"] * load["m"] / 2   # half of it at the output
    c_dac = DAC_SWITCH_C_PER_UM * p["os_dac"]["switch"]["w"] * (2 ** p["os_dac"]["bits"] - 1) / 2
    c_out = p["bench"]["cload_f"] + c_drain + c_rl + c_dac
    ro, z = 1 / gds, 1 / y
    rout = ro + z * (1 + (gm + gmb) * ro)
    h = gm * rl * ro / (ro + rl + z * (1 + (gm + gmb) * ro)) / (1 + s * c_out * rl * rout / (rl + rout))
    return f, np.abs(h), {"rs": rs, "rl": rl, "c_out": c_out, "cu": cu}


def model_vs_sim(p: dict, pair_row: dict, c_source: float, ron_unit: float, ac_typ: dict | None):
    rows = []
    for code in design.PEAK_CODES:
        f, h, info = hand_model(p, pair_row["gm"], pair_row["gmb"], pair_row["gds"], pair_row["cdrain"], c_source,
                                ron_unit, code)
        db = 20 * np.log10(h)
        i = int(np.argmax(db))
        row = {"code": code, "dc": db[0], "peaking": db[i] - db[0], "fpk": f[i]}
        if ac_typ:
            a = ac_typ[f"{code}_{design.DEFAULT_GAIN}"]
            row.update(sim_dc=a["dc"], sim_peaking=a["pk"] - a["dc"], sim_fpk=a["fpk"])
        rows.append(row)
    return rows, info


# ---------------------------------------------------------------- parasitic budget
BUDGET_CASES = (  # (outputs fF each, sources fF each to ground, s1-s2 fF, bank R x m ohm)
    (0, 0, 0, 0), (50, 0, 0, 0), (0, 80, 0, 0), (0, 0, 40, 0), (0, 0, 0, 200),
    (50, 80, 40, 200), (80, 120, 110, 0))


def with_parasitics(p: dict, c_out: float, c_s: float, c_ss: float, r_unit: float) -> str:
    """The schematic with lumped wiring: c_out on each output, c_s from each source to vss,
    c_ss between the sources, and r_unit / m in series with each m-unit bank capacitor."""
    text = netlist.render(p)
    out = []
    for ln in text.splitlines():
        m = re.match(r"(Xpk\d_\d) (s\d) (cb\d_\d) (.*m=(\d+).*)", ln)
        if m and r_unit:
            out += [f"{m.group(1)} {m.group(2)} {m.group(3)}w {m.group(4)}",
                    f"Rw{m.group(1)[1:]} {m.group(3)}w {m.group(3)} {r_unit / int(m.group(5)):g}"]
        else:
            out.append(ln)
    text = "\n".join(out)
    i = text.lower().rindex(".ends")
    extra = (f"Cwop outp vss {c_out + 1e-3:g}f\nCwon outn vss {c_out + 1e-3:g}f\n"
             f"Cws1 s1 vss {c_s + 1e-3:g}f\nCws2 s2 vss {c_s + 1e-3:g}f\nCwss s1 s2 {c_ss + 1e-3:g}f\n")
    return text[:i] + extra + text[i:]


# wiring resistance (ohm), lumped: (common source path: each pair source to its source node,
# where the bank, degeneration and tail meet; each pair drain to its output node, where the
# load and the pin meet; each input pin to its pair gates)
R_CASES = ((0, 0, 0), (5, 0, 0), (10, 0, 0), (20, 0, 0), (0, 10, 0), (0, 20, 0), (0, 0, 10),
           (0, 0, 20), (10, 10, 10))


def with_wiring_r(p: dict, r_src: float, r_out: float, r_in: float, text: str | None = None) -> str:
    """The schematic (or `text`, a rendered CTLE) with lumped wiring resistance on the pair's
    three terminals: r_src between each pair source and its source node, r_out between each
    pair drain and its output node, r_in between each input pin and its pair's gate."""
    text = text or netlist.render(p)
    out, extra = [], []
    for ln in text.splitlines():
        m = re.match(r"(Xin\d) (\S+) (\S+) (\S+) (.*)", ln)
        if m:
            x, d, g, s, rest = m.groups()
            out.append(f"{x} {d}_w {g}_w {s}_w {rest}")
            extra += [f"Rw{x}d {d}_w {d} {r_out + 1e-3:g}", f"Rw{x}g {g} {g}_w {r_in + 1e-3:g}",
                      f"Rw{x}s {s}_w {s} {r_src + 1e-3:g}"]
        else:
            out.append(ln)
    text = "\n".join(out)
    i = text.lower().rindex(".ends")
    return text[:i] + "\n".join(extra) + "\n" + text[i:]


# the capacitance budget's wiring (outputs, sources, s1-s2, bank R x m: the sweep above) under
# the resistance sweep: the resistance budget sits on top of it
R_ON = (50, 80, 40, 200)


def _worst_over_corners(p: dict, duts: list[str], tag: str, corners=None) -> list[dict]:
    """For each view in `duts`: the worst peak frequency, CODE 7 peaking and peaking step
    over the post-layout corners at gain codes 0 and 7."""
    from .layout import post
    corners = corners or post.CORNERS
    pts = sorted({(c, g) for c in design.PEAK_CODES for g in (0, 7)})
    jobs = [benches.ac_job(p, c, None, None, tag=f"_{tag}{i}", dut=dut, points=pts)
            for i, dut in enumerate(duts) for c in corners]
    res = run_many(jobs, progress=False)
    rows = []
    for i in range(len(duts)):
        f, pk, step = [], [], []
        for j, c in enumerate(corners):
            ac = benches.parse_ac(res[i * len(corners) + j], None, None, pts)
            for g in (0, 7):
                per = [ac[(k, g)].peaking_db for k in design.PEAK_CODES]
                f += [ac[(k, g)].f_peak for k in design.PEAK_CODES if per[k] >= 1.0]
                pk.append(per[7])
                step.append(min(b - a for a, b in zip(per, per[1:])))
        rows.append({"f_min": min(f), "peaking_min": min(pk), "step_min": min(step)})
    return rows


def resistance_sweep(p: dict, corners=None, cases=R_CASES) -> list[dict]:
    """Worst-corner peak frequency and peaking (post-layout corners, gain codes 0 and 7)
    with each set of lumped wiring resistances on top of the capacitance budget's wiring
    (R_ON): where the resistance budget comes from."""
    duts = [with_wiring_r(p, *case, text=with_parasitics(p, *R_ON)) for case in cases]
    return [{"case": case, **r} for case, r in
            zip(cases, _worst_over_corners(p, duts, "rbudget", corners))]


def parasitic_sweep(p: dict, corners=None) -> list[dict]:
    """Worst-corner peak frequency and peaking (post-layout corners, gain codes 0 and 7)
    with each set of lumped parasitics: where the layout's budget comes from."""
    duts = [with_parasitics(p, *case) for case in BUDGET_CASES]
    return [{"case": case, **r} for case, r in
            zip(BUDGET_CASES, _worst_over_corners(p, duts, "budget", corners))]


def main(out=sys.stdout):
    p = design.load()
    mos = mos_table(p)
    print("| case | W (um) | L (um) | Id (mA) | Vgs (V) | gm (mS) | gm/Id (1/V) | Vdsat (V) | gm ro | fT (GHz) |", file=out)
    print("|---|---|---|---|---|---|---|---|---|---|", file=out)
    for r in mos:
        print(f"| {r['case']} | {r['w']:g} | {r['l']:g} | {r['id'] * 1e3:.3f} | {r['vgs']:.3f} | "
              f"{r['gm'] * 1e3:.2f} | {r['gm_id']:.2f} | {r['vdsat']:.3f} | {r['gm_ro']:.1f} | "
              f"{r['ft'] / 1e9:.1f} |", file=out)
    pas = passives(p)
    print(f"\nload rppd: {pas['rl_sim']:.1f} ohm simulated, {pas['rl_formula']:.1f} ohm formula; "
          f"cmim unit: {pas['cu_sim'] * 1e15:.1f} fF simulated, {pas['cu_formula'] * 1e15:.1f} fF formula; "
          f"bank switch per unit: Ron {pas['ron_unit']:.1f} ohm", file=out)
    pair = next(r for r in mos if r["case"] == "pair")
    typ = None
    path = report.results_path("full")
    if path.exists():
        typ = report.load_results(path)["corners"][spec.TYPICAL]["ac"]
    tail = next(r for r in mos if r["case"] == "tail")
    c_source = pair["csource"] + tail["cdrain"]
    rows, info = model_vs_sim(p, pair, c_source, pas["ron_unit"], typ)
    print(f"\nhand model (gm {pair['gm'] * 1e3:.2f} mS, Rs {info['rs']:.0f} ohm, RL {info['rl']:.1f} ohm, "
          f"gmb {pair['gmb'] * 1e3:.2f} mS, ro {1 / pair['gds']:.0f} ohm, C_out {info['c_out'] * 1e15:.0f} fF, C_source {c_source * 1e15:.0f} fF, Cu {info['cu'] * 1e15:.0f} fF) "
          "beside the simulated typical (gain code 0):", file=out)
    print("| CODE | DC gain model | sim | peaking model | sim | f peak model (GHz) | sim |", file=out)
    print("|---|---|---|---|---|---|---|", file=out)
    for r in rows:
        sim = (f"{r['sim_dc']:.2f} | ", f"{r['sim_peaking']:.2f} | ", f"{r['sim_fpk'] / 1e9:.2f} |") if typ else ("- | ",) * 2 + ("- |",)
        print(f"| {r['code']} | {r['dc']:.2f} | {sim[0]}{r['peaking']:.2f} | {sim[1]}{r['fpk'] / 1e9:.2f} | {sim[2]}", file=out)
    print("\noffset budget (input-referred sigma, N=200 per group, seed 3):", file=out)
    budget = offset_budget(p)
    for g, s in budget.items():
        print(f"  {g:32s} {s:.3f} mV", file=out)
    print(f"  {'root-sum-square':32s} {np.sqrt(sum(v * v for v in budget.values())):.3f} mV", file=out)
    print("\nparasitic budget: lumped wiring on the schematic, worst of the post-layout corners "
          "(gain codes 0 and 7)", file=out)
    _sweep_table(["outputs (fF each)", "sources to vss (fF each)", "s1-s2 (fF)",
                  "bank R x m (ohm)"], parasitic_sweep(p), out, step=True)
    print("\nresistance budget: lumped wiring resistance on the schematic's pair, on top of the "
          f"capacitance budget's wiring {R_ON}, worst of the post-layout corners (gain codes 0 "
          "and 7)", file=out)
    _sweep_table(["source path (ohm each)", "drain to output (ohm each)",
                  "input to gates (ohm each)"], resistance_sweep(p), out)


def _sweep_table(case_head: list[str], rows, out, step: bool = False) -> None:
    """A what-if sweep as a markdown table: the case's values, then the worst figures."""
    head = case_head + ["f peak min (GHz)", "peaking min (dB)"] + (["peaking step min (dB)"] if step else [])
    print("| " + " | ".join(head) + " |", file=out)
    print("|" + "---|" * len(head), file=out)
    for r in rows:
        figs = [f"{r['f_min'] / 1e9:.2f}", f"{r['peaking_min']:.2f}"] + ([f"{r['step_min']:.2f}"] if step else [])
        print("| " + " | ".join([f"{v:g}" for v in r["case"]] + figs) + " |", file=out)


if __name__ == "__main__":
    main()
