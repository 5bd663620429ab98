"""Sign-off of capacitor arrays through drill.signoff: kit DRC (one batched run), kit LVS,
own rules, extracted ratios. Each bank is a `Cell` of block "capbank" (`bank_cell`);
the set is registered as `drill signoff capbank`.

    python -m drill.signoff.capbank [--out build/capbank_signoff] [--field] [--md FILE]

runs the banks of issue 3 (the statement's 1.2:5.8:7:7:8, binary 1:2:4 and 1:2:4:8:16:32,
one with R = 1.05) and of issue 11 (R near 1 and 2 at cmim_u1 and cmim_u2), and prints
tables generated from the measurements (ratios, DRC, LVS; placement quality figures),
plus generation time for 64 and 1024 units. `drill capbank --signoff` does one bank.
"""
from __future__ import annotations

import argparse
import math
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..files import write_atomic
from ..gen.capbank.views import drawn_capacitance, drawn_weights, gradient_table, pairwise_errors
from .capbank_bench import lvsdb_of, measure_extracted
from .cell import Bench, Cell, Spec
from .flow import Flow
from .registry import register

LIMIT_PCT = 0.5     # extracted ratio error, statement of work

BANKS = [  # label, ratios, unit, shield
    ("statement 1.2:5.8:7:7:8", [1.2, 5.8, 7, 7, 8], "cmim_u1", False),
    ("binary 3-bit 1:2:4", [1, 2, 4], "cmim_u1", False),
    ("binary 6-bit 1:2:4:8:16:32", [1, 2, 4, 8, 16, 32], "cmim_u1", False),
    ("R = 1.05: 1:1.05", [1, 1.05], "cmim_u3", False),
    ("statement, shield lines on", [1.2, 5.8, 7, 7, 8], "cmim_u1", True),
    # issue 11: R near 1 and near 2 at the two smallest units
    ("1:1.05 at cmim_u1", [1, 1.05], "cmim_u1", False),
    ("1.01:2 at cmim_u1", [1.01, 2], "cmim_u1", False),
    ("1.99:2 at cmim_u1", [1.99, 2], "cmim_u1", False),
    ("1:1.05 at cmim_u2", [1, 1.05], "cmim_u2", False),
    ("1.01:2 at cmim_u2", [1.01, 2], "cmim_u2", False),
    ("1.99:2 at cmim_u2", [1.99, 2], "cmim_u2", False),
]


@dataclass
class BankResult:
    label: str
    name: str
    units: int
    unit: str
    drawn_worst: float
    model: dict | None          # figures of the ratio bench (kit model MIM)
    field: dict | None          # the same with kpex's field-solver MIM
    centroid_worst: float
    rules_ok: bool
    rules_failed: list
    drc: str
    lvs: str
    seconds: float
    gradient: dict | None = None      # views.gradient_table: placement and baselines


def write_bank(bank, folder: Path) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    return bank.write(folder / f"{bank.name}.gds")


def ratio_bench(flow: Flow, cell: Cell, mim: str = "model") -> dict:
    """Extracted capacitances and Error% of one bank (drill.signoff.capbank_bench)."""
    ext = flow.extract(cell, blackbox=mim == "model")
    r = measure_extracted(ext.netlist, lvsdb_of(ext.folder, cell.top), cell.top,
                          cell.info["ratios"], flow.folder(cell, f"bench_{mim}"), mim)
    figs = {"worst_err_pct": r.errors["worst"], "worst_total_err_pct": r.errors_total["worst"],
            "resized": float(r.resized), "resized_short": float(cell.info["nonunits"] - r.resized),
            "pex_s": ext.seconds}
    return figs | {f"c{i + 1}_ff": v for i, v in r.c_tb.items()}


def own_rules(cell: Cell) -> list[str]:
    from ..check.rules_capbank import check_capbank
    c = check_capbank(cell.gds, cell.top)
    return [f"{r.name}: {r.detail}" for r in c.results if not r.ok]


def bank_cell(bank, paths: dict, name: str | None = None, field: bool = False) -> Cell:
    """One written bank as a sign-off cell: LVS on its CDL, the own capbank rules, and the
    extracted-ratio bench against the statement's limit (plus the field-solver cross-check)."""
    ratios = [s.ratio for s in bank.placement.specs]
    benches = [Bench("ratio", ratio_bench, (Spec("worst_err_pct", f"<= {LIMIT_PCT}"),
                                             Spec("resized_short", "== 0")))]
    if field:
        benches.append(Bench("ratio_field", lambda f, c: ratio_bench(f, c, "field"),
                             (Spec("worst_err_pct", f"<= {LIMIT_PCT}", f"{name or bank.name} field"),)))
    return Cell(name or bank.name, "capbank", paths["gds"], bank.name, lvs_netlist=paths["cdl"],
                sim_netlist=paths.get("spice"), rules=own_rules, benches=tuple(benches),
                # the non-unit plates the bench must resize: slots and stubs (the kit extracts
                # them as w = l = 0); a plain rectangle is extracted as drawn
                info={"bank": bank, "paths": paths, "ratios": ratios,
                      "nonunits": sum(1 for it in bank.drawn.items
                                      if it.span == 2 and it.shape.style != "rectangle")})


