"""ngspice benches of the CTLE (through drill.sim.ngspice): AC per code, operating point
(supply current, headroom), PSRR, PRBS7 eye through a behavioural RC channel.

Every bench wraps the block's rendered subcircuit with ideal stimulus only: supply, the
iref current, input common mode, code pins, a load capacitance per output.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ...sim.ngspice import Corner, Job, SimResult
from . import design, netlist

# Every .control block starts with this: ngspice evaluates devices on num_threads threads
# (default 2, OMP_NUM_THREADS does not change it), and when decks run in parallel on few
# cores the threads spin-wait on each other: a 1.3 s Monte Carlo deck ran > 5 min under
# `taskset -c 0,1` with two decks. One thread per deck; parallelism comes from run_many.
CONTROL = ".control\nset num_threads=1"

F_START, F_STOP, PTS_DEC = 1e6, 40e9, 100
F_DC = F_START                     # "DC" gain is read at the sweep's first point
Z_RISE_DB = 1.0                    # the "zero" frequency: where the gain has risen 1 dB

TYPICAL = Corner()
# the extreme corners CI checks beside typical (slow/hot/high-R and fast/cold/low-R)
EXTREMES = (Corner("ss", "wcs", "wcs", 125.0), Corner("ff", "bcs", "bcs", -40.0))


def all_corners(temps=(-40.0, 27.0, 125.0)) -> list[Corner]:
    return [Corner(m, r, c, t) for m in ("tt", "ss", "ff", "sf", "fs")
            for r in ("typ", "bcs", "wcs") for c in ("typ", "bcs", "wcs") for t in temps]


def code_sources(p: dict, codes: design.Codes) -> str:
    vdd = p["supply_v"]
    os_code = design.os_mid(p) if codes.os is None else codes.os
    lines = []
    for k, b in enumerate(design.bits(codes.peak, 3)):
        lines.append(f"Vpk{k} pk{k} 0 dc {vdd * b:g}")
    for k, b in enumerate(design.bits(codes.gain, 3)):
        lines.append(f"Vg{k} g{k} 0 dc {vdd * b:g}")
    for k, b in enumerate(design.bits(os_code, p["os_dac"]["bits"])):
        lines.append(f"Vos{k} os{k} 0 dc {vdd * b:g}")
    return "\n".join(lines)


def alter_codes(p: dict, codes: design.Codes) -> str:
    """.control lines moving the code pins to `codes` (no re-parse)."""
    vdd = p["supply_v"]
    out = []
    for k, b in enumerate(design.bits(codes.peak, 3)):
        out.append(f"alter vpk{k} dc={vdd * b:g}")
    for k, b in enumerate(design.bits(codes.gain, 3)):
        out.append(f"alter vg{k} dc={vdd * b:g}")
    if codes.os is not None:
        for k, b in enumerate(design.bits(codes.os, p["os_dac"]["bits"])):
            out.append(f"alter vos{k} dc={vdd * b:g}")
    return "\n".join(out)


def bench(p: dict, codes: design.Codes, inputs: str | None = None, vdd_ac: float = 0.0,
          dut: str | None = None) -> str:
    """The block with ideal supply, iref, code pins and output loads; `inputs` drives inp/inn
    (default: DC at the common mode with a differential AC of 1). `dut` replaces the
    schematic subcircuit (e.g. by the extracted one, same name and pin order)."""
    b = p["bench"]
    if inputs is None:
        inputs = (f"Vcm cm 0 dc {b['vicm_v']:g}\n"
                  f"Vip inp cm dc 0 ac 0.5\nVin inn cm dc 0 ac 0.5 180")
    pins = " ".join(design.pins(p))
    return f"""{dut or netlist.render(p)}
