"""Jinja2 netlists of the CTLE from its one parameter set: simulation and LVS (CDL) forms."""
from __future__ import annotations

from pathlib import Path

import jinja2

from ...files import write_atomic
from . import design

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(design.HERE / "templates"),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                          trim_blocks=False, lstrip_blocks=False)


class _Obj(dict):
    """Dict with attribute access for templates (p.cap_bank.unit.w)."""
    def __getattr__(self, k):
        try:
            v = self[k]
        except KeyError:
            raise AttributeError(k) from None
        return _wrap(v)


def _wrap(v):
    if isinstance(v, dict):
        return _Obj(v)
    if isinstance(v, list):
        return [_wrap(x) for x in v]
    return v


def render(p: dict | None = None, lvs: bool = False, name: str = "ctle") -> str:
    """The netlist of parameter set p. An entry p["_faults"] = {instance: {w: ..}} overrides
    one instance's sizes: planted faults and what-ifs only, never in params.json."""
    p = p or design.load()
    faults = p.get("_faults", {})

    def faulted(inst, dev):
        return _wrap({**dev, **faults[inst]}) if inst in faults else dev
    ohm = {"rl": design.rppd_ohm(**p["load"]), "rs0": design.rppd_ohm(**p["rs_base"]),
           "half": [design.rppd_ohm(h["w"], h["l"]) for h in p["rs_trim"]["half"]]}
    return _ENV.get_template("ctle.j2").render(p=_wrap(p), lvs=lvs, name=name, faulted=faulted,
                                                pins=design.pins(p), ohm=ohm)


def write(folder: Path, p: dict | None = None, lvs: bool = False) -> Path:
    return write_atomic(Path(folder) / ("ctle.cdl" if lvs else "ctle.spice"), render(p, lvs))
