"""The contract between a layout block and the top-level stacker (stack.py).

A block is a cell whose every port leaves it as a vertical Metal3 "escape" ending exactly
on the cell's top edge; the router continues each escape upward into the channel above the
row and drops a Via3 onto that net's Metal4 track. So a block must keep, within the Metal3
spacing of its top edge, no Metal3 but its escapes, and draw nothing outside its bbox.

Net names are the block netlist's;
nets internal to one block carry the block's name as a prefix so blocks never collide.
Bulks are as the primitives draw them: nmos bodies on the substrate (sub!) tied by a ptap
ring whose metal is vss (one ptap1 device vss-sub! per ring); pmos bodies on an NWell net
tied by an ntap ring to vdd.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from ...geom import label, rect
from ...tech import em, layer, snap

# Escapes are drawn for 20 % more than their design current (electromigration margin)
EM_MARGIN = 1.2


def em_width(ma: float, floor: float, metal: str = "Metal3") -> float:
    """Width of a line carrying `ma` mA within the kit's current density, at least `floor`."""
    return max(floor, snap(EM_MARGIN * ma / em.jmax_ma_per_um(metal), up=True))


@dataclass
class Escape:
    net: str
    x0: float
    x1: float

    @property
    def width(self) -> float:
        return self.x1 - self.x0


@dataclass
class Block:
    name: str                     # cell name and .SUBCKT name
    lib: gdstk.Library            # holds the cell `name` (and its subcells)
    cdl: str                      # .SUBCKT name <ports> ... .ENDS, every drawn device
    ports: list[str]              # .SUBCKT port order
    escapes: list[Escape] = field(default_factory=list)
    notes: dict = field(default_factory=dict)
    # design DC current (mA) through each port, shared by that port's escapes; ports not
    # named carry signal currents only
    currents: dict[str, float] = field(default_factory=dict)

    @property
    def cell(self) -> gdstk.Cell:
        return next(c for c in self.lib.cells if c.name == self.name)

    @property
    def bbox(self) -> tuple[float, float, float, float]:
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return (x0, y0, x1, y1)

    def check(self) -> list[str]:
        """Contract violations (empty when the block is fit for the router)."""
        out = []
        x0, y0, x1, y1 = self.bbox
        nets = {e.net for e in self.escapes}
        out += [f"{self.name}: port {p} has no escape" for p in self.ports
                if p not in nets and p != "sub!"]
        m3 = layer("Metal3")
        tops = [p for p in self.cell.get_polygons(layer=m3[0], datatype=m3[1])
                if abs(p.bounding_box()[1][1] - y1) < 1e-6]
        for e in self.escapes:
            if not any(abs(p.bounding_box()[0][0] - e.x0) < 1e-6
                       and abs(p.bounding_box()[1][0] - e.x1) < 1e-6 for p in tops):
                out.append(f"{self.name}: escape {e.net} at x={e.x0:.3f} does not reach the top edge")
        return out


def draw_escape(cell: gdstk.Cell, net: str, x0: float, x1: float, y_from: float,
                y_top: float, pin_h: float) -> Escape:
    """A Metal3 escape from y_from to the top edge, with a pin shape and label at its top."""
    rect(cell, "Metal3", x0, y_from, x1, y_top)
    rect(cell, "Metal3", x0, y_top - pin_h, x1, y_top, purpose="pin")
    label(cell, net, (x0 + x1) / 2, y_top - pin_h / 2, "Metal3")
    return Escape(net, x0, x1)


def joined(block: Block, routing=None):
    """The block under a top cell whose one routing band joins the escapes of each net and
    labels the ports (as the CTLE's top level does): what a block-level LVS or extraction
    checks, since a net with several escapes is one net only through the band."""
    from .stack import Routing, Tier, stack
    routing = routing or Routing()
    return stack([Tier([block])], [p for p in block.ports if p != "sub!"], {},
                 name=f"{block.name}_joined", routing=routing)


def layout_cdl(blocks: list[Block], ports: list[str], top: str) -> str:
    """Hierarchical reference netlist of a stacked drawing: the blocks' CDL under one top."""
    inst = [f"X{b.name} {' '.join(b.ports)} {b.name}" for b in blocks]
    return ("\n".join(b.cdl for b in blocks) + f"\n.SUBCKT {top} {' '.join(ports)}\n"
            + "\n".join(inst) + "\n.ENDS\n")


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


def ports_only(cell: gdstk.Cell, keep: set[str] | None = None) -> gdstk.Cell:
    """A flattened top keeps only its own pin labels (Metal4, on the channel tracks): the
    blocks' escape labels would name internal nets as ports and, worse, join by name a net
    the channel left open. Other texts (the kit's 'sub!'/'well' tap markers) stay.
    keep: also drop every metal label whose text is not in it (blocks that label their
    internal tracks), keeping those that are (internal nets a bench probes)."""
    m3 = layer("Metal3", "text")
    metal = {layer(m, p) for m in METALS for p in ("text", "pin")}
    for lab in list(cell.labels):
        key = (lab.layer, lab.texttype)
        if keep is None and key == m3 or keep is not None and key in metal and lab.text not in keep:
            cell.remove(lab)
    return cell
