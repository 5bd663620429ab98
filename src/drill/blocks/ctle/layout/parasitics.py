"""The CTLE's parasitic budget (hand_analysis.md, section 11) held against extraction.

    wiring capacitance   outp/outn and s1/s2 from the whole block's extraction (fF, every
                         capacitor of the net summed, couplings included); s1-s2 coupling
                         on its own, since a floating capacitance counts twice per side
    bank path            the wiring resistance in series with each bank capacitor: from the
                         source net's port to the capacitor's top plate, and from its bottom
                         plate to its switch's drains, from an RC extraction of the bank block
                         (effective resistance of the net's resistor network)
    wiring resistance    from the whole block's RC extraction: on each source net from the
                         pair's sources (together) to the bank's top plates, to the
                         degeneration and to the tails; on each output from the pair's drains
                         to the loads and to the pin; on each input from the pin to the pair's
                         gates (effective resistance, each group of terminals shorted)
"""
from __future__ import annotations

from collections import defaultdict
from pathlib import Path

import numpy as np

from ....check.netlist import si
from ....check.pex import net_capacitance

# Budget (hand_analysis.md section 11): wiring allowed before the worst corner's peak
# frequency loses its 10 % margin (found with the lumped parasitics sweep there)
# frequency loses its 10 % margin (found with the lumped parasitics sweep there); the bank
# path as the resistance times the capacitor's units (R x m, so that R C per unit compares
# across bits): 200 ohm costs <= 4.5 % of the peak frequency and no monotonicity
BUDGET = {"outp_ff": 50.0, "outn_ff": 50.0, "s1_ff": 120.0, "s2_ff": 120.0, "s1_s2_ff": 40.0,
          "bank_path_ohm_x_units": 200.0}


# Resistance budget (hand_analysis.md section 11, from the lumped resistance sweep there, on
# top of the capacitance budget): 10 ohm on each pair terminal's path (source to the bank,
# the degeneration and the tail; drain to the load and the pin; pin to the gates) together
# cost 9 % of the worst corner's peak frequency, the sources' 10 ohm alone 4.5 %, the
# inputs' 2.3 % (one step of the AC grid), the outputs' nothing measurable
R_BUDGET = {"src_bank_ohm": 10.0, "src_degen_ohm": 10.0, "src_tail_ohm": 10.0,
            "out_load_ohm": 10.0, "out_pin_ohm": 10.0, "in_gate_ohm": 10.0}


def _lines(netlist: Path) -> list[list[str]]:
    out: list[str] = []
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return [ln.split() for ln in out if ln.strip() and not ln.startswith("*")]


def _base(node: str) -> str:
    return node.split(".")[0]


def source_nets(netlist: Path) -> dict[str, str]:
    """The extraction's names of s1 and s2: the pair devices' terminal that is not a drain
    (the pair is the only device with inp/inn on its gate and outn/outp on a terminal)."""
    found: dict[str, str] = {}
    for tok in _lines(netlist):
        if tok[0][0] in "Xx" and len(tok) > 5 and "nmos" in " ".join(tok[5:]):
            d, g, s = (_base(t) for t in tok[1:4])
            for gate, drain, name in (("inp", "outn", "s1"), ("inn", "outp", "s2")):
                if g == gate and drain in (d, s):
                    found[name] = s if d == drain else d
    if set(found) != {"s1", "s2"}:
        raise ValueError(f"extraction: cannot find the source nets of the pair ({found})")
    return found


def wiring(netlist: Path) -> dict[str, float]:
    """Extracted wiring capacitance (fF) on the fast nets, against BUDGET's names."""
    c = net_capacitance(netlist)
    src = source_nets(netlist)
    s1, s2 = src["s1"], src["s2"]
    cross = 0.0
    for tok in _lines(netlist):
        if tok[0][0] in "Cc" and len(tok) >= 4:
            if {_base(tok[1]), _base(tok[2])} == {s1, s2}:
                cross += si(tok[3]) * 1e15
    return {"outp_ff": c.get("outp", 0.0), "outn_ff": c.get("outn", 0.0),
            "s1_ff": c.get(s1, 0.0), "s2_ff": c.get(s2, 0.0), "s1_s2_ff": cross}


def _effective(edges: list[tuple[str, str, float]], a: set[str], b: set[str]) -> float:
    """Resistance between node sets a and b (each shorted together) of a resistor network."""
    rename = {n: "A" for n in a} | {n: "B" for n in b}
    nodes: dict[str, int] = {}
    g = defaultdict(float)
    for x, y, r in edges:
        x, y = rename.get(x, x), rename.get(y, y)
        if x == y or r <= 0:
            continue
        i, j = nodes.setdefault(x, len(nodes)), nodes.setdefault(y, len(nodes))
        g[(i, j)] += 1 / r
    if "A" not in nodes or "B" not in nodes:
        return float("inf")
    lap = np.zeros((len(nodes), len(nodes)))
    for (i, j), v in g.items():
        lap[i, i] += v
        lap[j, j] += v
        lap[i, j] -= v
        lap[j, i] -= v
    e = np.zeros(len(nodes))
    e[nodes["A"]], e[nodes["B"]] = 1.0, -1.0
    return float(e @ np.linalg.pinv(lap) @ e)


def _parse_bank(netlist: Path):
    rs: dict[str, list[tuple[str, str, float]]] = defaultdict(list)
    caps: list[tuple[str, str]] = []
    mos: dict[str, set[str]] = defaultdict(set)
    for tok in _lines(netlist):
        if tok[0][0] in "Rr" and len(tok) >= 4 and _base(tok[1]) == _base(tok[2]):
            rs[_base(tok[1])].append((tok[1], tok[2], si(tok[3])))
        elif tok[0][0] in "Xx" and "cap_cmim" in tok and _base(tok[1]) != _base(tok[2]):
            caps.append((tok[1], tok[2]))
        elif tok[0][0] in "Xx" and any("nmos" in t for t in tok):
            for t in (tok[1], tok[3]):
                mos[_base(t)].add(t)
    return rs, caps, mos


