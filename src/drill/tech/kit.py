"""Where the IHP SG13G2 kit lives and the environment its tools expect.

Every path into the kit is built here, so a moved kit is one edit.
"""
from __future__ import annotations

import os
from pathlib import Path

PDK_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """The process kit or one of its files is missing."""


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / PDK_NAME).is_dir():
        raise KitError(f"process kit {PDK_NAME} not found under PDK_ROOT={root}")
    return root


def kit_dir() -> Path:
    return pdk_root() / PDK_NAME


def libs_tech() -> Path:
    return kit_dir() / "libs.tech"


def kit_file(*parts: str) -> Path:
    """A file inside libs.tech, checked to exist."""
    p = libs_tech().joinpath(*parts)
    if not p.exists():
        raise KitError(f"kit file missing: {p}")
    return p


def env() -> dict[str, str]:
    """Environment for ngspice, klayout, magic and xschem run on this kit.

    The machine's default PDK may be another kit (sky130A), so PDK is forced.
    """
    e = dict(os.environ)
    e["PDK_ROOT"] = str(pdk_root())
    e["PDK"] = PDK_NAME
    e["KLAYOUT_PATH"] = str(libs_tech() / "klayout")
    return e
