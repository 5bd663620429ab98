"""The CTLE as drill.signoff cells, so `drill signoff ctle` runs it through the one flow.

The cell is the drawn CTLE (kit DRC on the hierarchical GDS, LVS and capacitance extraction
on the flat copy); its bench is the post-layout set of `make signoff` (layout/post.py) on
the extracted view, and its spec rows are spec.json's at every post-layout corner. `make
signoff` calls the same pieces (layout/signoff.py) and adds the CTLE's own report.
"""
from __future__ import annotations

from pathlib import Path

from ...signoff import Bench, Spec, register
from . import design
from .layout import post, report, signoff

def _views(flow, cell) -> dict:
    """The post-layout benches on both views, run once per cell (every corner's bench reads
    them)."""
    if "views" not in cell.info:
        p = design.load()
        out = Path(cell.gds).parent
        dut, _ = signoff.extracted_view(flow, cell, cell.info["bank"], p, out)
        dut_rc = signoff.rc_view(flow, cell.info["rc"], p, out)
        cell.info["views"] = post.run_post(p, dut, dut_rc=dut_rc)
    return cell.info["views"]


def _bench(corner: str, mc: bool) -> Bench:
    """One corner's extracted figures, each held against spec.json's limit."""
    lim = report.limits()
    metrics = report.CORNER_METRICS + (report.MC_METRICS if mc else ())

    def run(flow, cell):
        views = _views(flow, cell)
        v = views["pex"]
        # the RC view's AC rows where the corner ran on it (post.signed), else the CC view's
        figs = {m: value for m, (value, _) in post.signed(views, corner).items()}
        if mc:
            figs.update({m: v["mc"][corner][m] for m in report.MC_METRICS})
        return figs
    specs = tuple(Spec(m, f"{lim[m][0]} {lim[m][1]!r}", corner) for m in metrics)
    return Bench(f"post {corner}", run, specs)


def _own_rules(b, out: Path):
    """The CTLE's own rules (matched blocks, the bank's array rules), its electromigration
    check and the layout netlist's equivalence with the design, as violation texts."""
    from .layout import rules

    def run(cell) -> list[str]:
        res = rules.check_all(b, out, extract=False)
        texts = [f"{name}: {v}" for name, r in res.items() for v in r["violations"]]
        return texts + [f"EM: {v}" for v in b.fp.em_violations()] + \
            [f"equivalence: {v}" for v in b.equivalence]
    return run


def cells(out: Path):
    p = design.load()
    b = signoff.build(Path(out), p)
    cell = signoff.ctle_cell(b, p)
    cell.rules = _own_rules(b, Path(out))
    cell.info["bank"] = signoff.bank_cell(Path(out), p)
    cell.info["rc"] = signoff.rc_cell(b, p)
    cell.benches = tuple(_bench(c.name, k == 0) for k, c in enumerate(post.CORNERS))
    return [cell]


register("ctle", cells, cell_names=("ctle",))
