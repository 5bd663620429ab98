"""Small committed views of the CTLE, all rendered from params.json: the simulation and
LVS (CDL) netlists and the xschem symbol and schematic (kit symbols from sg13g2_pr,
opened with the kit's xschemrc). The schematic is the CDL drawn as symbols with net
labels, so xschem's own LVS netlist of it must equal the CDL (tests check that)."""
from __future__ import annotations

import re
from pathlib import Path

from ...files import write_atomic
from . import design, netlist

VIEW_DIR = design.HERE / "views"
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"

# kit symbol pin offsets (from sg13g2_pr/*.sym) and the pin order of each device line
SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "rppd": ("sg13g2_pr/rppd.sym", [(0, -30), (0, 30)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [(0, -30), (0, 30)]),
}


def parse_cdl(text: str) -> list[dict]:
    """Device lines of the rendered CDL: name, model, nodes, properties."""
    devs = []
    for line in text.splitlines():
        if not line or line[0] not in "MRC":
            continue
        tok = line.split()
        kind, name = tok[0][0], tok[0][1:]
        if kind == "M":
            nodes, model, props = tok[1:5], tok[5], tok[6:]
        elif kind == "R":
            nodes, model = tok[1:3], "rppd"
            props = [t for t in tok[3:] if "=" in t and not t.startswith("$")]
        else:
            nodes, model, props = tok[1:3], tok[3], tok[4:]
        devs.append({"name": name, "model": model, "nodes": nodes,
                     "props": dict(p.split("=", 1) for p in props)})
    return devs


def symbol(p: dict, pins: list[str] | None = None,
           left_names=("vdd", "vss", "inp", "inn", "iref"), title: str = "ctle") -> str:
    """The block symbol; pins, left-side pins and title default to the CTLE's (the BBPD
    draws its own symbol with them)."""
    pins = pins or design.pins(p)
    left = [n for n in pins if n in left_names]
    right = [n for n in pins if n not in left]
    h = 20 * max(len(left), len(right)) + 20
    out = [HEADER.rstrip(), 'K {type=subcircuit\nformat="@name @pinlist @symname"\n'
           'template="name=x1"\n}', "V {}", "S {}", "E {}",
           f"B 4 -80 -20 80 {h - 20} {{}}", f"T {{{title}}} -20 -40 0 0 0.3 0.3 {{}}"]
    # pins in subcircuit order (xschem orders them as they appear)
    for n in pins:
        if n in left:
            y = 20 * left.index(n)
            out += [f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={n} dir=inout}}",
                    f"L 4 -100 {y} -80 {y} {{}}", f"T {{{n}}} -75 {y - 6} 0 0 0.15 0.15 {{}}"]
        else:
            y = 20 * right.index(n)
            out += [f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={n} dir=inout}}",
                    f"L 4 80 {y} 100 {y} {{}}", f"T {{{n}}} 75 {y - 6} 0 1 0.15 0.15 {{}}"]
    return "\n".join(out) + "\n"


def schematic(p: dict, cdl: str | None = None, pins: list[str] | None = None,
               title: str = "ctle: rendered from params.json by drill.blocks.ctle.views; do not edit") -> str:
    """The CDL drawn as kit symbols with net labels; cdl, pins and title default to the
    CTLE's (the BBPD passes its own)."""
    devs = parse_cdl(cdl if cdl is not None else netlist.render(p, lvs=True))
    out = [HEADER.rstrip(), "K {}", "V {}", "S {}", "E {}",
           f"T {{{title}}} 0 -160 0 0 0.4 0.4 {{}}"]
    for i, n in enumerate(pins or design.pins(p)):
        out.append(f"C {{iopin.sym}} {i * 120} -80 0 0 {{name=p{i} lab={n}}}")
    # the kit's substrate label: drives the global sub! net (NMOS bulks, rppd bodies)
    out.append("C {sg13g2_pr/sub.sym} -200 -80 0 0 {name=lsub lab=sub!}")
    cols, dx, dy = 8, 260, 200
    lab = 0
    for i, d in enumerate(devs):
        x, y = (i % cols) * dx, (i // cols) * dy + 60
        sym, offsets = SYMBOLS[d["model"]]
        pr = d["props"]
        if d["model"].startswith("sg13_lv"):
            attrs = (f"name={d['name']} l={pr['l']} w={pr['w']} ng={pr['ng']} m={pr['m']} "
                     f"model={d['model']} spiceprefix=X")
        elif d["model"] == "rppd":
            # the kit symbol's value expression needs numbers, not 'u' suffixes
            attrs = (f"name={d['name']} w={_si(pr['w']):g} l={_si(pr['l']):g} model=rppd body=sub! "
                     f"spiceprefix=X b={pr['b']} m={pr['m']}")
        else:
            attrs = f"name={d['name']} model=cap_cmim w={pr['w']} l={pr['l']} m={pr['m']} spiceprefix=X"
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        for (ox, oy), net in zip(offsets, d["nodes"]):
            flip = 1 if ox < 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + ox} {y + oy} 0 {flip} {{name=l{lab} lab={net}}}")
            lab += 1
    return "\n".join(out) + "\n"


def write_all(folder: Path | None = None, p: dict | None = None) -> list[Path]:
    p = p or design.load()
    folder = Path(folder or VIEW_DIR)
    return [write_atomic(folder / "ctle.spice", netlist.render(p)),
            write_atomic(folder / "ctle.cdl", netlist.render(p, lvs=True)),
            write_atomic(folder / "ctle.sym", symbol(p)),
            write_atomic(folder / "ctle.sch", schematic(p))]


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _si(v: str) -> float:
    v = v.strip().lower()
    if v and v[-1] in _SUFFIX:
        return float(v[:-1]) * _SUFFIX[v[-1]]
    return float(v)


def normalise_cdl(text: str) -> list[tuple]:
    """(kind+name, nodes, model, numeric properties) per device, without the resistor value
    field (xschem computes it its own way), sorted: two CDLs of one circuit compare equal."""
    text = re.sub(r"\n\+", " ", text)
    devs = []
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0][0] not in "MRCmrc":
            continue
        props = tuple(sorted((k.lower(), round(_si(v), 15)) for k, v in
                             (t.split("=", 1) for t in tok if "=" in t and not t.startswith("$"))))
        words = [t.lower() for t in tok if "=" not in t or t.startswith("$")]
        if tok[0][0] in "Rr":
            words = words[:3] + [w for w in words[3:] if w.startswith("$")]  # drop the value
        devs.append((tuple(words), props))
    return sorted(devs)
