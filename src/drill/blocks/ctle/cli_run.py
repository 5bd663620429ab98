"""What `make ctle`, `make mc` and `make ctle-spec` run and print."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ...errors import DrillError
from ...files import build_dir, write_atomic
from ...sim.ngspice import Corner, run_many
from . import benches, design, eye, mc as mc_mod, report, spec as spec_mod


def _db(x):
    return f"{x:+.2f} dB"


def run(code: int, gain: int, corner: Corner, out) -> int:
    codes = design.Codes(code, gain)          # range checks, one-line errors
    p = design.load()
    gains = list(design.GAIN_CODES)
    ej, bits = eye.eye_job(p, corner, code, gain)
    jobs = [benches.ac_job(p, corner, [code], gains),
            benches.op_job(p, corner, codes),
            benches.psrr_job(p, corner, [code], seed=1, samples=4, gain=gain), ej]
    ac_r, op_r, ps_r, eye_r = run_many(jobs, label="ctle benches")
    ac = benches.parse_ac(ac_r, [code], gains)
    pt = ac[(code, gain)]
    print(f"CTLE at CODE={code} (peaking bank {code}/7), GAIN={gain}, corner {corner.name}, "
          f"supply {p['supply_v']:g} V, iref {p['iref_a'] * 1e6:g} uA, load {p['bench']['cload_f'] * 1e15:g} fF",
          file=out)
    print(f"  DC gain        {_db(pt.dc_db)}", file=out)
    print(f"  peak gain      {_db(pt.peak_db)} at {pt.f_peak / 1e9:.2f} GHz", file=out)
    print(f"  peaking        {pt.peaking_db:.2f} dB", file=out)
    fz = ac_r.get(f"fz_{code}_{gain}")
    if fz:
        print(f"  zero (+1 dB)   {fz / 1e9:.3f} GHz", file=out)
    print("  gain code:     " + "  ".join(f"{g}:{ac[(code, g)].dc_db:+.2f}" for g in gains)
          + "  (DC gain, dB)", file=out)
    print("                 " + "  ".join(f"{g}:{ac[(code, g)].peaking_db:5.2f}" for g in gains)
          + "  (peaking, dB)", file=out)
    print(f"  supply current {op_r['itot'] * 1e3:.3f} mA (incl. iref)", file=out)
    print(f"  output CM      {op_r['vocm']:.3f} V, source node {op_r['vs1']:.3f} V", file=out)
    hr = {k[3:]: v for k, v in op_r.items() if k.startswith("hr_") and k != "hr_swp4"}
    worst = min(hr, key=hr.get)
    print(f"  headroom       min Vds-Vdsat {hr[worst] * 1e3:.0f} mV ({worst}); "
          + ", ".join(f"{k} {v * 1e3:.0f}" for k, v in hr.items()) + " mV", file=out)
    ps = benches.parse_psrr(ps_r, [code])[code]
    print(f"  PSRR (DC)      {ps['psrr_dc_db']:.1f} dB worst of 4 mismatch draws; supply to diff "
          f"out {ps['supply_dc_db']:.1f} dB at DC, {ps['supply_max_db']:.1f} dB max over f", file=out)
    without, with_ = eye.eyes(p, eye_r, bits)
    b = p["bench"]
    print(f"  eye, PRBS7 {b['data_rate_bps'] / 1e9:g} Gb/s, RC channel {b['channel_loss_db']:g} dB "
          f"at {b['data_rate_bps'] / 2e9:g} GHz:", file=out)
    print(f"    without CTLE height {without.height_v * 1e3:6.1f} mV  width {without.width_ui:.2f} UI", file=out)
    print(f"    with CTLE    height {with_.height_v * 1e3:6.1f} mV  width {with_.width_ui:.2f} UI", file=out)
    return 0


def mc(n: int, seed: int, corner: Corner, out) -> int:
    if n <= 0:
        raise DrillError(f"N must be > 0 Monte Carlo samples, got {n}")
    p = design.load()
    r = mc_mod.run_mc(p, n, seed, corner)
    path = build_dir() / "ctle" / f"mc_{corner.name}_n{n}_s{seed}.json"
    write_atomic(path, r.to_json())
    codes = np.array(r.codes)
    print(f"offset Monte Carlo, {corner.name} (kit mismatch sections), N={n}, seed={seed}", file=out)
    print(f"  untrimmed (OS code {design.os_mid(p)}): sigma (rms about 0) {r.sigma_raw_mv:.3f} mV, "
          f"mean {np.mean(r.vos_raw_mv):+.3f} mV, max |Vos| {np.max(np.abs(r.vos_raw_mv)):.2f} mV", file=out)
    print(f"  trimmed (calibration per sample): sigma (rms about 0) {r.sigma_trim_mv:.3f} mV, "
          f"mean {np.mean(r.vos_trim_mv):+.3f} mV, max |Vos| {np.max(np.abs(r.vos_trim_mv)):.3f} mV", file=out)
    print(f"  picked codes {codes.min()}..{codes.max()} of 0..{len(design.os_codes(p)) - 1}, "
          f"{r.rail_hits} at a DAC end", file=out)
    print(f"  samples: {path}", file=out)
    return 0


def spec(form: str, mc_n: int, seed: int, results_file: Path | None, params_file: Path | None,
         out) -> int:
    if results_file:
        res = report.load_results(results_file)
    else:
        if mc_n <= 0:
            raise DrillError(f"N must be > 0 Monte Carlo samples, got {mc_n}")
        p = design.load(params_file)
        res = report.collect(p, form, mc_n, seed)
        path = report.save(res) if params_file is None else None
        if path:
            print(f"results: {path}", file=out)
    extremes = [c.name for c in report.SHORT_CORNERS[1:]]
    lines = spec_mod.evaluate(res, extremes=extremes)
    mcs = res.get("mc", {})
    if mcs:
        first = next(iter(mcs.values()))
        print(f"CTLE spec check ({res['form']} form, {len(res['corners'])} corners; "
              f"Monte Carlo N={first['n']} seed={first['seed']} at {', '.join(mcs)})", file=out)
    spec_mod.print_table(lines, extremes, out)
    bad = spec_mod.failed(lines)
    later = [ln for ln in lines if ln.status == "LATER"]
    print(f"{len(lines) - len(bad) - len(later)} pass, {len(bad)} fail, {len(later)} measured later",
          file=out)
    return 1 if bad else 0
