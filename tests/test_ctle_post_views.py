"""The sign-off's schematic view takes its offset Monte Carlo from the schematic spec run only
when that run used the same parameters, N and seed."""
import json

from drill.blocks.ctle import benches, design, report
from drill.blocks.ctle.layout import post


def _write(path, params, n, seed):
    path.parent.mkdir(parents=True, exist_ok=True)
    mc = {"n": n, "seed": seed, "sigma_raw_mv": 1.9, "sigma_trim_mv": 0.25}
    path.write_text(json.dumps({"params": params, "mc": {benches.TYPICAL.name: mc}}))


def test_schematic_mc_read_only_when_it_matches(tmp_path, monkeypatch):
    monkeypatch.setenv("DRILL_BUILD", str(tmp_path))
    p = design.load()
    path = report.results_path("short")
    assert str(path).startswith(str(tmp_path))
    assert post.schematic_mc(p, "short", 1) == {}                 # no spec run yet
    _write(path, p, post.MC_N["short"], 1)
    got = post.schematic_mc(p, "short", 1)
    assert got[benches.TYPICAL.name]["sigma_trim_mv"] == 0.25
    assert post.schematic_mc(p, "short", 2) == {}                 # another seed
    assert post.schematic_mc(p, "full", 1) == {}                  # another N (no full run)
    other = json.loads(json.dumps(p))
    other["supply_v"] = p["supply_v"] + 0.1
    _write(path, other, post.MC_N["short"], 1)
    assert post.schematic_mc(p, "short", 1) == {}                 # other parameters
    path.write_text("{not json")
    assert post.schematic_mc(p, "short", 1) == {}
