"""`drill driver ...`: the CML driver's benches, link bench, spec check, datasheet and views."""
from __future__ import annotations

import sys
from pathlib import Path

from .ctle import _corner


def register(sub):
    ap = sub.add_parser("driver", help="CML driver benches, spec check, datasheet")
    cs = ap.add_subparsers(dest="driver_cmd", required=True)

    r = cs.add_parser("run", help="benches at one de-emphasis code and corner, figures printed")
    r.add_argument("--code", type=int, default=0, help="de-emphasis code 0..7")
    _corner_args(r)
    r.set_defaults(func=_run)

    k = cs.add_parser("link", help="driver -> channel -> CTLE: best pair of codes")
    k.add_argument("--ctle", type=Path, help="CTLE netlist (default: its schematic view; "
                   "or build/ctle/signoff/ctle_pex.spice)")
    k.add_argument("--full", action="store_true", help="search every code pair's axis")
    k.add_argument("--driver", type=Path, help="the driver's extracted view (default: its schematic; "
                   "build/cml_driver/signoff/cml_driver_pex.spice)")
    k.set_defaults(func=_link)

    s = cs.add_parser("spec", help="hold measured figures against the spec table")
    s.add_argument("--form", choices=("short", "full"), default="full")
    s.add_argument("--mc-n", type=int, default=100)
    s.add_argument("--seed", type=int, default=1)
    s.add_argument("--results", type=Path, help="check a saved results file instead of running")
    s.add_argument("--params", type=Path, help="parameter file (default: the block's)")
    s.add_argument("--ctle", type=Path, help="CTLE netlist for the link bench")
    s.set_defaults(func=_spec)

    d = cs.add_parser("datasheet", help="generate the datasheet from saved full results")
    d.add_argument("--results", type=Path, help="default: build/cml_driver/results_full.json")
    d.add_argument("-o", "--out", type=Path, help="default: the block's datasheet/ folder")
    d.set_defaults(func=_datasheet)

    so = cs.add_parser("signoff", help="layout: DRC, LVS, own rules, extraction, post-layout benches")
    so.add_argument("--no-post", action="store_true", help="skip extraction and post-layout benches")
    so.add_argument("--commit-report", action="store_true",
                    help="rewrite the committed report and layout picture (blocks/cml_driver/layout/)")
    so.set_defaults(func=_signoff)

    v = cs.add_parser("views", help="write netlists (sim, CDL) and the xschem symbol/schematic")
    v.add_argument("-o", "--out", type=Path, help="default: the block's views/ folder")
    v.set_defaults(func=_views)


def _corner_args(p):
    p.add_argument("--corner", default="tt", help="cornerMOSlv: tt ss ff sf fs")
    p.add_argument("--res", default="typ", help="cornerRES: typ bcs wcs")
    p.add_argument("--cap", default="typ", help=argparse_suppress())
    p.add_argument("--temp", type=float, default=27.0, help="temperature, C (-40..125)")


def argparse_suppress():
    import argparse
    return argparse.SUPPRESS


def _run(a):
    from ..blocks.cml_driver import cli_run
    return cli_run.run(a.code, _corner(a), sys.stdout)


def _link(a):
    from ..blocks.cml_driver import cli_run
    return cli_run.link(a.ctle, a.full, sys.stdout, a.driver)


def _spec(a):
    from ..blocks.cml_driver import cli_run
    return cli_run.spec(a.form, a.mc_n, a.seed, a.results, a.params, a.ctle, sys.stdout)


def _datasheet(a):
    from ..blocks.cml_driver import datasheet, report
    res = report.load_results(a.results or report.results_path("full"))
    print(f"datasheet written: {datasheet.write(res, a.out)}")
    return 0


def _signoff(a):
    from ..blocks.cml_driver.layout import signoff
    return signoff.main((["--no-post"] if a.no_post else []) + (["--commit-report"] if a.commit_report else []))


def _views(a):
    from ..blocks.cml_driver import views
    for path in views.write_all(a.out):
        print(f"wrote {path}")
    return 0
