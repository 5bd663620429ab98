"""The CTLE's layout blocks as sign-off cells, for the block tests: each block written once
under its routing band (block.joined: the escapes of a net joined as the top level joins
them, ports labelled), its CDL beside it, and checked through the one sign-off flow
(drill.signoff.Flow: one kit DRC batch, LVS on both tools, results cached by content)."""
from pathlib import Path

from drill.gen.floorplan import Block
from drill.blocks.ctle.layout.signoff import block_cell
from drill.files import build_dir, write_atomic, write_gds_atomic
from drill.signoff import Cell, Flow

FLOW = Flow(build_dir() / "tests" / "ctle_blocks" / "flow", jobs=2)


def write(block: Block, tag: str = "ok") -> tuple[Path, Path]:
    """The block alone (own rules read its cell): GDS and CDL under build/tests/."""
    d = build_dir() / "tests" / "ctle_blocks" / f"{block.name}_{tag}"
    d.mkdir(parents=True, exist_ok=True)
    return (write_gds_atomic(block.lib, d / f"{block.name}.gds"),
            write_atomic(d / f"{block.name}.cdl", block.cdl))


def cell(block: Block, tag: str = "ok") -> Cell:
    """The block under its band as a sign-off cell named <block>_<tag>."""
    d = build_dir() / "tests" / "ctle_blocks" / f"{block.name}_{tag}"
    return block_cell(block, d, name=f"{block.name}_{tag}")


def drc(blocks: list[Block]) -> dict:
    """Kit DRC of every block (one batch): name -> violation counts."""
    cells = [cell(b) for b in blocks]
    return {c.name[: -len("_ok")]: dict(r.counts) for c, r in
            zip(cells, FLOW.drc(cells).values())}


def lvs(block: Block, tag: str = "ok"):
    return FLOW.lvs(cell(block, tag))
