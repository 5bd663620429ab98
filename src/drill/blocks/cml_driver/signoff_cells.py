"""The CML driver as drill.signoff cells, so `drill signoff cml_driver` runs it through the
one flow (kit DRC on the hierarchical GDS; LVS and CC extraction on the flat copy). Its
benches are the post-layout set of `make driver-signoff` (layout/post.py) on the
extracted view, one per corner, each holding spec.json's rows; the own rules, the
electromigration check and the design equivalence are its rule set."""
from __future__ import annotations

from pathlib import Path

from ...signoff import Bench, Spec, register
from . import design
from .layout import post, report, rules, signoff


def _views(flow, cell) -> dict:
    """Both views' post-layout benches, run once per cell (every corner's bench reads them)."""
    if "views" not in cell.info:
        dut = signoff.extracted_view(flow, cell, Path(cell.gds).parent)
        cell.info["views"] = post.run_post(design.load(), dut)
    return cell.info["views"]


def _bench(corner: str, eyes: bool) -> Bench:
    lim = report.limits()
    metrics = post.CORNER_METRICS + (post.EYE_METRICS if eyes else ())

    def run(flow, cell):
        return dict(_views(flow, cell)["pex"]["corners"][corner]["metrics"])
    return Bench(f"post {corner}", run,
                 tuple(Spec(m, f"{lim[m][0]} {lim[m][1]!r}", f"{corner}_pex") for m in metrics))


def _own_rules(b):
    def run(cell) -> list[str]:
        res = rules.check_blocks(b.gds)
        return ([f"{name}: {v}" for name, r in res.items() for v in r["violations"]]
                + [f"EM: {v}" for v in b.fp.em_violations()]
                + [f"equivalence: {v}" for v in b.equivalence])
    return run


def cells(out: Path):
    b = signoff.build(Path(out), design.load())
    cell = signoff.driver_cell(b)
    cell.rules = _own_rules(b)
    cell.benches = tuple(_bench(c.name, k == 0) for k, c in enumerate(post.CORNERS))
    return [cell]


register("cml_driver", cells, cell_names=("cml_driver",))
