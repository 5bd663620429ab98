"""Sub-commands every block has in the same form (`drill <block> spec|datasheet|views`) and
its corner arguments, written once for the CTLE, the CML driver and the phase detector."""
from __future__ import annotations

import argparse
import importlib
from pathlib import Path


def corner_args(p, cap: bool = True) -> None:
    p.add_argument("--corner", default="tt", help="cornerMOSlv: tt ss ff sf fs")
    p.add_argument("--res", default="typ", help="cornerRES: typ bcs wcs")
    p.add_argument("--cap", default="typ",
                   help="cornerCAP: typ bcs wcs" if cap else argparse.SUPPRESS)
    p.add_argument("--temp", type=float, default=27.0, help="temperature, C (-40..125)")


def corner(a):
    from ..errors import DrillError
    from ..sim.ngspice import Corner
    if not -40.0 <= a.temp <= 125.0:
        raise DrillError(f"TEMP must be within -40..125 C, got {a.temp:g}")
    return Corner(a.corner, a.res, a.cap, a.temp)


def spec_parser(cs, mc_n: int):
    """`spec`: the block's figures against its table; the caller adds its own options and func."""
    s = cs.add_parser("spec", help="hold measured figures against the spec table")
    s.add_argument("--form", choices=("short", "full"), default="full")
    s.add_argument("--mc-n", type=int, default=mc_n)
    s.add_argument("--seed", type=int, default=1)
    s.add_argument("--results", type=Path, help="check a saved results file instead of running")
    return s


def datasheet_and_views(cs, block: str) -> None:
    """`datasheet` (from the block's saved full results) and `views` (netlists, xschem)."""
    d = cs.add_parser("datasheet", help="generate the datasheet from saved full results")
    d.add_argument("--results", type=Path, help=f"default: build/{block}/results_full.json")
    d.add_argument("-o", "--out", type=Path, help="default: the block's datasheet/ folder")
    d.set_defaults(func=lambda a: _datasheet(block, a))
    v = cs.add_parser("views", help="write netlists (sim, CDL) and the xschem symbol/schematic")
    v.add_argument("-o", "--out", type=Path, help="default: the block's views/ folder")
    v.set_defaults(func=lambda a: _views(block, a))


def _datasheet(block: str, a) -> int:
    datasheet = importlib.import_module(f"drill.blocks.{block}.datasheet")
    report = importlib.import_module(f"drill.blocks.{block}.report")
    out = datasheet.write(report.load_results(a.results or report.results_path("full")), a.out)
    print(f"datasheet written: {out}")
    return 0


def _views(block: str, a) -> int:
    views = importlib.import_module(f"drill.blocks.{block}.views")
    for path in views.write_all(a.out):
        print(f"wrote {path}")
    return 0
