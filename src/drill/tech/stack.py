"""The SG13G2 conducting stack: which cut joins which layers, and the rule names that size it.

Each cut lists the manual's rule names (looked up in rules.py, never copied) for its size,
its space and the enclosure of the layer below and above; the end-of-line enclosure rules
are used on all sides, which is never smaller than the plain enclosure.
"""
from __future__ import annotations

from dataclasses import dataclass

from .rules import rule

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


@dataclass(frozen=True)
class Cut:
    layer: str
    below: str
    above: str
    size_rule: str
    space_rule: str
    below_enc_rule: str
    above_enc_rule: str
    array_space_rule: str | None = None   # wider space in arrays larger than nr x nr
    array_nr_rule: str | None = None

    @property
    def size(self) -> float:
        return rule(self.size_rule)

    @property
    def space(self) -> float:
        return rule(self.space_rule)

    def space_for(self, nx: int, ny: int) -> float:
        if self.array_space_rule and nx > rule(self.array_nr_rule) and ny > rule(self.array_nr_rule):
            return rule(self.array_space_rule)
        return self.space

    @property
    def below_enc(self) -> float:
        return rule(self.below_enc_rule)

    @property
    def above_enc(self) -> float:
        return rule(self.above_enc_rule)


CONT = Cut("Cont", "Activ", "Metal1", "Cnt_a", "Cnt_b", "Cnt_c", "M1_c1", "Cnt_b1", "Cnt_b1_nr")

CUTS = {
    "Via1": Cut("Via1", "Metal1", "Metal2", "V1_a", "V1_b", "V1_c1", "Mn_c1", "V1_b1", "V1_b1_nr"),
    "Via2": Cut("Via2", "Metal2", "Metal3", "Vn_a", "Vn_b", "Vn_c1", "Mn_c1", "Vn_b1", "Vn_b1_nr"),
    "Via3": Cut("Via3", "Metal3", "Metal4", "Vn_a", "Vn_b", "Vn_c1", "Mn_c1", "Vn_b1", "Vn_b1_nr"),
    "Via4": Cut("Via4", "Metal4", "Metal5", "Vn_a", "Vn_b", "Vn_c1", "Mn_c1", "Vn_b1", "Vn_b1_nr"),
    "TopVia1": Cut("TopVia1", "Metal5", "TopMetal1", "TV1_a", "TV1_b", "TV1_c", "TV1_d"),
    "TopVia2": Cut("TopVia2", "TopMetal1", "TopMetal2", "TV2_a", "TV2_b", "TV2_c", "TV2_d"),
}


def cut_between(lower: str, upper: str) -> Cut:
    for cut in CUTS.values():
        if cut.below == lower and cut.above == upper:
            return cut
    raise KeyError(f"no cut joins {lower} and {upper}")


def metals_between(lower: str, upper: str) -> list[str]:
    i, j = METALS.index(lower), METALS.index(upper)
    return list(METALS[min(i, j):max(i, j) + 1])
