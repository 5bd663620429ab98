"""The sweeps behind hand_analysis.md: sg13_lv_nmos gm/Id, Vdsat and fT at the CTLE's
sizes, the kit's rppd and cap_cmim values, the switch on-resistances, and the offset budget
split by device group (mismatch on one group at a time). `make ctle-hand` prints them."""
from __future__ import annotations

import sys

import numpy as np

from ...sim.ngspice import Corner, Job, mc_loop, run_many
from . import benches, design, netlist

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
print gm gds vdsat vth id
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
                     "vth": r["vth"], "gm_ro": r["gm"] / r["gds"], "ft": r.get("ft", float("nan"))})
    return rows


def passives(p: dict) -> dict:
    s = design.summary(p)
    body = f"""Vt t 0 dc 1 ac 1
Xrl t 0 0 rppd w={p['load']['w']:g}u l={p['load']['l']:g}u m={p['load']['m']} b=0
Vu u 0 dc 0 ac 1
Xcu u 0 cap_cmim w={p['cap_bank']['unit']['w']:g}u l={p['cap_bank']['unit']['l']:g}u m=1
Vs sd 0 dc 0.02
Xsw sd gsw 0 0 sg13_lv_nmos w={p['cap_bank']['switch_per_unit']['w']:g}u l={p['cap_bank']['switch_per_unit']['l']:g}u ng={p['cap_bank']['switch_per_unit']['ng']}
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


def main(out=sys.stdout):
    p = design.load()
    print("| case | W (um) | L (um) | Id (mA) | Vgs (V) | gm (mS) | gm/Id (1/V) | Vdsat (V) | gm ro | fT (GHz) |", file=out)
    print("|---|---|---|---|---|---|---|---|---|---|", file=out)
    for r in mos_table(p):
        print(f"| {r['case']} | {r['w']:g} | {r['l']:g} | {r['id'] * 1e3:.3f} | {r['vgs']:.3f} | "
              f"{r['gm'] * 1e3:.2f} | {r['gm_id']:.2f} | {r['vdsat']:.3f} | {r['gm_ro']:.1f} | "
              f"{r['ft'] / 1e9:.1f} |", file=out)
    pas = passives(p)
    print(f"\nload rppd: {pas['rl_sim']:.1f} ohm simulated, {pas['rl_formula']:.1f} ohm formula; "
          f"cmim unit: {pas['cu_sim'] * 1e15:.1f} fF simulated, {pas['cu_formula'] * 1e15:.1f} fF formula; "
          f"bank switch per unit: Ron {pas['ron_unit']:.1f} ohm", file=out)
    print("\noffset budget (input-referred sigma, N=200 per group, seed 3):", file=out)
    budget = offset_budget(p)
    for g, s in budget.items():
        print(f"  {g:32s} {s:.3f} mV", file=out)
    print(f"  {'root-sum-square':32s} {np.sqrt(sum(v * v for v in budget.values())):.3f} mV", file=out)


if __name__ == "__main__":
    main()
