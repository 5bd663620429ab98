"""ngspice benches of the phase detector (through drill.sim.ngspice).

Every bench wraps the block's rendered subcircuit with ideal stimulus only: supply, the
iref current, the clock (clkp/clkn, trapezoids at the datasheet's common mode and swing),
the data (dp/dn: a +-1 PWL pattern scaled by a VCVS to the datasheet's swing around its
common mode) and a load capacitance on every output.

Phase convention: phi = 0 puts the clock's rising 50 % crossing at the centre of a data bit,
so its falling crossing (the edge sampler) sits on the data transition's midpoint; phi > 0
is a late clock. The lock point is the phi where the average of up - dn crosses zero.
"""
from __future__ import annotations

import numpy as np

from ...sim.ngspice import Corner, Job
from ...sim.prbs import nrz_pwl, prbs7
from ..ctle.benches import CONTROL            # one solver thread per deck (see there)
from . import design, netlist

TYPICAL = Corner()
# the extremes CI checks beside typical: slow/hot/high-R and fast/cold/low-R
EXTREMES = (Corner("ss", "wcs", "typ", 125.0), Corner("ff", "bcs", "typ", -40.0))
OUTPUTS = ("upp", "upn", "dnp", "dnn", "qp", "qn")
TRAN_DIV = 20       # PD transients: largest time step UI / TRAN_DIV


def all_corners(p: dict) -> list[Corner]:
    """cornerMOSlv x cornerRES x temperature (the block has no capacitor)."""
    return [Corner(m, r, "typ", float(t)) for m in ("tt", "ss", "ff", "sf", "fs")
            for r in ("typ", "bcs", "wcs") for t in p["bench"]["temps_c"]]


def view_tag(dut: str | None) -> str:
    """A job-name suffix naming the view under test: '' for the schematic, a short hash of
    the netlist for any other (extracted, drawn). Each job runs in a folder named after it
    (sim.ngspice.run), so the same bench on two views run side by side (the schematic's
    short form and the layout's post-layout benches under pytest-xdist) never share one."""
    if dut is None:
        return ""
    import hashlib
    return "_v" + hashlib.sha1(dut.encode()).hexdigest()[:8]


def clock_delay(p: dict, phi: float) -> float:
    """Pulse delay putting the rising 50 % crossing at the centre of bit 0 plus phi UI."""
    b, ui = p["bench"], design.ui(p)
    rise_d, rise_c = b["data_rise_ui"] * ui, b["clk_rise_ui"] * ui
    return ui / 2 + rise_d / 2 + phi * ui - rise_c / 2


def bench(p: dict, pattern: str, amp: float | None = None, phi: float = 0.0,
          dut: str | None = None) -> str:
    """The block with its stimulus. `pattern` is the PWL text of the +-1 data pattern;
    parameters `amp` (differential peak, V) and `tdc` (clock delay, s) can be moved
    with alterparam + reset."""
    b, ui = p["bench"], design.ui(p)
    amp = b["data_swing_vppd"] / 2 if amp is None else amp
    ca, tr = b["clk_swing_vppd"] / 4, b["clk_rise_ui"] * ui
    lo, hi = b["clk_cm_v"] - ca, b["clk_cm_v"] + ca
    loads = "\n".join(f"C{o} {o} 0 {b['cload_f']:g}" for o in OUTPUTS)
    return f"""{dut or netlist.render(p)}
.param amp={amp:g} tdc={clock_delay(p, phi):g}
Vdd vdd 0 dc {p['supply_v']:g}
Vss vss 0 dc 0
Iref vdd iref dc {p['iref_a']:g}
Vpat pat 0 pwl({pattern})
Vcmd cmd 0 dc {b['data_cm_v']:g}
Edp dp cmd pat 0 {{amp/2}}
Edn dn cmd pat 0 {{-amp/2}}
Vckp clkp 0 pulse({lo:g} {hi:g} {{tdc}} {tr:g} {tr:g} {ui / 2 - tr:g} {ui:g})
Vckn clkn 0 pulse({hi:g} {lo:g} {{tdc}} {tr:g} {tr:g} {ui / 2 - tr:g} {ui:g})
Xdut {' '.join(design.PINS)} bbpd
{loads}
"""


