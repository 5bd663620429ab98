"""`drill ctle ...`: the CTLE's benches, Monte Carlo, spec check, datasheet and views."""
from __future__ import annotations

import sys
from pathlib import Path


def register(sub):
    ap = sub.add_parser("ctle", help="CTLE benches, Monte Carlo, spec check, datasheet")
    cs = ap.add_subparsers(dest="ctle_cmd", required=True)

    r = cs.add_parser("run", help="benches at one code and corner, figures printed")
    r.add_argument("--code", type=int, default=7, help="peaking code 0..7 (cap bank)")
    r.add_argument("--gain", type=int, default=0, help="gain-trim code 0..7")
    _corner_args(r)
    r.set_defaults(func=_run)

    m = cs.add_parser("mc", help="offset Monte Carlo before/after trim")
    m.add_argument("--n", type=int, default=400)
    m.add_argument("--seed", type=int, default=1)
    _corner_args(m)
    m.set_defaults(func=_mc)

    s = cs.add_parser("spec", help="hold measured figures against the spec table")
    s.add_argument("--form", choices=("short", "full"), default="full")
    s.add_argument("--mc-n", type=int, default=400)
    s.add_argument("--seed", type=int, default=1)
    s.add_argument("--results", type=Path, help="check a saved results file instead of running")
    s.add_argument("--params", type=Path, help="parameter file (default: the block's)")
    s.set_defaults(func=_spec)

    d = cs.add_parser("datasheet", help="generate the datasheet from saved full results")
    d.add_argument("--results", type=Path, help="default: build/ctle/results_full.json")
    d.add_argument("-o", "--out", type=Path, help="default: the block's datasheet/ folder")
    d.set_defaults(func=_datasheet)

    so = cs.add_parser("signoff", help="layout: DRC, LVS, own rules, extraction, post-layout benches")
    so.add_argument("--no-post", action="store_true", help="skip extraction and post-layout benches")
    so.add_argument("--commit-report", action="store_true",
                    help="rewrite the committed report and layout picture (blocks/ctle/layout/)")
    so.add_argument("--form", choices=("short", "full"), default="short",
                    help="post-layout Monte Carlo N=100 (short, CI) or 400 (full)")
    so.set_defaults(func=_signoff)

    v = cs.add_parser("views", help="write netlists (sim, CDL) and the xschem symbol/schematic")
    v.add_argument("-o", "--out", type=Path, help="default: the block's folder")
    v.set_defaults(func=_views)


def _corner_args(p):
    p.add_argument("--corner", default="tt", help="cornerMOSlv: tt ss ff sf fs")
    p.add_argument("--res", default="typ", help="cornerRES: typ bcs wcs")
    p.add_argument("--cap", default="typ", help="cornerCAP: typ bcs wcs")
    p.add_argument("--temp", type=float, default=27.0, help="temperature, C (-40..125)")


def _corner(a):
    from ..errors import DrillError
    from ..sim.ngspice import Corner
    if not -40.0 <= a.temp <= 125.0:
        raise DrillError(f"TEMP must be within -40..125 C, got {a.temp:g}")
    return Corner(a.corner, a.res, a.cap, a.temp)


def _run(a):
    from ..blocks.ctle import cli_run
    return cli_run.run(a.code, a.gain, _corner(a), sys.stdout)


def _mc(a):
    from ..blocks.ctle import cli_run
    return cli_run.mc(a.n, a.seed, _corner(a), sys.stdout)


def _spec(a):
    from ..blocks.ctle import cli_run
    return cli_run.spec(a.form, a.mc_n, a.seed, a.results, a.params, sys.stdout)


def _datasheet(a):
    from ..blocks.ctle import datasheet, report
    res = report.load_results(a.results or report.results_path("full"))
    out = datasheet.write(res, a.out)
    print(f"datasheet written: {out}")
    return 0


def _signoff(a):
    from ..blocks.ctle.layout import signoff
    argv = (["--no-post"] if a.no_post else []) + (["--commit-report"] if a.commit_report else []) \
        + ["--form", a.form]
    return signoff.main(argv)


def _views(a):
    from ..blocks.ctle import views
    for path in views.write_all(a.out):
        print(f"wrote {path}")
    return 0
