"""Post-layout benches: the driver's own benches (benches.py, eye.py) on the extracted view.

The kpex netlist of the flat layout (CC mode: every wiring capacitance, couplings included,
no wiring resistance) with its fingers merged, under `cml_driver` with the schematic's
pins (signoff.extracted_view), runs the same benches as `make driver-spec` at typical and
the two extreme corners the full sweep found (benches.EXTREMES: slow/hot/low-R bounds
de-emphasis, fast/cold/low-R the current and the termination): swing and de-emphasis at
every code, supply current, headroom, back-termination; the PRBS7 eyes at typical.
"""
from __future__ import annotations

from collections import defaultdict
from pathlib import Path

from ....check.netlist import si
from ....check.pex import net_capacitance
from .. import benches, eye, report

CORNERS = (benches.TYPICAL,) + benches.EXTREMES
EYE_CODES = (0, 7)
# the figures each corner holds against spec.json, and those measured at typical only
CORNER_METRICS = ("swing_code0_vppd", "de0_abs_db", "de_top_db", "de_step_min_db",
                  "de_step_max_db", "current_max_a", "rbt_min_ohm", "rbt_max_ohm")
# the headroom probes name the schematic's devices; a CC extraction adds no wiring
# resistance, so the DC operating point and these rows are the schematic's (carried over)
HEADROOM = ("headroom_min_v", "out_headroom_min_v")
EYE_METRICS = ("eye_far_width_code0_ui", "eye_opening_gain_v")


def run_view(p: dict, dut: str | None) -> dict:
    corners = report.run_corners(p, CORNERS, progress=False, dut=dut)
    eyes = eye.run_eyes(p, EYE_CODES, dut=dut)
    typ = corners[benches.TYPICAL.name]["metrics"]
    typ.update({k: v for k, v in report.eye_metrics(eyes, None).items()})
    return {"corners": corners, "eye": eyes}


def run_post(p: dict, dut: str, schematic: bool = True) -> dict:
    """Both views, {'sch': ..., 'pex': ...} (without `schematic`: the extracted one only);
    the headroom rows carried from the schematic to the extracted view (see HEADROOM)."""
    views = {"sch": run_view(p, None) if schematic else None, "pex": run_view(p, dut)}
    if schematic:
        for name, c in views["pex"]["corners"].items():
            sch = views["sch"]["corners"][name]["metrics"]
            c["metrics"].update({k: sch[k] for k in HEADROOM if k in sch})
    return views


def de_only(p: dict, dut: str) -> dict:
    """Swing and de-emphasis at every code, current and termination at typical: what a
    mis-sized tap device must fail."""
    return report.run_corners(p, (benches.TYPICAL,), progress=False, dut=dut)


def drawn_view(magic_spice: str) -> str:
    """The devices as drawn (Magic's extraction of the layout, the netgen side of LVS), its
    SI-suffixed sizes as plain numbers and its fingers merged (check.pex.merge_fingers):
    a view without wiring for the benches."""
    from ....check.pex import merge_fingers
    out = []
    for ln in magic_spice.splitlines():
        tok = ln.split()
        if tok and tok[0][:1] in "Xx":
            tok = [t if "=" not in t else f"{t.split('=', 1)[0]}={si(t.split('=', 1)[1]):.6g}" for t in tok]
        out.append(" ".join(tok))
    return merge_fingers("\n".join(out))


# the fast nets the flat extraction leaves unnamed, found by the devices on them in the
# extracted view (fingers merged): (label, device width um, fingers, terminal)
FAST_BY_DEVICE = (("gm (main pair gates)", 5.0, "main", "g"), ("gp (post pair gates)", 5.0, "post", "g"),
                  ("q1 (main pre-driver inputs)", 6.0, "pre_main", "g"),
                  ("q2 (post pre-driver inputs)", 5.0, "pre_post", "g"))


def wiring(netlist: Path, view: str, p: dict) -> dict[str, float]:
    """Extracted wiring capacitance (fF): the named outputs and their coupling, and each
    unnamed fast net (both sides) found by the devices on it in the extracted view."""
    c = net_capacitance(netlist)
    cross = 0.0
    for ln in Path(netlist).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0][:1] in "Cc" and len(tok) >= 4:
            if {tok[1].split(".")[0], tok[2].split(".")[0]} == {"outp", "outn"}:
                cross += si(tok[3]) * 1e15
    out = {"outp_ff": c.get("outp", 0.0), "outn_ff": c.get("outn", 0.0), "outp_outn_ff": cross}
    view_c = _view_caps(view)
    for label, w, key, term in FAST_BY_DEVICE:
        dev = p[key]["pair"]
        nets = _nets_of(view, w, int(dev["ng"]), term)
        out[f"{label}_ff"] = max((view_c.get(n, 0.0) for n in nets), default=0.0)
    return out


def _view_caps(view: str) -> dict[str, float]:
    caps: dict[str, float] = defaultdict(float)
    for ln in view.splitlines():
        tok = ln.split()
        if tok and tok[0][:1] in "Cc" and len(tok) >= 4:
            for n in tok[1:3]:
                caps[n] += si(tok[3]) * 1e15
    return caps


def _nets_of(view: str, w_um: float, fingers: int, term: str) -> set[str]:
    """Nets on terminal `term` of the merged devices of width w_um and `fingers` fingers."""
    out = set()
    for ln in view.splitlines():
        tok = ln.split()
        if len(tok) > 5 and tok[0][:1] in "Xx" and "nmos" in tok[5]:
            par = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
            if abs(si(par.get("w", "0")) * 1e6 - w_um) < 1e-6 and int(par.get("m", 1)) == fingers:
                out.add(tok[{"d": 1, "g": 2, "s": 3}[term]])
    return {n for n in out if n.startswith("n")}
