"""`drill bbpd ...`: the bang-bang phase detector's benches, Monte Carlo, spec check,
datasheet and views."""
from __future__ import annotations

import sys
from pathlib import Path

from .ctle import _corner, _corner_args


def register(sub):
    ap = sub.add_parser("bbpd", help="bang-bang phase detector benches, Monte Carlo, spec check")
    cs = ap.add_subparsers(dest="bbpd_cmd", required=True)
    r = cs.add_parser("run", help="every bench at one corner (short form), figures printed")
    _corner_args(r)
    r.set_defaults(func=_run)
    m = cs.add_parser("mc", help="sampler offset Monte Carlo and the lock point's spread")
    m.add_argument("--n", type=int, default=100)
    m.add_argument("--seed", type=int, default=1)
    _corner_args(m)
    m.set_defaults(func=_mc)
    s = cs.add_parser("spec", help="hold measured figures against the spec table")
    s.add_argument("--form", choices=("short", "full"), default="full")
    s.add_argument("--mc-n", type=int, default=100)
    s.add_argument("--seed", type=int, default=1)
    s.add_argument("--results", type=Path, help="check a saved results file instead of running")
    s.add_argument("--refresh-latch", action="store_true",
                   help="with --results: re-run only the latch bench, update the file, then check")
    s.set_defaults(func=_spec)
    d = cs.add_parser("datasheet", help="generate the datasheet from saved full results")
    d.add_argument("--results", type=Path, help="default: build/bbpd/results_full.json")
    d.add_argument("-o", "--out", type=Path, help="default: the block's datasheet/ folder")
    d.set_defaults(func=_datasheet)
    v = cs.add_parser("views", help="write netlists (sim, CDL) and the xschem symbol/schematic")
    v.add_argument("-o", "--out", type=Path, help="default: the block's views/ folder")
    v.set_defaults(func=_views)
    so = cs.add_parser("signoff", help="layout: DRC, LVS, own rules, extraction, post-layout benches")
    so.add_argument("--no-post", action="store_true", help="skip extraction and post-layout benches")
    so.add_argument("--commit-report", action="store_true",
                    help="rewrite the committed report and layout picture (blocks/bbpd/layout/)")
    so.add_argument("--form", choices=("short", "full"), default="short",
                    help="post-layout Monte Carlo N=6 (short, CI) or 40 (full)")
    so.set_defaults(func=_signoff)


def _run(a):
    from ..blocks.bbpd import cli_run
    return cli_run.run(_corner(a), sys.stdout)


def _mc(a):
    from ..blocks.bbpd import cli_run
    return cli_run.mc(a.n, a.seed, _corner(a), sys.stdout)


def _spec(a):
    from ..blocks.bbpd import cli_run
    return cli_run.spec(a.form, a.mc_n, a.seed, a.results, sys.stdout, a.refresh_latch)


def _datasheet(a):
    from ..blocks.bbpd import datasheet, report
    out = datasheet.write(report.load_results(a.results or report.results_path("full")), a.out)
    print(f"datasheet written: {out}")
    return 0


def _views(a):
    from ..blocks.bbpd import views
    for path in views.write_all(a.out):
        print(f"wrote {path}")
    return 0


def _signoff(a):
    from ..blocks.bbpd.layout import signoff
    argv = (["--no-post"] if a.no_post else []) + (["--commit-report"] if a.commit_report else []) \
        + ["--form", a.form]
    return signoff.main(argv)
