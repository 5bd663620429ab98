"""Offset Monte Carlo with the kit's mismatch sections, before and after trim.

Pass 1 (per sample): the input-referred offset at the untrimmed (mid) code, found as the
differential input that nulls the output (DC sweep), and Vout,diff at every offset code
(one DC sweep over the codes, code_driven);
the calibration routine (calib.pick_code) picks each sample's code in Python.
Pass 2 (same seeds, so the same mismatch draws): the input-referred offset with each
sample's picked code applied. Samples run in chunks in parallel (drill.sim.ngspice).
"""
from __future__ import annotations

import json
import re
from dataclasses import asdict, dataclass, field

import numpy as np

from ...errors import DrillError
from ...sim.ngspice import Corner, Job, chunks, mc_loop, run_many
from . import benches, calib, design

SWEEP_MV = 40.0        # +-range of the null search (> 10 sigma of the budget); a sample
SWEEP_STEP_MV = 2.0    # without a null in range is kept as NaN, which fails the spec check;
                       # the null is interpolated between steps: 2 mV gives the 0.5 mV
                       # step's sigma to 0.0001 mV (N=100, tt), in 17 % less time
FINE_MV = SWEEP_MV     # after trim: same range, so a faulty trim reports, not crashes


def _null_search(span_mv: float, name: str) -> str:
    return (f"dc vip {-span_mv * 1e-3:g} {span_mv * 1e-3:g} {SWEEP_STEP_MV * 1e-3:g}\n"
            "let vd = v(outp)-v(outn)\n"
            f"meas dc {name} when vd=0\n"
            f'echo "@@ {name}[$&idx] $&{name}"\n'
            "destroy all")


def code_driven(bench_text: str, p: dict, mid: int) -> str:
    """The bench with its offset-code pins driven from one node, `code` (an ideal source at
    the code number, bench stimulus only): bit k is vdd while bit k of v(code) is set. A DC
    sweep of vcode over the codes then visits every code from the previous code's solution,
    which converges many times faster than a fresh operating point per code."""
    vdd, nb = p["supply_v"], p["os_dac"]["bits"]
    out = []
    for ln in bench_text.splitlines():
        m = re.match(r"Vos(\d+) (os\d+) 0 ", ln)
        if m:
            k = int(m.group(1))
            ln = (f"Bos{k} {m.group(2)} 0 V = {vdd:g} * (floor(v(code) / {2 ** k} + 0.01)"
                  f" - 2 * floor(v(code) / {2 ** (k + 1)} + 0.01))")
        out.append(ln)
    if not any(ln.startswith("Bos") for ln in out) or len([1 for ln in out if ln.startswith("Bos")]) != nb:
        raise DrillError(f"offset Monte Carlo: bench has not the {nb} offset-code sources")
    return "\n".join(out) + f"\nVcode code 0 dc {mid}\n"


def _pass1(p: dict, corner: Corner, gain: int, peak: int, seed: int, first: int, n: int,
           dut: str | None = None) -> Job:
    ncode = len(design.os_codes(p))
    per = [benches.alter_codes(p, design.Codes(peak, gain)),
           _null_search(SWEEP_MV, "vos_raw"),
           f"dc vcode 0 {ncode - 1} 1",
           "let vds = v(outp)-v(outn)"]
    for c in range(ncode):
        per += [f"let vv = vds[{c}]", f'echo "@@ vod{c}[$&idx] $&vv"']
    per += ["destroy all"]
    text = (code_driven(benches.bench(p, design.Codes(peak, gain), dut=dut), p, design.os_mid(p))
            + benches.CONTROL + "\n" + mc_loop(n, seed, "\n".join(per), first) + ".endc\n")
    return Job(f"ctle_mc1_{corner.name}_{seed}_{first}{_view(dut)}", text, corner, timeout=3600)


