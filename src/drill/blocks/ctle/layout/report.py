"""The sign-off verdict and report, from measured results only (limits from spec.json)."""
from __future__ import annotations

import math
from pathlib import Path

from ....files import write_atomic
from ..spec import load_spec

# the spec metrics each corner's post-layout benches measure, and those measured once
CORNER_METRICS = ("current_max_a", "peaking_top_min_db", "f_peak_min_hz", "peaking_step_min_db",
                  "gain_step_min_db", "bank_dnl_max_lsb", "headroom_min_v")
MC_METRICS = ("sigma_raw_mv", "sigma_trim_mv", "trim_rail_hits")
SCALE = {"A": (1e3, "mA"), "Hz": (1e-9, "GHz"), "V": (1e3, "mV")}


def limits() -> dict[str, tuple[str, float, str, str]]:
    """metric -> (op, limit, unit, the statement's figure)."""
    return {c["metric"]: (c["op"], c["limit"], c["unit"], row["statement"])
            for row in load_spec()["rows"] for c in row["checks"]}


def _ok(v: float, op: str, lim: float) -> bool:
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return False
    return v <= lim if op == "<=" else v >= lim


def _margin(v: float, op: str, lim: float) -> float:
    return (v - lim) if op == ">=" else (lim - v)


def post_rows(res: dict) -> list[dict]:
    """One row per (corner, figure): schematic, extracted, limit, margin, pass."""
    lim = limits()
    views = res.get("post")
    if not views:
        return []
    rows = []

    def add(corner, metric, sch, pex, view):
        op, limit, unit, stmt = lim[metric]
        rows.append({"corner": corner, "metric": metric, "statement": stmt, "unit": unit,
                     "sch": sch, "pex": pex, "view": view, "op": op, "limit": limit,
                     "margin": _margin(pex, op, limit), "pass": _ok(pex, op, limit)})
    from .post import signed
    for corner in views["pex"]["corners"]:
        figs = signed(views, corner)
        for m in CORNER_METRICS:
            if m in figs:
                view = "sch" if m == "headroom_min_v" else figs[m][1]
                add(corner, m, views["sch"]["corners"][corner]["metrics"].get(m), figs[m][0], view)
    for corner, c in views["pex"]["mc"].items():
        for m in MC_METRICS:
            add(corner, m, views["sch"]["mc"].get(corner, {}).get(m), c[m], "CC")
    return rows


def rc_rows(res: dict) -> list[str]:
    """What the wiring resistance costs: the AC rows on the CC and the RC view side by side
    at the corners run on both."""
    views = res.get("post") or {}
    rc = views.get("rc", {}).get("corners", {})
    if not rc:
        return []
    lim = limits()
    out = ["| corner | figure | CC view | RC view | RC - CC |", "|---|---|---|---|---|"]
    for corner, c in rc.items():
        cc = views["pex"]["corners"][corner]["metrics"]
        for m in CORNER_METRICS:
            if m in c["metrics"] and m in cc:
                u = lim[m][2]
                out.append(f"| {corner} | {m} | {_fmt(cc[m], u)} | {_fmt(c['metrics'][m], u)} | "
                           f"{_fmt(c['metrics'][m] - cc[m], u)} |")
    return out


def layout_rows(res: dict) -> list[dict]:
    lim = limits()
    rows = []
    op, limit, unit, stmt = lim["area_est_mm2"]
    a = res["layout"]["area_mm2"]
    rows.append({"corner": "layout", "metric": "area_mm2", "statement": stmt, "unit": unit,
                 "pex": a, "op": op, "limit": limit, "margin": _margin(a, op, limit),
                 "pass": _ok(a, op, limit)})
    bank = res.get("rules", {}).get("bank", {})
    for key, metric in (("bank_ratio_error_pct", "bank_ratio_error_pct"),
                        ("bank_code_step_lsb", "bank_dnl_max_lsb")):
        if key in bank:
            op, limit, unit, stmt = lim[metric]
            rows.append({"corner": "bank extraction", "metric": key, "statement": stmt,
                         "unit": unit, "pex": bank[key], "op": op, "limit": limit,
                         "margin": _margin(bank[key], op, limit), "pass": _ok(bank[key], op, limit)})
    return rows


