"""`drill driver ...`: the CML driver's benches, link bench, spec check, datasheet and views."""
from __future__ import annotations

import sys
from pathlib import Path

from .blockcmd import corner, corner_args, datasheet_and_views, spec_parser


def register(sub):
    ap = sub.add_parser("driver", help="CML driver benches, spec check, datasheet")
    cs = ap.add_subparsers(dest="driver_cmd", required=True)

    r = cs.add_parser("run", help="benches at one de-emphasis code and corner, figures printed")
    r.add_argument("--code", type=int, default=0, help="de-emphasis code 0..7")
    corner_args(r, cap=False)
    r.set_defaults(func=_run)

    k = cs.add_parser("link", help="driver -> channel -> CTLE: best pair of codes")
    k.add_argument("--ctle", type=Path, help="CTLE netlist (default: its schematic view; "
                   "or build/ctle/signoff/ctle_pex.spice)")
    k.add_argument("--full", action="store_true", help="search every code pair's axis")
    k.add_argument("--driver", type=Path, help="the driver's extracted view (default: its schematic; "
                   "build/cml_driver/signoff/cml_driver_pex.spice)")
    k.set_defaults(func=_link)

    s = spec_parser(cs, mc_n=100)
    s.add_argument("--params", type=Path, help="parameter file (default: the block's)")
    s.add_argument("--ctle", type=Path, help="CTLE netlist for the link bench")
    s.set_defaults(func=_spec)

    so = cs.add_parser("signoff", help="layout: DRC, LVS, own rules, extraction, post-layout benches")
    so.add_argument("--no-post", action="store_true", help="skip extraction and post-layout benches")
    so.add_argument("--commit-report", action="store_true",
                    help="rewrite the committed report and layout picture (blocks/cml_driver/layout/)")
    so.set_defaults(func=_signoff)

    datasheet_and_views(cs, "cml_driver")


def _run(a):
    from ..blocks.cml_driver import cli_run
    return cli_run.run(a.code, corner(a), sys.stdout)


def _link(a):
    from ..blocks.cml_driver import cli_run
    return cli_run.link(a.ctle, a.full, sys.stdout, a.driver)


def _spec(a):
    from ..blocks.cml_driver import cli_run
    return cli_run.spec(a.form, a.mc_n, a.seed, a.results, a.params, a.ctle, sys.stdout)


def _signoff(a):
    from ..blocks.cml_driver.layout import signoff
    return signoff.main((["--no-post"] if a.no_post else []) + (["--commit-report"] if a.commit_report else []))
