"""`drill capbank`: a common-centroid cap_cmim array for arbitrary ratios."""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import DrillError


def _shape(text: str | None):
    if text is None:
        return None
    m = re.fullmatch(r"\s*(\d+)\s*[xX,]\s*(\d+)\s*", text)
    if not m:
        raise DrillError(f"--shape {text!r}: give rows x columns, e.g. 5x7")
    return int(m.group(1)), int(m.group(2))


def cell_name_for(path: Path) -> str:
    """The top cell is named after the file (the kit's LVS names its database that way)."""
    name = re.sub(r"\W", "_", path.stem) or "capbank"
    return name if not name[0].isdigit() else "_" + name


def _run(a) -> int:
    from ..files import check_writable
    from ..gen.capbank import cc_array
    from ..signoff.capbank import signoff

    out = Path(a.output)
    if out.suffix.lower() != ".gds":
        raise DrillError(f"-o {a.output}: give a .gds file name")
    check_writable(out)
    bank = cc_array(a.ratios, a.unit, _shape(a.shape), a.name or cell_name_for(out))
    bank.place()
    bank.route(shield=a.shield)
    summary = ""
    if a.signoff:
        summary = signoff(bank, out.parent / f"{out.stem}_signoff")
    paths = bank.write(out, signoff=summary)
    for kind, p in paths.items():
        print(f"{kind:>7}: {p}")
    print(f"placement and layout: {bank.seconds:.3f} s, "
          f"{bank.placement.rows}x{bank.placement.cols} core + dummy ring")
    print(bank.check.table())
    if summary:
        print(summary)
    ok = bank.check.ok and (not a.signoff or "FAIL" not in summary)
    return 0 if ok else 1


def register(sub):
    from ..tech.capunits import UNITS

    p = sub.add_parser("capbank", help="common-centroid cap_cmim array for arbitrary ratios "
                                       "(GDS, CDL, spice, xschem symbol, report)")
    p.add_argument("--ratios", required=True,
                   help="comma-separated positive ratios, in units, e.g. 1.2,5.8,7,7,8")
    p.add_argument("--unit", default="cmim_u1", help=f"unit capacitor ({', '.join(UNITS)})")
    p.add_argument("-o", "--output", default="build/capbank.gds", help="output GDS; netlists, "
                   "symbol and report are written beside it")
    p.add_argument("--shape", help="core array rows x columns (default: chosen)")
    p.add_argument("--shield", action="store_true", help="grounded lines between signal routes")
    p.add_argument("--name", help="top cell name (default: the output file's stem)")
    p.add_argument("--signoff", action="store_true",
                   help="also run kit DRC, LVS and the extracted-ratio bench; results in the report")
    p.set_defaults(func=_run)
