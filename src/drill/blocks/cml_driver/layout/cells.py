"""The CML driver's layout blocks, each one library array (drill.gen.floorplan.arrayblock
on kit MOS PCells, resblock on kit rppd PCells) in a ptap ring, symmetric about its centre:

  drv_bias   the output stage's and pre-drivers' tails and the reference: unit fingers
             (10/0.5 um) in two-finger units (vss | drain | vss), placed in mirror pairs
             about the array centre, the reference and the small post legs nearest the
             centre, the main tail outside
  drv_m1/s1/m2/s2  one compact CML latch each (drill.gen.cml_latch): its loads over its
             tracking and cross pairs, its own tail (unit fingers from the iref line), every
             output one short channel; FF1's master, slave and the main pre-driver abut
  drv_pre    the main pre-driver pair (common centroid ABBA) over the post-tap switches
             (each split into mirror halves, sharing the sp strips)
  drv_out    the main and post output pairs (cross-coupled rows) with the post pre-driver
  loads      each block's rppd loads drawn inside it, above its array (resblock strings):
             the pre-driver's in drv_pre, the back-terminations
             and the post pre-driver's loads in drv_out (the latches' in their cells); so a
             fast node's wiring stays in its block

Device lines are the design's own LVS netlist lines (netlist.render(lvs=True)); the
blocks add dummies and taps only, so the layout netlist is the design (netcheck).
"""
from __future__ import annotations

import math

from ....errors import DrillError
from ....gen.floorplan.arrayblock import DUMMY, ArrayBlock, Finger, seg
from ....gen.floorplan.block import em_width
from ....gen.floorplan.escapes import WIDE
from ....gen.floorplan.resblock import res_core
from ....gen.mos import finger_width
from .. import design, netlist

MODEL = "sg13_lv_nmos"
SIGNAL_W = 0.5               # escape width of a signal net (holds a Via3 with its enclosure)
FAST = {"m1p", "m1n", "q1p", "q1n", "m2p", "m2n", "q2p", "q2n", "gmp", "gmn", "gpp", "gpn",
        "outp", "outn"}


def design_lines(p: dict, names: list[str], faults: dict | None = None) -> list[str]:
    """The design's LVS lines for these instances (p may carry _faults: a mis-sized device)."""
    q = dict(p, _faults=faults) if faults else p
    lines = {ln.split()[0]: ln for ln in netlist.render(q, lvs=True).splitlines()
             if ln and ln[0] in "MR" and len(ln.split()) > 3}
    missing = [n for n in names if n not in lines]
    if missing:
        raise DrillError(f"cml_driver netlist has no {', '.join(missing)}")
    return [lines[n] for n in names]


def currents_ma(p: dict) -> dict[str, float]:
    """Design DC current (mA) of every net that carries a bias current; the outputs carry
    the main tail's current in a long run (the post tap's then flows in the other side)."""
    u = design.UNIT_A * 1e3
    post = p["post"]["tail_units"]
    i = {f"{x}_s": design.latch(p, x)["tail_units"] * u for x in design.LATCHES}
    i |= {"pm_s": p["pre_main"]["tail_units"] * u, "pp_s": p["pre_post"]["tail_units"] * u,
          "sm": p["main"]["tail_units"] * u, "sp": sum(post) * u,
          **{f"pl{k}": n * u for k, n in enumerate(post)}}
    total = sum(i.values()) + p["iref_a"] * 1e3
    i |= {"vdd": total, "vss": total, "outp": i["sm"], "outn": i["sm"],
          "gmp": i["pm_s"], "gmn": i["pm_s"], "gpp": i["pp_s"], "gpn": i["pp_s"]}
    for x, (a, b) in {"m1": ("m1p", "m1n"), "s1": ("q1p", "q1n"), "m2": ("m2p", "m2n"),
                      "s2": ("q2p", "q2n")}.items():
        i[a] = i[b] = i[f"{x}_s"]
    return i


def esc_width(net: str, cur: dict[str, float], parts: int = 1) -> float:
    """An escape's width: its share of the net's current within the Metal3 limit (plus the
    block contract's margin), else a signal's."""
    if net == "vss" and parts == 1:
        return WIDE                 # a block's vss escapes carry no bias current (the tails' do)
    if net in cur:
        # a fast net's riser holds its Via3 cuts side by side, so its track stays thin
        return em_width(cur[net] / parts, WIDE if net in FAST else SIGNAL_W)
    return SIGNAL_W


