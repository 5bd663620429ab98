"""Extracted capacitor ratios: klayout-pex 2.5D extraction, then an ngspice AC bench.

Which extraction is the honest measure? The kit's cap_cmim model (area + perimeter terms,
cornerCAP.lib) is the foundry's description of a MIM plate, so kpex runs with MIM devices
black-boxed: the model stays in the netlist and kpex adds the routing and plate parasitics.
But the kit's MIM extractor (which kpex runs for device recognition) sizes a plate from its
edge lengths and gives w=l=0 to every non-rectangular plate, i.e. to the slotted and stub
non-units, which would then simulate as 0 fF. So each such device is given the rectangle
with the area and perimeter of its own extracted geometry (read from kpex's LVS database,
the device's MIM region), which is exactly what the area + perimeter model needs.
Cross-check: the same extraction with kpex's own field-solver MIM (--blackbox false), which
computes the plate capacitance from the drawn shapes; both are reported.

Bench: each top plate T<i> in turn is driven with 1 V AC at 1 MHz, all other pins at AC
ground. C_i is the charge-transfer capacitance T<i> -> B<i> (current into the grounded B<i>),
the quantity a ratio of a capacitor bank means; the total capacitance seen at T<i> (plates,
routing and shields to everything) is reported as well.
"""
from __future__ import annotations

import gzip
import math
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..check import pex
from ..check.pex import subckt_ports
from ..errors import DrillError
from ..gen.capbank.views import equivalent_rectangle, pairwise_errors
from ..sim.ngspice import Corner, Job, run

FREQ = 1e6


@dataclass
class BenchResult:
    mim: str                                   # "model" or "field"
    c_tb: dict[int, float] = field(default_factory=dict)      # fF
    c_total: dict[int, float] = field(default_factory=dict)   # fF
    errors: dict = field(default_factory=dict)                 # Error% vs r_i/r_1, "worst"
    errors_total: dict = field(default_factory=dict)
    resized: int = 0                           # non-rectangular devices given their geometry
    seconds: float = 0.0
    netlist: Path | None = None


def run_kpex(gds: Path, top: str, cdl: Path | None, out: Path, blackbox: bool) -> tuple[Path, Path]:
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    netlist = pex.run_kpex(gds, top, cdl, out, blackbox=blackbox, timeout=7200)
    return netlist, lvsdb_of(out, top)


def lvsdb_of(kpex_out: Path, top: str) -> Path:
    """kpex's own LVS database in its output folder: the MIM devices' geometry."""
    dbs = list(Path(kpex_out).glob(f"*/{top}.lvsdb.gz"))
    if len(dbs) != 1:
        raise DrillError(f"kpex left no LVS database for {top}; see {kpex_out / 'kpex.log'}")
    return dbs[0]


def mim_geometry(lvsdb_gz: Path) -> dict[str, tuple[float, float]]:
    """(area um^2, perimeter um) of every cap_cmim device, from its extracted MIM region."""
    import klayout.db as kdb

    plain = lvsdb_gz.with_suffix("")
    with gzip.open(lvsdb_gz) as src, open(plain, "wb") as dst:
        shutil.copyfileobj(src, dst)
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(plain))
    ly = l2n.internal_layout()
    out = {}
    for circuit in l2n.netlist().each_circuit():
        for dev in circuit.each_device():
            if dev.device_class().name.lower() != "cap_cmim":
                continue
            cell = ly.cell(dev.device_abstract.cell_index())
            geo = set()
            for li in ly.layer_indexes():
                r = kdb.Region(cell.begin_shapes_rec(li))
                if not r.is_empty():
                    geo.add((round(r.area() * ly.dbu ** 2, 6), round(r.perimeter() * ly.dbu, 6)))
            if len(geo) != 1:
                raise DrillError(f"device {dev.expanded_name()}: MIM geometry not found")
            out[dev.expanded_name()] = geo.pop()
    return out


