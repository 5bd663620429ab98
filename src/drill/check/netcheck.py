"""The layout's reference netlist, and the proof that it is the designed circuit.

The layout netlist is built from the blocks' CDL (every drawn device: dummies, taps and
the bank's grounded dummy capacitors included), flattened under one top subcircuit. LVS
compares the drawing with it; `compare_with_design` then shows that it is ctle.cdl plus
physical-only devices, so LVS clean means the drawing is the simulated circuit:

  * taps (ptap1/ntap1) are dropped and the nets they join merged (vss with sub!, vdd with
    an NWell), as the design netlist writes bulks directly;
  * dummies are dropped: known by function, not by name, a dummy is a device that is off
    (an nmos gate on vss/sub!, a pmos gate on vdd, a resistor or capacitor whose two ends
    share a net) or a `*netgen:` line; the design has no such device, so a real device
    wrongly tied off shows up as missing;
  * devices are compared per function: MOS by (model, {drain, source}, gate, bulk, L) with
    total W and total fingers; rppd by (terminals, w, l) with the segment count weighted by
    series/parallel form; cap_cmim by (plates, w, l) with the unit count.
"""
from __future__ import annotations

from collections import defaultdict

from ..errors import DrillError
from .netlist import MIM_MODELS, MOS_MODELS, POLY_RES, TAPS, parse, si

RAILS = {"vss", "vdd", "sub!"}


def _subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """name -> (pins, device lines), `*netgen:` lines kept with their prefix (the one CDL
    reader, drill.check.netlist.parse)."""
    return {name: (sub.pins, sub.lines) for name, sub in
            parse(text, keep_netgen=True, exact_case=True).items()}


def flatten(text: str, top: str) -> str:
    """One flat .SUBCKT `top` from a hierarchical CDL (X instances expanded). Device names
    get the instance path (joined by '_'); internal nets keep their names, which the block
    contract makes unique to one block (checked here), so they read as in the design netlist."""
    subs = _subckts(text)
    if top not in subs:
        raise DrillError(f"layout netlist has no .SUBCKT {top}")
    out: list[str] = []
    owner: dict[str, str] = {}

    def _local(net: str, path: str) -> str:
        if net in RAILS or not path:
            return net
        if owner.setdefault(net, path) != path:
            raise DrillError(f"internal net {net} appears in two blocks ({owner[net]}, {path})")
        return net

    def expand(name: str, netmap: dict[str, str], path: str):
        pins, body = subs[name]
        for line in body:
            pre = ""
            if line.lower().startswith("*netgen:"):
                pre, line = "*netgen: ", line.split(":", 1)[1].strip()
            tok = line.split()
            nodes = [t for t in tok[1:] if "=" not in t and not t.startswith("$")]
            if tok[0][0] in "Xx" and nodes and nodes[-1] in subs:
                sub = nodes[-1]
                inner = dict(zip(subs[sub][0], [netmap[n] if n in netmap else _local(n, path) for n in nodes[:-1]]))
                expand(sub, inner, f"{path}{tok[0][1:]}_")
                continue
            mapped = [tok[0][0] + path + tok[0][1:] if path else tok[0]]
            for t in tok[1:]:
                is_node = "=" not in t and not t.startswith("$") and t in nodes[:-1]
                mapped.append((netmap[t] if t in netmap else _local(t, path)) if is_node else t)
            out.append(pre + " ".join(mapped))

    pins = subs[top][0]
    expand(top, {p: p for p in pins}, "")
    return f".SUBCKT {top} {' '.join(pins)}\n" + "\n".join(out) + "\n.ENDS\n"


# ------------------------------------------------------------------ design equivalence

def _devices(text: str, top: str, drop_physical: bool):
    """Function keys -> (amount, count) of one flat subckt, and the problems found."""
    pins, body = _subckts(text)[top]
    alias: dict[str, str] = {"sub!": "vss"}    # the substrate is vss through every ptap ring

    def find(n):
        while n in alias:
            n = alias[n]
        return n.lower()

    keep = []
    problems = []
    for line in body:
        tok = line.split()
        if any(t.lower() in TAPS for t in tok[1:]):
            a, b = tok[1], tok[2]
            rail = a if a.lower() in RAILS - {"sub!"} else b
            other = b if rail == a else a
            if other.lower() != "sub!":
                alias[other] = rail
            continue
        if line.lower().startswith("*netgen:"):
            if drop_physical:
                continue
            line = line.split(":", 1)[1].strip()
        keep.append(line)
    if drop_physical:
        keep = [line for line in keep if not _is_off(line, find)]
    funcs: dict[tuple, list[float]] = defaultdict(lambda: [0.0, 0.0])
    for line in keep:
        tok = line.split()
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
        nodes = [t for t in tok[1:] if "=" not in t and not t.startswith("$")]
        m = float(params.get("m", "1"))
        low = [t.lower() for t in tok[1:]]
        if nodes and nodes[-1].lower() in MOS_MODELS:
            d, g, s, b = (find(n) for n in nodes[:4])
            key = ("mos", nodes[-1].lower(), tuple(sorted((d, s))), g, b, round(si(params["l"]) * 1e6, 4))
            funcs[key][0] += si(params["w"]) * 1e6 * m
            funcs[key][1] += float(params.get("ng", "1")) * m
        elif any(t.strip("$[]") in POLY_RES for t in low):
            a, b = find(nodes[0]), find(nodes[1])
            w, l_ = round(si(params["w"]) * 1e6, 4), round(si(params["l"]) * 1e6, 4)
            key = ("res", tuple(sorted((a, b))), w, l_)
            funcs[key][0] += m
            funcs[key][1] += m
        elif nodes and nodes[-1].lower() in MIM_MODELS:
            a, b = find(nodes[0]), find(nodes[1])
            key = ("cap", a, b, round(si(params["w"]) * 1e6, 4), round(si(params["l"]) * 1e6, 4))
            funcs[key][0] += m
            funcs[key][1] += m
        else:
            problems.append(f"unknown device line: {line}")
    return funcs, problems


def _is_off(line: str, find) -> bool:
    tok = line.split()
    nodes = [find(t) for t in tok[1:] if "=" not in t and not t.startswith("$")]
    model = next((t.lower() for t in tok[1:] if t.lower() in MOS_MODELS), None)
    if model:
        return nodes[1] in (("vdd",) if "pmos" in model else ("vss", "sub!"))
    return len(nodes) >= 2 and nodes[0] == nodes[1]


def compare_with_design(layout_cdl: str, design_cdl: str, top: str = "ctle") -> list[str]:
    """Differences between the layout netlist (physical devices dropped) and the design."""
    lay, p1 = _devices(layout_cdl, top, drop_physical=True)
    des, p2 = _devices(design_cdl, top, drop_physical=False)
    out = p1 + p2
    for key in sorted(set(lay) | set(des), key=str):
        a, b = lay.get(key), des.get(key)
        if a is None or b is None or abs(a[0] - b[0]) > 1e-6 * max(1.0, b[0]) or a[1] != b[1]:
            out.append(f"{key}: layout {a} design {b}")
    return out