def _one(label, cell: Cell, rep, seconds) -> BankResult:
    bank = cell.info["bank"]
    ratios = cell.info["ratios"]
    figs = (rep.post or {}).get("figures", {})
    model, fld = figs.get("ratio"), figs.get("ratio_field")
    drawn = pairwise_errors(drawn_capacitance(bank.drawn), dict(enumerate(ratios)))["worst"]
    c = bank.check
    worst = max((math.hypot(x - c.centre[0], y - c.centre[1]) for x, y in c.centroids.values()),
                default=0.0)
    return BankResult(label, bank.name, sum(s.units for s in bank.placement.specs)
                      + sum(1 for s in bank.placement.specs if s.nonunit), bank.unit.name,
                      drawn, model, fld, worst, not rep.rules, rep.rules,
                      "0 errors" if not sum(rep.drc.values()) else f"FAIL {rep.drc}",
                      "match" if rep.lvs["match"] else "FAIL " + "; ".join(rep.lvs["problems"][:2]),
                      bank.seconds, _gradient(bank))


def _gradient(bank) -> dict:
    fr = bank.drawn.frame
    return gradient_table(bank.placement, fr.col_pitch, fr.row_pitch, drawn_weights(bank.drawn))


def quality_table(results: list[BankResult]) -> str:
    """Linear and bowl error (%) and worst correlation of each placement and baseline."""
    names = [r.method for r in results[0].gradient["rows"][:3]]
    head = "| bank | " + " | ".join(f"{n.split(' (')[0]} {f}" for n in names
                                     for f in ("linear %", "bowl %", "rho min")) + \
        " | bowl floor % | worse than a baseline |"
    lines = [head, "|" + "---|" * (2 + 3 * len(names) + 1)]
    for r in results:
        g = r.gradient
        cells = [f"{x.linear:.4f} | {x.bowl:.4f} | {x.rho_min:.4f}" for x in g["rows"][:3]]
        worse = "; ".join(f"FAIL {k}: {', '.join(v)}" for k, v in g["worse"].items() if v) or "no"
        lines.append(f"| {r.label} | " + " | ".join(cells) + f" | {g['floor']:.4f} | {worse} |")
    lines += ["", "Kit-model drawn capacitances under a linear gradient of 1 % per 100 um (worst "
              "direction) and a bowl of the same depth at the array edge, worst pair by the "
              "paper's equation (4); rho min: worst pairwise correlation, unit correlation 0.9 "
              "per pitch. Baselines: row-by-row fill and a spiral dealing units out by distance "
              "from the centre (drill.place.baselines). The bowl floor is the least bowl error "
              "the paper's centroid rules allow (drill.place.metrics.bowl_bound): a baseline "
              "below it is not a bowl figure the placement can meet."]
    return "\n".join(lines)


def table(results: list[BankResult]) -> str:
    head = ("| bank | unit | parts | drawn err % | extracted err % (kit model) | extracted err % "
            "(field-solver MIM) | total-C err % | worst centroid offset (um) | own rules | "
            "DRC | LVS | generation (s) |")
    lines = [head, "|" + "---|" * 12]
    for r in results:
        m = f"{r.model['worst_err_pct']:.4f}" if r.model else "-"
        if r.model:
            m += " pass" if r.model["worst_err_pct"] <= LIMIT_PCT else " FAIL"
        f = f"{r.field['worst_err_pct']:.4f}" if r.field else "-"
        t = f"{r.model['worst_total_err_pct']:.2f}" if r.model else "-"
        rules = "pass" if r.rules_ok else "FAIL " + ",".join(r.rules_failed)
        lines.append(f"| {r.label} | {r.unit} | {r.units} | {r.drawn_worst:.4f} | {m} | {f} | {t} | "
                     f"{r.centroid_worst:.3f} | {rules} | {r.drc} | {r.lvs} | {r.seconds:.3f} |")
    lines.append("")
    lines.append(f"Error%: the paper's equation (4), worst over all capacitor pairs; limit "
                 f"{LIMIT_PCT} % on the extracted value. Extracted C is the charge-transfer "
                 "capacitance T<i> -> B<i> of an ngspice AC bench (1 MHz, others at AC ground) "
                 "on the kpex 2.5D RC extraction; 'total-C' is the whole capacitance seen at T<i> "
                 "(routing to ground included), for information. DRC: the kit's full deck, "
                 "non-final tile (no density).")
    lines.append("")
    lines.append("Kit model: kpex with MIM devices black-boxed, so the kit's cap_cmim model "
                 "(cornerCAP.lib, area + perimeter terms) gives each plate's capacitance; the "
                 "kit's MIM extractor sizes a plate from its edge lengths and returns w=l=0 for "
                 "the slotted and stub plates, so those devices are given the rectangle with the "
                 "area and perimeter of their own extracted geometry (drill.signoff.capbank_bench). "
                 "Field-solver MIM: kpex computes the plates itself from the drawn shapes (no kit "
                 "model, no resizing): an independent cross-check. LVS: the kit's KLayout deck "
                 "extracts non-rectangular plates as w=l=0 and no device for a dummy whose plates "
                 "share VSS; Magic reports the bounding box; the CDL states both (see its "
                 "comments) and the plate areas and perimeters are held by the own rule 'plates'.")
    for r in results:
        if r.model:
            vals = ", ".join(f"C{k[1:-3]}={v:.3f}" for k, v in r.model.items()
                             if k.startswith("c") and k.endswith("_ff"))
            lines.append(f"- {r.label}: extracted (kit model) fF: {vals}")
    return "\n".join(lines)