def resize_nonrect(netlist: Path, geometry: dict[str, tuple[float, float]]) -> tuple[str, int]:
    """The netlist with every w=0 cap_cmim given its area- and perimeter-equal rectangle."""
    lines, n = [], 0
    for line in netlist.read_text().splitlines():
        tok = line.split()
        if tok and tok[0].upper().startswith("X") and "cap_cmim" in tok and \
                re.search(r"\bw=0(\s|$)", line):
            name = tok[0][1:]
            if name not in geometry:
                raise DrillError(f"no extracted geometry for non-rectangular MIM {tok[0]}")
            area, perim = geometry[name]
            w, l_ = equivalent_rectangle(area, perim)
            line = re.sub(r"\bw=0\b", f"w={w * 1e-6:.6e}", line)
            line = re.sub(r"\bl=0\b", f"l={l_ * 1e-6:.6e}", line)
            n += 1
        lines.append(line)
    return "\n".join(lines) + "\n", n


def _deck(netlist_name: str, top: str, ports: list[str], ncaps: int) -> str:
    conn = []
    for p in ports:
        up = p.upper()
        if re.fullmatch(r"[TB]\d+", up):
            conn.append(up.lower())
        else:                       # VSS, sub!
            conn.append("0")
    body = [f".include {netlist_name}"]
    for i in range(1, ncaps + 1):
        body.append(f"VT{i} t{i} 0 dc 0 ac 0")
        body.append(f"VB{i} b{i} 0 dc 0 ac 0")
    body.append(f"XBANK {' '.join(conn)} {top}")
    body.append(".control")
    w = 2 * math.pi * FREQ
    for i in range(1, ncaps + 1):
        body += [f"alter vt{i} acmag = 1",
                 f"ac lin 1 {FREQ:g} {FREQ:g}",
                 f"let ctb = imag(i(vb{i})) / {w:.9g} * 1e15",
                 f"let ctt = -imag(i(vt{i})) / {w:.9g} * 1e15",
                 f'echo "@@ ctb[{i - 1}] $&ctb"',
                 f'echo "@@ ctt[{i - 1}] $&ctt"',
                 f"alter vt{i} acmag = 0",
                 "destroy all"]
    body.append(".endc")
    return "\n".join(body)


def measure(gds: Path, top: str, cdl: Path | None, ratios: list[float], out_dir: Path,
            mim: str = "model", corner: Corner = Corner()) -> BenchResult:
    """Extract `top` and measure each capacitor's extracted value and ratio error."""
    t0 = time.time()
    out_dir = Path(out_dir)
    netlist, lvsdb = run_kpex(Path(gds), top, cdl, out_dir / f"kpex_{mim}", mim == "model")
    res = measure_extracted(netlist, lvsdb, top, ratios, out_dir, mim, corner)
    res.seconds = time.time() - t0
    return res


def measure_extracted(netlist: Path, lvsdb: Path, top: str, ratios: list[float], out_dir: Path,
                      mim: str = "model", corner: Corner = Corner()) -> BenchResult:
    """The ratio bench on a kpex netlist (`mim` says how it was extracted, see module doc)."""
    t0 = time.time()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    res = BenchResult(mim)
    text = netlist.read_text()
    if mim == "model":
        text, res.resized = resize_nonrect(netlist, mim_geometry(lvsdb))
    final = out_dir / f"{top}_pex_{mim}.spice"
    final.write_text(text)
    res.netlist = final
    ports = subckt_ports(final, top)
    ncaps = len(ratios)
    sim = run(Job(f"{top}_ratio_{mim}", _deck(final.name, top, ports, ncaps), corner, (final,)),
              out_dir / f"sim_{mim}")
    ctb, ctt = sim.vector("ctb"), sim.vector("ctt")
    if len(ctb) != ncaps or len(ctt) != ncaps:
        raise DrillError(f"bench {top}: {len(ctb)} of {ncaps} capacitors measured")
    res.c_tb = dict(enumerate(ctb))
    res.c_total = dict(enumerate(ctt))
    ideal = dict(enumerate(ratios))
    res.errors = pairwise_errors(res.c_tb, ideal)
    res.errors_total = pairwise_errors(res.c_total, ideal)
    res.seconds = time.time() - t0
    return res
