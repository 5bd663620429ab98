"""Jinja2 netlists of the CML driver from its one parameter set: simulation and LVS (CDL)
forms. The device lines come from the CTLE's macros (ctle/templates/devices.j2)."""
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


def render(p: dict | None = None, lvs: bool = False, name: str = "cml_driver") -> str:
    """The netlist of parameter set p. p["_faults"] = {instance: {w: ..}} overrides one
    instance's sizes: planted faults and what-ifs only, never in params.json."""
    p = p or design.load()
    faults = p.get("_faults", {})

    def faulted(inst, dev):
        return _wrap({**dev, **faults[inst]}) if inst in faults else dev
    ohm = {k: design.rppd_ohm(**p[s]["load"]) for k, s in (("pm", "pre_main"), ("pp", "pre_post"))}
    ohm["term"] = design.rppd_ohm(**p["term"])
    # one resistor of each latch's load (its `loads` of them in parallel per side)
    ohm["latch"] = {x: design.rppd_ohm(**design.latch(p, x)["load"]) for x in design.LATCHES}
    lat = {x: _wrap(design.latch(p, x)) for x in design.LATCHES}
    return _ENV.get_template("cml_driver.j2").render(p=_wrap(p), lvs=lvs, name=name, faulted=faulted,
                                                      pins=design.PINS, ohm=ohm, lat=lat)


def write(folder: Path, p: dict | None = None, lvs: bool = False) -> Path:
    return write_atomic(Path(folder) / ("cml_driver.cdl" if lvs else "cml_driver.spice"), render(p, lvs))
