"""CML driver benches in their short form (CI): swing and de-emphasis per code at typical
and two extreme corners, back-termination, supply current, PRBS7 eyes, the link bench with
the CTLE's schematic view, a fixed-seed mismatch Monte Carlo; every figure held against
spec.json, unmet ones against signoff/open-figures.toml. A planted fault (a post-tap device
mis-sized) must fail the spec check."""
import json
import math
import subprocess
import sys

from drill.blocks.cml_driver import benches, design, report, spec
from drill.blocks.ctle.spec import _ok, per_corner_values
from drill.signoff.openfigs import Measured, hold

MC_N, SEED = 8, 3
EXTREMES = [c.name for c in benches.EXTREMES]
BLOCK = "cml_driver"


def measured(res: dict) -> list[Measured]:
    """Every check's value at every corner (and Monte Carlo) as a Measured figure."""
    out = []
    for row in spec.load_spec()["rows"]:
        for chk in row["checks"]:
            for corner, v in per_corner_values(res, chk["metric"]).items():
                ok = _ok(v, chk["op"], chk["limit"])
                out.append(Measured(chk["metric"], corner, v if v is not None else math.nan, ok))
    return out


def test_short_form_figures_against_the_spec_and_the_open_list(out, monkeypatch):
    monkeypatch.setenv("DRILL_BUILD", str(out))
    p = design.load()
    res = report.collect(p, "short", mc_n=MC_N, seed=SEED, progress=False)
    lines = spec.check(res, EXTREMES)
    # every row judged, every per-corner check seen at typical and both extremes
    assert {ln.row["id"] for ln in lines} == set(spec.STATEMENT_ROWS)
    for ln in lines:
        vals = per_corner_values(res, ln.check["metric"])
        assert vals, ln.check["metric"]
        if ln.check["metric"] in res["corners"][spec.TYPICAL]["metrics"] and \
                ln.check["metric"] in res["corners"][EXTREMES[0]]["metrics"]:
            assert set(EXTREMES) <= set(vals) and spec.TYPICAL in vals
    problems = hold(BLOCK, measured(res))
    assert problems == [], "\n".join(problems)
    # the benches measure what they claim: code 0 swing near 2 Im (Rbt || 50 ohm), de-emphasis
    # rising with the code, the best code opening the channel's eye over code 0
    typ = res["corners"][spec.TYPICAL]["metrics"]
    s = design.summary(p)
    assert 0.8 * s["swing_code0_vppd"] < typ["swing_code0_vppd"] < 1.2 * s["swing_code0_vppd"]
    assert typ["de_db"][7] - typ["de_db"][0] > 6
    e = res["eye"]
    best = str(typ["eye_best_code"])
    assert best != "0" and e[best]["channel"]["height_v"] > e["0"]["channel"]["height_v"]
    assert res["link"]["tried"] and typ["link_height_v"] == res["link"]["eye"]["height_v"]
    m = res["mc"][spec.TYPICAL]
    assert m["n"] == MC_N and m["seed"] == SEED and len(set(m["offset_v"])) == MC_N
    # the saved results re-check through the command line with the same verdict
    path = report.save(res, out / "results.json")
    cli = subprocess.run([sys.executable, "-m", "drill.cli", "driver", "spec", "--results", str(path)],
                         capture_output=True, text=True, timeout=60)
    assert cli.returncode == (1 if spec.failed(lines) else 0), cli.stdout + cli.stderr
    assert "supply current <= 16 mA" in cli.stdout and "21 mA" in cli.stdout


def _de_only(p, corners):
    return {"form": "short", "corners": report.run_corners(p, corners, progress=False), "mc": {}}


def test_planted_fault_tap_device_missized_fails_the_spec(out, monkeypatch):
    """The post tap's largest leg drawn at half its width: de-emphasis falls at the top codes
    and is no longer monotonic; the spec check must say so (the good block passes these
    checks at typical in the short-form test above)."""
    monkeypatch.setenv("DRILL_BUILD", str(out))
    p = design.load()
    bad = dict(p, _faults={"ptail2": {"w": p["unit"]["w"] / 2}})
    half = f"Xptail2 pl2 iref vss vss sg13_lv_nmos w={p['unit']['w'] / 2:g}u"
    assert half in benches.bench(bad, 0, [0, 1]) and half not in benches.bench(p, 0, [0, 1])
    bad_res = _de_only(bad, [benches.TYPICAL])
    failed = {ln.check["metric"] for ln in spec.failed(spec.check(bad_res))}
    assert {"de_top_db", "de_step_min_db"} <= failed, failed
    # and only the de-emphasis row among those this run measured: swing, termination and
    # headroom stay as they were
    assert {ln.row["id"] for ln in spec.failed(spec.check(bad_res))
            if ln.worst_corner != "no measurement"} == {"deemphasis"}
    f = out / "bad.json"
    f.write_text(json.dumps(bad_res, default=float))
    cli = subprocess.run([sys.executable, "-m", "drill.cli", "driver", "spec", "--results", str(f)],
                         capture_output=True, text=True, timeout=60)
    assert cli.returncode == 1 and "FAIL" in cli.stdout
