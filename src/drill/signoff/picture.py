"""A small PNG of a layout (the datasheet's layout picture), drawn from the GDS itself."""
from __future__ import annotations

from pathlib import Path

import gdstk

from ..files import write_atomic
from ..tech import layer

# drawn bottom to top; colours follow the usual KLayout look, translucent
LAYERS = [("NWell", "#b0b0ff"), ("Activ", "#40c040"), ("GatPoly", "#d04040"),
          ("Metal1", "#4060ff"), ("Metal2", "#c0a000"), ("Metal3", "#00a0a0"),
          ("Metal4", "#a000a0"), ("Metal5", "#808080"), ("MIM", "#ff8000"),
          ("TopMetal1", "#606000")]


def render(cell: gdstk.Cell, path: Path | str, title: str, width_in: float = 9.0) -> Path:
    import io

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    (x0, y0), (x1, y1) = cell.bounding_box()
    fig, ax = plt.subplots(figsize=(width_in, max(1.5, width_in * (y1 - y0) / (x1 - x0)) + 0.6))
    for name, colour in LAYERS:
        lay, dt = layer(name)
        polys = [p.points for p in cell.get_polygons(layer=lay, datatype=dt)]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                             alpha=0.45, label=name))
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(title, fontsize=9)
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=110)
    plt.close(fig)
    return write_atomic(path, buf.getvalue())
