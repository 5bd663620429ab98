"""What a cell brings to sign-off: its views, its own rules, its benches and their limits.

A block describes each cell once as a `Cell`; `drill.signoff.flow.Flow` takes it through
kit DRC, LVS, own rules, extraction and the post-layout benches.
"""
from __future__ import annotations

import operator
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import TYPE_CHECKING, Callable

from ..errors import DrillError

if TYPE_CHECKING:       # the runner hands itself to benches
    from .flow import Flow

_OPS = {"<=": operator.le, ">=": operator.ge, "<": operator.lt, ">": operator.gt,
        "==": operator.eq}


@dataclass(frozen=True)
class Spec:
    """One spec row: `figure` (a key of its bench's result) against `limit`, e.g. "<= 0.5".

    `corner` names the row on the open-figures list; None means the cell's own name
    (several cells of one block then keep distinct rows)."""
    figure: str
    limit: str
    corner: str | None = None

    def __post_init__(self):
        if not re.fullmatch(r"(<=|>=|<|>|==)\s*[-+0-9.eE]+", self.limit.strip()):
            raise DrillError(f"spec {self.figure}: limit {self.limit!r} is not '<op> number'")

    def passed(self, value: float) -> bool:
        op, num = re.fullmatch(r"(<=|>=|<|>|==)\s*(\S+)", self.limit.strip()).groups()
        return value == value and _OPS[op](value, float(num))     # NaN never passes


@dataclass(frozen=True)
class Bench:
    """A post-layout bench: `run(flow, cell)` returns plain numbers by figure name; it gets
    the extraction through `flow.extract(cell)` (shared, computed once per cell content)."""
    name: str
    run: Callable[["Flow", "Cell"], dict[str, float]]
    specs: tuple[Spec, ...] = ()


@dataclass(frozen=True)
class PexOptions:
    blackbox: bool = True           # MIM kept as the kit's cap_cmim
    reduce_tau: str | None = None   # TICER reduction for big blocks, e.g. "0.1p"
    schematic: bool = True          # give kpex the LVS netlist (False: kpex's dummy schematic)
    mode: str = "RC"                # "CC": capacitances only (a whole block in minutes)


@dataclass
class Cell:
    """One cell as sign-off sees it.

    name         unique sign-off name (report row, DRC frame, open-figures corner)
    block        the open-figures block this cell's rows belong to ("capbank", "prims", "ctle")
    gds, top     the layout and its top cell (kit DRC and own rules run on it)
    lvs_netlist  the CDL LVS compares against (None: no LVS, e.g. an extraction-only cell)
    sim_netlist  the schematic subcircuit the benches put beside the extraction
    ports        the cell's pins; () means the pins of `top` in lvs_netlist
    rules        own-rule set: rules(cell) -> list of violation texts ([] = clean)
    benches      post-layout benches with their spec rows
    lvs_gds      a separate layout for LVS and extraction (e.g. a flat copy), else gds
    probes       internal nets labelled on purpose so the benches can probe them (a latch's
                 output for its regeneration time): the extraction keeps them as ports, and
                 they are not counted as unknown ports
    pex          extraction options
    info         anything the block wants to carry along (the generator's object, ...)
    """
    name: str
    block: str
    gds: Path
    top: str
    lvs_netlist: Path | None = None
    sim_netlist: Path | None = None
    ports: tuple[str, ...] = ()
    rules: Callable[["Cell"], list[str]] | None = None
    benches: tuple[Bench, ...] = ()
    lvs_gds: Path | None = None
    probes: tuple[str, ...] = ()
    pex: PexOptions = PexOptions()
    info: dict = field(default_factory=dict)

    def pins(self) -> list[str]:
        if self.ports:
            return list(self.ports)
        if self.lvs_netlist is None:
            return []
        from ..check.netlist import parse
        subs = parse(Path(self.lvs_netlist).read_text())
        sub = subs.get(self.top.upper())
        if sub is None:
            raise DrillError(f"{self.lvs_netlist} has no .SUBCKT {self.top}")
        return list(sub.pins)

    @property
    def layout_for_lvs(self) -> Path:
        return Path(self.lvs_gds or self.gds)