def failures(res: dict) -> list[str]:
    out = []
    if sum(res["drc"].values()):
        out.append(f"DRC: {res['drc']}")
    if not res["lvs"]["match"]:
        out.append(f"LVS: {res['lvs']['problems'][:3]}")
    if res["layout"]["equivalence"]:
        out.append(f"layout netlist differs from the design: {res['layout']['equivalence'][:3]}")
    if res["layout"].get("em"):
        out.append(f"electromigration: {res['layout']['em'][:3]}")
    for name, v in res.get("rules", {}).items():
        if v["violations"]:
            out.append(f"own rules {name}: {v['violations'][:3]}")
    for r in layout_rows(res) + post_rows(res):
        if not r["pass"]:
            out.append(f"{r['corner']} {r['metric']}: {_fmt(r['pex'], r['unit'])} against "
                       f"{r['op']} {_fmt(r['limit'], r['unit'])}")
    return out


def _fmt(v, unit: str) -> str:
    if v is None:
        return "-"
    k, u = SCALE.get(unit, (1.0, unit))
    return f"{v * k:.4g} {u}".strip()


def _table(rows: list[dict], with_sch: bool = True) -> list[str]:
    head = "| corner | statement | figure | " + ("schematic | " if with_sch else "") + \
           "extracted | " + ("view | " if with_sch else "") + "limit | margin | result |"
    out = [head, "|" + "---|" * (head.count("|") - 1)]
    for r in rows:
        u = r["unit"]
        cells = [r["corner"], r["statement"], r["metric"]]
        if with_sch:
            cells.append(_fmt(r.get("sch"), u))
        cells.append(_fmt(r["pex"], u))
        if with_sch:
            cells.append(r.get("view", "CC"))
        cells += [f"{r['op']} {_fmt(r['limit'], u)}", _fmt(r["margin"], u),
                  "pass" if r["pass"] else "FAIL"]
        out.append("| " + " | ".join(cells) + " |")
    return out


def _eye_psrr(res: dict) -> list[str]:
    v = res["post"]
    lines = ["| view | CODE | eye height without CTLE (mV) | with CTLE (mV) | width with CTLE (UI) |",
             "|---|---|---|---|---|"]
    for view in ("sch", "pex"):
        for code, e in v[view]["eye"].items():
            lines.append(f"| {view} | {code} | {e['without']['height_v'] * 1e3:.1f} | "
                         f"{e['with']['height_v'] * 1e3:.1f} | {e['with']['width_ui']:.3f} |")
    lines += ["", "| view | corner | CODE | supply to differential output, DC / worst (dB) | PSRR at DC (dB) |",
              "|---|---|---|---|---|"]
    for view in ("sch", "pex"):
        for corner, per in v[view]["psrr"].items():
            for code, x in per.items():
                lines.append(f"| {view} | {corner} | {code} | {x['supply_dc_db']:.1f} / "
                             f"{x['supply_max_db']:.1f} | {x['psrr_dc_db']:.1f} |")
    return lines


def _parasitics(res: dict) -> list[str]:
    pz = res["parasitics"]
    b = pz["budget"]
    lines = ["| wiring | extracted | budget | within |", "|---|---|---|---|"]
    for k, v in pz["wiring_ff"].items():
        lines.append(f"| {k.replace('_ff', '').replace('_', '-')} (fF) | {v:.1f} | {b[k]:.0f} | "
                     f"{'yes' if v <= b[k] else 'OVER'} |")
    lines += ["", "| bank capacitor (bottom-plate net) | units m | top-plate path (ohm) | "
              "bottom-plate path (ohm) | (top + bottom) x m | budget | within |",
              "|---|---|---|---|---|---|---|"]
    lim = b["bank_path_ohm_x_units"]
    for net, g in pz["bank_path"].items():
        tot = (g["top_ohm"] + g["bottom_ohm"]) * g["m"]
        lines.append(f"| {net} ({g['top_net']}) | {g['m']} | {g['top_ohm']:.1f} | "
                     f"{g['bottom_ohm']:.1f} | {tot:.0f} | {lim:.0f} | {'yes' if tot <= lim else 'OVER'} |")
    if pz.get("resistance"):
        rb = pz["r_budget"]
        names = {"src_bank_ohm": "source net: pair sources to the bank's top plates",
                 "src_degen_ohm": "source net: pair sources to the degeneration",
                 "src_tail_ohm": "source net: pair sources to the tails",
                 "out_load_ohm": "output: pair drains to the loads",
                 "out_pin_ohm": "output: pair drains to the pin",
                 "in_gate_ohm": "input: pin to the pair's gates"}
        lines += ["", "Wiring resistance from the RC view (effective, worst side, each group of "
                  "terminals shorted):", "",
                  "| path | extracted (ohm) | budget (ohm) | within |", "|---|---|---|---|"]
        for k, v in pz["resistance"].items():
            lines.append(f"| {names.get(k, k)} | {v:.1f} | {rb[k]:.0f} | "
                         f"{'yes' if v <= rb[k] else 'OVER'} |")
    return lines


