"""The one sign-off flow itself: batched kit DRC split per cell, the content-keyed cache,
the report format, the registry and the `drill signoff` command."""
import json
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

import signoff_session as session
from drill.errors import DrillError
from drill.signoff import Cell, Spec, cache, registry
from drill.signoff.openfigs import Row
from drill.signoff.prims import route_case_cell


@pytest.fixture(scope="session", autouse=True)
def _session_drc_in_background():
    session.drc_started()


def test_batched_drc_puts_each_planted_spacing_fault_in_its_own_cell():
    res = session.drc()
    faults = session.SPACING_FAULTS
    for name, (host, _, _, _, deck_rule) in faults.items():
        assert dict(res[name].counts) == {deck_rule: 1}, res[name].table()
        assert res[host].clean, res[host].table()          # the clean original beside it
    others = set(session.all_cells()) - set(faults) - {"cb_bin3_mim_space"}
    assert all(res[n].clean for n in others), [res[n].table() for n in others if not res[n].clean]
    # side by side: each fault was checked in one deck run together with other cells (in a
    # fresh session, all of them; cells unchanged since an earlier run come from the cache)
    for name in [*faults, "cb_bin3_mim_space"]:
        assert sum(r.run_dir == res[name].run_dir for r in res.values()) >= len(faults) + 1
    assert len(res) >= 25


def test_spacing_fault_caught_when_checked_alone(out):
    """The same planted fault through a batch of one: the split is not what finds it."""
    host = session.prims_cells()["pair_stmt"]
    cell = session.plant_spacing(host, "pair_alone_m1space", "Metal1", "M1_a", "M1_b", out)
    res = session.flow().drc([cell])
    assert dict(res["pair_alone_m1space"].counts) == {"M1.b": 1}


def test_cache_key_ignores_gds_dates_but_not_content(out):
    lib = gdstk.Library()
    c = lib.new_cell("T")
    c.add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    import datetime
    lib.write_gds(str(out / "a.gds"), timestamp=datetime.datetime(2001, 1, 1))
    lib.write_gds(str(out / "b.gds"), timestamp=datetime.datetime(2020, 5, 5))
    c.add(gdstk.rectangle((2, 0), (3, 1), layer=8))
    lib.write_gds(str(out / "c.gds"))
    assert (out / "a.gds").read_bytes() != (out / "b.gds").read_bytes()
    assert cache.key(out / "a.gds") == cache.key(out / "b.gds") != cache.key(out / "c.gds")


def test_spec_rows():
    assert Spec("x", "<= 0.5").passed(0.5) and not Spec("x", "< 0.5").passed(0.5)
    assert Spec("x", "> 20").passed(float("inf")) and not Spec("x", "> 20").passed(float("nan"))
    assert Spec("x", "== 0").passed(0.0) and not Spec("x", ">= 2.5").passed(1.6)
    with pytest.raises(DrillError, match="limit"):
        Spec("x", "about 3")


def test_report_format_and_open_figures(out):
    """A clean cell and an LVS fault through one run: the report says which, in markdown and
    json, and the unlisted failure is a problem until a row lists it."""
    good = session.prims_cells()["route_m3"]
    bad = route_case_cell(out, "route_m3", fault="short")
    flow = session.flow()
    rep = flow.run([good, bad], ("drc", "lvs", "rules"))
    md, js = rep.write(out, "test")
    data = json.loads(js.read_text())
    assert [c["name"] for c in data["cells"]] == ["route_m3", "route_m3_short"]
    assert set(data["seconds"]) == {"drc", "lvs", "rules"}
    assert data["cells"][0]["lvs"]["match"] and not data["cells"][1]["lvs"]["match"]
    text = md.read_text()
    assert "| route_m3 | prims | route_m3 | 0 errors | match / match | clean |" in text
    assert "route_m3_short" in text and "FAIL" in text
    probs = rep.problems(rows=[])
    assert len(probs) == 1 and "LVS @ route_m3_short" in probs[0]
    listed = Row("prims", "LVS", "route_m3_short", "match", 1, "planted")
    assert rep.problems(rows=[listed]) == []


