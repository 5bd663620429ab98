"""BBPD: parameter set, netlists, views, spec-table logic and the bench reductions; no long
simulation."""
import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from drill.blocks.bbpd import benches, design, netlist, report, spec, views
from drill.blocks.ctle import views as ctle_views
from drill.errors import DrillError
from drill.tech import env, kit_file

ROOT = Path(__file__).resolve().parents[1]
KIT_SUBCKTS = {"sg13_lv_nmos", "rppd"}


def test_params_load_and_validate(tmp_path):
    p = design.load()
    assert design.PINS == "vdd vss dp dn clkp clkn upp upn dnp dnn qp qn iref".split()
    f = tmp_path / "bad.json"
    f.write_text(json.dumps({**p, "track": {**p["track"], "w": 0}}))
    with pytest.raises(DrillError, match="track.w must be > 0"):
        design.load(f)
    f.write_text("{not json")
    with pytest.raises(DrillError, match="cannot read BBPD parameter file"):
        design.load(f)
    with pytest.raises(DrillError, match="no entry"):
        design.mutate(p, "track.wx", 1)


def test_block_is_eight_latches_two_xors_of_kit_devices():
    text = netlist.render()
    head, body = text.split(".subckt", 1)
    assert body.split("\n", 1)[0].split()[1:] == design.PINS
    devices = [ln for ln in body.split(".ends")[0].splitlines()[1:] if ln and not ln.startswith("*")]
    for ln in devices:
        assert ln.startswith("X") and ln.split()[5 if "sg13" in ln else 4] in KIT_SUBCKTS, ln
    names = [ln.split()[0][1:] for ln in devices]
    for latch in design.LATCHES:       # tail, clock pair, tracking pair, cross pair, two loads
        assert sorted(n for n in names if n.startswith(latch + "_")) == sorted(
            f"{latch}_{d}" for d in ("tl", "ck1", "ck2", "tr1", "tr2", "cx1", "cx2", "rl1", "rl2"))
    for x in design.XORS:
        assert len([n for n in names if n.startswith(x + "_")]) == 9
    # every tail mirrors the reference diode on iref
    tails = [ln for ln in devices if re.match(r"X\w+_tl ", ln)]
    assert len(tails) == 10 and all(ln.split()[2] == "iref" for ln in tails)
    # the samplers see the line, nothing else does
    on_line = {ln.split()[0][1:] for ln in devices if re.search(r" (dp|dn) ", ln)}
    assert on_line == {"d1m_tr1", "d1m_tr2", "e1m_tr1", "e1m_tr2"}


def test_planted_fault_changes_one_device_only():
    p = design.load()
    q = design.with_fault(p, "e1m_tr1", **{**p["sampler_track"], "w": 12.0})
    a, b = netlist.render(p).splitlines(), netlist.render(q).splitlines()
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(diff) == 1 and diff[0][1].startswith("Xe1m_tr1 ") and "w=12u" in diff[0][1]
    assert "_faults" not in design.load()


def test_committed_views_are_rendered_from_params():
    p = design.load()
    for name, text in (("bbpd.spice", netlist.render(p)), ("bbpd.cdl", netlist.render(p, lvs=True)),
                       ("bbpd.sym", views.symbol(p)), ("bbpd.sch", views.schematic(p))):
        assert (views.VIEW_DIR / name).read_text() == text, f"{name} stale: run make bbpd-views"


def _xschem(sch: Path, out: Path, lvs: bool) -> str:
    tcl = ["--tcl", "set lvs_netlist 1; set top_is_subckt 1"] if lvs else []
    p = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile",
                        str(kit_file("xschem", "xschemrc")), *tcl, "-o", str(out), "-N", "n.spice",
                        str(sch)], env=env(), cwd=out, capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    return (out / "n.spice").read_text()


def test_xschem_schematic_equals_the_cdl(out):
    got = _xschem(views.VIEW_DIR / "bbpd.sch", out, lvs=True)
    cdl = netlist.render(lvs=True)
    assert ctle_views.normalise_cdl(got) == ctle_views.normalise_cdl(cdl)
    wrong = netlist.render(design.mutate(design.load(), "cross.w", 7.0), lvs=True)
    assert ctle_views.normalise_cdl(got) != ctle_views.normalise_cdl(wrong)


