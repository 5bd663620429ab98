"""Wiring resistance from the kit's own parasitics description (libs.tech/parasitics/itf,
the typical corner), read by name: sheet resistance of a conductor (ohm/sq) and resistance
of one cut of a via (ohm)."""
from __future__ import annotations

import re
from functools import lru_cache

from .kit import KitError, kit_file

ITF = ("parasitics", "itf", "sg13g2_typ.itf")


@lru_cache(maxsize=None)
def _itf() -> dict[str, dict[str, str]]:
    out = {}
    for m in re.finditer(r"^\s*(CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}", kit_file(*ITF).read_text(), re.M):
        out[m.group(2)] = dict(kv.split("=", 1) for kv in m.group(3).split() if "=" in kv)
    return out


def _value(name: str, key: str) -> float:
    entry = _itf().get(name)
    if entry is None or key not in entry:
        raise KitError(f"kit parasitics file has no {key} for {name}")
    return float(entry[key])


def sheet_ohm(conductor: str) -> float:
    return _value(conductor, "RPSQ")


def via_ohm(via: str) -> float:
    return _value(via, "RPV")
