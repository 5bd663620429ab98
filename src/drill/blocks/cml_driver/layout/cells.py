"""The CML driver's layout blocks, each one library array (drill.gen.floorplan.arrayblock
on kit MOS PCells, resblock on kit rppd PCells) in a ptap ring, symmetric about its centre:

  drv_bias   every tail and the reference: 395 unit fingers (10/0.5 um) in two-finger
             units (vss | drain | vss), placed in mirror pairs about the array centre, the
             reference and the small post legs nearest the centre, the main tail outside
  drv_ff1/2  one flip-flop each, a row per latch: hold | clock-hold | input | clock-track |
             input | clock-hold | hold, the p half the mirror image of the n half
  drv_pre    the main pre-driver pair (common centroid ABBA) over the post-tap switches
             (each split into mirror halves, sharing the sp strips)
  drv_out    the main and post output pairs (cross-coupled rows) with the post pre-driver
  loads      each block's rppd loads drawn inside it, above its array (resblock strings):
             the latch loads in drv_ff1/2, the pre-driver's in drv_pre, the back-terminations
             and the post pre-driver's loads in drv_out; so a fast node's wiring stays in
             its block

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

def latch_row(x: str, inp: str, inn: str, qp: str, qn: str, ck_t: str, ck_h: str,
              la: dict | None = None) -> list[Finger]:
    """hold | clock-hold | input | clock-track | input | clock-hold | hold; the left half
    drives qn, the right half qp, each the other's mirror image. Finger counts from the
    latch's sizes (design.latch): each hold and input device its ng, the track clock its ng
    in the centre, the hold clock its ng split over both halves."""
    a, b, s = f"{x}_a", f"{x}_b", f"{x}_s"
    ng = {k: int((la or {}).get(k, {}).get("ng", {"hold": 2, "pair": 2, "clk": 4}[k]))
          for k in ("hold", "pair", "clk")}
    if ng["clk"] % 4 or ng["hold"] % 2 or ng["pair"] % 2:
        raise DrillError(f"latch {x}: the row draws even hold/input fingers and a clock of 4k fingers")
    h, c, i = ng["hold"], ng["clk"] // 2, ng["pair"]
    return (seg(f"M{x}_hp", qp, b, qn, h) + seg(f"M{x}_ckh", ck_h, b, s, c)
            + seg(f"M{x}_inp", inp, a, qn, i) + seg(f"M{x}_ckt", ck_t, a, s, 2 * c)
            + seg(f"M{x}_inn", inn, a, qp, i) + seg(f"M{x}_ckh", ck_h, b, s, c)
            + seg(f"M{x}_hn", qn, b, qp, h))


FF = {"ff1": (("m1", "dp", "dn", "m1p", "m1n"), ("s1", "m1p", "m1n", "q1p", "q1n")),
      "ff2": (("m2", "q1p", "q1n", "m2p", "m2n"), ("s2", "m2p", "m2n", "q2p", "q2n"))}


def ff_array(p: dict, which: str, faults: dict | None = None) -> ArrayBlock:
    (m, mi, mn_, mp, mn), (s, si, sn, sp, sn2) = FF[which]
    lm, ls = design.latch(p, m), design.latch(p, s)
    rows = [latch_row(m, mi, mn_, mp, mn, "clkn", "clkp", lm), latch_row(s, si, sn, sp, sn2, "clkp", "clkn", ls)]
    la = lm
    for k in ("clk", "pair", "hold"):
        if any(_wf(x[k]) != _wf(la["pair"]) or float(x[k]["l"]) != float(la["pair"]["l"]) for x in (lm, ls)):
            raise DrillError("the latch array draws clock, pair and hold at one finger size")
    names = [f"M{x}_{d}" for x in (m, s) for d in ("ckt", "ckh", "inp", "inn", "hp", "hn")]
    ports = ["vss", "vdd", mi, mn_, "clkp", "clkn", sp, sn2, f"{m}_s", f"{s}_s"]
    return ArrayBlock(f"drv_{which}", MODEL, _wf(la["pair"]), float(la["pair"]["l"]), rows, ports,
                      design_lines(p, names, faults),
                      first=(mn, f"{m}_a", f"{m}_s", f"{m}_b", mp, sn2, f"{s}_a", f"{s}_s", f"{s}_b", sp),
                      # clocks outermost, the p and n latch outputs apart with vss between:
                      # master row clkp dp m1p vss m1n dn clkn, slave row clkp m1p q1p vss q1n
                      # m1n clkn (q1 beside m1, which moves with it, and vss)
                      gate_first=("clkp", mi, mp, sp, "vss", sn2, mn, mn_, "clkn"))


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

TAILS = [("Mref", "iref"), ("Mptail0", "pl0"), ("Mptail1", "pl1"), ("Mptail2", "pl2"),
         ("Mpp_tail", "pp_s"), ("Mpm_tail", "pm_s"), ("Mm1_tail", "m1_s"), ("Ms1_tail", "s1_s"),
         ("Mm2_tail", "m2_s"), ("Ms2_tail", "s2_s"), ("Mmtail", "sm")]


def tail_units(p: dict) -> dict[str, int]:
    """Fingers (unit devices) per tail instance."""
    post = p["post"]["tail_units"]
    n = {"Mref": p["ref_units"], "Mpp_tail": p["pre_post"]["tail_units"],
         "Mpm_tail": p["pre_main"]["tail_units"], "Mmtail": p["main"]["tail_units"]}
    n |= {f"Mptail{k}": u for k, u in enumerate(post)}
    n |= {f"M{x}_tail": design.latch(p, x)["tail_units"] for x in design.LATCHES}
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

def _latch_loads(p: dict, x: str, o: str) -> list[tuple[str, str, str]]:
    n = int(design.latch(p, x)["loads"])
    return [(f"R{x}_r{s}{'' if k == 0 else k + 1}", "vdd", f"{o}{s}") for k in range(n) for s in "pn"]


def res_strings(p: dict) -> dict[str, tuple[dict, list[tuple[str, str, str]]]]:
    """Resistor strings by name: (resistor sizes, [(instance, a net, b net)]); each latch's
    loads beside its flip-flop, one string per resistor size: a flip-flop whose two latches
    share one load size draws one string, else one per latch (drv_ff1_m1, drv_ff1_s1)."""
    out = {}
    for blk, pairs in (("drv_ff1", (("m1", "m1"), ("s1", "q1"))), ("drv_ff2", (("m2", "m2"), ("s2", "q2")))):
        sizes = [design.latch(p, x)["load"] for x, _ in pairs]
        if all(float(a[k]) == float(sizes[0][k]) for a in sizes for k in ("w", "l")):
            out[blk] = (sizes[0], [r for x, o in pairs for r in _latch_loads(p, x, o)])
        else:
            for (x, o), size in zip(pairs, sizes):
                out[f"{blk}_{x}"] = (size, _latch_loads(p, x, o))
    return {**out,
            "drv_pre": (p["pre_main"]["load"], [("Rpm_rp", "vdd", "gmp"), ("Rpm_rn", "vdd", "gmn")]),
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
