"""Post-layout benches: the schematic's benches run on the extracted view of the drawn CTLE.

The kpex netlist of the flat layout is wrapped as a subcircuit `ctle` with exactly the
schematic's pins in the schematic's order (the extracted view a user drops into a bench),
and the same benches as `make ctle-spec` run on both views: AC per peaking code (gain codes
0 and 7) and per gain code (CODE 7) with the supply current at typical and the four
extreme corners; the PRBS7 eye through the channel, PSRR and the offset Monte Carlo before
and after trim (mismatch models on the extracted devices, fixed seed) at typical.

Extraction is kpex 2.5D in CC mode (capacitances, no wiring resistance): RC of the whole
block takes tens of minutes, and the wiring resistance that matters, the bank path's, is
extracted on the bank block in RC mode and held against its budget (parasitics.py).
With no wiring resistance the DC operating point is the schematic's, so the headroom row
is carried from the schematic view.
"""
from __future__ import annotations

from pathlib import Path

from ....check.pex import run_kpex, subckt_ports
from ....errors import DrillError
from ....sim.ngspice import Corner
from .. import benches, report

CORNERS = (benches.TYPICAL, Corner("ss", "wcs", "wcs", 125.0), Corner("ff", "bcs", "bcs", -40.0),
           Corner("sf", "typ", "typ", 27.0), Corner("fs", "typ", "typ", 27.0))
MC_N = {"short": 100, "full": 400}


def wrap(netlist: Path, top: str, pins: list[str], name: str = "ctle") -> str:
    """The extracted netlist with its top renamed, under `name` with the schematic's pins."""
    ports = subckt_ports(netlist, top)
    known = {p.lower() for p in pins}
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


def extract(gds: Path, cdl: Path, out: Path, top: str = "ctle") -> Path:
    (out / "pex").mkdir(parents=True, exist_ok=True)
    return run_kpex(gds, top, cdl, out / "pex", blackbox=True, mode="CC")


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def merge_fingers(netlist: str) -> str:
    """The extraction lists every finger as its own transistor; fingers in parallel (same
    terminals, drain and source either way round, same W and L) become one instance with
    m = their count and their mean junction areas. Exact for DC and AC (the PSP model is
    symmetric in drain and source) and, per the kit's mismatch model (sigma / sqrt(m w l)),
    the same offset statistics as the separate fingers; the benches run several times faster."""
    groups: dict[tuple, list[dict]] = {}
    order: list[tuple] = []
    out = []
    for ln in netlist.splitlines():
        tok = ln.split()
        if len(tok) > 5 and tok[0][:1] in "Xx" and tok[5] in MOS_MODELS:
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


def dc_view(dut: str | None) -> str | None:
    """The view for DC-only benches (the offset Monte Carlo): the extraction's capacitors,
    open at DC, left out, which makes each re-parse of the netlist fast."""
    if dut is None:
        return None
    return "\n".join(ln for ln in dut.splitlines() if not ln[:1] in ("C", "c")) + "\n"


def schematic_mc(p: dict, form: str, seed: int) -> dict:
    """The schematic's offset Monte Carlo at typical as the schematic spec run (make ctle-spec,
    CI) measured it, when that run used these parameters, N and seed; else {} (the report
    shows no schematic figure). Sign-off spends its time on the extracted view."""
    import json
    path = report.results_path(form)
    try:
        r = json.loads(path.read_text())
        mc = r["mc"][benches.TYPICAL.name]
    except (OSError, ValueError, KeyError):
        return {}
    if r.get("params") != p or mc.get("n") != MC_N[form] or mc.get("seed") != seed:
        return {}
    return {benches.TYPICAL.name: mc}


def run_view(p: dict, dut: str | None, form: str = "short", seed: int = 1) -> dict:
    """Every post-layout bench on one view (None: the schematic, whose offset Monte Carlo
    is read from the schematic spec run when it matches, see schematic_mc)."""
    mc = (schematic_mc(p, form, seed) if dut is None else
          report.run_mc_corners(p, MC_N[form], seed, corners=(benches.TYPICAL,),
                                progress=False, dut=dc_view(dut)))
    return {
        "corners": report.run_corners(p, CORNERS, dut=dut, points=report.POST_POINTS,
                                      progress=False),
        "mc": mc,
        "eye": report.run_eyes(p, codes=(0, 7), dut=dut),
        "psrr": report.run_psrr(p, [benches.TYPICAL], samples=2, seed=seed, peak=(0, 7), dut=dut),
    }


def run_post(p: dict, dut: str, form: str = "short", seed: int = 1,
             sch: dict | None = None) -> dict:
    """Both views: {'sch': ..., 'pex': ...} (`sch`: the schematic view when already run);
    the headroom row is the schematic's (no wiring resistance in the extraction, so the
    same DC operating point)."""
    views = {"sch": sch or run_view(p, None, form, seed), "pex": run_view(p, dut, form, seed)}
    for name, c in views["pex"]["corners"].items():
        c["metrics"]["headroom_min_v"] = views["sch"]["corners"][name]["metrics"]["headroom_min_v"]
    return views