def prbs_pattern(p: dict, nbits: int, jitter_ui: float = 0.0) -> tuple[str, list[int]]:
    """PRBS7 as a +-1 PWL, optionally with Gaussian edge jitter (fixed seed)."""
    b, ui = p["bench"], design.ui(p)
    bits = prbs7(nbits)
    jit = None
    if jitter_ui > 0:
        jit = np.random.default_rng(b["jitter_seed"]).normal(0.0, jitter_ui * ui, nbits)
    return nrz_pwl(bits, ui, b["data_rise_ui"] * ui, 1.0, jit), bits


def _set_phase(p: dict, phi_vec: str) -> str:
    """.control lines moving the clock to phase `phi_vec` (a vector name) and re-parsing."""
    b, ui = p["bench"], design.ui(p)
    base = ui / 2 + b["data_rise_ui"] * ui / 2 - b["clk_rise_ui"] * ui / 2
    return (f"let tdv = {base:g} + {phi_vec} * {ui:g}\n"
            "alterparam tdc=$&tdv\nreset")


# ---------------------------------------------------------------- PD characteristic
def pd_job(p: dict, corner: Corner, phases, nbits: int, jitter_ui: float = 0.0,
           lock_steps: int = 4, tag: str = "", dut: str | None = None) -> Job:
    """Average up - dn (V, differential) at each clock phase over a PRBS7 pattern and the
    supply current averaged over it; then the lock point: bisection (lock_steps halvings)
    inside the two neighbouring phases where the average changes sign (the whole +-0.5 UI
    when it never does, which the monotonic check then fails)."""
    b, ui = p["bench"], design.ui(p)
    pattern, _ = prbs_pattern(p, nbits, jitter_ui)
    t_end, t_avg = nbits * ui, b["warmup_bits"] * ui
    phases = [float(x) for x in phases]
    measure = (f"tran {ui / TRAN_DIV:g} {t_end:g}\n"
               "let vpd = v(upp) - v(upn) - v(dnp) + v(dnn)\n"
               f"meas tran pd avg vpd from={t_avg:g} to={t_end:g}\n"
               f"meas tran idd avg i(vdd) from={t_avg:g} to={t_end:g}")
    lines = [bench(p, pattern, dut=dut), CONTROL,
             "let lo = -0.5", "let hi = 0.5", "let phi = 0", "let mid = 0", "let k = 0",
             f"let g = vector({len(phases)})",
             # one block per phase: a negative number in a `compose` list is read as a
             # subtraction (see the toolchain note), so the list is unrolled here
             *[f"let phi = {x:g}\n{_set_phase(p, 'phi')}\n{measure}\nlet g[{i}] = pd\n"
               f'echo "@@ pd[{i}] $&pd"\necho "@@ idd[{i}] $&idd"\ndestroy all'
               for i, x in enumerate(phases)],
             *[f"if g[{i}] > 0\n  if g[{i - 1}] <= 0\n    let lo = {phases[i - 1]:g}\n"
               f"    let hi = {phases[i]:g}\n  end\nend" for i in range(1, len(phases))],
             f"dowhile k < {lock_steps}",
             "  let mid = (lo + hi) / 2", _set_phase(p, "mid"), measure,
             "  if pd > 0", "    let hi = mid", "  else", "    let lo = mid", "  end",
             "  destroy all", "  let k = k + 1", "end",
             "let lock = (lo + hi) / 2", 'echo "@@ lock_ui $&lock"', ".endc"]
    jt = f"_j{jitter_ui:g}" if jitter_ui else ""
    return Job(f"bbpd_pd_{corner.name}{jt}{tag}{view_tag(dut)}", "\n".join(lines), corner, timeout=1800)


def parse_pd(res, phases) -> dict:
    pd = res.vector("pd")
    return {"phi_ui": list(phases), "pd_v": pd, "lock_ui": res["lock_ui"],
            "idd_a": float(-np.mean(res.vector("idd")))}


