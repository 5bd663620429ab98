"""BBPD benches in their short form (CI): every bench runs at typical and two extreme
corners with a fixed-seed sampler Monte Carlo; each figure is held against spec.json and
the open-figures list; a planted latch fault fails the spec check."""
import json
import subprocess
import sys

import numpy as np

import bbpd_faults
from drill.blocks.bbpd import design, mc, report, spec
from drill.signoff.openfigs import hold

MC_N, SEED = 6, 11
EXTREMES = [c.name for c in report.SHORT_CORNERS[1:]]


def test_short_form_spec_held_against_open_figures(out, monkeypatch):
    monkeypatch.setenv("DRILL_BUILD", str(out))
    res = report.collect(design.load(), "short", mc_n=MC_N, seed=SEED, progress=False)
    lines = spec.check(res, EXTREMES)
    assert {ln.row["id"] for ln in lines} == set(spec.STATEMENT_ROWS)
    for ln in lines:                    # seen at typical and both extremes (MC: typical)
        if ln.worst_corner != "estimate":
            assert ln.typical is not None, ln.check["metric"]
            if not ln.check["metric"].startswith(("sigma_", "lock_3sigma")):
                assert len(ln.extremes) == 2, ln.check["metric"]
    measured = spec.measured(res, lines)
    assert len(measured) >= 3 * 9
    assert hold("bbpd", measured) == [], "\n".join(hold("bbpd", measured))
    # the PD characteristic: early clock -> dn, late -> up, at every corner run
    for name, c in res["corners"].items():
        pd = np.array(c["pd"]["pd_v"])
        assert pd[0] < 0 < pd[-1], (name, pd)
        assert c["data"]["errors"][0] == 0, name
    assert "pd_jitter" in res["corners"][spec.TYPICAL]
    m = res["mc"][spec.TYPICAL]
    assert m["n"] == MC_N and m["seed"] == SEED and len(m["vos_edge_mv"]) == MC_N
    assert all(np.isfinite(m["vos_data_mv"])) and all(np.isfinite(m["vos_edge_mv"]))
    # the saved results re-check through the command line; it exits 1 while a row fails
    path = report.save(res, out / "results.json")
    cli = subprocess.run([sys.executable, "-m", "drill.cli", "bbpd", "spec", "--results", str(path)],
                         capture_output=True, text=True, timeout=60)
    assert cli.returncode == (1 if spec.failed(lines) else 0), cli.stdout + cli.stderr
    assert "supply 1.2 V" in cli.stdout and "<= 8 mA" in cli.stdout


def test_planted_latch_fault_fails_the_offset_row(out, monkeypatch):
    """A latch device mis-sized (edge sampler tracking transistor at 60 % width): the fixed-
    seed Monte Carlo sees the edge sampler's offset far beyond its limit."""
    monkeypatch.setenv("DRILL_BUILD", str(out))
    p = bbpd_faults.edge_sampler_device_missized(design.load())
    r = mc.run_mc(p, 3, seed=SEED, progress=False)
    res = {"form": "short", "corners": {}, "area_est_mm2": 0.0,
           "mc": {spec.TYPICAL: r.metrics() | {"lock_3sigma_ui": 0.0}}}
    bad = {ln.check["metric"] for ln in spec.failed(spec.check(res, []))}
    assert "sigma_edge_mv" in bad, r.sigma_edge_mv
    assert "sigma_data_mv" not in bad, r.sigma_data_mv          # the data sampler is intact
    f = out / "bad.json"
    f.write_text(json.dumps(res))
    cli = subprocess.run([sys.executable, "-m", "drill.cli", "bbpd", "spec", "--results", str(f)],
                         capture_output=True, text=True, timeout=60)
    assert cli.returncode == 1 and "FAIL" in cli.stdout
