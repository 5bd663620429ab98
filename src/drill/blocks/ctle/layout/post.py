"""Post-layout benches: the kpex RC netlist of the drawn CTLE in the schematic's benches.

The extracted subcircuit is wrapped as `ctle` with the schematic's pin order, so the very
same AC bench runs on it (every peaking code at the default gain code) beside the
schematic, at typical and the two extreme corners CI uses; the supply current comes from
the same decks' operating point.
"""
from __future__ import annotations

from pathlib import Path

from ....check.pex import run_kpex, subckt_ports
from ....errors import DrillError
from ....sim.ngspice import Corner, Job, run_many
from .. import benches, design

CORNERS = (benches.TYPICAL,) + tuple(benches.EXTREMES)


def wrap(netlist: Path, top: str, pins: list[str]) -> str:
    """The extracted netlist with its top renamed, under a `ctle` of the schematic's pins."""
    ports = subckt_ports(netlist, top)
    known = {p.lower() for p in pins}
    extra = [p for p in ports if p.lower() not in known and p.lower() != "sub!"]
    if extra:
        raise DrillError(f"extracted {top} has ports the schematic lacks: {', '.join(extra)}")
    text = []
    for line in netlist.read_text().splitlines():
        tok = line.split()
        if tok[:1] and tok[0].lower() in (".subckt", ".ends") and len(tok) > 1 \
                and tok[1].lower() == top.lower():
            line = " ".join([tok[0], "ctle_pex"] + tok[2:])
        text.append(line)
    nodes = [("0" if p.lower() == "sub!" else p.lower()) for p in ports]
    return ("\n".join(text) + f"\n.subckt ctle {' '.join(pins)}\n"
            f"Xpex {' '.join(nodes)} ctle_pex\n.ends ctle\n")


def extract(gds: Path, cdl: Path, out: Path, top: str = "ctle") -> Path:
    (out / "pex").mkdir(parents=True, exist_ok=True)
    # TICER below 0.1 ps: far under the 16 ps of a 10 GHz period, and it cuts the
    # whole block's RC network (tens of thousands of resistors) to what ngspice can sweep
    return run_kpex(gds, top, cdl, out / "pex", blackbox=True, reduce_tau="0.1p")


def _current_job(p: dict, corner: Corner, dut: str | None, tag: str) -> Job:
    lines = [benches.bench(p, design.Codes(7, design.DEFAULT_GAIN), dut=dut), benches.CONTROL,
             "op", "let itot = -i(vdd)", "print itot", ".endc"]
    return Job(f"ctle_post_op_{corner.name}{tag}", "\n".join(lines), corner, timeout=600)


def run_post(p: dict, dut: str, corners=CORNERS) -> dict:
    """Figures per corner, schematic ('sch') and extracted ('pex'), as plain numbers."""
    codes = list(range(8))
    g = design.DEFAULT_GAIN
    jobs, keys = [], []
    for c in corners:
        for tag, d in (("sch", None), ("pex", dut)):
            jobs += [benches.ac_job(p, c, codes, [g], tag=f"_{tag}", dut=d),
                     _current_job(p, c, d, f"_{tag}")]
            keys += [(c.name, tag, "ac"), (c.name, tag, "op")]
    res = dict(zip(keys, run_many(jobs)))
    out: dict = {}
    for c in corners:
        for tag in ("sch", "pex"):
            ac = benches.parse_ac(res[(c.name, tag, "ac")], codes, [g])
            top = ac[(7, g)]
            out.setdefault(c.name, {})[tag] = {
                "current_ma": res[(c.name, tag, "op")]["itot"] * 1e3,
                "dc_gain_db": top.dc_db,
                "peaking_db": top.peaking_db,
                "f_peak_ghz": top.f_peak / 1e9,
                "peaking_per_code_db": [ac[(k, g)].peaking_db for k in codes],
            }
    return out


def output_wiring_share(p: dict, netlist: Path, corner: Corner = benches.TYPICAL) -> dict:
    """How much of the post-layout peak-frequency loss the outputs' wiring explains: the
    schematic rerun with each output's extracted wiring capacitance added as a lumped
    capacitor to vss (CODE 7). The rest is the sources' routing (bank top-plate tracks) and
    the series resistance in the bank path."""
    from ....check.pex import net_capacitance
    from .. import netlist as netlist_mod
    c = net_capacitance(netlist)
    base = netlist_mod.render(p)
    i = base.lower().rindex(".ends")
    extra = "".join(f"Cwire_{n} {n} vss {c.get(n, 0.0):.4g}f\n" for n in ("outp", "outn"))
    g = design.DEFAULT_GAIN
    res = run_many([benches.ac_job(p, corner, [7], [g], tag="_wire", dut=base[:i] + extra + base[i:])])[0]
    ac = benches.parse_ac(res, [7], [g])[(7, g)]
    return {"outp_wire_ff": round(c.get("outp", 0.0), 1), "outn_wire_ff": round(c.get("outn", 0.0), 1),
            "f_peak_ghz_sch_plus_wire": ac.f_peak / 1e9, "peaking_db_sch_plus_wire": ac.peaking_db}
