"""ngspice benches of the CML driver (through drill.sim.ngspice).

Every bench wraps the block's rendered subcircuit with ideal stimulus and bench elements
only: supply, the iref current, CMOS code levels on de2..de0, the CML data (PWL) and clock
(sine) at the input levels of params bench (stated in the datasheet), 150 fF of pad per
output and, per side, a lossless 50 ohm line terminated by 50 ohm to vdd at the far end.

Timing: data bit k occupies [k, k+1) UI at dp/dn; the clock's rising edge (clkp - clkn
crossing upwards) sits at (k + 1/2) UI, mid-eye, where FF1 captures it.
"""
from __future__ import annotations


import numpy as np

from ...sim.ngspice import Corner, Job, SimResult
from ..ctle.benches import CONTROL  # one ngspice thread per deck (see there)
from ...sim.prbs import nrz_pwl as pwl
from . import design, netlist

TYPICAL = Corner()
# the extremes CI checks beside typical, found by the full sweep (make driver-spec): slow/hot/
# low-R bounds de-emphasis at CODE 7, fast/cold/low-R the supply current and termination
EXTREMES = (Corner("ss", "bcs", "typ", 125.0), Corner("ff", "bcs", "typ", -40.0))


def all_corners(temps=(-40.0, 27.0, 125.0)) -> list[Corner]:
    """cornerMOSlv x cornerRES x temperature (no capacitor inside the block: CAP typ)."""
    return [Corner(m, r, "typ", t) for m in ("tt", "ss", "ff", "sf", "fs")
            for r in ("typ", "bcs", "wcs") for t in temps]


def ui(p: dict) -> float:
    return 1.0 / p["bench"]["data_rate_bps"]


def code_sources(p: dict, code: int) -> str:
    vdd = p["supply_v"]
    return "\n".join(f"Vde{k} de{k} 0 dc {vdd * b:g}" for k, b in enumerate(design.bits(code, 3)))


def alter_code(p: dict, code: int) -> str:
    vdd = p["supply_v"]
    return "\n".join(f"alter vde{k} dc={vdd * b:g}" for k, b in enumerate(design.bits(code, 3)))


def data_sources(p: dict, bits: list[int]) -> str:
    """dp/dn: CML levels (high/low of params bench), edges of rise_ui, per side."""
    b = p["bench"]
    hi, lo = b["data_high_v"], b["data_low_v"]
    cm, amp = (hi + lo) / 2, (hi - lo) / 2
    wave = pwl(bits, ui(p), b["rise_ui"] * ui(p), amp)
    return (f"Vdcm dcm 0 dc {cm:g}\nVdd_ dd 0 pwl({wave})\n"
            "Edp dp dcm dd 0 1\nEdn dn dcm dd 0 -1")


def clock_sources(p: dict) -> str:
    """Trapezoidal CML clock, edges of clk_edge_ui; rising clkp - clkn crossing at UI/2.

    Start state: at t = 0 (the operating point every transient starts from) both clocks
    are high, so every latch tracks its input and the flip-flops hold the logic state of
    the first data bit; clkp falls to its low level over one clock edge and the clock runs
    from there. With the clock's own t = 0 levels the slaves hold at the operating point,
    and a latch holding with no history is solved at or near its metastable (balanced)
    point: the output stage then starts half steered (its tail drain sm 40 mV under its
    running level at ff/bcs/-40 C), and the step to the running level kicks the shared
    tail-gate node iref through the tails' Cgd (hand_analysis.md section 6)."""
    b = p["bench"]
    t, tr = ui(p), b["clk_edge_ui"] * ui(p)
    hi, lo = b["clk_cm_v"] + b["clk_amp_v"], b["clk_cm_v"] - b["clk_amp_v"]
    pw = t / 2 - tr
    d = t / 2 - tr / 2
    return (f"Vckp clkp ckp0 pulse({lo:g} {hi:g} {d:g} {tr:g} {tr:g} {pw:g} {t:g})\n"
            f"Vckst ckp0 0 pwl(0 {hi - lo:g} {tr:g} 0)\n"
            f"Vckn clkn 0 pulse({hi:g} {lo:g} {d:g} {tr:g} {tr:g} {pw:g} {t:g})")


def load_elements(p: dict, far_end: bool = True) -> str:
    """Pads at outp/outn; lines to far-end terminations farp/farn (or open pins)."""
    b = p["bench"]
    s = f"Cpadp outp 0 {b['cpad_f']:g}\nCpadn outn 0 {b['cpad_f']:g}\n"
    if far_end:
        s += (f"Tlp outp 0 farp 0 z0={b['line_z0_ohm']:g} td={b['line_td_s']:g}\n"
              f"Tln outn 0 farn 0 z0={b['line_z0_ohm']:g} td={b['line_td_s']:g}\n"
              f"Rfp farp vdd {b['rterm_ohm']:g}\nRfn farn vdd {b['rterm_ohm']:g}\n")
    return s


