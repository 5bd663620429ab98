"""The CTLE's parasitic-budget arithmetic and its electromigration check, on small inputs.

The effective-resistance reduction and the bank back-annotation are checked against hand
values on a netlist written here; the EM check against a planted narrow escape.
"""
from pathlib import Path

import pytest

from drill.blocks.ctle.layout import parasitics as pz
from drill.blocks.ctle.layout import signoff
from drill.tech import em

# a bank of two capacitors (1 and 2 units) in kpex's naming: terminals NET.Pk.LAYER
BANK = """\
.SUBCKT bank s1 s2 vss
Rext_1 s1 s1.$1.Metal3 10
Rext_2 s1.$1.Metal3 s1.P0.MIM 20
Rext_3 s1.$1.Metal3 s1.P1.MIM 20
Rext_4 s1.$1.Metal3 s1.P2.MIM 20
Rext_5 \\$7.P0.Metal5 \\$7.$1.Metal2 30
Rext_6 \\$7.$1.Metal2 \\$7.P0.nSD 5
Rext_7 \\$8.P0.Metal5 \\$8.$2.Metal2 40
Rext_8 \\$8.P1.Metal5 \\$8.$2.Metal2 40
Rext_9 \\$8.$2.Metal2 \\$8.P1.nSD 8
X$1 s1.P0.MIM \\$7.P0.Metal5 cap_cmim w=5.5e-06 l=5.5e-06 m=1
X$2 s1.P1.MIM \\$8.P0.Metal5 cap_cmim w=5.5e-06 l=5.5e-06 m=1
X$3 s1.P2.MIM \\$8.P1.Metal5 cap_cmim w=5.5e-06 l=5.5e-06 m=1
X$4 vss.P0.MIM vss.P0.Metal5 cap_cmim w=5.5e-06 l=5.5e-06 m=1
X$5 \\$7.P0.nSD pk0 s2 vss sg13_lv_nmos w=4e-06 l=1.3e-07
X$6 \\$8.P1.nSD pk1 s2 vss sg13_lv_nmos w=4e-06 l=1.3e-07
.ENDS bank
"""


@pytest.fixture
def bank(tmp_path) -> Path:
    p = tmp_path / "bank.spice"
    p.write_text(BANK)
    return p


def test_bank_path_is_the_effective_resistance_of_each_capacitor(bank):
    path = pz.bank_path(bank)
    one, two = path["\\$7"], path["\\$8"]
    assert one["m"] == 1 and two["m"] == 2 and one["top_net"] == "s1"
    assert one["top_ohm"] == pytest.approx(10 + 20)
    assert two["top_ohm"] == pytest.approx(10 + 20 / 2)         # two 20-ohm legs in parallel
    assert one["bottom_ohm"] == pytest.approx(30 + 5)
    assert two["bottom_ohm"] == pytest.approx(40 / 2 + 8)


def test_annotation_puts_m_times_the_capacitor_resistance_on_each_unit(bank):
    by = pz.worst_by_size(pz.bank_path(bank))
    text = pz.annotate(BANK, by)
    rs = {ln.split()[0]: float(ln.split()[3]) for ln in text.splitlines() if ln.startswith("Rb")}
    assert rs["Rbt1"] == pytest.approx(30) and rs["Rbb1"] == pytest.approx(35)
    assert rs["Rbt2"] == pytest.approx(2 * 20) and rs["Rbb2"] == pytest.approx(2 * 28)
    assert "Rbt4" not in rs                           # a dummy (both plates on vss) untouched
    assert "X$2 bt2 bb2 cap_cmim" in text


def test_kit_current_limits_are_read_from_its_process_specification():
    assert em.jmax_ma_per_um("Metal3") > 0 and em.via_ma("Via3") > 0
    assert em.jmax_ma_per_um("TopMetal2") > em.jmax_ma_per_um("Metal5")


def test_em_check_passes_the_design_and_catches_a_narrow_escape():
    assert signoff.build().fp.em_violations() == []
    bad = signoff.build(faults={"pair": "em_narrow"}).fp.em_violations()
    assert any(v.startswith("s1 riser") for v in bad), bad


# one side of the CTLE in kpex RC naming: pair (two fingers) on inp/outn with sources on $10,
# a bank capacitor, the degeneration, a tail and a load on the same wiring networks
SIDE = """\
.SUBCKT ctle inp inn outp outn vdd vss iref
Rs_1 \\$10.P0.nSD \\$10.$1.Metal5 4
Rs_2 \\$10.P1.nSD \\$10.$1.Metal5 4
Rs_3 \\$10.$1.Metal5 \\$10.P0.MIM 6
Rs_4 \\$10.$1.Metal5 \\$10.P2.GatPoly 9
Rs_5 \\$10.$1.Metal5 \\$10.P3.nSD 12
Ro_1 outn.P0.nSD outn.$1.Metal5 2
Ro_2 outn.P1.nSD outn.$1.Metal5 2
Ro_3 outn.$1.Metal5 outn.P0.GatPoly 7
Ro_4 outn.$1.Metal5 outn 3
Ri_1 inp inp.P0.GatPoly 10
Ri_2 inp inp.P1.GatPoly 10
X1 outn.P0.nSD inp.P0.GatPoly \\$10.P0.nSD vss sg13_lv_nmos w=5e-06 l=2.5e-07
X2 \\$10.P1.nSD inp.P1.GatPoly outn.P1.nSD vss sg13_lv_nmos w=5e-06 l=2.5e-07
X3 \\$10.P0.MIM \\$7 cap_cmim w=5.5e-06 l=5.5e-06 m=1
X4 \\$10.P2.GatPoly \\$11 vss rppd w=4e-06 l=6.7e-06 m=1
X5 \\$10.P3.nSD iref vss vss sg13_lv_nmos w=3.75e-06 l=1.5e-06
X6 vdd outn.P0.GatPoly vss rppd w=1e-05 l=6e-06 m=2
X7 outp inn \\$11 vss sg13_lv_nmos w=5e-06 l=2.5e-07
.ENDS ctle
"""


def test_wiring_resistance_of_the_fast_paths_is_the_effective_resistance(tmp_path):
    net = tmp_path / "side.spice"
    net.write_text(SIDE)
    r = pz.resistance(net)
    assert r["src_bank_ohm"] == pytest.approx(4 / 2 + 6)     # two finger legs in parallel
    assert r["src_degen_ohm"] == pytest.approx(2 + 9)
    assert r["src_tail_ohm"] == pytest.approx(2 + 12)
    assert r["out_load_ohm"] == pytest.approx(1 + 7)
    assert r["out_pin_ohm"] == pytest.approx(1 + 3)
    assert r["in_gate_ohm"] == pytest.approx(10 / 2)
    assert set(r) == set(pz.R_BUDGET)
    # planted: the source trunk drawn at a third of its width carries three times the R
    net.write_text(SIDE.replace("\\$10.$1.Metal5 \\$10.P0.MIM 6", "\\$10.$1.Metal5 \\$10.P0.MIM 18"))
    bad = pz.resistance(net)["src_bank_ohm"]
    assert bad == pytest.approx(2 + 18) and bad > pz.R_BUDGET["src_bank_ohm"]