# ---------------------------------------------------------------- data decisions
def data_job(p: dict, corner: Corner, amps, nbits: int, tag: str = "",
             dut: str | None = None) -> Job:
    """PRBS7 at each differential amplitude (V peak), clock at phi = 0: the retimed data
    qp - qn written per amplitude (decided in Python: report.decisions)."""
    ui = design.ui(p)
    pattern, _ = prbs_pattern(p, nbits)
    lines = [bench(p, pattern, dut=dut), CONTROL, "set wr_singlescale", "set wr_vecnames",
             *[f"alterparam amp={a:g}\nreset\ntran {ui / 40:g} {nbits * ui:g}\n"
               f"linearize v(qp) v(qn)\nlet vq = v(qp) - v(qn)\nwrdata q_{k}.txt vq\ndestroy all"
               for k, a in enumerate(amps)], ".endc"]
    return Job(f"bbpd_data_{corner.name}{tag}{view_tag(dut)}", "\n".join(lines), corner, timeout=1800)


def read_q(res, k: int) -> tuple[np.ndarray, np.ndarray]:
    d = np.loadtxt(res.folder / f"q_{k}.txt", skiprows=1)
    return d[:, 0], d[:, 1]


# ---------------------------------------------------------------- sampler latch
def step_pattern(p: dict, t_x: float) -> str:
    """-1 until the data transition centred at t_x, +1 after (the data edge's rise time)."""
    r = p["bench"]["data_rise_ui"] * design.ui(p)
    return f"0 -1 {t_x - r / 2:g} -1 {t_x + r / 2:g} 1"


T_X_UI = 1.0        # the single data transition of the latch benches, in UI from t=0


def latch_job(p: dict, corner: Corner, steps: int = 10, span_ps: float = 80.0,
              tag: str = "", dut: str | None = None) -> Job:
    """The data sampler (latch d1m: tracks while clk is low, holds from the rising edge).
    The clock starts low (the sampler tracks from t = 0); its first rising edge, at
    t_x + delta, is the one under test; the output is read half a UI after it.

    1. tau: a settled input of bench.tau_input_v, sampled 0.5 UI after the transition;
       the output's growth after the edge is written out and fitted (fit_tau).
    2. full level: the output half a UI after the edge with the full data swing.
    3. metastability window: a transition of small_input_v (differential, -half to +half)
       sampled at delta around its midpoint; the output half a UI after the edge is
       monotonic in delta, so bisection (steps halvings within +-span_ps) finds the deltas
       where it reaches -0.9 and +0.9 of the full level; window = their distance.
    4. aperture offset: the delta where the output for a full-swing transition crosses zero:
       where, relative to its clock crossing, the sampler effectively samples the data the
       PD sees (the lock point is judged against it).
    """
    b, ui = p["bench"], design.ui(p)
    t_x = T_X_UI * ui
    tr = b["clk_rise_ui"] * ui
    step = ui / 100
    vd = "let vd = v(xdut.d1mp) - v(xdut.d1mn)"

    def edge_at(delta_vec: str) -> str:
        return f"let tdv = {t_x - tr / 2:g} + {delta_vec}\nalterparam tdc=$&tdv\nreset"

    def tran(delta_vec: str) -> str:
        return (f"tran {step:g} {t_x + 1.05 * ui:g}\n{vd}\n"
                f"let tobs = {t_x + 0.5 * ui:g} + {delta_vec}\nmeas tran vo find vd at=$&tobs")
    lines = [bench(p, step_pattern(p, t_x), amp=b["tau_input_v"], dut=dut), CONTROL,
             "let k = 0", f"let d = {0.5 * ui:g}", "let lo = 0", "let hi = 0", "let thr = 0",
             # 1. tau, settled small input
             edge_at("d"), tran("d"),
             "set wr_singlescale", "linearize vd", "wrdata tau.txt vd", "destroy all",
             # 2. full level
             f"alterparam amp={b['data_swing_vppd'] / 2:g}", edge_at("d"), tran("d"),
             'echo "@@ vfull $&vo"', "let thr = 0.9 * vo", "destroy all"]
    # aperture with the full data swing (what the PD sees), the window with the small input
    for side, sign, amp in (("ap", "0", b["data_swing_vppd"] / 2), ("lo", "-1", b["small_input_v"]),
                            ("hi", "1", b["small_input_v"])):
        lines += [f"alterparam amp={amp:g}",
                  f"let lo = {-span_ps * 1e-12:g}", f"let hi = {span_ps * 1e-12:g}", "let k = 0",
                  f"dowhile k < {steps}",
                  "  let d = (lo + hi) / 2", edge_at("d"), tran("d"),
                  f"  if vo > {sign} * thr", "    let hi = d", "  else", "    let lo = d", "  end",
                  "  destroy all", "  let k = k + 1", "end",
                  f"let m_{side} = (lo + hi) / 2", f'echo "@@ meta_{side}_s $&m_{side}"']
    lines.append(".endc")
    return Job(f"bbpd_latch_{corner.name}{tag}{view_tag(dut)}", "\n".join(lines), corner, timeout=1800)


