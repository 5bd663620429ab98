"""PRBS7 transient through a behavioural RC channel: eye height and width at the channel
output (without the CTLE) and at the CTLE output.

Channel: one RC pole, buffered by ideal VCVS on both sides so that its loss is exactly
|H(f_N)| = 1/sqrt(1 + (f_N/f_c)^2) at the Nyquist frequency f_N = rate/2; f_c follows from
params bench.channel_loss_db. The CTLE input sees an ideal source (the buffer).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ...sim.ngspice import Corner, Job, SimResult
from ...sim.prbs import nrz_pwl as pwl, prbs7  # noqa: F401  (prbs7: part of this module's API)
from . import benches, design


def channel_fc(p: dict) -> float:
    b = p["bench"]
    f_n = b["data_rate_bps"] / 2
    return f_n / math.sqrt(10 ** (b["channel_loss_db"] / 10) - 1)


def eye_job(p: dict, corner: Corner, code: int, gain: int = design.DEFAULT_GAIN,
            full: bool = False, tag: str = "", dut: str | None = None) -> tuple[Job, list[int]]:
    b = p["bench"]
    ui = 1.0 / b["data_rate_bps"]
    nbits = b["prbs_bits_full" if full else "prbs_bits_short"] + b["warmup_bits"]
    bits = prbs7(nbits)
    amp = b["tx_swing_vppd"] / 2
    r_ch, fc = 1e3, channel_fc(p)
    c_ch = 1 / (2 * math.pi * r_ch * fc)
    inputs = f"""Vtx tx 0 pwl({pwl(bits, ui, b['rise_ui'] * ui, amp)})
Rch tx rx {r_ch:g}
Cch rx 0 {c_ch:.6g}
Vcm cm 0 dc {b['vicm_v']:g}
Eip inp cm rx 0 0.5
Ein inn cm rx 0 -0.5"""
    step = ui / 50
    body = (benches.bench(p, design.Codes(code, gain), inputs=inputs, dut=dut) + benches.CONTROL + "\n"
            f"tran {step:g} {nbits * ui:g}\n"
            "linearize v(outp) v(outn) v(inp) v(inn)\n"
            "let vout = v(outp)-v(outn)\nlet vin = v(inp)-v(inn)\n"
            "set wr_singlescale\nset wr_vecnames\nwrdata eye.txt vout vin\n.endc\n")
    return Job(f"ctle_eye_{corner.name}_c{code}_g{gain}{tag}", body, corner, timeout=1200), bits


@dataclass
class Eye:
    height_v: float
    width_ui: float
    best_phase_ui: float
    delay_s: float


def measure_eye(t: np.ndarray, v: np.ndarray, bits: list[int], ui: float, warmup: int,
                phases: int = 100) -> Eye:
    """Eye height (inner opening at the best phase) and width (phases with an open eye)."""
    ideal = np.where(np.array(bits)[np.minimum((t / ui).astype(int), len(bits) - 1)] > 0, 1.0, -1.0)
    # latency from the cross-correlation of the waveform with the ideal NRZ stream
    dt = t[1] - t[0]
    vv = v - v.mean()
    max_lag = int(3 * ui / dt)
    corr = [np.dot(vv[lag:], ideal[:len(ideal) - lag]) for lag in range(max_lag)]
    delay = int(np.argmax(corr)) * dt
    k = np.arange(warmup, len(bits) - 1)
    labels = np.array(bits)[k]
    heights = []
    offsets = (np.arange(phases) / phases - 0.5) * ui
    for off in offsets:
        ts = (k + 0.5) * ui + delay + off
        ok = ts < t[-1]
        s = np.interp(ts[ok], t, v)
        lab = labels[ok]
        heights.append(s[lab == 1].min() - s[lab == 0].max())
    h = np.array(heights)
    best = int(np.argmax(h))
    # width: contiguous open phases around the best one
    lo = hi = best
    while lo > 0 and h[lo - 1] > 0:
        lo -= 1
    while hi < phases - 1 and h[hi + 1] > 0:
        hi += 1
    width = (hi - lo + 1) / phases if h[best] > 0 else 0.0
    return Eye(float(h[best]), width, float(offsets[best] / ui), delay)


def read_eye(res: SimResult):
    data = np.loadtxt(res.folder / "eye.txt", skiprows=1)
    return data[:, 0], data[:, 1], data[:, 2]


def eyes(p: dict, res: SimResult, bits: list[int]) -> tuple[Eye, Eye]:
    """(without CTLE = at its input, with CTLE = at its output)."""
    ui = 1.0 / p["bench"]["data_rate_bps"]
    t, vout, vin = read_eye(res)
    w = p["bench"]["warmup_bits"]
    return measure_eye(t, vin, bits, ui, w), measure_eye(t, vout, bits, ui, w)
