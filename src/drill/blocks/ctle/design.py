"""The CTLE's one parameter set (params.json), its codes and its pins.

CODE (the statement's `make ctle CODE=n`) is the PEAKING code 0..7: the binary word on pins
pk2..pk0 that switches the cap_cmim degeneration bank (bit k adds ratios[k] units per side).
GAIN is the separate 3-bit rppd degeneration-trim code 0..7 on g2..g0 (bit k shunts the
base degeneration resistor with one more branch: higher code, less degeneration, more DC gain).
OS is the 5-bit offset-trim code 0..31 on os4..os0 (current-steering DAC at the output);
OS_MID = 16 is the untrimmed (reset) code.
"""
from __future__ import annotations

import math
import json
from dataclasses import dataclass
from pathlib import Path

from ...errors import DrillError
from ..common import with_entry

HERE = Path(__file__).resolve().parent
PARAMS_FILE = HERE / "params.json"

# kit model constants used by the hand analysis (read from the kit model files by the
# characterisation script; here only to estimate values, never to simulate)
RPPD_RSH = 260.0          # ohm/sq, cornerRES.lib res_typ rsh_rppd
RPPD_RZ = 35e-6 * 1e6     # ohm*um per head (rzspec), two heads per resistor
RPPD_DW = 0.006           # um, effective width = w + 6 nm
CMIM_CA = 1.5             # fF/um^2, cornerCAP cap_carea
CMIM_CP = 0.04            # fF/um of perimeter, CJSW

PEAK_CODES = range(8)
GAIN_CODES = range(8)
DEFAULT_GAIN = 0


def rppd_ohm(w: float, l: float, m: int = 1) -> float:
    """Typical rppd resistance (the kit's formula, b=0), w and l in um."""
    return (2 * RPPD_RZ / w + RPPD_RSH * l / (w + RPPD_DW)) / m


def cmim_ff(w: float, l: float, m: int = 1) -> float:
    return m * (CMIM_CA * w * l + CMIM_CP * 2 * (w + l))


@dataclass(frozen=True)
class Codes:
    peak: int = 7
    gain: int = DEFAULT_GAIN
    os: int | None = None          # None: the mid (untrimmed) code

    def __post_init__(self):
        if self.peak not in PEAK_CODES:
            raise DrillError(f"CODE (peaking) must be 0..7, got {self.peak}")
        if self.gain not in GAIN_CODES:
            raise DrillError(f"GAIN code must be 0..7, got {self.gain}")


