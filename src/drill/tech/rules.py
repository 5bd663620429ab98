"""Design-rule values by their manual names (e.g. rule("Mim_a") -> 1.14 um).

Read first from the DRC deck's own rule table (what the sign-off checks),
then from the PCell library's sg13g2_tech.json for the few values only it has.
"""
from __future__ import annotations

import functools
import json

from .kit import KitError, kit_file

_SOURCES = (
    ("klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json"),
    ("klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json"),
)


@functools.cache
def _table() -> dict[str, object]:
    merged: dict[str, object] = {}
    for parts in reversed(_SOURCES):  # the deck's table wins
        data = json.loads(kit_file(*parts).read_text())
        merged.update(data.get("drc_rules") or data.get("techParams") or {})
    return merged


def rule(name: str) -> float:
    """A numeric rule in um (areas in um^2, as the manual gives them)."""
    try:
        value = _table()[name]
    except KeyError:
        raise KitError(f"unknown design rule {name!r} in the kit's rule tables") from None
    return float(value)


def grid() -> float:
    return rule("grid")


def snap(x: float, up: bool = False) -> float:
    """Round to the manufacturing grid (up when a minimum must still be met)."""
    import math

    g = grid()
    n = math.ceil(x / g - 1e-9) if up else round(x / g)
    return round(n * g, 6)
