"""PRBS7 at 5 Gb/s: far-end eye through the CTLE bench's behavioural RC channel (10 dB at
2.5 GHz, its channel_fc), per de-emphasis code; and the link bench driver -> line ->
channel -> CTLE -> eye at the CTLE output, with the pair of codes a small routine picks.

The channel sees the far-end differential voltage through an ideal buffer (as in the CTLE
bench) and drives the CTLE's inputs at the CTLE bench's common mode.
"""
from __future__ import annotations

import math
from dataclasses import asdict
from pathlib import Path

import numpy as np

from ...errors import DrillError
from ...sim.ngspice import Corner, Job, SimResult, run_many
from ..ctle import benches as ctle_benches, design as ctle_design
from ..ctle.eye import Eye, channel_fc, measure_eye, prbs7
from . import benches

CTLE_SCHEMATIC = ctle_design.HERE / "views" / "ctle.spice"
CTLE_EXTRACTED = Path("build/ctle/signoff/ctle_pex.spice")   # `make signoff` writes it
R_CH = 1e3


def _channel(p: dict, loss_db: float, out: str = "rx") -> str:
    fc = channel_fc({"bench": {**p["bench"], "channel_loss_db": loss_db}})
    c_ch = 1 / (2 * math.pi * R_CH * fc)
    return (f"Ech tx 0 farp farn 1\nRch tx {out} {R_CH:g}\nCch {out} 0 {c_ch:.6g}\n")


def prbs_bits(p: dict, full: bool) -> list[int]:
    b = p["bench"]
    return prbs7(b["prbs_bits_full" if full else "prbs_bits_short"] + b["warmup_bits"])


def eye_job(p: dict, corner: Corner, code: int, full: bool = False, tag: str = "",
            dut: str | None = None) -> tuple[Job, list[int]]:
    bits = prbs_bits(p, full)
    t_end = (len(bits) + 3) * benches.ui(p) + 2 * p["bench"]["line_td_s"]
    body = (benches.bench(p, code, bits, dut=dut, extra=_channel(p, p["bench"]["channel_loss_db"]))
            + ".save v(farp) v(farn) v(rx)\n" + benches.CONTROL + "\n"
            f"tran {benches.ui(p) / 25:g} {t_end:g}\n"
            "let vfar = v(farp)-v(farn)\nlet vrx = v(rx)\n"
            "set wr_singlescale\nset wr_vecnames\nwrdata eye.txt vfar vrx\n.endc\n")
    return Job(f"drv_eye_{corner.name}_c{code}{tag}", body, corner, timeout=1800), bits


def read(res: SimResult, name: str = "eye.txt") -> dict[str, np.ndarray]:
    path = res.folder / name
    names = path.read_text().split("\n", 1)[0].split()
    data = benches.uniform(np.loadtxt(path, skiprows=1), points_per_ui=25)
    return {n: data[:, i] for i, n in enumerate(names)}


def eye_of(p: dict, res: SimResult, bits: list[int], column: str, name: str = "eye.txt") -> Eye:
    w = read(res, name)
    return measure_eye(w["time"], w[column], bits, benches.ui(p), p["bench"]["warmup_bits"])


def run_eyes(p: dict, codes, corner: Corner = benches.TYPICAL, full: bool = False,
             keep_waves: bool = False, dut: str | None = None) -> dict:
    jobs, bits = zip(*(eye_job(p, corner, c, full, dut=dut) for c in codes))
    res = run_many(list(jobs), label="driver eye")
    out = {}
    for c, r, b in zip(codes, res, bits):
        far, rx = eye_of(p, r, b, "vfar"), eye_of(p, r, b, "vrx")
        out[str(c)] = {"far": asdict(far), "channel": asdict(rx)}
        if keep_waves:
            w = read(r)
            out[str(c)]["wave"] = {"t": w["time"].tolist(), "v": w["vrx"].tolist(), "delay": rx.delay_s}
    return out


def best_code(eyes: dict) -> int:
    """The code with the tallest eye after the channel (ties: the wider, then the lower code)."""
    return int(max(eyes, key=lambda c: (round(eyes[c]["channel"]["height_v"], 4),
                                        eyes[c]["channel"]["width_ui"], -int(c))))


