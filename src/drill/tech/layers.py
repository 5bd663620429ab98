"""Layer numbers, read from the kit's KLayout layer properties (sg13g2.lyp).

    layer("Metal5")          -> (67, 0)   drawing
    layer("Metal5", "pin")   -> (67, 2)
    layer("Metal5", "text")  -> (67, 25)  label layer read by the LVS deck
"""
from __future__ import annotations

import functools
import xml.etree.ElementTree as ET

from .kit import KitError, kit_file


@functools.cache
def _table() -> dict[tuple[str, str], tuple[int, int]]:
    root = ET.parse(kit_file("klayout", "tech", "sg13g2.lyp")).getroot()
    table: dict[tuple[str, str], tuple[int, int]] = {}
    for props in root.iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source or "." not in name or "/" not in source:
            continue
        layer_name, purpose = name.rsplit(".", 1)
        num, dt = source.split("@")[0].split("/")
        table[(layer_name, purpose)] = (int(num), int(dt))
    return table


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    try:
        return _table()[(name, purpose)]
    except KeyError:
        raise KitError(f"unknown layer {name}.{purpose} in the kit's sg13g2.lyp") from None


def names() -> list[str]:
    return sorted({n for n, _ in _table()})
