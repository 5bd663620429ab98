"""`drill ctle ...`: the CTLE's benches, Monte Carlo, spec check, datasheet and views."""
from __future__ import annotations

import sys
from pathlib import Path

from .blockcmd import corner, corner_args, datasheet_and_views, spec_parser


def register(sub):
    ap = sub.add_parser("ctle", help="CTLE benches, Monte Carlo, spec check, datasheet")
    cs = ap.add_subparsers(dest="ctle_cmd", required=True)

    r = cs.add_parser("run", help="benches at one code and corner, figures printed")
    r.add_argument("--code", type=int, default=7, help="peaking code 0..7 (cap bank)")
    r.add_argument("--gain", type=int, default=0, help="gain-trim code 0..7")
    corner_args(r)
    r.set_defaults(func=_run)

    m = cs.add_parser("mc", help="offset Monte Carlo before/after trim")
    m.add_argument("--n", type=int, default=400)
    m.add_argument("--seed", type=int, default=1)
    corner_args(m)
    m.set_defaults(func=_mc)

    s = spec_parser(cs, mc_n=400)
    s.add_argument("--params", type=Path, help="parameter file (default: the block's)")
    s.set_defaults(func=_spec)

    so = cs.add_parser("signoff", help="layout: DRC, LVS, own rules, extraction, post-layout benches")
    so.add_argument("--no-post", action="store_true", help="skip extraction and post-layout benches")
    so.add_argument("--commit-report", action="store_true",
                    help="rewrite the committed report and layout picture (blocks/ctle/layout/)")
    so.add_argument("--form", choices=("short", "full"), default="short",
                    help="post-layout Monte Carlo N=100 (short, CI) or 400 (full)")
    so.set_defaults(func=_signoff)
    datasheet_and_views(cs, "ctle")


def _run(a):
    from ..blocks.ctle import cli_run
    return cli_run.run(a.code, a.gain, corner(a), sys.stdout)


def _mc(a):
    from ..blocks.ctle import cli_run
    return cli_run.mc(a.n, a.seed, corner(a), sys.stdout)


def _spec(a):
    from ..blocks.ctle import cli_run
    return cli_run.spec(a.form, a.mc_n, a.seed, a.results, a.params, sys.stdout)


def _signoff(a):
    from ..blocks.ctle.layout import signoff
    argv = (["--no-post"] if a.no_post else []) + (["--commit-report"] if a.commit_report else []) \
        + ["--form", a.form]
    return signoff.main(argv)
