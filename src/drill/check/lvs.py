"""LVS: two independent comparisons, both must match.

1. The kit's KLayout LVS (run_lvs.py, deep mode) in a fresh folder. Its exit code is 0 even
   on a mismatch and a reused folder reports a stale PASS, so the verdict is read here from
   the cross-reference in the .lvsdb: every circuit, net, pin and device pair must be a
   Match, and every top-level pin must carry the same name on both sides.
2. Magic extraction (ext2spice lvs) compared by netgen with the kit's setup file, plus
   finger-level MOS comparison (the kit deck ignores ng). "Property errors" fail.
"""
from __future__ import annotations

import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DrillError
from ..files import fresh_run_dir, require_file
from ..gdsfile import top_cell_name
from ..tech import env, kit_file
from .netlist import MOS_MODELS, for_netgen, parse


@dataclass
class LvsResult:
    cell: str
    klayout_ok: bool = False
    netgen_ok: bool = False
    problems: list[str] = field(default_factory=list)
    run_dir: Path | None = None
    seconds: float = 0.0

    @property
    def ok(self) -> bool:
        return self.klayout_ok and self.netgen_ok and not self.problems

    def summary(self) -> str:
        head = (f"LVS {self.cell}: {'MATCH' if self.ok else 'MISMATCH'} "
                f"(klayout {'ok' if self.klayout_ok else 'FAIL'}, "
                f"netgen {'ok' if self.netgen_ok else 'FAIL'})")
        return "\n".join([head] + [f"  {p}" for p in self.problems])


# --------------------------------------------------------------------- KLayout (kit deck)

def _klayout_lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> list[str]:
    out = (run_dir / "klayout").resolve()
    out.mkdir()
    cmd = [sys.executable, str(kit_file("klayout", "tech", "lvs", "run_lvs.py")),
           f"--layout={gds.resolve()}", f"--netlist={cdl.resolve()}", f"--topcell={top}",
           f"--run_dir={out.resolve()}", "--run_mode=deep"]
    with open(out / "run_lvs.log", "w") as f:
        subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env(), cwd=out)
    # the kit names the database after the GDS file, not the top cell; the folder is fresh
    found = sorted(out.glob("*.lvsdb"))
    if len(found) != 1:
        return [f"klayout: LVS did not complete ({len(found)} .lvsdb); see {out / 'run_lvs.log'}"]
    return _read_xref(found[0], top)


def _name(obj) -> str:
    if obj is None:
        return "-"
    n = obj.name
    n = n() if callable(n) else n
    return n or (obj.expanded_name() if hasattr(obj, "expanded_name") else "?")


def _read_xref(lvsdb: Path, top: str) -> list[str]:
    import klayout.db as kdb

    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        return ["klayout: no comparison result in the LVS database"]
    match = kdb.NetlistCrossReference.Match
    problems = []
    for cp in xref.each_circuit_pair():
        cname = _name(cp.first()) if cp.first() else _name(cp.second())
        if cp.status() != match:
            problems.append(f"klayout: circuit {cname} {cp.status()}")
        groups = (("net", xref.each_net_pair), ("pin", xref.each_pin_pair),
                  ("device", xref.each_device_pair), ("subcircuit", xref.each_subcircuit_pair))
        for kind, each in groups:
            for p in each(cp):
                if p.status() != match:
                    problems.append(f"klayout: {cname} {kind} layout {_name(p.first())} "
                                    f"vs reference {_name(p.second())}: {p.status()}")
        if cname.upper() == top.upper():
            for p in xref.each_pin_pair(cp):
                a, b = _name(p.first()).upper(), _name(p.second()).upper()
                if p.first() and p.second() and a != b:
                    problems.append(f"klayout: top pin named {a} in layout but {b} in reference")
    return problems


# --------------------------------------------------------------------- Magic + netgen

_MAGIC_TCL = """\
crashbackups stop
{flatglobs}
gds read {gds}
load {top}
select top cell
port makeall
extract path {ext}
extract all
ext2spice lvs
ext2spice -p {ext} -o {out}
quit -noprompt
"""