def bench(p: dict, code: int, bits: list[int], dut: str | None = None, far_end: bool = True,
          extra: str = "") -> str:
    design.check_code(code)
    return f"""{dut or netlist.render(p)}
Vdd vdd 0 dc {p['supply_v']:g}
Vss vss 0 dc 0
Iref vdd iref dc {p['iref_a']:g}
{code_sources(p, code)}
{data_sources(p, bits)}
{clock_sources(p)}
{load_elements(p, far_end)}{extra}
Xdut {' '.join(design.PINS)} cml_driver
"""


# ---------------------------------------------------------------- swing and de-emphasis
def run_pattern(p: dict) -> tuple[list[int], int]:
    """Warm-up, then runs of run_bits zeros and ones, twice: (bits, first run bit)."""
    n = p["bench"]["run_bits"]
    warm = [0, 1, 0, 1, 1, 0, 0, 1]
    return warm + ([0] * n + [1] * n) * 2, len(warm)


# headroom: Vds - Vdsat of the biased devices at a bit centre (tails, and the output pairs'
# on devices), read by the same transient: it sees the real output common mode
TAILS = ("mtail", "ptail0", "ptail1", "ptail2", "pm_tail", "pp_tail", "m1_tail", "s2_tail")
OUT_PAIR = ("mainp", "mainn", "postp", "postn")


def _inst(d: str) -> str:
    return f"@n.xdut.x{d}.nsg13_lv_nmos"


STEPS_PER_UI = 25          # largest time step: 8 ps, against edges of about 40 ps


def swing_job(p: dict, corner: Corner, code: int, tag: str = "", dut: str | None = None,
              steps_per_ui: int = STEPS_PER_UI) -> Job:
    """One transient of the run pattern at one code (one deck per code: ngspice 45 crashed
    when one deck re-ran tran after `alter` with saved OSDI device vectors); far-end
    waveform, supply current and headroom vectors written for swing_metrics."""
    bits, _ = run_pattern(p)
    t_end = (len(bits) + 3) * ui(p) + 2 * p["bench"]["line_td_s"]
    # headroom probes name the schematic's instances; an extracted view (dut) has its own
    probed = () if dut else TAILS + OUT_PAIR
    saves = " ".join(f"{_inst(d)}[vds] {_inst(d)}[vdss]" for d in probed)
    hr = [f"let hr_{d} = {_inst(d)}[vds] - {_inst(d)}[vdss]" for d in probed]
    body = [bench(p, code, bits + [0, 0, 0], dut=dut),
            f".save v(farp) v(farn) v(outp) v(outn) i(vdd) {saves}",
            CONTROL, "set wr_singlescale", "set wr_vecnames", f"tran {ui(p) / steps_per_ui:g} {t_end:g} 0 {ui(p) / steps_per_ui:g}",
            "let vfar = v(farp)-v(farn)", "let vcm = 0.5*(v(outp)+v(outn))", "let idd = -i(vdd)",
            *hr, f"wrdata swing_{code}.txt vfar vcm idd " + " ".join(f"hr_{d}" for d in probed),
            ".endc"]
    return Job(f"drv_swing_{corner.name}_c{code}{tag}", "\n".join(body), corner, timeout=900)


def read_swing(res: SimResult, code: int) -> dict[str, np.ndarray]:
    path = res.folder / f"swing_{code}.txt"
    names = path.read_text().split("\n", 1)[0].split()
    data = uniform(np.loadtxt(path, skiprows=1))
    return {n: data[:, i] for i, n in enumerate(names)}


def uniform(data: np.ndarray, points_per_ui: int = 50, ui_s: float = 200e-12) -> np.ndarray:
    """Columns resampled on a uniform time grid (column 0): the eye routine assumes one.
    (ngspice's linearize would do it, but crashed on long vector lists.)"""
    t = data[:, 0]
    grid = np.arange(t[0], t[-1], ui_s / points_per_ui)
    return np.column_stack([grid] + [np.interp(grid, t, data[:, i]) for i in range(1, data.shape[1])])


def bit_centres(p: dict, t: np.ndarray, v: np.ndarray, bits: list[int], warmup: int) -> np.ndarray:
    """The waveform at each bit's centre, the latency found by the CTLE's eye routine
    (cross-correlation with the ideal stream). Not the eye's best phase: on a de-emphasised
    run pattern that lands on the transition bit's overshoot."""
    from ..ctle.eye import measure_eye
    e = measure_eye(t, v, bits, ui(p), warmup)
    ts = (np.arange(len(bits)) + 0.5) * ui(p) + e.delay_s
    return np.interp(ts, t, v, right=np.nan)


