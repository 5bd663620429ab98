"""`drill bbpd ...`: the bang-bang phase detector's benches, Monte Carlo, spec check,
datasheet and views."""
from __future__ import annotations

import sys
from pathlib import Path

from .blockcmd import corner, corner_args, datasheet_and_views, spec_parser


def register(sub):
    ap = sub.add_parser("bbpd", help="bang-bang phase detector benches, Monte Carlo, spec check")
    cs = ap.add_subparsers(dest="bbpd_cmd", required=True)
    r = cs.add_parser("run", help="every bench at one corner (short form), figures printed")
    corner_args(r)
    r.set_defaults(func=_run)
    m = cs.add_parser("mc", help="sampler offset Monte Carlo and the lock point's spread")
    m.add_argument("--n", type=int, default=100)
    m.add_argument("--seed", type=int, default=1)
    corner_args(m)
    m.set_defaults(func=_mc)
    s = spec_parser(cs, mc_n=100)
    s.add_argument("--refresh-latch", action="store_true",
                   help="with --results: re-run only the latch bench, update the file, then check")
    s.set_defaults(func=_spec)
    datasheet_and_views(cs, "bbpd")


def _run(a):
    from ..blocks.bbpd import cli_run
    return cli_run.run(corner(a), sys.stdout)


def _mc(a):
    from ..blocks.bbpd import cli_run
    return cli_run.mc(a.n, a.seed, corner(a), sys.stdout)


def _spec(a):
    from ..blocks.bbpd import cli_run
    return cli_run.spec(a.form, a.mc_n, a.seed, a.results, sys.stdout, a.refresh_latch)