TAU_FIT_V = 0.1             # upper end of the exponential part (well below saturation)


def fit_tau(t: np.ndarray, v: np.ndarray, t_edge: float, t_end: float) -> float:
    """Time constant of the growth |v| = v0 exp(t / tau) after the edge, fitted from three
    times the tracked value at the edge up to TAU_FIT_V, and no later than t_end (the end of
    the hold phase: the clock's next transition starts there); NaN when fewer than four
    samples lie in that range (it fails the spec row; tau_why says why)."""
    return tau_why(t, v, t_edge, t_end)[0]


def tau_why(t: np.ndarray, v: np.ndarray, t_edge: float, t_end: float) -> tuple[float, str]:
    """fit_tau's value and, when it is NaN, why the bench could not measure it."""
    v_edge = abs(float(np.interp(t_edge, t, v)))
    lo = 3 * v_edge
    after = (t > t_edge) & (t < t_end)
    sel = after & (np.abs(v) > lo) & (np.abs(v) < TAU_FIT_V)
    span = f"the {(t_end - t_edge) * 1e12:.0f} ps after the edge"
    if sel.sum() < 4:
        peak = float(np.max(np.abs(v[after]))) if after.any() else float("nan")
        if lo >= TAU_FIT_V:
            why = (f"the output at the edge is already {v_edge * 1e3:.0f} mV: the tracked value "
                   f"(or the last decision's residue) leaves no exponential range below "
                   f"{TAU_FIT_V * 1e3:.0f} mV")
        elif peak <= lo:
            why = (f"the output never grows past 3x its value at the edge ({v_edge * 1e3:.1f} mV) "
                   f"within {span} (peak {peak * 1e3:.1f} mV): too slow a regeneration to fit")
        else:
            why = (f"only {int(sel.sum())} samples between 3x its value at the edge "
                   f"({lo * 1e3:.1f} mV) and {TAU_FIT_V * 1e3:.0f} mV within {span}")
        return float("nan"), why
    slope = np.polyfit(t[sel], np.log(np.abs(v[sel])), 1)[0]
    if slope <= 0:
        return float("nan"), f"the output decays after the edge (no regeneration within {span})"
    return float(1.0 / slope), ""


def parse_latch(p: dict, res, steps: int, span_ps: float = 80.0) -> dict:
    """A bisection that ends at its bracket found no delta resolving the small input:
    the window is then wider than the search, reported as infinite (it fails its row)."""
    ui = design.ui(p)
    d = np.loadtxt(res.folder / "tau.txt")
    t_edge = (T_X_UI + 0.5) * ui
    tr = p["bench"]["clk_rise_ui"] * ui
    # fitted up to the end of the hold phase: the clock's next transition starts there (a fit
    # running on into it mixes the sampler's return to tracking into the regeneration)
    tau, why = tau_why(d[:, 0], d[:, 1], t_edge, t_edge + 0.5 * ui - tr / 2)
    lo, hi = res["meta_lo_s"], res["meta_hi_s"]
    # a bisection pushed to its bracket ends at span (1 - 2^-steps): count that as unresolved
    edge = span_ps * 1e-12 * (1 - 1.5 * 2.0 ** -steps)
    window = hi - lo if abs(lo) < edge and abs(hi) < edge else float("inf")
    return {"tau_s": tau, "tau_why": why, "vfull_v": res["vfull"], "meta_lo_s": lo, "meta_hi_s": hi,
            "meta_window_s": window, "aperture_s": res["meta_ap_s"]}