def load(path: Path | str | None = None) -> dict:
    p = Path(path or PARAMS_FILE)
    try:
        data = json.loads(p.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise DrillError(f"cannot read CTLE parameter file {p}: {e}") from None
    validate(data)
    return data


def validate(p: dict):
    for key in ("ref", "tail", "pair", "load", "rs_base", "rs_trim", "cap_bank", "os_dac"):
        if key not in p:
            raise DrillError(f"CTLE parameters: missing section {key!r}")
    if p["cap_bank"]["bits"] != 3 or len(p["cap_bank"]["ratios"]) != 3:
        raise DrillError("CTLE parameters: the cap bank has 3 bits")
    if p["rs_trim"]["bits"] != 3 or len(p["rs_trim"]["half"]) != 3:
        raise DrillError("CTLE parameters: the gain trim has 3 bits")
    for name, dev in _devices(p):
        for k in ("w", "l"):
            if not dev[k] > 0:
                raise DrillError(f"CTLE parameters: {name}.{k} must be > 0, got {dev[k]}")


def _devices(p):
    for k in ("ref", "tail", "pair", "load", "rs_base"):
        yield k, p[k]
    for i, d in enumerate(p["rs_trim"]["half"] + p["rs_trim"]["switch"]):
        yield f"rs_trim[{i}]", d
    yield "cap_bank.unit", p["cap_bank"]["unit"]
    yield "cap_bank.switch_per_unit", p["cap_bank"]["switch_per_unit"]
    for k in ("unit", "switch", "inv_p", "inv_n"):
        yield f"os_dac.{k}", p["os_dac"][k]


# The specification's supply-current limit (mA): wiring is sized for it, half per side
CURRENT_LIMIT_MA = 5.0


def side_current_ma() -> float:
    """Design current of each side's source and drain nets (electromigration sizing)."""
    return CURRENT_LIMIT_MA / 2


def os_mid(p: dict) -> int:
    return 1 << (p["os_dac"]["bits"] - 1)


def os_codes(p: dict) -> range:
    return range(1 << p["os_dac"]["bits"])


def pins(p: dict) -> list[str]:
    """Subcircuit pin order (also the xschem symbol's)."""
    return (["vdd", "vss", "inp", "inn", "outp", "outn", "iref"]
            + [f"pk{k}" for k in range(3)] + [f"g{k}" for k in range(3)]
            + [f"os{k}" for k in range(p["os_dac"]["bits"])])


def bits(value: int, n: int) -> list[int]:
    return [(value >> k) & 1 for k in range(n)]


def mutate(p: dict, path: str, value) -> dict:
    """A copy with one entry changed ('cap_bank.ratios.2' = 2): planted faults, what-ifs."""
    q = with_entry(p, path, value, "CTLE")
    validate(q)
    return q


def summary(p: dict) -> dict:
    """Derived nominal values (typical models) the hand analysis and datasheet quote."""
    rl = rppd_ohm(**p["load"])
    rs0 = rppd_ohm(**p["rs_base"])
    branches = [2 * rppd_ohm(h["w"], h["l"]) for h in p["rs_trim"]["half"]]
    cu = cmim_ff(**p["cap_bank"]["unit"])
    return {"rl_ohm": rl, "rs_base_ohm": rs0, "rs_branch_ohm": branches,
            "cap_unit_ff": cu,
            "cap_side_top_ff": cu * sum(p["cap_bank"]["ratios"]),
            "tail_ratio": p["tail"]["w"] / p["tail"]["l"] / (p["ref"]["w"] / p["ref"]["l"])}


# ---------------------------------------------------------------- area estimate
# Footprint model for the estimate only (the layout measures it later): a MOS finger takes
# (L + 0.62 um contacted pitch) x (W/ng + 1 um for S/D and gate strap), a resistor
# (w + 1 um) x (l + 2 um heads), a MIM unit its plates plus a 3 um routing channel
# (the array's alternating channels) and a dummy ring. Devices x ROUTING_FACTOR for wiring,
# guard rings and taps; the array, whose channels are already counted, x ARRAY_FACTOR.
MOS_PITCH_ADD_UM, MOS_WIDTH_ADD_UM = 0.62, 1.0
RES_W_ADD_UM, RES_L_ADD_UM = 1.0, 2.0
MIM_CHANNEL_UM = 3.0
ROUTING_FACTOR = 2.0
ARRAY_FACTOR = 1.25
ARRAY_PART = "cap bank (with dummy ring)"


def mos_area(dev: dict, m: int = 1) -> float:
    ng = dev.get("ng", 1)
    return m * ng * (dev["l"] + MOS_PITCH_ADD_UM) * (dev["w"] / ng + MOS_WIDTH_ADD_UM)


def res_area(dev: dict) -> float:
    return dev.get("m", 1) * (dev["w"] + RES_W_ADD_UM) * (dev["l"] + RES_L_ADD_UM)


def area_breakdown_um2(p: dict) -> dict[str, float]:
    cb, dac = p["cap_bank"], p["os_dac"]
    units = 2 * sum(cb["ratios"])
    side = math.ceil(math.sqrt(units))
    ring = (side + 2) ** 2                       # array with a dummy ring
    pitch = (cb["unit"]["w"] + MIM_CHANNEL_UM) * (cb["unit"]["l"] + MIM_CHANNEL_UM)
    nb = dac["bits"]
    parts = {
        ARRAY_PART: ring * pitch,
        "bank switches": 2 * sum(mos_area(cb["switch_per_unit"], r) for r in cb["ratios"]),
        "input pair": 2 * mos_area(p["pair"]),
        "tails and reference": 2 * mos_area(p["tail"]) + mos_area(p["ref"]),
        "loads": 2 * res_area(p["load"]),
        "degeneration and gain trim": res_area(p["rs_base"]) + sum(
            2 * res_area(h) + mos_area(s) for h, s in zip(p["rs_trim"]["half"], p["rs_trim"]["switch"])),
        "offset DAC": sum(mos_area(dac["unit"], 2 ** k) + 2 * mos_area(dac["switch"], 2 ** k)
                          + mos_area(dac["inv_p"]) + mos_area(dac["inv_n"]) for k in range(nb)),
    }
    return parts


def area_estimate_mm2(p: dict) -> float:
    parts = area_breakdown_um2(p)
    array = parts.pop(ARRAY_PART)
    return (array * ARRAY_FACTOR + sum(parts.values()) * ROUTING_FACTOR) * 1e-6