def test_registry_names_and_single_cells(tmp_path):
    names = registry.discover()
    assert {"capbank", "prims"} <= set(names)
    (cell,) = registry.cells("rstring_124", tmp_path)
    assert cell.name == "rstring_124" and cell.block == "prims" and cell.benches
    with pytest.raises(DrillError, match="unknown sign-off name 'nosuch'"):
        registry.cells("nosuch", tmp_path)
    with pytest.raises(DrillError, match="letters"):
        registry.register("bad name", lambda out: [])


def test_a_block_registers_its_own_set(tmp_path):
    """What the CTLE and the next blocks do: register a factory; the flow then runs it."""
    host = session.prims_cells()["route_m3"]
    registry.register("demo_block", lambda out: [Cell("demo", "demo_block", host.gds, host.top,
                                                      lvs_netlist=host.lvs_netlist)], ("demo",))
    try:
        (cell,) = registry.cells("demo", tmp_path)
        rep = session.flow().run([cell], ("lvs",))
        assert rep.cells[0].lvs["match"] and rep.problems(rows=[]) == []
    finally:
        registry._SETS.pop("demo_block")
        registry._CELL_NAMES.pop("demo_block")


def _drill(*args, cwd=None):
    return subprocess.run([sys.executable, "-m", "drill.cli", *args], capture_output=True,
                          text=True, cwd=cwd)


def test_cli_lists_and_refuses_bad_names(out):
    r = _drill("signoff", "--list")
    assert r.returncode == 0 and {"capbank", "prims"} <= set(r.stdout.split())
    r = _drill("signoff", "nosuch", "-o", str(out / "x"))
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1
    assert "unknown sign-off name" in r.stderr and not (out / "x" / "report.md").exists()
    r = _drill("signoff", "prims", "--stages", "drc,lvx", "-o", str(out / "y"))
    assert r.returncode == 2 and "lvx" in r.stderr


def test_cli_runs_one_cell(out):
    r = _drill("signoff", "route_m3", "--stages", "drc,lvs,rules", "-o", str(out / "so"))
    assert r.returncode == 0, r.stdout + r.stderr
    data = json.loads((out / "so" / "report.json").read_text())
    (cell,) = data["cells"]
    assert cell["name"] == "route_m3" and cell["drc"] == {} and cell["lvs"]["match"]
    assert Path(out / "so" / "report.md").read_text().startswith("# Sign-off: route_m3")


def test_the_cli_finds_a_block_registration(tmp_path, monkeypatch):
    """A block's drill/blocks/<block>/signoff_cells.py is imported by `drill signoff`."""
    import drill.blocks
    from drill.cli.signoff import discover_blocks
    pkg = tmp_path / "demo_blk"
    pkg.mkdir()
    (pkg / "__init__.py").write_text("")
    (pkg / "signoff_cells.py").write_text(
        "from drill.signoff import register\nregister('demo_blk', lambda out: [])\n")
    monkeypatch.setattr(drill.blocks, "__path__", [*drill.blocks.__path__, str(tmp_path)])
    try:
        assert "demo_blk" in discover_blocks()
        with pytest.raises(DrillError, match="no cells"):
            registry.cells("demo_blk", tmp_path / "out")
    finally:
        registry._SETS.pop("demo_blk", None)
        registry._CELL_NAMES.pop("demo_blk", None)


def test_extra_extracted_ports_count_unless_declared_probes(tmp_path):
    """An extracted port that is neither a pin nor a declared probe is a sign-off failure
    (a label left on an internal net); a probe the benches read is not."""
    from drill.signoff.flow import Extraction, _pex_dict
    cdl = tmp_path / "c.cdl"
    cdl.write_text(".SUBCKT c a b\n.ENDS c\n")
    e = Extraction("c", tmp_path / "c.spice", tmp_path, ["a", "b", "q1", "stray", "sub!"])
    cell = Cell("c", "t", tmp_path / "c.gds", "c", lvs_netlist=cdl, probes=("q1",))
    assert _pex_dict(e, cell)["unknown_ports"] == ["stray"]
    cell.probes = ()
    assert _pex_dict(e, cell)["unknown_ports"] == ["q1", "stray"]
