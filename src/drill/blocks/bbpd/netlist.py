"""Jinja2 netlists of the phase detector from its parameter set: simulation and LVS (CDL)
forms. Device lines come from the CTLE's devices.j2 (one template for the kit devices)."""
from __future__ import annotations

from pathlib import Path

import jinja2

from ...files import write_atomic
from ..ctle import design as ctle_design
from ..ctle.netlist import _wrap
from . import design

_ENV = jinja2.Environment(
    loader=jinja2.ChoiceLoader([jinja2.FileSystemLoader(design.HERE / "templates"),
                                jinja2.FileSystemLoader(ctle_design.HERE / "templates")]),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(p: dict | None = None, lvs: bool = False, name: str = "bbpd") -> str:
    """The netlist of parameter set p. p["_faults"] = {instance: {w: ..}} overrides one
    instance's sizes: planted faults only, never in params.json."""
    p = p or design.load()
    faults = p.get("_faults", {})

    def faulted(inst, dev):
        return _wrap({**dev, **faults[inst]}) if inst in faults else dev
    ohm = {"load": design.rppd_ohm(**p["load"]), "sampler_load": design.rppd_ohm(**p["sampler_load"]),
           "shift": design.rppd_ohm(**p["shift"])}
    return _ENV.get_template("bbpd.j2").render(p=_wrap(p), lvs=lvs, name=name, faulted=faulted,
                                                pins=design.PINS, ohm=ohm)


def write(folder: Path, p: dict | None = None, lvs: bool = False) -> Path:
    return write_atomic(Path(folder) / ("bbpd.cdl" if lvs else "bbpd.spice"), render(p, lvs))
