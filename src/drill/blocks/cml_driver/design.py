"""The CML driver's one parameter set (params.json), its de-emphasis code and its pins.

CODE is the de-emphasis code 0..7 on the CMOS pins de2..de0: bit k switches in a post-tap
tail leg of tail_units[k] unit devices (binary 1:2:4). CODE 0 = post tap off (0 dB).
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from ...errors import DrillError
from ..common import with_entry
from ..ctle.design import bits, rppd_ohm  # noqa: F401  (kit formula, shared with the CTLE)

HERE = Path(__file__).resolve().parent
PARAMS_FILE = HERE / "params.json"
CODES = range(8)
PINS = ["vdd", "vss", "dp", "dn", "clkp", "clkn", "outp", "outn", "iref", "de0", "de1", "de2"]
UNIT_A = 50e-6               # current of one unit mirror device (iref / ref_units)
LATCHES = ("m1", "s1", "m2", "s2")   # FF1 master and slave, FF2 master and slave
LATCH_KEYS = ("tail_units", "clk", "pair", "hold", "load", "loads")


def check_code(code: int) -> int:
    if code not in CODES:
        raise DrillError(f"CODE (de-emphasis) must be 0..7, got {code}")
    return code


def load(path: Path | str | None = None) -> dict:
    p = Path(path or PARAMS_FILE)
    try:
        data = json.loads(p.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise DrillError(f"cannot read CML driver parameter file {p}: {e}") from None
    validate(data)
    return data


def latch(p: dict, x: str) -> dict:
    """Latch x's sizes: `latch` with the departures of `latch_stages[x]`; `loads` resistors
    of `load` in parallel per side (default 1)."""
    if x not in LATCHES:
        raise DrillError(f"no latch {x!r} (latches: {', '.join(LATCHES)})")
    out = {"loads": 1, **{k: v for k, v in p["latch"].items() if k in LATCH_KEYS}}
    out.update({k: v for k, v in p.get("latch_stages", {}).get(x, {}).items() if k in LATCH_KEYS})
    return out


def latch_ohm(p: dict, x: str) -> float:
    """Load resistance per side of latch x (its parallel loads together)."""
    la = latch(p, x)
    return rppd_ohm(**la["load"]) / la["loads"]


def _devices(p):
    yield "unit", p["unit"]
    for s in ("latch", "pre_main", "pre_post"):
        for k, v in p[s].items():
            if isinstance(v, dict):
                yield f"{s}.{k}", v
    for x, st in p.get("latch_stages", {}).items():
        if isinstance(st, dict):
            for k, v in st.items():
                if isinstance(v, dict):
                    yield f"latch_stages.{x}.{k}", v
    yield "main.pair", p["main"]["pair"]
    yield "post.pair", p["post"]["pair"]
    for i, sw in enumerate(p["post"]["switch"]):
        yield f"post.switch.{i}", sw
    yield "term", p["term"]


def validate(p: dict):
    for key in ("unit", "ref_units", "latch", "pre_main", "pre_post", "main", "post", "term", "bench"):
        if key not in p:
            raise DrillError(f"CML driver parameters: missing section {key!r}")
    for x, st in p.get("latch_stages", {}).items():
        if x.startswith("_"):
            continue
        if x not in LATCHES or not isinstance(st, dict) or set(st) - set(LATCH_KEYS):
            raise DrillError(f"CML driver parameters: latch_stages.{x} must be one of "
                             f"{', '.join(LATCHES)} with entries of {', '.join(LATCH_KEYS)}")
        if int(st.get("loads", 1)) < 1:
            raise DrillError(f"CML driver parameters: latch_stages.{x}.loads must be >= 1")
    post = p["post"]
    if post["bits"] != 3 or len(post["tail_units"]) != 3 or len(post["switch"]) != 3:
        raise DrillError("CML driver parameters: the post tap has 3 bits")
    for name, dev in _devices(p):
        for k in ("w", "l"):
            if not dev[k] > 0:
                raise DrillError(f"CML driver parameters: {name}.{k} must be > 0, got {dev[k]}")


def mutate(p: dict, path: str, value) -> dict:
    """A copy with one entry changed ('post.pair.w' = 20): planted faults, what-ifs."""
    q = with_entry(p, path, value, "CML driver")
    validate(q)
    return q


def post_units(p: dict, code: int) -> int:
    return sum(u for u, b in zip(p["post"]["tail_units"], bits(code, 3)) if b)


def ideal_de_db(p: dict, code: int) -> float:
    """De-emphasis of ideal current steering: 20 log10((Im + Ip) / (Im - Ip))."""
    y = post_units(p, code) / p["main"]["tail_units"]
    return 20 * math.log10((1 + y) / (1 - y))


def summary(p: dict) -> dict:
    """Nominal values (typical kit formula) the hand analysis and datasheet quote."""
    r_bt = rppd_ohm(**p["term"])
    r_far = p["bench"]["rterm_ohm"]
    im = p["main"]["tail_units"] * UNIT_A
    return {"r_backterm_ohm": r_bt, "i_main_a": im,
            "i_post_max_a": post_units(p, 7) * UNIT_A,
            "swing_code0_vppd": 2 * im * r_bt * r_far / (r_bt + r_far),
            "de_ideal_db": [ideal_de_db(p, c) for c in CODES],
            "r_latch_ohm": latch_ohm(p, "m1"),
            "r_latch_ohms": {x: latch_ohm(p, x) for x in LATCHES},
            "r_pre_main_ohm": rppd_ohm(**p["pre_main"]["load"]),
            "r_pre_post_ohm": rppd_ohm(**p["pre_post"]["load"])}


# ---------------------------------------------------------------- area estimate
# The CTLE's footprint model (ctle.design): MOS finger (L + 0.62) x (W/ng + 1), resistor
# (w + 1) x (l + 2), devices x the routing factor for wiring, guard rings and taps.
def area_breakdown_um2(p: dict) -> dict[str, float]:
    from ..ctle.design import ROUTING_FACTOR, mos_area, res_area  # noqa: F401
    u = p["unit"]
    post = p["post"]
    latches = 0.0
    for x in LATCHES:
        la = latch(p, x)
        latches += (mos_area(u, la["tail_units"]) + 2 * sum(mos_area(la[k]) for k in ("clk", "pair", "hold"))
                    + 2 * la["loads"] * res_area(la["load"]))
    pre = sum(mos_area(u, p[s]["tail_units"]) + 2 * mos_area(p[s]["pair"]) + 2 * res_area(p[s]["load"])
              for s in ("pre_main", "pre_post"))
    return {"bias reference": mos_area(u, p["ref_units"]),
            "two CML flip-flops (4 latches)": latches,
            "pre-drivers": pre,
            "main tap (tail + pair)": mos_area(u, p["main"]["tail_units"]) + 2 * mos_area(p["main"]["pair"]),
            "post tap (3 legs + switches + pair)": sum(mos_area(u, n) for n in post["tail_units"])
            + sum(mos_area(s) for s in post["switch"]) + 2 * mos_area(post["pair"]),
            "back-terminations": 2 * res_area(p["term"])}


def area_estimate_mm2(p: dict) -> float:
    from ..ctle.design import ROUTING_FACTOR
    return sum(area_breakdown_um2(p).values()) * ROUTING_FACTOR * 1e-6
