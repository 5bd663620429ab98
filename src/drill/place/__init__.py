"""Pure common-centroid placement of capacitor ratios (no I/O, no kit, no gdstk)."""
from .common_centroid import place
from .placement import DUMMY, Part, Placement
from .ratios import MAX_SLOTS, CapSpec, decompose, parse_ratios
from .shape import choose_shape, ranked_shapes

__all__ = ["DUMMY", "MAX_SLOTS", "CapSpec", "Part", "Placement", "choose_shape", "decompose",
           "parse_ratios", "place", "ranked_shapes"]