# ---------------------------------------------------------------- link bench
def ctle_dut(netlist: Path | None = None) -> str:
    """The CTLE as subcircuit `ctle` with its schematic pins: the committed schematic view,
    or an extracted netlist (wrapped to the schematic's pins, as the CTLE's post-layout
    benches do)."""
    path = Path(netlist or CTLE_SCHEMATIC)
    if not path.is_file():
        raise DrillError(f"CTLE netlist not found: {path}")
    text = path.read_text()
    pins = ctle_design.pins(ctle_design.load())
    header = f".subckt ctle {' '.join(pins)}"
    if header in text:
        return text
    from ...check.pex import wrap
    return wrap(path, "ctle", pins)


def link_job(p: dict, corner: Corner, code: int, peak: int, ctle_netlist: str, full: bool = False,
             tag: str = "", dut: str | None = None) -> tuple[Job, list[int]]:
    pc = ctle_design.load()
    bits = prbs_bits(p, full)
    b = pc["bench"]
    ctle_pins = " ".join(f"c_{n}" if n not in ("vdd", "vss") else n for n in ctle_design.pins(pc))
    codes = ctle_benches.code_sources(pc, ctle_design.Codes(peak, ctle_design.DEFAULT_GAIN))
    for n in ctle_design.pins(pc)[7:]:
        codes = codes.replace(f" {n} 0 ", f" c_{n} 0 ")
    extra = (_channel(p, p["bench"]["channel_loss_db"]) + ctle_netlist
             + f"\nIcref vdd c_iref dc {pc['iref_a']:g}\nVccm ccm 0 dc {b['vicm_v']:g}\n"
             "Ecip c_inp ccm rx 0 0.5\nEcin c_inn ccm rx 0 -0.5\n"
             f"{codes}\nCclp c_outp 0 {b['cload_f']:g}\nCcln c_outn 0 {b['cload_f']:g}\n"
             f"Xctle {ctle_pins} ctle\n")
    t_end = (len(bits) + 3) * benches.ui(p) + 2 * p["bench"]["line_td_s"]
    body = (benches.bench(p, code, bits, dut=dut, extra=extra) + ".save v(rx) v(c_outp) v(c_outn)\n"
            + benches.CONTROL + "\n"
            f"tran {benches.ui(p) / 25:g} {t_end:g}\n"
            "let vrx = v(rx)\nlet vctle = v(c_outp)-v(c_outn)\n"
            "set wr_singlescale\nset wr_vecnames\nwrdata eye.txt vrx vctle\n.endc\n")
    return Job(f"drv_link_{corner.name}_c{code}_pk{peak}{tag}", body, corner, timeout=2400), bits


def pick_pair(p: dict, ctle_netlist: str, de_codes, peak_codes, start_code: int,
              corner: Corner = benches.TYPICAL, full: bool = False, keep_wave: bool = False,
              dut: str | None = None) -> dict:
    """Coordinate search: best CTLE peaking code at the starting de-emphasis code, then
    the best de-emphasis code at that peaking code. Every evaluated pair is kept; with
    keep_wave, the chosen pair's CTLE output waveform too (for the datasheet's eye). dut:
    the driver's extracted view instead of its schematic."""
    tried: dict[str, dict] = {}
    runs: dict[str, SimResult] = {}

    def evaluate(pairs):
        todo = [(c, k) for c, k in pairs if f"{c}_{k}" not in tried]
        if not todo:
            return
        jobs, bits = zip(*(link_job(p, corner, c, k, ctle_netlist, full, dut=dut) for c, k in todo))
        for (c, k), r, b in zip(todo, run_many(list(jobs), label="link"), bits):
            tried[f"{c}_{k}"] = asdict(eye_of(p, r, b, "vctle"))
            tried[f"{c}_{k}"]["channel"] = asdict(eye_of(p, r, b, "vrx"))
            runs[f"{c}_{k}"] = r

    def score(key):
        e = tried[key]
        return (round(e["height_v"], 4), e["width_ui"])
    evaluate([(start_code, k) for k in peak_codes])
    peak = max((k for k in peak_codes), key=lambda k: score(f"{start_code}_{k}"))
    evaluate([(c, peak) for c in de_codes])
    code = max((c for c in de_codes), key=lambda c: score(f"{c}_{peak}"))
    out = {"code": code, "peak": peak, "eye": tried[f"{code}_{peak}"], "tried": tried}
    if keep_wave:
        w = read(runs[f"{code}_{peak}"])
        out["wave"] = {"t": w["time"].tolist(), "v": w["vctle"].tolist(), "delay": out["eye"]["delay_s"]}
    return out