def _wf(dev: dict) -> float:
    return finger_width(float(dev["w"]), int(dev.get("ng", 1)))


# ------------------------------------------------------------------ flip-flops

# the latches in data order: FF1 (m1 -> s1) retimes, FF2 (m2 -> s2) delays by one UI
LATCH_BLOCKS = ("m1", "s1", "m2", "s2")
# roles of gen.cml_latch -> the design's instance suffixes (tail, clocks, tracking and cross
# pairs, the loads of on (qn) and op (qp))
ROLES = {"tl": "tail", "ck1": "ckt", "ck2": "ckh", "tr1": "inp", "tr2": "inn", "cx1": "hp",
         "cx2": "hn", "rl1": "rn", "rl2": "rp"}


def _tail_rows(units: int) -> int:
    """Rows the latch's tail (unit fingers, 10/0.5 um) folds into: at most 10 fingers a row,
    two rows above ten (the cell about as tall as the pre-driver block and loads)."""
    return 2 if units > 10 else 1


def latch_block(p: dict, x: str, fault: dict | None = None):
    """CML latch `x` with its two loads and its own tail (unit fingers from the iref line)
    as one compact cell (drill.gen.cml_latch): loads over the tracking and cross pairs, each
    output one short channel. Nets and sizes from the design's LVS lines; fault {role: k}
    draws k fingers of that role's device as dummies."""
    from ....gen.cml_latch import LatchNets, LatchSpec, Mos, Res, build_latch
    la = design.latch(p, x)
    if int(la["loads"]) != 1:
        raise DrillError(f"latch {x}: the compact cell draws one load per side")
    lines = dict(zip(ROLES, design_lines(p, [("R" if r.startswith("rl") else "M") + f"{x}_{ROLES[r]}"
                                                for r in ROLES])))
    tok = {r: ln.split() for r, ln in lines.items()}
    par = {r: dict(t.split("=", 1) for t in tk if "=" in t) for r, tk in tok.items()}
    nets = LatchNets(ip=tok["tr1"][2], in_=tok["tr2"][2], op=tok["tr2"][1], on=tok["tr1"][1],
                     ck_t=tok["ck1"][2], ck_h=tok["ck2"][2], bias=tok["tl"][2], top=tok["rl1"][1],
                     tail=tok["tl"][1], st=tok["ck1"][1], sx=tok["ck2"][1], vss="vss")
    if tok["rl1"][2] != nets.on or tok["rl2"][2] != nets.op or tok["cx1"][1:3] != [nets.on, nets.op]:
        raise DrillError(f"latch {x}: the design's loads or cross pair are not on its outputs")

    def mos(r):
        n = int(par[r].get("m", 1)) * int(par[r]["ng"])
        return Mos(float(par[r]["w"].rstrip("u")) * int(par[r].get("m", 1)), float(par[r]["l"].rstrip("u")), n)
    units = int(la["tail_units"])
    spec = LatchSpec(f"drv_{x}", nets, tail=mos("tl"), clock=mos("ck1"), track=mos("tr1"),
                     cross=mos("cx1"), load=Res(float(la["load"]["w"]), float(la["load"]["l"])),
                     load_ohm=float(tok["rl1"][3]), tail_rows=_tail_rows(units),
                     inst={r: f"{x}_{ROLES[r]}" for r in ROLES}, tail_ma=units * design.UNIT_A * 1e3,
                     fault=dict(fault or {}))
    return build_latch(spec)


# ------------------------------------------------------------------ pre-driver and switches

