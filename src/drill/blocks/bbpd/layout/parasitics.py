"""The phase detector's parasitic budget (hand_analysis.md, section 9) held against extraction.

    wiring capacitance   every latch output (fF, every capacitor of the net in the extracted
                         view summed, couplings included): what the compact latch cell
                         (drill.gen.cml_latch) and the floorplan's short master-slave nets
                         must keep under the budget

Budget (hand analysis s.9): the sampler's tracking time constant R (C_dev + C_wire) must leave
under 8 % of the previous decision half a UI later (20 mV input-referred after a run of
opposite bits at A_track = 2.34: 20 x 2.34 / 580 mV = 0.081, so R C <= 100 ps / 2.52 = 40 ps
and C <= 64 fF at R = 618 ohm, of which 55 fF are the devices'), and tau at ss/125 C scales
with the same C (46.7 ps x (55 + C_wire) / 55 <= 55 ps): C_wire <= 9 fF on the samplers'
outputs. The other latches drive full-swing data; they get the same figure, rounded to 10 fF.
"""
from __future__ import annotations

from pathlib import Path

from ....check.pex import net_capacitance

SAMPLER_FF = 9.0
LATCH_FF = 10.0


def latch_outputs(p: dict) -> dict[str, str]:
    """net -> latch for every latch output of the design."""
    from .floorplan import DATA, EDGE, output_nets
    return {net: n for n in DATA + EDGE if not n.startswith("x") for net in output_nets(p, n)}


def budget(p: dict) -> dict[str, float]:
    from .floorplan import SAMPLERS
    return {net: SAMPLER_FF if n in SAMPLERS else LATCH_FF for net, n in latch_outputs(p).items()}


def wiring(netlist: Path, p: dict) -> dict[str, float]:
    """Extracted wiring capacitance (fF) on every latch output (NaN when the extraction has
    no net of that name: the layout must label it, floorplan.PROBES)."""
    c = {k.lower(): v for k, v in net_capacitance(Path(netlist)).items()}
    return {net: c.get(net.lower(), float("nan")) for net in latch_outputs(p)}


def over(wire: dict[str, float], p: dict) -> list[str]:
    """Nets over their budget (or missing)."""
    b = budget(p)
    return [f"{n}: {v:.1f} fF > {b[n]:g} fF" for n, v in wire.items() if not v <= b[n]]
