"""Geometry primitives: rectangles, labels and via stacks by layer name."""
from .shapes import cut_array, label, rect, via_stack

__all__ = ["cut_array", "label", "rect", "via_stack"]