def bank_path(netlist: Path) -> dict[str, dict[str, float]]:
    """Wiring resistance (ohm) in series with each bank capacitor (its m units together),
    from an RC extraction of the bank block: top plates to the source net's port, bottom
    plates to the capacitor's switch drains. Keyed by bottom-plate net."""
    rs, caps, mos = _parse_bank(netlist)
    groups: dict[str, list[tuple[str, str]]] = defaultdict(list)
    for plus, minus in caps:
        groups[_base(minus)].append((plus, minus))
    out = {}
    for net, units in sorted(groups.items()):
        top = _base(units[0][0])
        out[net] = {"m": len(units), "top_net": top,
                    "top_ohm": _effective(rs[top], {top}, {p for p, _ in units}),
                    "bottom_ohm": _effective(rs[net], {m for _, m in units}, mos[net])}
    return out


def worst_by_size(path: dict[str, dict[str, float]]) -> dict[int, tuple[float, float]]:
    """Per capacitor size m: the worst (top, bottom) path resistance of either side."""
    out: dict[int, tuple[float, float]] = {}
    for g in path.values():
        t, b = out.get(g["m"], (0.0, 0.0))
        out[g["m"]] = (max(t, g["top_ohm"]), max(b, g["bottom_ohm"]))
    return out


def annotate(netlist_text: str, by_size: dict[int, tuple[float, float]]) -> str:
    """The capacitance-only extraction with the bank path resistance put back: each unit of
    an m-unit capacitor gets m times its capacitor's worst path resistance on each plate,
    so the m units in parallel see that capacitor's resistance."""
    lines = netlist_text.splitlines()
    units: dict[str, int] = defaultdict(int)
    for ln in lines:
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and "cap_cmim" in tok and _base(tok[1]) != _base(tok[2]):
            units[_base(tok[2])] += 1
    out = []
    for ln in lines:
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and "cap_cmim" in tok and _base(tok[2]) in units:
            m = units[_base(tok[2])]
            if m not in by_size:
                raise ValueError(f"no bank path resistance for a capacitor of {m} units")
            rt, rb = by_size[m]
            name = tok[0][1:].replace("$", "")
            out += [f"Rbt{name} {tok[1]} bt{name} {rt * m:.4g}",
                    f"Rbb{name} bb{name} {tok[2]} {rb * m:.4g}",
                    " ".join([tok[0], f"bt{name}", f"bb{name}"] + tok[3:])]
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


def _terminals(netlist: Path):
    """Resistor edges per base net and each device terminal's node, from an RC netlist."""
    rs: dict[str, list[tuple[str, str, float]]] = defaultdict(list)
    devs = []
    for tok in _lines(netlist):
        if tok[0][0] in "Rr" and len(tok) >= 4 and _base(tok[1]) == _base(tok[2]):
            rs[_base(tok[1])].append((tok[1], tok[2], si(tok[3])))
        elif tok[0][0] in "Xx" and len(tok) > 4:
            model = next((x for x in tok if x in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd",
                                                   "cap_cmim")), None)
            if model:
                n = 4 if model.startswith("sg13") else (2 if model == "cap_cmim" else 2)
                devs.append((model, tok[1:1 + n]))
    return rs, devs


def resistance(netlist: Path) -> dict[str, float]:
    """Effective wiring resistance (ohm) of the fast paths, worst of the two sides, from the
    whole block's RC extraction (R_BUDGET's names)."""
    rs, devs = _terminals(netlist)
    src = source_nets(netlist)
    out: dict[str, float] = {}

    def worst(key, edges, a, b):
        if not a or not b:                # no such terminals on this side
            return
        r = 0.0 if a == b else _effective(edges, a, b)
        out[key] = max(out.get(key, 0.0), r)
    for side, (gate, drain) in (("s1", ("inp", "outn")), ("s2", ("inn", "outp"))):
        s = src[side]
        pair_s, pair_d, gates, bank, degen, tail, load = set(), set(), set(), set(), set(), set(), set()
        for model, nodes in devs:
            b = [_base(x) for x in nodes]
            if model == "sg13_lv_nmos" and b[1] == gate and drain in (b[0], b[2]):
                d, sn = (nodes[0], nodes[2]) if b[0] == drain else (nodes[2], nodes[0])
                pair_s.add(sn)
                pair_d.add(d)
                gates.add(nodes[1])
            elif model == "sg13_lv_nmos" and s in (b[0], b[2]) and b[1] not in (gate, "vss") \
                    and not b[1].startswith(("pk", "g")):
                tail.update(x for x in (nodes[0], nodes[2]) if _base(x) == s)
            elif model == "cap_cmim" and b[0] == s:
                bank.add(nodes[0])
            elif model == "rppd" and s in b[:2]:
                degen.update(x for x in nodes[:2] if _base(x) == s)
            elif model == "rppd" and drain in b[:2] and "vdd" in b[:2]:
                load.update(x for x in nodes[:2] if _base(x) == drain)
        worst("src_bank_ohm", rs[s], pair_s, bank)
        worst("src_degen_ohm", rs[s], pair_s, degen)
        worst("src_tail_ohm", rs[s], pair_s, tail)
        worst("out_load_ohm", rs[drain], pair_d, load)
        worst("out_pin_ohm", rs[drain], pair_d, {drain})
        worst("in_gate_ohm", rs[gate], {gate}, gates)
    return out