Vdd vdd 0 dc {p['supply_v']:g} ac {vdd_ac:g}
Vss vss 0 dc 0
Iref vdd iref dc {p['iref_a']:g}
{inputs}
{code_sources(p, codes)}
Xdut {pins} ctle
Clp outp 0 {b['cload_f']:g}
Cln outn 0 {b['cload_f']:g}
"""


# ---------------------------------------------------------------- AC per code
@dataclass
class AcPoint:
    dc_db: float
    peak_db: float
    f_peak: float

    @property
    def peaking_db(self) -> float:
        return self.peak_db - self.dc_db


def ac_points(peak_codes, gain_codes) -> list[tuple[int, int]]:
    return [(c, g) for g in gain_codes for c in peak_codes]


def ac_job(p: dict, corner: Corner, peak_codes, gain_codes, bode: bool = False,
           tag: str = "", dut: str | None = None,
           points: list[tuple[int, int]] | None = None, timeout: float = 600) -> Job:
    """AC at every (peaking code, gain code) of `points` (default: all combinations);
    `timeout` in s (the RC-extracted view, a much bigger deck, needs more)."""
    body = [bench(p, design.Codes(0, 0), dut=dut), CONTROL, "set wr_singlescale", "set wr_vecnames"]
    for c, g in points or ac_points(peak_codes, gain_codes):
        body += [alter_codes(p, design.Codes(c, g)),
                 f"ac dec {PTS_DEC} {F_START:g} {F_STOP:g}",
                 "let hdb = db(v(outp)-v(outn))",
                 f"meas ac dc_{c}_{g} find hdb at={F_DC:g}",
                 f"meas ac pk_{c}_{g} max hdb",
                 f"let thr = dc_{c}_{g} + {Z_RISE_DB:g}",
                 f"meas ac fz_{c}_{g} when hdb=$&thr cross=1"]
        if bode:
            body.append(f"wrdata bode_{c}_{g}.txt hdb")
        body.append("destroy all")
    body += [".endc"]
    return Job(f"ctle_ac_{corner.name}{tag}", "\n".join(body), corner, timeout=timeout)


def parse_ac(res: SimResult, peak_codes, gain_codes,
             points: list[tuple[int, int]] | None = None) -> dict[tuple[int, int], AcPoint]:
    return {(c, g): AcPoint(res[f"dc_{c}_{g}"], res[f"pk_{c}_{g}"], res[f"pk_{c}_{g}_at"])
            for c, g in points or ac_points(peak_codes, gain_codes)}


def read_bode(res: SimResult, code: int, gain: int) -> tuple[np.ndarray, np.ndarray]:
    data = np.loadtxt(res.folder / f"bode_{code}_{gain}.txt", skiprows=1)
    return data[:, 0], data[:, 1]


# ---------------------------------------------------------------- operating point
HEADROOM_DEVICES = ("tail1", "in1", "ref", "dac4", "swp4")


def op_job(p: dict, corner: Corner, codes: design.Codes = design.Codes(), tag: str = "",
           dut: str | None = None) -> Job:
    """Supply current; with the schematic view also every biased device's headroom (the
    extracted view names its devices by position, so only the current is read there)."""
    lines = [bench(p, codes, dut=dut), CONTROL, "op", "let itot = -i(vdd)", "print itot"]
    if dut is not None:
        return Job(f"ctle_op_{corner.name}{tag}", "\n".join(lines + [".endc"]), corner, timeout=300)
    lines += [
             "let vocm = 0.5*(v(outp)+v(outn))", "print vocm",
             "let vs1 = v(xdut.s1)", "print vs1"]
    for d in HEADROOM_DEVICES:
        inst = f"@n.xdut.x{d}.nsg13_lv_nmos"
        lines += [f"let hr_{d} = {inst}[vds] - {inst}[vdss]", f"print hr_{d}"]
    lines += ["let gm_in1 = @n.xdut.xin1.nsg13_lv_nmos[gm]", "print gm_in1",
              "let id_in1 = @n.xdut.xin1.nsg13_lv_nmos[ids]", "print id_in1", ".endc"]
    return Job(f"ctle_op_{corner.name}{tag}", "\n".join(lines), corner, timeout=120)


# ---------------------------------------------------------------- PSRR
def psrr_job(p: dict, corner: Corner, peak_codes, seed: int, samples: int,
             gain: int = design.DEFAULT_GAIN, tag: str = "", dut: str | None = None) -> Job:
    """Supply ripple to differential output per code, over `samples` mismatch draws (at DC
    only mismatch converts it; at high frequency also the trim DAC's unequal output
    capacitance). Reports per sample and code the DC and worst (max over frequency) supply
    gain and the differential gain."""
    from ...sim.ngspice import mc_loop
    per = []
    for c in peak_codes:
        per += [alter_codes(p, design.Codes(c, gain)),
                "alter vdd ac=1", "alter vip ac=0", "alter vin ac=0",
                f"ac dec 20 {F_START:g} {F_STOP:g}",
                "let sdb = db(v(outp)-v(outn))",
                f"meas ac sdc_{c} find sdb at={F_DC:g}",
                f"meas ac smax_{c} max sdb",
                f'echo "@@ sdc_{c}[$&idx] $&sdc_{c}"', f'echo "@@ smax_{c}[$&idx] $&smax_{c}"',
                "destroy all",
                "alter vdd ac=0", "alter vip ac=0.5", "alter vin ac=0.5",
                f"ac dec 20 {F_START:g} {F_STOP:g}",
                "let hdb = db(v(outp)-v(outn))",
                f"meas ac adc_{c} find hdb at={F_DC:g}",
                f'echo "@@ adc_{c}[$&idx] $&adc_{c}"',
                "destroy all"]
    body = bench(p, design.Codes(0, gain), dut=dut)
    text = body + CONTROL + "\n" + mc_loop(samples, seed, "\n".join(per)) + ".endc\n"
    mm = Corner(corner.mos, corner.res, corner.cap, corner.temp, mismatch=True)
    return Job(f"ctle_psrr_{corner.name}{tag}", text, mm, timeout=900)


def parse_psrr(res: SimResult, peak_codes) -> dict[int, dict[str, float]]:
    """Worst over the samples, per code: supply-to-diff gain (dB) at DC and max over f,
    and PSRR at DC = differential gain / supply gain (dB)."""
    out = {}
    for c in peak_codes:
        sdc, smax, adc = (np.array(res.vector(f"{k}_{c}")) for k in ("sdc", "smax", "adc"))
        out[c] = {"supply_dc_db": float(sdc.max()), "supply_max_db": float(smax.max()),
                  "psrr_dc_db": float((adc - sdc).min())}
    return out