def _pass2(p: dict, corner: Corner, gain: int, peak: int, seed: int, first: int,
           codes: list[int], dut: str | None = None) -> Job:
    vdd = p["supply_v"]
    nb = p["os_dac"]["bits"]
    comp = []
    for k in range(nb):
        vals = " ".join(f"{vdd * ((c >> k) & 1):g}" for c in codes)
        # one trailing pad value: `compose` of a single value does not give an indexable vector
        comp.append(f"compose trimbit{k} values {vals} 0")
    per = [benches.alter_codes(p, design.Codes(peak, gain))]
    per += [f"let tb = trimbit{k}[mc_k]\nalter vos{k} dc=$&tb" for k in range(nb)]
    per += [_null_search(FINE_MV, "vos_trim")]
    text = (benches.bench(p, design.Codes(peak, gain), dut=dut) + benches.CONTROL + "\n" + "\n".join(comp) + "\n"
            + mc_loop(len(codes), seed, "\n".join(per), first) + ".endc\n")
    return Job(f"ctle_mc2_{corner.name}_{seed}_{first}{_view(dut)}", text, corner, timeout=3600)


def _view(dut: str | None) -> str:
    return "" if dut is None else "_pex"


def _indexed(res, name: str, first: int, n: int) -> list[float]:
    """Per-sample values by global index; NaN where the null search found no crossing."""
    return [res.get(f"{name}[{i}]", float("nan")) for i in range(first, first + n)]


def rms(values) -> float:
    return float(np.sqrt(np.mean(np.square(values))))


@dataclass
class McResult:
    n: int
    seed: int
    corner: str
    vos_raw_mv: list[float] = field(default_factory=list)
    vos_trim_mv: list[float] = field(default_factory=list)
    codes: list[int] = field(default_factory=list)
    rail_hits: int = 0

    # sigma about ZERO (rms): a systematic offset counts against the limit like a random one
    @property
    def sigma_raw_mv(self) -> float:
        return rms(self.vos_raw_mv)

    @property
    def sigma_trim_mv(self) -> float:
        return rms(self.vos_trim_mv)

    def to_json(self) -> str:
        d = asdict(self)
        d.update(sigma_raw_mv=self.sigma_raw_mv, sigma_trim_mv=self.sigma_trim_mv)
        return json.dumps(d, indent=1)


def run_mc(p: dict, n: int, seed: int = 1, corner: Corner | None = None,
           gain: int = design.DEFAULT_GAIN, peak: int = 7, parts: int | None = None,
           progress: bool = True, dut: str | None = None) -> McResult:
    """`dut`: another view of the block (the extracted one); its devices carry the kit's
    mismatch models like the schematic's."""
    if n <= 0:
        raise DrillError(f"Monte Carlo needs N > 0 samples, got {n}")
    c = corner or Corner()
    mm = Corner(c.mos, c.res, c.cap, c.temp, mismatch=True)
    blocks = chunks(n, parts)
    r1 = run_many([_pass1(p, mm, gain, peak, seed, s, k, dut) for s, k in blocks],
                  progress=progress, label="mc sweep")
    vos_raw = [v for (s, k), r in zip(blocks, r1) for v in _indexed(r, "vos_raw", s, k)]
    ncode = len(design.os_codes(p))
    sweeps = [[r.vector(f"vod{cd}") for cd in range(ncode)] for r in r1]
    codes = []
    for sw in sweeps:
        for i in range(len(sw[0])):
            codes.append(calib.pick_code([sw[cd][i] for cd in range(ncode)], design.os_mid(p)))
    if len(codes) != n:
        raise DrillError(f"Monte Carlo: the offset-code sweep returned {len(codes)} of {n} samples")
    r2 = run_many([_pass2(p, mm, gain, peak, seed, s, codes[s:s + k], dut) for s, k in blocks],
                  progress=progress, label="mc trimmed")
    vos_trim = [v for (s, k), r in zip(blocks, r2) for v in _indexed(r, "vos_trim", s, k)]
    return McResult(n, seed, c.name, [v * 1e3 for v in vos_raw], [v * 1e3 for v in vos_trim],
                    codes, sum(calib.at_rail(cd, ncode) for cd in codes))