def write_report(res: dict, path: Path | str) -> Path:
    lay = res["layout"]
    lines = ["# CTLE layout sign-off", "",
             "Generated by `make signoff` from measured results; do not edit.", "",
             f"Layout {lay['width_um']:.1f} x {lay['height_um']:.1f} um = {lay['area_mm2']:.4f} mm2 "
             f"(statement: area <= {limits()['area_est_mm2'][1]} mm2).", "",
             "![layout](layout.png)", "",
             "| check | result |", "|---|---|",
             f"| DRC, kit deck (non-final tile) | {sum(res['drc'].values())} errors {res['drc'] or ''} |",
             f"| LVS klayout / netgen | {'match' if res['lvs']['klayout'] else 'MISMATCH'} / "
             f"{'match' if res['lvs']['netgen'] else 'MISMATCH'} |",
             f"| layout netlist = ctle.cdl + dummies/taps | "
             f"{'yes' if not lay['equivalence'] else lay['equivalence'][:3]} |",
             f"| electromigration, top-level routing ({lay['em_pieces']} pieces against the kit's "
             f"current limits) | {len(lay['em'])} violations |"]
    for name, v in res.get("rules", {}).items():
        extra = "".join(f", {k} {v[k]:.3f}" for k in v if k.endswith(("_pct", "_lsb")))
        lines.append(f"| own rules: {name} ({', '.join(v['checked'])}) | "
                     f"{len(v['violations'])} violations{extra} |")
    lines += ["", "## Layout figures", ""] + _table(layout_rows(res), with_sch=False)
    if res.get("post"):
        rc = sorted(res["post"].get("rc", {}).get("corners", {}))
        lines += ["", "## Post-layout figures", "",
                  "Two extracted views of the drawn block (layout/post.py); the column view says "
                  "which one each row comes from. **RC**: kpex 2.5D RC of the whole block "
                  f"(wiring resistance and capacitance, TICER-reduced at {res['post'].get('rc_tau', '-')}, "
                  "MIM kept as cap_cmim, ngspice with KLU; every peaking code at gain codes 0 "
                  "and 7): the current, peaking, peak frequency, peaking step and bank code "
                  f"step at {', '.join(rc) if rc else '(none)'}. **CC**: kpex 2.5D capacitances "
                  "of the whole block with only the bank path's resistance from an RC "
                  "extraction of the bank put back: the other corners' rows, the DC gain steps, "
                  "the offset Monte Carlo, eye and PSRR. **sch**: the headroom row, carried from the schematic view (its "
                  "operating point). Corner = MOS/RES/CAP/temperature; every peaking code at gain "
                  "codes 0 and 7 and every gain code at CODE 7; offset Monte Carlo with the kit's "
                  "mismatch models on the extracted devices, N = "
                  f"{res['post']['pex']['mc'][next(iter(res['post']['pex']['mc']))]['n']}, "
                  "seed 1 (the schematic column of the offset rows is the schematic spec run's, "
                  "make ctle-spec, when it used these parameters, else -).", ""]
        lines += _table(post_rows(res))
        if rc:
            lines += ["", "## What the wiring resistance costs (CC against RC view)", ""] + rc_rows(res)
        lines += ["", "## Eye and PSRR (typical)", ""] + _eye_psrr(res)
        lines += ["", "## Parasitic budget (hand_analysis.md section 11)", ""] + _parasitics(res)
    lines += ["", "Run times (s): " + ", ".join(f"{k} {v}" for k, v in res["seconds"].items()), "",
              "Blocks (bounding boxes, um): " + "; ".join(
                  f"{k} {v[2] - v[0]:.1f} x {v[3] - v[1]:.1f}" for k, v in lay["blocks"].items()), ""]
    bad = failures(res)
    lines += ["Verdict: " + ("PASSED" if not bad else "FAILED: " + "; ".join(bad)), ""]
    return write_atomic(path, "\n".join(lines))


def print_summary(res: dict) -> None:
    for r in layout_rows(res) + post_rows(res):
        print(f"{r['corner']:18s} {r['metric']:22s} sch {_fmt(r.get('sch'), r['unit']):>12s} "
              f"ext {_fmt(r['pex'], r['unit']):>12s} limit {r['op']} {_fmt(r['limit'], r['unit']):>10s} "
              f"margin {_fmt(r['margin'], r['unit']):>10s} {'pass' if r['pass'] else 'FAIL'}")
