"""Stage times of the sign-off flow, so the CI budget can be watched (`make bench-signoff`).

    python -m drill.signoff.bench [--sets capbank,prims,ctle] [--jobs 2] [--out build/bench_signoff]
                                  [--register drill.blocks.ctle.signoff_cells]

Runs every named set through every stage with an empty cache (nothing reused from an
earlier run) and prints the wall time of each stage: kit DRC (one batched run over all the
cells of all the sets, as a test session does), LVS, own rules, extraction, post-layout
benches. Run it under `taskset -c 0,1` (make bench-signoff CPUS=0,1) to measure on 2 cores.
"""
from __future__ import annotations

import argparse
import shutil
import sys
import time
from pathlib import Path

from . import registry
from .flow import STAGES, Flow


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m drill.signoff.bench", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--sets", default="capbank,prims")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default="build/bench_signoff")
    ap.add_argument("--register", action="append", default=[], metavar="MODULE",
                    help="a block's module that registers its cells (drill.blocks.ctle.signoff_cells)")
    a = ap.parse_args(argv)
    import importlib
    for mod in a.register:
        importlib.import_module(mod)
    out = Path(a.out).resolve()
    shutil.rmtree(out, ignore_errors=True)
    registry.discover()
    names = [s for s in a.sets.split(",") if s]
    t0 = time.time()
    cells = {n: registry.cells(n, out / "cells") for n in names}
    build = time.time() - t0
    flow = Flow(out / "flow", jobs=a.jobs, cache_dir=out / "cache")     # empty cache
    t = time.time()
    drc = flow.drc([c for cs in cells.values() for c in cs])            # one batch for all
    drc_s = time.time() - t
    rows, reports = [], {}
    for n, cs in cells.items():
        rep = flow.run(cs, tuple(s for s in STAGES if s != "drc"))
        for c in rep.cells:
            c.drc = dict(drc[c.name].counts)
        reports[n] = rep
        rows.append((n, len(cs), rep.seconds))
    head = ["set", "cells", *STAGES[1:], "sum"]
    lines = [f"kit DRC, one batch of {sum(len(c) for c in cells.values())} cells: {drc_s:.1f} s "
             f"(generation of the cells {build:.1f} s, {a.jobs} parallel tool runs)", "",
             "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for n, k, sec in rows:
        lines.append(f"| {n} | {k} | " + " | ".join(f"{sec.get(s, 0):.1f}" for s in STAGES[1:])
                     + f" | {sum(sec.values()):.1f} |")
    lines.append(f"\ntotal {time.time() - t0:.1f} s wall")
    text = "\n".join(lines)
    print(text)
    out.mkdir(parents=True, exist_ok=True)
    (out / "stages.md").write_text(text + "\n")
    bad = [p for rep in reports.values() for p in rep.problems()]
    for p in bad:
        print(f"FAIL {p}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
