"""What `make bbpd`, `make bbpd-mc` and `make bbpd-spec` run and print."""
from __future__ import annotations

import json
from pathlib import Path

from ...errors import DrillError
from ...files import build_dir, write_atomic
from ...sim.ngspice import Corner
from . import design, mc as mc_mod, report, spec as spec_mod


def run(corner: Corner, out) -> int:
    """Every bench at one corner (short form), figures printed."""
    p = design.load()
    res = report.run_corners(p, [corner], "short")[corner.name]
    m, b = res["metrics"], p["bench"]
    pd = res["pd"]
    print(f"BBPD at {corner.name}: supply {p['supply_v']:g} V, iref {p['iref_a'] * 1e6:g} uA, "
          f"{b['data_rate_bps'] / 1e9:g} Gb/s, clock {b['data_rate_bps'] / 1e9:g} GHz", file=out)
    print(f"  inputs         dp/dn {b['data_cm_v']:g} V common mode, {b['data_swing_vppd'] * 1e3:g} mVppd; "
          f"clkp/clkn {b['clk_cm_v']:g} V, {b['clk_swing_vppd'] * 1e3:g} mVppd", file=out)
    print(f"  supply current {m['current_max_a'] * 1e3:.2f} mA (PRBS7 average, incl. iref)", file=out)
    print(f"  PD (up - dn)   " + "  ".join(f"{x:+.2f}:{v * 1e3:+.0f}" for x, v in zip(pd["phi_ui"], pd["pd_v"]))
          + "  (phase UI: mV)", file=out)
    print(f"  lock point     clock {pd['lock_ui']:+.3f} UI; sampler aperture {res['aperture_ui']:+.3f} UI; "
          f"error {pd['lock_err_ui']:+.3f} UI", file=out)
    print(f"  latch          tau {m['tau_ps']:.1f} ps; 5 mV metastability window "
          f"{m['meta_window_ui']:.3g} UI; full level {res['latch']['vfull_v'] * 1e3:.0f} mV", file=out)
    d = res["data"]
    print("  data errors    " + "  ".join(f"{a * 1e3:g} mV:{e}" for a, e in zip(d["amps_v"], d["errors"]))
          + f"; sensitivity {m['sensitivity_mv']:g} mV; |q| min {m['q_swing_min_v'] * 1e3:.0f} mV", file=out)
    return 0


def mc(n: int, seed: int, corner: Corner, out) -> int:
    if n <= 0:
        raise DrillError(f"N must be > 0 Monte Carlo samples, got {n}")
    r = mc_mod.run_mc(design.load(), n, seed, corner)
    path = write_atomic(build_dir() / "bbpd" / f"mc_{corner.name}_n{n}_s{seed}.json",
                        json.dumps(r.metrics(), indent=1))
    print(f"sampler offset Monte Carlo, {corner.name}, N={n}, seed={seed}", file=out)
    print(f"  data sampler sigma (rms about 0) {r.sigma_data_mv:.2f} mV; edge sampler {r.sigma_edge_mv:.2f} mV",
          file=out)
    print(f"  lock point spread (edge offset / data slope) sigma {r.lock_sigma_ui:.4f} UI", file=out)
    print(f"  samples: {path}", file=out)
    return 0


def spec(form: str, mc_n: int, seed: int, results_file: Path | None, out,
         refresh_latch: bool = False) -> int:
    if refresh_latch and not results_file:
        raise DrillError("--refresh-latch needs --results (a saved results file)")
    if results_file:
        res = report.load_results(results_file)
        if refresh_latch:
            print(f"results: {report.save(report.refresh_latch(res), results_file)}", file=out)
    else:
        if mc_n <= 0:
            raise DrillError(f"N must be > 0 Monte Carlo samples, got {mc_n}")
        res = report.collect(design.load(), form, mc_n, seed)
        print(f"results: {report.save(res)}", file=out)
    extremes = [c.name for c in report.SHORT_CORNERS[1:]]
    lines = spec_mod.check(res, extremes)
    mcs = res.get("mc", {})
    first = next(iter(mcs.values()), {"n": 0, "seed": seed})
    print(f"BBPD spec check ({res['form']} form, {len(res['corners'])} corners; Monte Carlo "
          f"N={first['n']} seed={first['seed']} at {', '.join(mcs) or 'none'})", file=out)
    spec_mod.print_table(lines, extremes, out)
    bad = spec_mod.failed(lines)
    print(f"{len(lines) - len(bad)} pass, {len(bad)} fail", file=out)
    return 1 if bad else 0