# After the kit's setup: MOS fingers are compared one by one (the reference is expanded
# to fingers by netlist.for_netgen), so a wrong ng cannot hide behind merged widths.
_NETGEN_SETUP = """\
source {kit_setup}
foreach dev {{{mos}}} {{
    if {{[lsearch $cells1 $dev] >= 0}} {{property "-circuit1 $dev" parallel disable}}
    if {{[lsearch $cells2 $dev] >= 0}} {{property "-circuit2 $dev" parallel disable}}
}}
"""


def _subcells(gds: Path, top: str) -> list[str]:
    from ..gdsfile import read_layout

    ly = read_layout(gds)
    t = ly.cell(top)
    return sorted(ly.cell(i).name for i in t.called_cells())


def _netgen_lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> list[str]:
    out = (run_dir / "netgen").resolve()
    (out / "ext").mkdir(parents=True)
    extracted = out / f"{top}_magic.spice"
    tcl = out / "extract.tcl"
    # every cell below the top is flattened, so Magic sees one flat circuit (no black boxes)
    flatglobs = "\n".join(f"gds flatglob {{{c}}}" for c in _subcells(gds, top))
    tcl.write_text(_MAGIC_TCL.format(flatglobs=flatglobs, gds=gds.resolve(), top=top,
                                     ext=(out / "ext").resolve(), out=extracted.resolve()))
    with open(out / "magic.log", "w") as f:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                        str(kit_file("magic", "ihp-sg13g2.magicrc")), str(tcl)],
                       stdout=f, stderr=subprocess.STDOUT, env=env(), cwd=out,
                       stdin=subprocess.DEVNULL, timeout=1800)
    if not extracted.exists():
        return [f"netgen: Magic extraction failed; see {out / 'magic.log'}"]
    ref = out / f"{top}_reference.spice"
    ref.write_text(for_netgen(cdl.read_text(), top))
    setup = out / "setup.tcl"
    setup.write_text(_NETGEN_SETUP.format(kit_setup=kit_file("netgen", "ihp-sg13g2_setup.tcl"),
                                          mos=" ".join(MOS_MODELS)))
    report = out / "netgen.out"
    with open(out / "netgen.log", "w") as f:
        subprocess.run(["netgen", "-batch", "lvs", f"{extracted} {top}", f"{ref} {top}",
                        str(setup), str(report)], stdout=f, stderr=subprocess.STDOUT,
                       env=env(), cwd=out, stdin=subprocess.DEVNULL, timeout=1800)
    if not report.exists():
        return [f"netgen: comparison did not run; see {out / 'netgen.log'}"]
    return _read_netgen(report.read_text(), (out / "netgen.log").read_text())


def _read_netgen(report: str, log: str) -> list[str]:
    text = report + "\n" + log
    problems = []
    finals = re.findall(r"Final result:\s*(.*)", text)
    if not finals:
        problems.append("netgen: no final result")
    for final in finals:
        if "Circuits match uniquely." not in final:
            problems.append(f"netgen: {final.strip()}")
    if "errors reading the setup file" in text:
        problems.append("netgen: the setup file did not load cleanly")
    if re.search(r"property errors|Property errors", text):
        problems.append("netgen: property errors")
    if re.search(r"Netlists do not match|Top level cell failed pin matching|"
                 r"pin matching failed|Cell pin lists are NOT equivalent", text):
        problems.append("netgen: netlists or pins do not match")
    return sorted(set(problems))


# --------------------------------------------------------------------- entry point

def run_lvs(gds: Path | str, netlist: Path | str, top: str | None = None) -> LvsResult:
    gds, netlist = Path(gds), require_file(netlist, "reference netlist")
    top = top_cell_name(gds, top)
    if top.upper() not in parse(netlist.read_text()):
        raise DrillError(f"reference netlist {netlist} has no .SUBCKT {top}")
    run_dir = fresh_run_dir("lvs", top)
    t0 = time.time()
    res = LvsResult(top, run_dir=run_dir)
    k = _klayout_lvs(gds, netlist, top, run_dir)
    n = _netgen_lvs(gds, netlist, top, run_dir)
    res.klayout_ok, res.netgen_ok = not k, not n
    res.problems = k + n
    res.seconds = time.time() - t0
    return res