def swing_metrics(p: dict, res: SimResult, code: int) -> dict[str, float]:
    """Far-end levels of the run pattern at the bit centres: steady swing (last bit of each
    run, Vppd), transition swing (first bit), de-emphasis 20 log10(transition / steady),
    mean supply current, output common mode and the least headroom over the pattern."""
    bits, first = run_pattern(p)
    n = p["bench"]["run_bits"]
    w = read_swing(res, code)
    v = bit_centres(p, w["time"], w["vfar"], bits, first)
    runs = range(first, len(bits), n)
    trans = [v[r] for r in runs]
    steady = [v[r + n - 1] for r in runs]
    hi_t = np.mean([x for x, r in zip(trans, runs) if bits[r]])
    lo_t = np.mean([x for x, r in zip(trans, runs) if not bits[r]])
    hi_s = np.mean([x for x, r in zip(steady, runs) if bits[r]])
    lo_s = np.mean([x for x, r in zip(steady, runs) if not bits[r]])
    t = w["time"]
    settled = t > first * ui(p)
    # supply current: mean over whole periods of the run pattern at the output's latency, so
    # the pads and the line end as they began (a window cut mid-edge biased it by ~1 mA)
    from ..ctle.eye import measure_eye
    d = measure_eye(t, w["vfar"], bits, ui(p), first).delay_s - p["bench"]["line_td_s"]
    period = (t >= first * ui(p) + d) & (t < len(bits) * ui(p) + d)
    off = {f"ptail{k}" for k, b in enumerate(design.bits(code, 3)) if not b}
    if code == 0:
        off |= {"postp", "postn"}
    hr = {k[3:]: float(np.min(w[k][settled])) for k in w if k.startswith("hr_") and k[3:] not in off}
    return {"swing_vppd": float(hi_s - lo_s), "trans_vppd": float(hi_t - lo_t),
            "de_db": float(20 * np.log10((hi_t - lo_t) / (hi_s - lo_s))),
            "offset_v": float((hi_s + lo_s) / 2),
            "idd_a": float(np.mean(w["idd"][period])),
            "vcm_min_v": float(np.min(w["vcm"][settled])),
            "headroom": hr}


# ---------------------------------------------------------------- termination, supply current
def zout_lines(tag: str = "") -> list[str]:
    """AC current into each output (lines removed): back-termination at 1 MHz, per side."""
    return ["alter iztp ac=1", "ac lin 1 1e6 1e6", f"let zp{tag} = mag(v(outp))", f"print zp{tag}",
            "alter iztp ac=0", "alter iztn ac=1", "ac lin 1 1e6 1e6",
            f"let zn{tag} = mag(v(outn))", f"print zn{tag}", "alter iztn ac=0"]


def term_job(p: dict, corner: Corner, code: int = 7, dut: str | None = None, tag: str = "") -> Job:
    """Operating point (supply current at the code) and back-termination of both sides,
    lines and far-end terminations removed, pads kept."""
    bits, _ = run_pattern(p)
    extra = "Iztp vdd outp dc 0 ac 0\nIztn vdd outn dc 0 ac 0\n"
    lines = [bench(p, code, bits, dut=dut, far_end=False, extra=extra), CONTROL, "op",
             "let itot = -i(vdd)", "print itot", *zout_lines(), ".endc"]
    return Job(f"drv_term_{corner.name}{tag}", "\n".join(lines), corner, timeout=300)



# ---------------------------------------------------------------- start state
def start_state_job(p: dict, corner: Corner, start_step: bool = True) -> Job:
    """The operating point every transient starts from (the first point of a short
    transient: ngspice solves a transient's start by itself, and a circuit of several
    stable states may land elsewhere than under `op`): the flip-flops' differential outputs
    (schematic names), the main tail's drain sm and the tail-gate node iref. `start_step=False`
    draws the clock without its start step (both clocks high at t = 0): what the benches did
    before, the slaves then holding from no history."""
    import re
    bits, _ = run_pattern(p)
    deck = bench(p, 7, bits)
    if not start_step:
        deck = re.sub(r"Vckst ckp0 0 pwl\([^)]*\)", "Vckst ckp0 0 dc 0", deck)
    probes = {"q1": "v(xdut.q1p)-v(xdut.q1n)", "q2": "v(xdut.q2p)-v(xdut.q2n)",
              "m1": "v(xdut.m1p)-v(xdut.m1n)", "m2": "v(xdut.m2p)-v(xdut.m2n)", "sm": "v(xdut.sm)",
              "iref": "v(iref)"}
    lines = [deck, CONTROL, f"tran {ui(p) / 25:g} {ui(p) / 10:g}",
             *[f"let {k}0 = ({e})[0]" for k, e in probes.items()],
             "print " + " ".join(f"{k}0" for k in probes), ".endc"]
    return Job(f"drv_start_{corner.name}{'' if start_step else '_nostep'}", "\n".join(lines), corner,
               timeout=120)