def test_xschem_symbol_pin_order(out):
    (out / "bbpd.sym").write_text((views.VIEW_DIR / "bbpd.sym").read_text())
    pins = design.PINS
    left = [n for n in pins if n in views.LEFT]
    right = [n for n in pins if n not in left]
    sch = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "C {bbpd.sym} 0 0 0 0 {name=x1}"]
    for i, n in enumerate(pins):
        x, y = (-100, 20 * left.index(n)) if n in left else (100, 20 * right.index(n))
        sch.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{i} lab=net_{n}}}")
    (out / "top.sch").write_text("\n".join(sch) + "\n")
    got = re.sub(r"\n\+", " ", _xschem(out / "top.sch", out, lvs=False))
    line = next(ln for ln in got.splitlines() if ln.lower().startswith("x1 "))
    assert line.split()[1:-1] == [f"net_{n}" for n in pins]


def test_spec_table_keeps_every_row(tmp_path):
    s = spec.load_spec()
    assert [r["id"] for r in s["rows"]] == list(spec.STATEMENT_ROWS)
    s2 = json.loads(spec.SPEC_FILE.read_text())
    s2["rows"] = [r for r in s2["rows"] if r["id"] != "offset"]
    f = tmp_path / "s.json"
    f.write_text(json.dumps(s2))
    with pytest.raises(DrillError, match="drops statement rows: offset"):
        spec.load_spec(f)
    s2 = json.loads(spec.SPEC_FILE.read_text())
    s2["rows"][0]["revised"] = True
    f.write_text(json.dumps(s2))
    with pytest.raises(DrillError, match="written reason"):
        spec.load_spec(f)


GOOD = {"q_swing_min_v": 0.5, "data_errors": 0, "tau_ps": 20.0, "meta_window_ui": 0.02,
        "sensitivity_mv": 5.0, "pd_reversal_max": 0.0, "lock_err_max_ui": 0.01, "current_max_a": 6e-3}


def _fake(**bad_metrics):
    return {"form": "short", "area_est_mm2": 0.004,
            "corners": {spec.TYPICAL: {"metrics": GOOD}, "ss_wcs_typ_125C": {"metrics": {**GOOD, **bad_metrics}}},
            "mc": {spec.TYPICAL: {"sigma_data_mv": 3.0, "sigma_edge_mv": 3.0, "lock_3sigma_ui": 0.02}}}


def test_spec_check_fails_on_each_bad_number():
    assert not spec.failed(spec.check(_fake(), []))
    for metric, value in (("q_swing_min_v", 0.1), ("data_errors", 1), ("tau_ps", 56.0),
                          ("meta_window_ui", math.inf), ("sensitivity_mv", math.inf),
                          ("pd_reversal_max", 1.0), ("lock_err_max_ui", 0.06),
                          ("current_max_a", 8.1e-3), ("tau_ps", math.nan)):
        bad = spec.failed(spec.check(_fake(**{metric: value}), []))
        assert [ln.check["metric"] for ln in bad] == [metric], metric
    r = _fake()
    r["mc"][spec.TYPICAL]["sigma_edge_mv"] = 5.2
    assert [ln.check["metric"] for ln in spec.failed(spec.check(r, []))] == ["sigma_edge_mv"]
    r["area_est_mm2"] = 0.011
    assert "area_est_mm2" in [ln.check["metric"] for ln in spec.failed(spec.check(r, []))]


def test_pd_reversal_sees_a_non_monotonic_characteristic():
    phi = [-0.3, -0.15, 0, 0.15, 0.3]
    assert report.pd_reversal(phi, [-0.2, -0.2, -0.19, 0.2, 0.2]) < 0.05
    assert report.pd_reversal(phi, [-0.2, -0.1, -0.2, 0.2, 0.2]) > 0.2           # a dip
    assert report.pd_reversal(phi, [-0.2, 0.2, -0.2, 0.2, 0.2]) == 1.0          # three crossings
    assert report.pd_reversal(phi, [0.2, 0.2, -0.2, -0.2, -0.2]) == 1.0         # falling
    assert report.pd_reversal(phi, [-0.2, -0.2, -0.2, -0.2, -0.2]) == 1.0       # no lock
    assert report.pd_reversal(phi, [-0.2, math.nan, 0, 0.2, 0.2]) == 1.0


