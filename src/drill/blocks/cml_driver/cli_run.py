"""What `make driver`, `make driver-spec` and `make driver-datasheet` run and print."""
from __future__ import annotations

from pathlib import Path

from ...errors import DrillError
from ...sim.ngspice import Corner, run_many
from . import benches, design, eye, report, spec as spec_mod


def run(code: int, corner: Corner, out) -> int:
    design.check_code(code)
    p = design.load()
    ej, bits = eye.eye_job(p, corner, code)
    e0, bits0 = eye.eye_job(p, corner, 0, tag="_ref") if code else (None, None)
    jobs = ([benches.term_job(p, corner, code), ej] + ([e0] if e0 else [])
            + [benches.swing_job(p, corner, k) for k in design.CODES])
    res = run_many(jobs, label="driver benches")
    t, res_eye = res[0], res[1:3 if e0 else 2]
    per = {k: benches.swing_metrics(p, r, k) for k, r in zip(design.CODES, res[-8:])}
    m = per[code]
    b = p["bench"]
    print(f"CML driver at CODE={code} (de-emphasis), corner {corner.name}, supply {p['supply_v']:g} V, "
          f"iref {p['iref_a'] * 1e6:g} uA, {b['data_rate_bps'] / 1e9:g} Gb/s", file=out)
    print(f"  far end (50 ohm line, 50 ohm to vdd, {b['cpad_f'] * 1e15:g} fF pads): steady swing "
          f"{m['swing_vppd'] * 1e3:.0f} mVppd, transition swing {m['trans_vppd'] * 1e3:.0f} mVppd", file=out)
    print(f"  de-emphasis    {m['de_db']:.2f} dB (ideal current ratio {design.ideal_de_db(p, code):.2f} dB)",
          file=out)
    print("  per code:      " + "  ".join(f"{k}:{per[k]['de_db']:.2f}" for k in design.CODES) + "  (dB)",
          file=out)
    print(f"  supply current {m['idd_a'] * 1e3:.2f} mA transient mean, {t['itot'] * 1e3:.2f} mA operating "
          "point, incl. iref", file=out)
    print(f"  back-termination {t['zp']:.1f} / {t['zn']:.1f} ohm (outp / outn)", file=out)
    hr = m["headroom"]
    worst = min(hr, key=hr.get)
    print(f"  headroom       min Vds-Vdsat {hr[worst] * 1e3:.0f} mV ({worst}); output CM min "
          f"{m['vcm_min_v']:.3f} V", file=out)
    for label, r, bb in ((f"CODE {code}", res_eye[0], bits),) + ((("CODE 0", res_eye[1], bits0),) if e0 else ()):
        far, ch = eye.eye_of(p, r, bb, "vfar"), eye.eye_of(p, r, bb, "vrx")
        print(f"  PRBS7 eye {label}: far end {far.height_v * 1e3:.0f} mV / {far.width_ui:.2f} UI; after the "
              f"{b['channel_loss_db']:g} dB channel {ch.height_v * 1e3:.0f} mV / {ch.width_ui:.2f} UI", file=out)
    return 0


def link(ctle_netlist: Path | None, full: bool, out, driver: Path | None = None) -> int:
    p = design.load()
    dut = eye.ctle_dut(ctle_netlist)
    codes = list(design.CODES) if full else [0, 7]
    peaks = list(range(8)) if full else [0, 7]
    if driver is not None and not Path(driver).is_file():
        raise DrillError(f"driver netlist not found: {driver}")
    r = eye.pick_pair(p, dut, codes, peaks, start_code=7,
                      dut=Path(driver).read_text() if driver else None)
    print(f"link bench (driver: {driver or 'schematic'}; CTLE: {ctle_netlist or eye.CTLE_SCHEMATIC}): "
          f"best de-emphasis CODE {r['code']}, "
          f"CTLE peaking CODE {r['peak']}: eye {r['eye']['height_v'] * 1e3:.0f} mV / "
          f"{r['eye']['width_ui']:.2f} UI at the CTLE output", file=out)
    for k, e in sorted(r["tried"].items()):
        print(f"  de {k.split('_')[0]} peak {k.split('_')[1]}: {e['height_v'] * 1e3:6.1f} mV "
              f"{e['width_ui']:.2f} UI", file=out)
    return 0


def spec(form: str, mc_n: int, seed: int, results_file: Path | None, params_file: Path | None,
         ctle_netlist: Path | None, out) -> int:
    if results_file:
        res = report.load_results(results_file)
    else:
        if mc_n <= 0:
            raise DrillError(f"N must be > 0 Monte Carlo samples, got {mc_n}")
        p = design.load(params_file)
        res = report.collect(p, form, mc_n, seed, ctle_netlist=ctle_netlist)
        if params_file is None:
            print(f"results: {report.save(res)}", file=out)
    extremes = [c.name for c in benches.EXTREMES]
    lines = spec_mod.check(res, extremes)
    mcs = res.get("mc", {})
    mc_note = ""
    if mcs:
        first = next(iter(mcs.values()))
        mc_note = f"; Monte Carlo N={first['n']} seed={first['seed']} at {', '.join(mcs)}"
    print(f"CML driver spec check ({res['form']} form, {len(res['corners'])} corners{mc_note})", file=out)
    spec_mod.print_table(lines, extremes, out)
    bad = spec_mod.failed(lines)
    print(f"{len(lines) - len(bad)} pass, {len(bad)} fail", file=out)
    return 1 if bad else 0
