"""Parasitic extraction to ngspice-simulatable RC netlists, with the kit's device models kept.

Main: klayout-pex (kpex) 2.5D engine in RC mode, MIM capacitors black-boxed so the kit's
cap_cmim model stays in the netlist. kpex needs Python 3.12 and its own klayout wheel,
so it lives in .venv-kpex (made by `make kpex`).
Cross-check: Magic `extract` + ext2spice with every coupling capacitor kept.

Both netlists are written under build/ (never committed).
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DrillError
from ..files import build_dir, require_file
from ..gdsfile import read_layout, top_cell_name
from ..tech import env, kit_file
from .netlist import si

# Taps come out as devices (X... ptap1): the kit's resistors_mod.lib models them.



@dataclass
class PexResult:
    cell: str
    netlist: Path                       # kpex 2.5D RC netlist
    magic_netlist: Path | None = None   # Magic C(+R) cross-check
    net_c_ff: dict[str, float] = field(default_factory=dict)
    magic_net_c_ff: dict[str, float] = field(default_factory=dict)
    resistors: int = 0
    seconds: float = 0.0

    def table(self) -> str:
        lines = [f"PEX {self.cell}: {self.resistors} R, netlist {self.netlist}",
                 f"  {'net':<16} {'C kpex (fF)':>12} {'C magic (fF)':>13}"]
        for net in sorted(set(self.net_c_ff) | set(self.magic_net_c_ff)):
            k = self.net_c_ff.get(net)
            m = self.magic_net_c_ff.get(net)
            lines.append(f"  {net:<16} {k if k is not None else float('nan'):>12.3f} "
                         f"{m if m is not None else float('nan'):>13.3f}")
        return "\n".join(lines)


def kpex_exe() -> str:
    # beside the project's own venv (the repository root), else on PATH
    local = Path(sys.prefix).parent / ".venv-kpex" / "bin" / "kpex"
    exe = str(local) if local.exists() else shutil.which("kpex")
    if not exe:
        raise DrillError("klayout-pex not installed: run `make kpex`")
    return exe


def _base_net(node: str) -> str:
    """kpex names sub-nodes NET.$3.Metal1 or NET.P0.nSD; the net is the part before."""
    return node.split(".")[0]


def net_capacitance(netlist: Path) -> dict[str, float]:
    """Total capacitance (fF) seen by each net: to ground and to every other net."""
    total: dict[str, float] = defaultdict(float)
    for line in netlist.read_text().splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0][0] in "Cc" and not tok[0].lower().startswith("c_"):
            try:
                value = si(tok[3]) * 1e15
            except DrillError:
                continue
            a, b = _base_net(tok[1]), _base_net(tok[2])
            if a != b:
                total[a] += value
                total[b] += value
    return dict(total)


def run_kpex(gds: Path, top: str, cdl: Path | None, out: Path, blackbox: bool = True,
             timeout: float = 3600, reduce_tau: str | None = None, mode: str = "RC") -> Path:
    """kpex 2.5D into folder `out`, `mode` RC (resistance networks and capacitances) or CC
    (capacitances only: a block's whole wiring in minutes instead of tens of minutes); MIM
    kept as the kit's cap_cmim when `blackbox`, else replaced by kpex's own field-solver MIM
    capacitors. Returns the netlist."""
    if mode not in ("RC", "CC"):
        raise DrillError(f"kpex mode must be RC or CC, got {mode!r}")
    cmd = [kpex_exe(), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds.resolve()),
           "--cell", top, "--2.5D", "--mode", mode, "--blackbox", "true" if blackbox else "false",
           "--threads", str(len(os.sched_getaffinity(0))),
           "--out-dir", str(out.resolve())]
    if cdl is not None:
        cmd += ["--schematic", str(cdl.resolve())]
    if reduce_tau:      # TICER: drop the nodes whose time constant is below tau (big blocks)
        cmd += ["--reduce", "ticer", "--reduce-tau", reduce_tau]
    log = out / "kpex.log"
    with open(log, "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env(), cwd=out,
                            stdin=subprocess.DEVNULL, timeout=timeout).returncode
    found = list(out.glob("*/*_k25d_pex_netlist" + ("_reduced" if reduce_tau else "") + ".spice"))
    if rc != 0 or len(found) != 1:
        raise DrillError(f"kpex extraction failed (exit {rc}); see {log}")
    return found[0]


_MAGIC_C_TCL = """\
crashbackups stop
{flatglobs}
gds read {gds}
load {top}
select top cell
port makeall
extract path {ext}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p {ext} -o {out}
quit -noprompt
"""


def _run_magic(gds: Path, top: str, out: Path) -> Path | None:
    ly = read_layout(gds)
    cells = sorted(ly.cell(i).name for i in ly.cell(top).called_cells())
    (out / "ext").mkdir(exist_ok=True)
    spice = out / f"{top}_magic_c.spice"
    tcl = out / "magic_c.tcl"
    tcl.write_text(_MAGIC_C_TCL.format(flatglobs="\n".join(f"gds flatglob {{{c}}}" for c in cells),
                                       gds=gds.resolve(), top=top, ext=(out / "ext").resolve(),
                                       out=spice.resolve()))
    with open(out / "magic.log", "w") as f:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                        str(kit_file("magic", "ihp-sg13g2.magicrc")), str(tcl.resolve())],
                       stdout=f, stderr=subprocess.STDOUT, env=env(), cwd=out,
                       stdin=subprocess.DEVNULL, timeout=3600)
    return spice if spice.exists() else None


def run_pex(gds: Path | str, top: str | None = None, cdl: Path | str | None = None,
            out_dir: Path | str | None = None, magic: bool = True) -> PexResult:
    gds = require_file(gds, "layout")
    top = top_cell_name(gds, top)
    cdl = require_file(cdl, "reference netlist") if cdl else None
    out = Path(out_dir or build_dir() / "pex" / top).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    t0 = time.time()
    netlist = run_kpex(gds, top, cdl, out)
    final = out / f"{top}_pex.spice"
    os.replace(netlist, final)
    res = PexResult(top, final)
    res.net_c_ff = net_capacitance(final)
    res.resistors = sum(1 for ln in final.read_text().splitlines() if re.match(r"R", ln))
    if magic:
        res.magic_netlist = _run_magic(gds, top, out)
        if res.magic_netlist is None:
            raise DrillError(f"Magic extraction failed; see {out / 'magic.log'}")
        res.magic_net_c_ff = net_capacitance(res.magic_netlist)
    res.seconds = time.time() - t0
    return res


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port order of a .SUBCKT in an extracted netlist (tools choose their own order)."""
    lines: list[str] = []
    for raw in Path(netlist).read_text().splitlines():     # join '+' continuation lines
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise DrillError(f"no .SUBCKT {name} in {netlist}")


# ----------------------------------------------------------------- extracted views

def wrap(netlist: Path, top: str, pins: list[str], name: str = "ctle",
         internal: tuple[str, ...] = ()) -> str:
    """The extracted netlist with its top renamed, under `name` with the schematic's pins.
    `internal`: labelled internal nets the extraction kept as ports (benches probe them),
    left as local nodes of the wrapper (xdut.<net>)."""
    ports = subckt_ports(netlist, top)
    known = {p.lower() for p in list(pins) + list(internal)}
    extra = [p for p in ports if p.lower() not in known and p.lower() != "sub!"]
    if extra:
        raise DrillError(f"extracted {top} has ports the schematic lacks: {', '.join(extra)}")
    inner = f"{name}_pex_core"
    text = []
    for line in netlist.read_text().splitlines():
        tok = line.split()
        if tok[:1] and tok[0].lower() in (".subckt", ".ends") and len(tok) > 1 \
                and tok[1].lower() == top.lower():
            line = " ".join([tok[0], inner] + tok[2:])
        text.append(line)
    nodes = [("vss" if p.lower() == "sub!" else p.lower()) for p in ports]
    return ("\n".join(text) + f"\n* the extracted view with the schematic's pins, in its order\n"
            f".subckt {name} {' '.join(pins)}\nXpex {' '.join(nodes)} {inner}\n.ends {name}\n")


MOS_FINGER_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def merge_fingers(netlist: str) -> str:
    """The extraction lists every finger as its own transistor; fingers in parallel (same
    terminals, drain and source either way round, same W and L) become one instance with
    m = their count and their mean junction areas. Exact for DC and AC (the PSP model is
    symmetric in drain and source) and, per the kit's mismatch model (sigma / sqrt(m w l)),
    the same offset statistics as the separate fingers; the benches run several times faster."""
    groups: dict[tuple, list[dict]] = {}
    order: list[tuple] = []
    out = []
    lines: list[str] = []
    for raw in netlist.splitlines():        # '+' continuations joined (kpex wraps lines)
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    for ln in lines:
        tok = ln.split()
        if len(tok) > 5 and tok[0][:1] in "Xx" and tok[5] in MOS_FINGER_MODELS:
            par = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
            if set(par) - {"w", "l", "as", "ad", "ps", "pd"}:
                out.append(ln)
                continue
            d, g, s_, b = tok[1:5]
            swap = s_ < d
            if swap:
                d, s_ = s_, d
                par["as"], par["ad"] = par.get("ad", "0"), par.get("as", "0")
                par["ps"], par["pd"] = par.get("pd", "0"), par.get("ps", "0")
            key = (tok[5], d, g, s_, b, par["w"], par["l"])
            if key not in groups:
                groups[key] = []
                order.append(key)
                out.append(key)
            groups[key].append(par)
        else:
            out.append(ln)
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, d, g, s_, b, w, l = item
            fs = groups[item]
            mean = {k: sum(float(f.get(k, 0)) for f in fs) / len(fs) for k in ("as", "ad", "ps", "pd")}
            geo = " ".join(f"{k}={v:.6g}" for k, v in mean.items() if v)
            text.append(f"Xm{order.index(item)} {d} {g} {s_} {b} {model} w={w} l={l} {geo} m={len(fs)}")
        else:
            text.append(item)
    return "\n".join(text) + "\n"


def canonical(text: str) -> str:
    """An extracted netlist in a form that depends only on its circuit: continuation lines
    joined, ports sorted, unnamed nets renamed n1, n2, ... by their place in the circuit
    (Weisfeiler-Lehman refinement from the named nets), MOS drain/source in name order,
    elements sorted and renumbered. kpex numbers nets differently from run to run; the
    simulator's node order, and with it an operating point that has several solutions
    (a latch), then differ. Two extractions of one layout give the same text."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    head = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    sub = lines[head].split()
    elems = []                      # (kind, nodes, rest, is_mos)
    for ln in lines[head + 1:]:
        tok = ln.split()
        if tok[0].lower().startswith(".ends"):
            break
        if tok[0][0] in "Xx":
            k = next(i for i in range(len(tok) - 1, 0, -1) if "=" not in tok[i])
            elems.append(("X", tok[1:k], tok[k:], "mos" in tok[k].lower()))
        else:
            elems.append((tok[0][0].upper(), tok[1:3], tok[3:], False))
    named = lambda n: not n.lstrip("\\").startswith("$")
    label = {n: (n if named(n) else "?") for _, ns, _, _ in elems for n in ns}

    def roles(ns, mos):             # terminals that may be swapped share a role
        if mos:
            return ["ds", "g", "ds", "b"]
        return ["t", "t"] + [f"x{i}" for i in range(2, len(ns))]
    for _ in range(8):
        inc: dict[str, list] = {n: [] for n in label}
        for kind, ns, rest, mos in elems:
            r = roles(ns, mos)
            for i, n in enumerate(ns):
                others = sorted((r[j], label[m]) for j, m in enumerate(ns) if j != i)
                inc[n].append((kind, " ".join(rest), r[i], tuple(others)))
        label = {n: label[n] if named(n) else
                 hashlib.sha1(repr((label[n], sorted(inc[n]))).encode()).hexdigest() for n in label}
    order = sorted((n for n in label if not named(n)), key=lambda n: label[n])
    name = {n: n for n in label if named(n)} | {n: f"n{i + 1}" for i, n in enumerate(order)}
    body = []
    for kind, ns, rest, mos in elems:
        ns = [name[n] for n in ns]
        if mos and ns[2] < ns[0]:        # source and drain swapped: their junctions too
            ns[0], ns[2] = ns[2], ns[0]
            swap = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
            rest = [f"{swap.get(t.split('=')[0], t.split('=')[0])}={t.split('=', 1)[1]}" if "=" in t else t
                    for t in rest]
        elif not mos and ns[1] < ns[0]:  # a two-terminal element either way round
            ns[0], ns[1] = ns[1], ns[0]
        body.append((kind, " ".join(ns + rest)))
    body.sort()
    out = [f".subckt {sub[1]} {' '.join(sorted(sub[2:]))}"]
    count: dict[str, int] = {}
    for kind, rest in body:
        count[kind] = count.get(kind, 0) + 1
        out.append(f"{kind}{count[kind]} {rest}")
    return "\n".join(out + [f".ends {sub[1]}", ""])
