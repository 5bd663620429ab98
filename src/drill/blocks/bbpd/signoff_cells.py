"""The phase detector as a drill.signoff cell, so `drill signoff bbpd` runs it through the
one flow: the drawn PD (kit DRC on the hierarchical GDS, LVS and CC extraction on the flat
copy), its own rules, and one bench per post-layout corner holding spec.json's rows on the
extracted view (layout/post.py). `make bbpd-signoff` calls the same pieces
(layout/signoff.py) and adds the block's report and the clock-route mismatch.
"""
from __future__ import annotations

from pathlib import Path

from ...signoff import Bench, Spec, register
from . import design
from .layout import floorplan, post, signoff


def _views(flow, cell) -> dict:
    """The post-layout benches on the extracted view, run once per cell (every corner's
    bench reads them)."""
    if "figures" not in cell.info:
        dut = post.extracted_view(flow, cell, Path(cell.gds).parent)
        cell.info["figures"] = post.figures(post.run_view(design.load(), dut))
    return cell.info["figures"]


def _bench(corner: str, mc: bool) -> Bench:
    lim = signoff.limits()
    metrics = signoff.CORNER_METRICS + (signoff.MC_METRICS if mc else ())

    def run(flow, cell):
        figs = _views(flow, cell)[corner]
        return {m: figs[m] for m in metrics}
    return Bench(f"post {corner}", run,
                 tuple(Spec(m, f"{lim[m][0]} {lim[m][1]!r}", signoff.row_corner(corner))
                       for m in metrics))


def cells(out: Path):
    b = floorplan.build(Path(out), design.load())
    cell = signoff.bbpd_cell(b)
    cell.probes = floorplan.PROBES        # labelled for the benches, kept as ports by kpex
    cell.rules = lambda c: signoff.rule_texts(signoff.own_rules(b))
    cell.benches = tuple(_bench(c.name, k == 0) for k, c in enumerate(signoff.CORNERS))
    return [cell]


register("bbpd", cells, cell_names=("bbpd",))