def signoff(bank, folder: Path, field: bool = True) -> str:
    """DRC, LVS and extracted ratios of one bank; a markdown summary (before it is written
    to its final place, it is written and checked in `folder`)."""
    from ..check.rules_capbank import check_capbank

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    paths = write_bank(bank, folder)
    bank.check = check_capbank(paths["gds"], bank.name)
    cell = bank_cell(bank, paths, field=field)
    report = Flow(folder / "signoff").run([cell])
    return table([_one(bank.name, cell, report.cells[0], report.seconds)])


def generation_time(units: int) -> float:
    """Seconds to place, draw and serialise a bank of `units` unit capacitors."""
    from ..gen.capbank import cc_array

    bits = [2 ** k for k in range(int(math.log2(units)))]
    ratios = bits + [units - sum(bits)] if units > sum(bits) else bits
    t0 = time.perf_counter()
    bank = cc_array(ratios, "cmim_u1")
    bank.place()
    bank.route()
    bank.gds_bytes()
    return time.perf_counter() - t0


def bank_cells(out: Path, field: bool = False) -> list[tuple[str, Cell]]:
    """The banks of BANKS written under out/, as (label, cell)."""
    from ..gen.capbank import cc_array
    from ..check.rules_capbank import check_capbank

    out = Path(out)
    cells = []
    for k, (label, ratios, unit, shield) in enumerate(BANKS):
        bank = cc_array(ratios, unit, name=f"bank{k}")
        bank.place()
        bank.route(shield=shield)
        paths = write_bank(bank, out / bank.name)
        bank.check = check_capbank(paths["gds"], bank.name)
        cells.append((label, bank_cell(bank, paths, field=field)))
    return cells


register("capbank", lambda out: [c for _, c in bank_cells(out)],
         tuple(f"bank{k}" for k in range(len(BANKS))))


def run_banks(out: Path, field: bool, jobs: int = 2) -> str:
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    labelled = bank_cells(out / "cells", field)
    report = Flow(out, jobs=jobs).run([c for _, c in labelled])
    report.write(out, "Capacitor arrays: sign-off")
    results = [_one(label, c, rep, report.seconds) for (label, c), rep in zip(labelled, report.cells)]
    lines = ["# Capacitor arrays: sign-off of the banks of issues 3 and 11", "",
             "Generated by `make capbank-signoff` (python -m drill.signoff.capbank) from "
             "measured results; do not edit.", "", table(results), "",
             "## Placement quality against the baselines", "", quality_table(results), "",
             "| units | generation time (s): place + draw + GDS |", "|---|---|"]
    for n in (64, 1024):
        lines.append(f"| {n} | {generation_time(n):.3f} |")
    for label, c in labelled:
        b, paths = c.info["bank"], c.info["paths"]
        body = paths["report"].read_text().splitlines()[1:]
        lines += ["", f"## {label} ({b.name})"] + [("#" + ln if ln.startswith("##") else ln)
                                                    for ln in body]
    problems = report.problems()
    lines += ["", "## Against the open-figures list", ""]
    lines += [f"- FAIL {p}" for p in problems] or ["nothing open: every figure meets its limit"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m drill.signoff.capbank")
    ap.add_argument("--out", default="build/capbank_signoff")
    ap.add_argument("--field", action="store_true", help="also the field-solver MIM cross-check")
    ap.add_argument("--md", help="also write the summary to this markdown file")
    a = ap.parse_args(argv)
    text = run_banks(Path(a.out), a.field)
    print(text)
    if a.md:
        write_atomic(a.md, text)
    return 0 if "FAIL" not in text else 1


if __name__ == "__main__":
    sys.exit(main())
