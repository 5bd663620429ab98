"""Block-level floorplans: layout blocks with Metal3 escapes (block.py) stacked on one
vertical axis and routed in bands and trunks (stack.py). The CTLE, the CML driver and the
phase detector draw their top levels with it."""
from .block import Block, Escape, draw_escape, em_width, joined, layout_cdl, ports_only
from .stack import (Floorplan, Routing, Tier, block_gap, metal_space, stack, tier_origins,
                    track_width, trunk_width)