def test_decisions_and_sensitivity():
    p = design.load()
    ui = design.ui(p)
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1]
    t = np.linspace(0, len(bits) * ui + 2 * ui, 4000)
    # q follows bit k from its centre (rising edge) on, 30 ps later, +-0.3 V
    k = np.floor((t - p["bench"]["data_rise_ui"] * ui / 2 - ui / 2 - 30e-12) / ui).astype(int)
    vq = np.where(np.array(bits)[np.clip(k, 0, len(bits) - 1)] > 0, 0.3, -0.3)
    assert report.decisions(p, t, vq, bits) == (0, 0.3)
    flipped = list(bits)
    flipped[6] ^= 1
    assert report.decisions(p, t, vq, flipped)[0] == 1
    assert report.sensitivity([0.15, 0.02, 0.01, 0.005], [0, 0, 0, 3]) == 0.01
    assert report.sensitivity([0.15, 0.02, 0.01, 0.005], [0, 2, 0, 0]) == 0.15
    assert report.sensitivity([0.15, 0.02], [1, 0]) == math.inf


def test_tau_fit_recovers_a_known_growth():
    t = np.linspace(0, 100e-12, 500)
    v = 2e-3 * np.exp(t / 25e-12)
    assert benches.fit_tau(t, np.minimum(v, 0.5), 0, 100e-12) == pytest.approx(25e-12, rel=1e-3)
    assert math.isnan(benches.fit_tau(t, 0.001 + 0 * t, 0, 100e-12))   # never grows: NaN


def test_tau_bench_says_why_it_cannot_measure():
    t = np.linspace(0, 100e-12, 500)
    tau, why = benches.tau_why(t, 0.001 + 0 * t, 0, 100e-12)
    assert math.isnan(tau) and "never grows" in why
    tau, why = benches.tau_why(t, 0.05 * np.exp(t / 25e-12), 0, 100e-12)   # 50 mV at the edge
    assert math.isnan(tau) and "already 50 mV" in why
    # a growth that only gets past 3x its edge value as the window closes: too few samples
    tau, why = benches.tau_why(t, 1e-3 * np.exp(t / 25e-12), 0, 28e-12)
    assert math.isnan(tau) and "samples between" in why
    tau, why = benches.tau_why(t, 2e-3 * np.exp(t / 25e-12), 0, 100e-12)
    assert tau == pytest.approx(25e-12, rel=1e-3) and why == ""


def test_tau_fit_stops_at_the_end_of_the_hold_phase():
    """Past t_end (the clock's next transition: the sampler returns to tracking and pulls its
    output back) the samples must not enter the fit."""
    t = np.linspace(0, 100e-12, 500)
    v85 = 2e-3 * np.exp(85e-12 / 25e-12)
    v = np.where(t < 85e-12, 2e-3 * np.exp(t / 25e-12), v85 * np.exp(-(t - 85e-12) / 10e-12))
    assert benches.fit_tau(t, v, 0, 85e-12) == pytest.approx(25e-12, rel=1e-2)
    assert benches.fit_tau(t, v, 0, 100e-12) > 30e-12       # the old window, run into the transition


def test_clock_phase_convention():
    p = design.load()
    ui, b = design.ui(p), p["bench"]
    # phi = 0: the rising 50 % crossing at the centre of bit 0
    t50 = benches.clock_delay(p, 0.0) + b["clk_rise_ui"] * ui / 2
    assert t50 == pytest.approx(ui / 2 + b["data_rise_ui"] * ui / 2)
    assert benches.clock_delay(p, 0.1) - benches.clock_delay(p, 0.0) == pytest.approx(0.1 * ui)
    assert len(benches.all_corners(p)) == 5 * 3 * 3


@pytest.mark.parametrize("args, message", [
    (["bbpd", "CORNER=tx"], "unknown MOS corner 'tx'"),
    (["bbpd", "TEMP=200"], "TEMP must be within -40..125"),
    (["bbpd", "RES=low"], "unknown RES corner 'low'"),
    (["bbpd-mc", "N=0"], "N must be > 0"),
])
def test_make_targets_reject_bad_input(args, message):
    p = subprocess.run(["make", "-s", "--no-print-directory", *args], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    assert p.returncode != 0
    assert message in p.stderr
