"""CTLE benches in their short form (CI): every bench runs, the spec check passes at typical
and the extreme corners with a fixed-seed Monte Carlo, and planted faults fail it."""
import json
import subprocess
import sys

import numpy as np
import pytest

import ctle_faults
from drill.blocks.ctle import benches, design, mc, report, spec

MC_N, SEED = 12, 11
EXTREMES = [c.name for c in report.SHORT_CORNERS[1:]]


def _ac_only(p, corners):
    res = {"form": "short", "corners": report.run_corners(p, corners, progress=False), "mc": {}}
    return res


def test_short_form_spec_passes(out, monkeypatch):
    """Short form of every bench: AC per code over typical + 4 extreme corners, operating
    point, PSRR, PRBS7 eye, fixed-seed Monte Carlo at typical + 2 extremes."""
    monkeypatch.setenv("DRILL_BUILD", str(out))
    p = design.load()
    res = report.collect(p, "short", mc_n=MC_N, seed=SEED, progress=False)
    lines = spec.evaluate(res, extremes=EXTREMES)
    table = "\n".join(" | ".join(r) for r in spec.table(lines, EXTREMES))
    assert not spec.failed(lines), table
    assert {ln.row["id"] for ln in lines} == set(spec.STATEMENT_ROWS)
    # every check seen at typical and at least two extreme corners
    for ln in lines:
        if ln.status == "PASS" and ln.worst_corner != "estimate":
            assert ln.typical is not None and len(ln.extremes) >= 2, ln.check["metric"]
    # the eye opens with the CTLE; the channel alone leaves a smaller eye
    e = res["eye"]["7"]
    assert e["with"]["height_v"] > 1.5 * e["without"]["height_v"] > 0
    assert e["with"]["width_ui"] > e["without"]["width_ui"]
    # PSRR bench measured per code, finite
    for codes in res["psrr"].values():
        assert all(np.isfinite(v["psrr_dc_db"]) and v["psrr_dc_db"] > 20 for v in codes.values())
    # trim moves the offset: every sample at least 3x smaller after trim, on average
    m = res["mc"][spec.TYPICAL]
    assert m["n"] == MC_N and m["seed"] == SEED
    assert m["sigma_trim_mv"] < m["sigma_raw_mv"] / 3
    # the saved results re-check through the command line (exit 0)
    path = report.save(res, out / "results.json")
    cli = subprocess.run([sys.executable, "-m", "drill.cli", "ctle", "spec", "--results", str(path)],
                         capture_output=True, text=True, timeout=60)
    assert cli.returncode == 0, cli.stdout + cli.stderr
    assert "supply 1.2 V" in cli.stdout and "0.02 mm2" in cli.stdout


def test_code_sweep_visits_every_offset_code():
    """Pass 1's one DC sweep over the codes (code_driven) gives, at each code, the output of
    an operating point with that code on the offset pins (the bench's own sources)."""
    from drill.sim.ngspice import Job, run_many
    p = design.load()
    nb, vdd = p["os_dac"]["bits"], p["supply_v"]
    codes = (0, 5, design.os_mid(p), len(design.os_codes(p)) - 1)
    bench = benches.bench(p, design.Codes(7, design.DEFAULT_GAIN))
    sweep = (mc.code_driven(bench, p, design.os_mid(p)) + benches.CONTROL
             + f"\ndc vcode 0 {len(design.os_codes(p)) - 1} 1\nlet vds = v(outp)-v(outn)\n"
             + "".join(f"let vv = vds[{c}]\necho \"@@ sw{c} $&vv\"\n" for c in codes) + ".endc\n")
    ops = bench + benches.CONTROL + "\n" + "".join(
        "".join(f"alter vos{k} dc={vdd * b:g}\n" for k, b in enumerate(design.bits(c, nb)))
        + f"op\nlet vv = v(outp)-v(outn)\necho \"@@ op{c} $&vv\"\ndestroy all\n" for c in codes) + ".endc\n"
    a, b = run_many([Job("code_sweep", sweep, benches.TYPICAL), Job("code_ops", ops, benches.TYPICAL)],
                    progress=False)
    vals = [a[f"sw{c}"] for c in codes]
    assert len(set(vals)) == len(vals)                       # the codes really differ
    for c in codes:
        assert abs(a[f"sw{c}"] - b[f"op{c}"]) < 1e-6, c


def test_monte_carlo_reproducible_and_chunk_invariant():
    p = design.load()
    a = mc.run_mc(p, 6, seed=5, parts=1, progress=False)
    b = mc.run_mc(p, 6, seed=5, parts=3, progress=False)
    assert a.vos_raw_mv == b.vos_raw_mv and a.codes == b.codes and a.vos_trim_mv == b.vos_trim_mv
    c = mc.run_mc(p, 3, seed=6, parts=1, progress=False)
    assert c.vos_raw_mv != a.vos_raw_mv[:3]


@pytest.mark.parametrize("fault, metrics", [
    ("bank_msb_wrong", {"peaking_step_min_db", "bank_dnl_max_lsb"}),
    ("bank_lsb_wrong", {"bank_dnl_max_lsb"}),
])
def test_planted_bank_fault_fails_the_code_step(fault, metrics):
    p = getattr(ctle_faults, fault)(design.load())
    res = _ac_only(p, [benches.TYPICAL, report.SHORT_CORNERS[1]])
    bad = {ln.check["metric"] for ln in spec.failed(spec.evaluate(res))}
    # only rows the AC benches measure are judged here (no MC in this run)
    assert metrics <= bad, bad
    assert {ln.row["id"] for ln in spec.failed(spec.evaluate(res))
            if ln.check["metric"] in metrics} == {"monotonic"}


def test_planted_input_device_fault_fails_offset(out):
    p = ctle_faults.input_device_missized(design.load())
    assert "w=108u" in benches.bench(p, design.Codes())
    r = mc.run_mc(p, 6, seed=SEED, progress=False)
    res = {"form": "short", "corners": {}, "area_est_mm2": 0.0,
           "mc": {spec.TYPICAL: {"n": r.n, "seed": r.seed, "sigma_raw_mv": r.sigma_raw_mv,
                                 "sigma_trim_mv": r.sigma_trim_mv, "trim_rail_hits": r.rail_hits}}}
    bad = {ln.check["metric"] for ln in spec.failed(spec.evaluate(res))}
    assert "sigma_raw_mv" in bad, r.sigma_raw_mv
    assert bad & {"sigma_trim_mv", "trim_rail_hits"}, (r.sigma_trim_mv, r.codes)
    # the spec command exits non-zero on it
    f = out / "bad.json"
    f.write_text(json.dumps(res))
    cli = subprocess.run([sys.executable, "-m", "drill.cli", "ctle", "spec", "--results", str(f)],
                         capture_output=True, text=True, timeout=60)
    assert cli.returncode == 1 and "FAIL" in cli.stdout
