"""Offset Monte Carlo of the two samplers (latches d1m and e1m) with the kit's mismatch
sections, and the lock point's spread from it.

Per sample (seed + index, drill.sim.ngspice.mc_loop), a DC differential input is bisected
for each sampler until its decision flips: the input-referred offset. The input moves by
`alter` (no re-parse, so the sample's mismatch draw stays). The edge sampler's offset
moves the lock point by Vos / (data slope at the crossing): data_swing / data_rise.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ...errors import DrillError
from ...sim.ngspice import Corner, Job, chunks, mc_loop, run_many
from . import benches, design

SPAN_V = 0.032          # bisection bracket +-32 mV (> 6 sigma of the budget)
STEPS = 7               # 0.5 mV resolution


def _bisect(name: str, node: str, t_obs: float, t_stop: float, ui: float) -> str:
    return "\n".join([
        f"  let lo = {-SPAN_V:g}", f"  let hi = {SPAN_V:g}", "  let j = 0",
        f"  dowhile j < {STEPS}",
        "    let mid = (lo + hi) / 2", "    alter vpat dc=$&mid",
        f"    tran {ui / 50:g} {t_stop:g}",
        f"    let vd = v(xdut.{node}p) - v(xdut.{node}n)",
        f"    meas tran vo find vd at={t_obs:g}",
        "    if vo > 0", "      let hi = mid", "    else", "      let lo = mid", "    end",
        "    destroy all", "    let j = j + 1", "  end",
        "  let vos = (lo + hi) / 2", f'  echo "@@ {name}[$&idx] $&vos"'])


def mc_job(p: dict, corner: Corner, seed: int, first: int, n: int, dut: str | None = None) -> Job:
    ui = design.ui(p)
    # clock at phi = 0: rising 50 % crossings at (0.5 + rise/2) UI + k UI, falling ones half a
    # UI later. Each sampler is read after its SECOND decision: the first one starts from the
    # operating point's arbitrary latch state, whose residue would bias the flip point; the
    # second one follows a decision on the same input, which is symmetric about the flip.
    t_rise = ui / 2 + p["bench"]["data_rise_ui"] * ui / 2
    t_stop = t_rise + 2.1 * ui
    text = (benches.bench(p, "0 0 1 0", amp=2.0, dut=dut)
            .replace("Vpat pat 0 pwl(0 0 1 0)", "Vpat pat 0 dc 0")
            + benches.CONTROL + "\nlet lo = 0\nlet hi = 0\nlet j = 0\nlet mid = 0\n"
            + mc_loop(n, seed, _bisect("vos_d", "d1m", t_rise + 1.5 * ui, t_stop, ui) + "\n"
                      + _bisect("vos_e", "e1m", t_rise + 2.0 * ui, t_stop, ui), first)
            + ".endc\n")
    mm = Corner(corner.mos, corner.res, corner.cap, corner.temp, mismatch=True)
    return Job(f"bbpd_mc_{corner.name}_{seed}_{first}{benches.view_tag(dut)}", text, mm, timeout=3600)


def rms(v) -> float:
    return float(np.sqrt(np.mean(np.square(v))))


@dataclass
class McResult:
    n: int
    seed: int
    corner: str
    data_slope_v_per_ui: float
    vos_data_mv: list[float] = field(default_factory=list)
    vos_edge_mv: list[float] = field(default_factory=list)

    # sigma about ZERO (rms): a systematic offset counts against the limit like a random one
    @property
    def sigma_data_mv(self) -> float:
        return rms(self.vos_data_mv)

    @property
    def sigma_edge_mv(self) -> float:
        return rms(self.vos_edge_mv)

    @property
    def lock_shift_ui(self) -> list[float]:
        """Lock point shift per sample: the edge sampler flips where the data equals its
        offset, Vos / slope away from the crossing."""
        return [v * 1e-3 / self.data_slope_v_per_ui for v in self.vos_edge_mv]

    @property
    def lock_sigma_ui(self) -> float:
        return rms(self.lock_shift_ui)

    def metrics(self) -> dict:
        return {"n": self.n, "seed": self.seed, "sigma_data_mv": self.sigma_data_mv,
                "sigma_edge_mv": self.sigma_edge_mv, "lock_sigma_ui": self.lock_sigma_ui,
                "vos_data_mv": self.vos_data_mv, "vos_edge_mv": self.vos_edge_mv}


def data_slope(p: dict) -> float:
    """Differential data slope at the crossing, V per UI (linear edge of the bench)."""
    b = p["bench"]
    return b["data_swing_vppd"] / b["data_rise_ui"]


def run_mc(p: dict, n: int, seed: int = 1, corner: Corner | None = None, parts: int | None = None,
           progress: bool = True, dut: str | None = None) -> McResult:
    if n <= 0:
        raise DrillError(f"Monte Carlo needs N > 0 samples, got {n}")
    c = corner or Corner()
    blocks = chunks(n, parts)
    res = run_many([mc_job(p, c, seed, s, k, dut) for s, k in blocks], progress=progress,
                   label="bbpd mc")
    vd = [r.get(f"vos_d[{i}]", float("nan")) for (s, k), r in zip(blocks, res) for i in range(s, s + k)]
    ve = [r.get(f"vos_e[{i}]", float("nan")) for (s, k), r in zip(blocks, res) for i in range(s, s + k)]
    # a bisection that ends at its bracket did not find the flip: kept as NaN (fails the row)
    clip = lambda v: float("nan") if abs(v) > 0.99 * SPAN_V else v * 1e3
    return McResult(n, seed, c.name, data_slope(p), [clip(v) for v in vd], [clip(v) for v in ve])
