"""Committed views of the CML driver, all rendered from params.json: simulation and LVS
(CDL) netlists, xschem symbol and schematic (kit symbols from sg13g2_pr). The schematic is
the CDL drawn as symbols with net labels; xschem's LVS netlist of it must equal the CDL."""
from __future__ import annotations

from pathlib import Path

from ...files import write_atomic
from ..ctle.views import HEADER, SYMBOLS, _si, normalise_cdl, parse_cdl  # noqa: F401
from . import design, netlist

VIEW_DIR = design.HERE / "views"
LEFT = ("vdd", "vss", "dp", "dn", "clkp", "clkn", "iref")


def symbol() -> str:
    left = [n for n in design.PINS if n in LEFT]
    right = [n for n in design.PINS if n not in LEFT]
    h = 20 * max(len(left), len(right)) + 20
    out = [HEADER.rstrip(), 'K {type=subcircuit\nformat="@name @pinlist @symname"\n'
           'template="name=x1"\n}', "V {}", "S {}", "E {}",
           f"B 4 -80 -20 80 {h - 20} {{}}", "T {cml_driver} -40 -40 0 0 0.3 0.3 {}"]
    for n in design.PINS:                    # xschem orders pins as they appear
        if n in left:
            y = 20 * left.index(n)
            out += [f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={n} dir=inout}}",
                    f"L 4 -100 {y} -80 {y} {{}}", f"T {{{n}}} -75 {y - 6} 0 0 0.15 0.15 {{}}"]
        else:
            y = 20 * right.index(n)
            out += [f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={n} dir=inout}}",
                    f"L 4 80 {y} 100 {y} {{}}", f"T {{{n}}} 75 {y - 6} 0 1 0.15 0.15 {{}}"]
    return "\n".join(out) + "\n"


def schematic(p: dict) -> str:
    devs = parse_cdl(netlist.render(p, lvs=True))
    out = [HEADER.rstrip(), "K {}", "V {}", "S {}", "E {}",
           "T {cml_driver: rendered from params.json by drill.blocks.cml_driver.views; do not edit} "
           "0 -160 0 0 0.4 0.4 {}"]
    for i, n in enumerate(design.PINS):
        out.append(f"C {{iopin.sym}} {i * 120} -80 0 0 {{name=p{i} lab={n}}}")
    out.append("C {sg13g2_pr/sub.sym} -200 -80 0 0 {name=lsub lab=sub!}")
    cols, dx, dy, lab = 8, 260, 200, 0
    for i, d in enumerate(devs):
        x, y = (i % cols) * dx, (i // cols) * dy + 60
        sym, offsets = SYMBOLS[d["model"]]
        pr = d["props"]
        if d["model"].startswith("sg13_lv"):
            attrs = (f"name={d['name']} l={pr['l']} w={pr['w']} ng={pr['ng']} m={pr['m']} "
                     f"model={d['model']} spiceprefix=X")
        else:
            attrs = (f"name={d['name']} w={_si(pr['w']):g} l={_si(pr['l']):g} model=rppd body=sub! "
                     f"spiceprefix=X b={pr['b']} m={pr['m']}")
        out.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        for (ox, oy), net in zip(offsets, d["nodes"]):
            out.append(f"C {{lab_pin.sym}} {x + ox} {y + oy} 0 {1 if ox < 0 else 0} {{name=l{lab} lab={net}}}")
            lab += 1
    return "\n".join(out) + "\n"


def write_all(folder: Path | None = None, p: dict | None = None) -> list[Path]:
    p = p or design.load()
    folder = Path(folder or VIEW_DIR)
    return [write_atomic(folder / "cml_driver.spice", netlist.render(p)),
            write_atomic(folder / "cml_driver.cdl", netlist.render(p, lvs=True)),
            write_atomic(folder / "cml_driver.sym", symbol()),
            write_atomic(folder / "cml_driver.sch", schematic(p))]
