"""Post-layout benches of the phase detector: the schematic's benches (report.collect, short
form: PD characteristic with and without jitter and its lock point, data decisions and
sensitivity, sampler latch tau / window / aperture, supply current, offset Monte Carlo) on
the extracted view, at typical and the two extreme corners (benches.EXTREMES).

The extracted view is the kpex CC netlist of the flat layout (capacitances, no wiring
resistance, as the CTLE's), fingers merged, wrapped as subcircuit `bbpd` with exactly the
schematic's pins in the schematic's order; the samplers' outputs, which the latch and Monte
Carlo benches probe (xdut.d1mp ...), are labelled in the layout and stay named nodes.
"""
from __future__ import annotations

from pathlib import Path

from ....check.pex import merge_fingers, wrap
from ....files import write_atomic
from .. import design, report
from .floorplan import PROBES

MC_N = {"short": 6, "full": 40}
SEED = 11


def extracted_view(flow, cell, out: Path) -> str:
    """build/bbpd/signoff/bbpd_pex.spice: the extracted view, and its text."""
    ex = flow.extract(cell)
    core = write_atomic(out / "bbpd_pex_core.spice", merge_fingers(ex.netlist.read_text()))
    dut = wrap(core, cell.top, list(design.PINS), "bbpd", internal=PROBES)
    write_atomic(out / "bbpd_pex.spice", dut)
    return dut


def dc_view(dut: str) -> str:
    """The view without its capacitors (the offset Monte Carlo's DC-like bisection re-parses
    the netlist per sample; C changes no DC decision but slows every parse)."""
    return "\n".join(ln for ln in dut.splitlines() if ln[:1] not in ("C", "c")) + "\n"


def run_view(p: dict, dut: str | None, form: str = "short") -> dict:
    """Every bench at typical and both extremes on one view (None: the schematic)."""
    return report.collect(p, "short", mc_n=MC_N[form], seed=SEED, progress=False, dut=dut,
                          mc_dut=dc_view(dut) if dut else None)


def figures(res: dict) -> dict[str, dict[str, float]]:
    """corner -> figure -> value, with the Monte Carlo figures at typical."""
    out = {name: dict(c["metrics"]) for name, c in res["corners"].items()}
    for name, m in res["mc"].items():
        out[name].update({k: m[k] for k in ("sigma_data_mv", "sigma_edge_mv", "lock_3sigma_ui")})
    return out
