"""Every CTLE layout block through the one sign-off flow: kit DRC in one batch, LVS on both
tools, and the planted faults LVS must catch (a device drawn or netlisted at the wrong size)."""
import pytest

from drill.blocks.ctle.layout import bank, core, dac, resistors
from ctle_blocks import drc, lvs

BUILD = {"ctle_pair": core.build_pair, "ctle_bias": core.build_bias,
         "ctle_load": resistors.build_load, "ctle_degen": resistors.build_degen,
         "ctle_dac": dac.build, "ctle_bank": bank.build}


def test_drc_every_block_in_one_batch():
    res = drc([make() for make in BUILD.values()])
    assert set(res) == set(BUILD)
    dirty = {n: c for n, c in res.items() if sum(c.values())}
    assert not dirty, dirty


@pytest.mark.parametrize("name", sorted(BUILD))
def test_lvs_matches_on_both_tools(name):
    r = lvs(BUILD[name]())
    assert r.klayout_ok and r.netgen_ok, r.problems[:5]


@pytest.mark.parametrize("name,fault", [
    ("ctle_pair", "finger_w"),       # one Min1 finger 50 nm wider than the rest
    ("ctle_bias", "finger_w"),       # one tail finger 50 nm wider
    ("ctle_bias", "cdl_w"),          # Mtail2 1 um wider in the CDL only
    ("ctle_degen", "trim_l"),        # one gain-trim half 10 % long
    ("ctle_dac", "dac_unit_w"),      # one DAC unit finger 50 nm wide
    ("ctle_bank", "switch_w"),       # one switch finger 50 nm wider
])
def test_lvs_catches_a_mis_sized_device(name, fault):
    r = lvs(BUILD[name](fault=fault), tag=fault)
    assert not r.ok, (name, fault)