def pre_array(p: dict, faults: dict | None = None) -> ArrayBlock:
    pm, sw = p["pre_main"]["pair"], p["post"]["switch"]
    if any(_wf(s) != _wf(pm) for s in sw) or any(float(s["l"]) != float(pm["l"]) for s in sw):
        raise DrillError("drv_pre draws the pre-driver pair and the switches at one finger size")
    half = int(pm["ng"]) // 2                      # ABBA: A's halves outside B
    r0 = (seg("Mpm_inp", "q1p", "pm_s", "gmn", half) + seg("Mpm_inn", "q1n", "pm_s", "gmp", 2 * half)
          + seg("Mpm_inp", "q1p", "pm_s", "gmn", half))
    r1: list[Finger] = []
    ng = [int(s["ng"]) for s in sw]
    for k in (2, 1):
        r1 += seg(f"Mpsw{k}", f"de{k}", "sp", f"pl{k}", ng[k] // 2)
    centre = seg("Mpsw0", "de0", "sp", "pl0", ng[0])
    r1 = r1 + centre + [f for k in (1, 2) for f in seg(f"Mpsw{k}", f"de{k}", "sp", f"pl{k}", ng[k] // 2)]
    names = ["Mpm_inp", "Mpm_inn", "Mpsw0", "Mpsw1", "Mpsw2"]
    ports = ["vss", "vdd", "q1p", "q1n", "gmp", "gmn", "pm_s", "sp", "pl0", "pl1", "pl2", "de0", "de1", "de2"]
    return ArrayBlock("drv_pre", MODEL, _wf(pm), float(pm["l"]), [r0, r1], ports,
                      design_lines(p, names, faults),
                      first=("gmn", "pm_s", "gmp", "pl2", "sp", "pl1", "pl0"),
                      gate_first=("q1p", "vss", "q1n"))


# ------------------------------------------------------------------ output stage

def out_array(p: dict, faults: dict | None = None) -> ArrayBlock:
    mp, pp, bp = p["main"]["pair"], p["post"]["pair"], p["pre_post"]["pair"]
    wf = _wf(mp)
    if _wf(pp) != wf or _wf(bp) != wf:
        raise DrillError("drv_out draws the main, post and post pre-driver pairs at one finger width")
    nm, npo, nb = int(mp["ng"]), int(pp["ng"]), int(bp["ng"])
    a = (npo // 2 + 1) // 2 * 2                   # post fingers in row 0 (even), the rest in row 1
    b = npo - a
    r0 = (seg("Mpostp", "gpp", "sp", "outp", a) + seg("Mmainp", "gmp", "sm", "outn", nm // 2)
          + seg("Mmainn", "gmn", "sm", "outp", nm // 2) + seg("Mpostn", "gpn", "sp", "outn", a))
    r1 = (seg("Mpostn", "gpn", "sp", "outn", b) + seg("Mpp_inp", "q2p", "pp_s", "gpn", nb)
          + seg("Mmainn", "gmn", "sm", "outp", nm // 2) + seg("Mmainp", "gmp", "sm", "outn", nm // 2)
          + seg("Mpp_inn", "q2n", "pp_s", "gpp", nb) + seg("Mpostp", "gpp", "sp", "outp", b))
    names = ["Mmainp", "Mmainn", "Mpostp", "Mpostn", "Mpp_inp", "Mpp_inn"]
    ports = ["vss", "vdd", "outp", "outn", "gmp", "gmn", "q2p", "q2n", "sm", "sp", "pp_s"]
    return ArrayBlock("drv_out", MODEL, wf, float(mp["l"]), [r0, r1], ports,
                      design_lines(p, names, faults),
                      first=("outn", "sm", "gpn", "pp_s", "gpp", "sp", "outp"),
                      gate_first=("gmp", "gpp", "q2p", "vss", "q2n", "gpn", "gmn"))


# ------------------------------------------------------------------ tails and reference

# the latches' tails are drawn inside their latch cells (latch_block): their drains stay
# inside the cell instead of running to this array and back
TAILS = [("Mref", "iref"), ("Mptail0", "pl0"), ("Mptail1", "pl1"), ("Mptail2", "pl2"),
         ("Mpp_tail", "pp_s"), ("Mpm_tail", "pm_s"), ("Mmtail", "sm")]


def tail_units(p: dict) -> dict[str, int]:
    """Fingers (unit devices) per tail instance."""
    post = p["post"]["tail_units"]
    n = {"Mref": p["ref_units"], "Mpp_tail": p["pre_post"]["tail_units"],
         "Mpm_tail": p["pre_main"]["tail_units"], "Mmtail": p["main"]["tail_units"]}
    n |= {f"Mptail{k}": u for k, u in enumerate(post)}
    return n


def bias_grid(p: dict, n_rows: int) -> list[list[list[Finger]]]:
    """Two-finger units on an n_rows x cols grid, in mirror pairs about the vertical centre
    line, the pairs nearest the centre first: the reference, the post legs, the pre-driver
    and latch tails, the main tail; a device of odd unit count shares its last pair with
    another's; an odd finger count ends in a unit with one dummy finger."""
    nf = tail_units(p)
    units: list[list[Finger]] = []
    for dev, drain in TAILS:
        f = nf[dev]
        units += [seg(dev, "iref", "vss", drain, 2) for _ in range(f // 2)]
        if f % 2:
            units.append([Finger(dev, "iref", "vss", drain), Finger(DUMMY, "vss", drain, "vss")])
    cols = math.ceil(len(units) / n_rows)
    cols += cols % 2
    dummy = [Finger(DUMMY, "vss", "vss", "vss")] * 2
    units += [dummy] * (cols * n_rows - len(units))
    c = (cols - 1) / 2
    pairs = sorted(((r, k) for r in range(n_rows) for k in range(cols // 2)),
                   key=lambda q: (abs(q[1] - c), abs(q[0] - (n_rows - 1) / 2), q[0]))
    grid: list[list[list[Finger] | None]] = [[None] * cols for _ in range(n_rows)]
    it = iter(units)
    for r, k in pairs:
        a, b = next(it), next(it)
        grid[r][k], grid[r][cols - 1 - k] = a, [Finger(f.dev, f.gate, f.right, f.left) for f in reversed(b)]
    return grid  # type: ignore[return-value]


def bias_array(p: dict, n_rows: int = 4, faults: dict | None = None) -> ArrayBlock:
    u = p["unit"]
    grid = bias_grid(p, n_rows)
    rows = [[f for unit in row for f in unit] for row in grid]
    names = [d for d, _ in TAILS]
    ports = ["vss", "iref"] + [n for _, n in TAILS if n != "iref"]
    return ArrayBlock("drv_bias", MODEL, _wf(u), float(u["l"]), rows, ports,
                      design_lines(p, names, faults), first=("vss",))


# ------------------------------------------------------------------ resistors

def res_strings(p: dict) -> dict[str, tuple[dict, list[tuple[str, str, str]]]]:
    """Resistor strings by name: (resistor sizes, [(instance, a net, b net)]); the latches'
    loads are drawn in their latch cells (latch_block)."""
    return {"drv_pre": (p["pre_main"]["load"], [("Rpm_rp", "vdd", "gmp"), ("Rpm_rn", "vdd", "gmn")]),
            "drv_out_rpp": (p["pre_post"]["load"], [("Rpp_rp", "vdd", "gpp"), ("Rpp_rn", "vdd", "gpn")]),
            "drv_out_rterm": (p["term"], [("Rrtp", "vdd", "outp"), ("Rrtn", "vdd", "outn")])}


def res_names(p: dict) -> tuple[str, ...]:
    return tuple(res_strings(p))


def res_block_core(p: dict, name: str, fault: str | None = None, need_um: float = 0.0):
    """The resistor string `name` (loads of the block it is named after), with as many end
    dummies (at least one) as make its track span at least need_um wide."""
    dev, items = res_strings(p)[name]
    if int(dev.get("m", 1)) != 1:
        raise DrillError(f"{name}: drawn with one segment per resistor (m=1)")
    for dummies in range(1, 20):
        core = res_core(f"{name}_r" if not name.startswith("drv_out_") else name, float(dev["w"]),
                        float(dev["l"]), [(a, b) for _, a, b in items], fault=fault, dummies=dummies)
        if core.x_span[1] - core.x_span[0] >= need_um:
            return core
    raise DrillError(f"{name}: no string up to 19 dummies is {need_um:.1f} um wide")


def res_currents(p: dict, name: str) -> dict[str, float]:
    """Design current (mA) of each port of a resistor block: vdd carries its branches'."""
    cur = currents_ma(p)
    items = res_strings(p)[name][1]
    out = {b: cur[b] for _, _, b in items}
    # vdd carries the latch or stage currents of the nets this string loads
    src = {"m1": "m1_s", "q1": "s1_s", "m2": "m2_s", "q2": "s2_s", "gm": "pm_s", "gp": "pp_s"}
    stages = {src.get(b[:-1]) for _, _, b in items}
    out["vdd"] = (cur["sm"] + cur["sp"]) if name == "drv_out_rterm" else sum(cur[s] for s in stages)
    return out


def loads_of(p: dict, block: str, faults: dict | None = None, need_um: float = 0.0):
    """(ResCore, design lines) of every resistor string drawn inside `block`."""
    f = faults or {}
    strings = res_strings(p)
    names = [n for n in strings if n == block or n.startswith(block + "_")]
    return [(res_block_core(p, n, f.get(n), need_um), design_lines(p, [i for i, _, _ in strings[n][1]]))
            for n in names]
