"""The driver's fast nets in the extraction: wiring capacitance per net, what it couples
to, and the parasitic budget of hand_analysis.md section 9 held against it.

The flat extraction names only the ports; the fast internal nets are found by the devices
on them in the extracted view (fingers merged, check.pex.merge_fingers):

    gm   gates of the main pair         gp   gates of the post pair
    q1   gates of the main pre-driver   q2   gates of the post pre-driver
    m1   FF1's other latch outputs      m2   FF2's other latch outputs
         (nets with a latch load to vdd that are not q1 / q2)

Each net's capacitance is every capacitor on it summed (couplings included: a coupling to
a net that moves the other way counts up to twice, to the other side of the same pair
exactly twice); `neighbours` names the largest couplings, so the layout change can go
after what dominates.
"""
from __future__ import annotations

from collections import defaultdict

from ....check.netlist import si
from .. import design

# Budget (fF per side, wiring only: every extracted capacitor on the net), from the
# what-ifs of hand_analysis.md section 9 (round 2) on the extracted view of the compact
# latches (each net's wiring scaled, de-emphasis at CODE 0, typical corner): with no
# fast-net wiring at all CODE 0 sits at -0.14 dB, so the six nets together may cost 0.36 dB;
# measured cost per fF: gm 0.0044 dB, q1 0.0045 dB, m1 under 0.001 dB, the post path (m2,
# q2, gp together) about 0.05 dB at its whole extracted value: gm 0.17 dB, q1 0.09 dB, m1
# 0.01 dB, the post path its 0.05 (round 1's budget, q1 2 / m1 3 / gm 30 fF, came from the
# array latches, whose slave output cost 0.022 dB per fF).
BUDGET = {"m1": 25.0, "q1": 20.0, "m2": 40.0, "q2": 60.0, "gm": 40.0, "gp": 75.0}


def _devices(view: str):
    for ln in view.splitlines():
        tok = ln.split()
        if len(tok) > 5 and tok[0][:1] in "Xx":
            model = next((t for t in tok[4:] if "=" not in t and t not in ("sub!", "vss", "vdd")), "")
            par = dict(t.split("=", 1) for t in tok if "=" in t)
            yield tok, model, par


def _um(par: dict, key: str) -> float:
    return si(par.get(key, "0")) * 1e6


def fast_nets(view: str, p: dict | None = None) -> dict[str, list[str]]:
    """label -> the two nets of each fast differential net, found by their devices."""
    p = p or design.load()

    def gates(dev: dict) -> set[str]:
        wf = float(dev["w"]) / int(dev["ng"])
        return {tok[2] for tok, model, par in _devices(view) if "nmos" in model
                and abs(_um(par, "w") - wf) < 1e-6 and int(par.get("m", 1)) == int(dev["ng"])
                and tok[2] not in design.PINS}

    def loaded(load: dict) -> set[str]:
        return {n for tok, model, par in _devices(view) if model == "rppd"
                and abs(_um(par, "w") - float(load["w"])) < 1e-6 and abs(_um(par, "l") - float(load["l"])) < 1e-6
                for n in tok[1:3] if n not in ("vdd", "vss", "sub!")}
    out = {"gm": gates(p["main"]["pair"]), "gp": gates(p["post"]["pair"]),
           "q1": gates(p["pre_main"]["pair"]), "q2": gates(p["pre_post"]["pair"])}
    latch_out = loaded(design.latch(p, "m1")["load"]) | loaded(design.latch(p, "m2")["load"])
    # FF2's master: the latch outputs on the channel of a device gated by gm (FF2 samples
    # the main pre-driver's output)
    out["m2"] = {n for tok, model, _ in _devices(view) if "nmos" in model and tok[2] in out["gm"]
                 for n in (tok[1], tok[3])} & latch_out - out["q1"]
    out["m1"] = latch_out - out["q1"] - out["q2"] - out["m2"]
    bad = {k: sorted(v) for k, v in out.items() if len(v) != 2}
    if bad:
        raise ValueError(f"extracted view: fast nets not found as pairs: {bad}")
    return {k: sorted(v) for k, v in out.items()}


def couplings(view: str) -> dict[str, dict[str, float]]:
    """net -> {other net: fF} of every capacitor in the view."""
    c: dict[str, dict[str, float]] = defaultdict(lambda: defaultdict(float))
    for ln in view.splitlines():
        tok = ln.split()
        if tok and tok[0][:1] in "Cc" and len(tok) >= 4:
            a, b, v = tok[1], tok[2], si(tok[3]) * 1e15
            c[a][b] += v
            c[b][a] += v
    return c


def table(view: str, p: dict | None = None, top: int = 6) -> dict[str, dict]:
    """Per fast net: both sides' wiring (fF), the larger one against the budget, and the
    larger side's largest couplings (the other fast nets by label, p/n as a/b)."""
    nets = fast_nets(view, p)
    c = couplings(view)
    name = {n: f"{k}{'ab'[i]}" for k, v in nets.items() for i, n in enumerate(v)}
    out = {}
    for k, (a, b) in nets.items():
        tot = {n: sum(c[n].values()) for n in (a, b)}
        worse = max((a, b), key=tot.get)
        nb = sorted(c[worse].items(), key=lambda kv: -kv[1])[:top]
        out[k] = {"ff": [round(tot[a], 2), round(tot[b], 2)], "max_ff": round(max(tot.values()), 2),
                  "pair_ff": round(c[a].get(b, 0.0), 2), "budget_ff": BUDGET[k],
                  "ok": max(tot.values()) <= BUDGET[k],
                  "neighbours": [(name.get(n, n), round(v, 2)) for n, v in nb]}
    return out
