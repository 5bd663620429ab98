"""Where everything goes: the array grid with its dummy ring, channels, tracks and buses.

Grid columns (ring included) sit between vertical routing channels of one width; channel k
lies left of column k. Channels alternate: even channels carry top-plate (T) routing, odd
channels bottom-plate (B) routing (paper, III.B). So a column's T channel is on its left
when the column is even and on its right when odd, and a column's contact strips sit low
(even columns) or high (odd columns) in the unit: the two columns facing one channel never
route through the same height, and no strip runs through a unit's centre.
Rows are as far apart as columns: the street between rows is as wide as a channel, so the
unit pitch and the space between bottom plates are the same in x and y (paper, III.A). The
top-plate buses run above the array and the bottom-plate buses below it.
"""
from __future__ import annotations

from dataclasses import dataclass

from ...tech.capunits import UnitCap


@dataclass(frozen=True)
class Frame:
    unit: UnitCap
    core_rows: int
    core_cols: int
    tracks: int           # tracks per channel (all channels equal)
    top_lines: int        # bus lines above the array
    bottom_lines: int     # bus lines below the array

    # ---------------------------------------------------------------- grid
    @property
    def rows(self) -> int:
        return self.core_rows + 2

    @property
    def cols(self) -> int:
        return self.core_cols + 2

    @property
    def channel(self) -> float:
        return self.unit.channel(self.tracks)

    @property
    def col_pitch(self) -> float:
        return round(self.unit.plate + self.channel, 6)

    @property
    def row_pitch(self) -> float:
        return self.col_pitch

    @property
    def street(self) -> float:
        """MIM-to-MIM space between rows (and between columns)."""
        return round(self.channel + 2 * self.unit.enclosure, 6)

    def plate_x0(self, col: int) -> float:
        return round(self.channel + col * self.col_pitch, 6)

    def mim_x0(self, col: int) -> float:
        return round(self.plate_x0(col) + self.unit.enclosure, 6)

    def mim_y0(self, row: int) -> float:
        return round(row * self.row_pitch + self.unit.enclosure, 6)

    def slot_centre(self, row: int, col: int) -> tuple[float, float]:
        w = self.unit.side
        return self.mim_x0(col) + w / 2, self.mim_y0(row) + w / 2

    @property
    def centre(self) -> tuple[float, float]:
        """Centre of the whole unit grid (ring included): the common centroid's target."""
        x0, y0 = self.slot_centre(0, 0)
        x1, y1 = self.slot_centre(self.rows - 1, self.cols - 1)
        return (x0 + x1) / 2, (y0 + y1) / 2

    # ---------------------------------------------------------------- channels
    @staticmethod
    def t_channel(col: int) -> int:
        return col if col % 2 == 0 else col + 1

    @staticmethod
    def b_channel(col: int) -> int:
        return col + 1 if col % 2 == 0 else col

    @staticmethod
    def strip_low(col: int) -> bool:
        """Top-plate strip low in the unit (even columns), else high."""
        return col % 2 == 0

    def channel_x0(self, k: int) -> float:
        return round(k * self.col_pitch, 6)

    def track_x(self, k: int, t: int) -> float:
        u = self.unit
        return round(self.channel_x0(k) + u.channel_margin + (t + 0.5) * u.track_pitch, 6)

    # ---------------------------------------------------------------- buses
    @property
    def array_top(self) -> float:
        return round((self.rows - 1) * self.row_pitch + self.unit.plate, 6)

    @property
    def bus_gap(self) -> float:
        return self.unit.channel_margin

    def top_bus_y(self, j: int) -> float:
        """Centre of top bus line j (0 innermost)."""
        return round(self.array_top + self.bus_gap + (j + 0.5) * self.unit.track_pitch, 6)

    def bottom_bus_y(self, j: int) -> float:
        return round(-self.bus_gap - (j + 0.5) * self.unit.track_pitch, 6)

    @property
    def spine_x(self) -> float:
        """Left spine joining the VSS lines of each bus region (left of channel 0)."""
        return round(-self.unit.channel_margin - self.unit.track_pitch / 2, 6)

    @property
    def right_x(self) -> float:
        return round(self.channel_x0(self.cols) + self.channel, 6)
