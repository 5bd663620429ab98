"""A small runner over ngspice for the kit's models.

    job = Job("ac_tt", body, Corner(mos="ss", res="wcs", cap="wcs", temp=125))
    res = run(job)                  # one deck, in its own folder beside the kit's .spiceinit
    res["gain_dc"]                  # numbers printed by .meas / print / echo lines
    results = run_many(jobs)        # independent decks in parallel across cores, progress shown

Measurements are read from ngspice's stdout: `.meas` results ("name = value [at= x]"),
`print` of scalars ("name = value") and `echo "@@ name value"` lines (for loops).

Mismatch Monte Carlo: ngspice draws new agauss values only on re-parse, so a deck loops
with `setseed N` + `reset` per sample (see mc_loop); `.options seed` re-seeds on every reset
and `set rndseed` does not make runs reproducible (toolchain note, section 1).
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DrillError
from ..files import build_dir
from ..tech import env, kit_file

MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
RES_CORNERS = ("typ", "bcs", "wcs")
CAP_CORNERS = ("typ", "bcs", "wcs")


@dataclass(frozen=True)
class Corner:
    """Model sections of cornerMOSlv/cornerRES/cornerCAP by name, and temperature (C)."""
    mos: str = "tt"
    res: str = "typ"
    cap: str = "typ"
    temp: float = 27.0
    mismatch: bool = False          # the _mismatch sections: per-instance agauss
    hv: bool = False                # also load cornerMOShv

    def __post_init__(self):
        if self.mos not in MOS_CORNERS:
            raise DrillError(f"unknown MOS corner {self.mos!r} (one of {', '.join(MOS_CORNERS)})")
        if self.res not in RES_CORNERS:
            raise DrillError(f"unknown RES corner {self.res!r} (one of {', '.join(RES_CORNERS)})")
        if self.cap not in CAP_CORNERS:
            raise DrillError(f"unknown CAP corner {self.cap!r} (one of {', '.join(CAP_CORNERS)})")
        if not -55.0 <= self.temp <= 175.0:
            raise DrillError(f"temperature {self.temp} C outside the models' range")

    @property
    def name(self) -> str:
        t = f"{self.temp:g}".replace("-", "m")
        return f"{self.mos}_{self.res}_{self.cap}_{t}C" + ("_mm" if self.mismatch else "")

    def lib_lines(self) -> str:
        mm = "_mismatch" if self.mismatch else ""
        lines = [f".lib cornerMOSlv.lib mos_{self.mos}{mm}"]
        if self.hv:
            lines.append(f".lib cornerMOShv.lib mos_{self.mos}{mm}")
        lines += [f".lib cornerRES.lib res_{self.res}{mm}", f".lib cornerCAP.lib cap_{self.cap}{mm}",
                  f".temp {self.temp:g}"]
        return "\n".join(lines)


@dataclass
class Job:
    name: str
    body: str                        # netlist + .control, without title, corner or .end
    corner: Corner = field(default_factory=Corner)
    includes: tuple[Path, ...] = ()  # files copied beside the deck
    timeout: float = 1800.0


class SimResult(dict):
    """Measured numbers by name; missing ones raise a DrillError naming the measurement."""

    def __init__(self, job: Job, values: dict, stdout: str, folder: Path, seconds: float):
        super().__init__(values)
        self.job, self.stdout, self.folder, self.seconds = job, stdout, folder, seconds

    def __missing__(self, key):
        raise DrillError(f"ngspice run {self.job.name}: no measurement {key!r} "
                         f"(see {self.folder / 'ngspice.log'})")

    def vector(self, prefix: str) -> list[float]:
        """Values echoed as '@@ prefix[i] value', in index order."""
        items = sorted((int(k[len(prefix) + 1:-1]), v) for k, v in self.items()
                       if k.startswith(prefix + "[") and k.endswith("]"))
        return [v for _, v in items]


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS = re.compile(rf"^\s*([A-Za-z_][\w]*)\s*=\s*({_NUM})(?:\s+at\s*=\s*({_NUM}))?")
_ECHO = re.compile(rf"^@@\s+(\S+)\s+({_NUM})")


def parse_output(text: str) -> dict[str, float]:
    values: dict[str, float] = {}
    for line in text.splitlines():
        if m := _ECHO.match(line):
            values[m.group(1)] = float(m.group(2))
        elif m := _MEAS.match(line):
            values[m.group(1).lower()] = float(m.group(2))
            if m.group(3) is not None:
                values[m.group(1).lower() + "_at"] = float(m.group(3))
    return values


def deck_text(job: Job) -> str:
    return f"* {job.name}\n{job.corner.lib_lines()}\n{job.body.rstrip()}\n.end\n"


def run(job: Job, folder: Path | None = None) -> SimResult:
    # one folder per job name and process: two processes (test workers, two make targets in
    # one tree) running the same bench at once must not share a deck folder
    folder = Path(folder or build_dir() / "sim" / f"{job.name}-{os.getpid()}").resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # the kit's init, plus one solver thread: decks already run one per core, and ngspice's
    # default of two threads each slowed parallel runs on two cores many times over
    init = kit_file("ngspice", ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip() + "\nset num_threads=1\n")
    for inc in job.includes:
        shutil.copy(inc, folder / Path(inc).name)
    deck = folder / "deck.sp"
    deck.write_text(deck_text(job))
    t0 = time.time()
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env(), text=True,
                           capture_output=True, timeout=job.timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise DrillError(f"ngspice run {job.name} exceeded {job.timeout:.0f} s") from None
    out = p.stdout + p.stderr
    (folder / "ngspice.log").write_text(out)
    fatal = re.search(r"(?im)^.*(fatal|cannot open|could not find|no such file|"
                      r"unknown subckt|error on line|simulation\(s\) aborted|timestep too small).*$",
                      out)
    if p.returncode != 0 or fatal:
        why = fatal.group(0).strip() if fatal else f"exit {p.returncode}"
        raise DrillError(f"ngspice run {job.name} failed: {why} (see {folder / 'ngspice.log'})")
    return SimResult(job, parse_output(p.stdout), out, folder, time.time() - t0)


def workers() -> int:
    return max(1, min(len(os.sched_getaffinity(0)), int(os.environ.get("DRILL_JOBS", "64"))))


def run_many(jobs: list[Job], progress: bool = True, label: str = "sim") -> list[SimResult]:
    """Independent decks in parallel (one ngspice per core), results in job order."""
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise DrillError("run_many: job names must be unique (each gets its own folder)")
    results: list[SimResult | None] = [None] * len(jobs)
    t0, done = time.time(), 0
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {pool.submit(run, j): i for i, j in enumerate(jobs)}
        for fut in as_completed(futures):
            results[futures[fut]] = fut.result()
            done += 1
            if progress:
                _progress(label, done, len(jobs), time.time() - t0)
    return results  # type: ignore[return-value]


def _progress(label: str, done: int, total: int, elapsed: float):
    step = max(1, total // 10)
    if done == total or done % step == 0 or sys.stderr.isatty():
        eta = elapsed / done * (total - done)
        end = "\n" if done == total or not sys.stderr.isatty() else "\r"
        print(f"[{label}] {done}/{total} done, {elapsed:.0f} s, ~{eta:.0f} s left",
              end=end, file=sys.stderr, flush=True)


def mc_loop(n: int, seed: int, per_sample: str, first_index: int = 0) -> str:
    """ngspice .control lines running `per_sample` for n mismatch samples, reproducibly.

    Sample k uses seed+k (setseed, then reset to re-parse and redraw agauss). The global
    sample index is first_index+k, so chunks run in parallel give the same samples as one
    long run. per_sample sees `$&idx` (global index) and should echo '@@ name[idx] value'.
    """
    if n <= 0:
        raise DrillError(f"Monte Carlo needs N > 0 samples, got {n}")
    return f"""let mc_k = 0
dowhile mc_k < {n}
  let idx = {first_index} + mc_k
  let sd_ = {seed} + idx
  setseed $&sd_
  reset
{per_sample}
  let mc_k = mc_k + 1
end
"""


def chunks(n: int, parts: int | None = None) -> list[tuple[int, int]]:
    """(first_index, count) blocks splitting n samples over the available cores."""
    parts = max(1, min(parts or workers(), n))
    size = math.ceil(n / parts)
    return [(s, min(size, n - s)) for s in range(0, n, size)]
