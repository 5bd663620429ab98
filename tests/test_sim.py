import statistics

import pytest

from drill.errors import DrillError
from drill.sim.ngspice import Corner, Job, chunks, mc_loop, run, run_many

PAIR = """Vdd d 0 0.6
Vg g 0 0.6
XM1 d g 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XM2 d g 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
.control
"""
SAMPLE = """  op
  let dv = @n.xm1.nsg13_lv_nmos[vth] - @n.xm2.nsg13_lv_nmos[vth]
  echo "@@ dvth[$&idx] $&dv"
  destroy all"""


def _mc(first, n, seed=7):
    return PAIR + mc_loop(n, seed, SAMPLE, first) + ".endc\n"


def test_mc_is_reproducible_and_chunk_invariant(out):
    n = 200
    whole = run(Job("mc_whole", _mc(0, n), Corner(mismatch=True)), out / "whole").vector("dvth")
    parts = run_many([Job(f"mc_{s}", _mc(s, k), Corner(mismatch=True)) for s, k in chunks(n, 4)])
    split = [v for r in parts for v in r.vector("dvth")]
    assert len(whole) == n and split == whole
    # sigma(dVth) of the pair from the kit's Pelgrom coefficient: 3.9 mV um / sqrt(WL) * sqrt(2)
    expected = 3.9e-3 / (4 * 0.13) ** 0.5 * 2 ** 0.5
    assert statistics.pstdev(whole) == pytest.approx(expected, rel=0.2)
    other = run(Job("mc_seed8", _mc(0, 20, seed=8), Corner(mismatch=True)), out / "s8").vector("dvth")
    assert other != whole[:20]


def test_corners_move_the_current(out):
    body = """Vd d 0 0.6
Vg g 0 0.6
XM1 d g 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
.control
op
let id = -i(vd)
print id
.endc
"""
    ids = {c: run(Job(f"id_{c}", body, Corner(mos=c)), out / c)["id"] for c in ("ss", "tt", "ff")}
    assert ids["ss"] < ids["tt"] < ids["ff"]
    assert ids["tt"] == pytest.approx(97.8e-6, rel=0.05)   # toolchain note, section 1


def test_bad_corner_and_missing_measurement(out):
    with pytest.raises(DrillError, match="xx"):
        Corner(mos="xx")
    with pytest.raises(DrillError, match="N > 0"):
        mc_loop(0, 1, "")
    r = run(Job("nothing", "R1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n"), out / "n")
    with pytest.raises(DrillError, match="gain"):
        r["gain"]


def _divider_folder(_=None):
    job = Job("same_name_divider", "V1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\n"
              "echo \"@@ vb $&v(b)\"\n.endc\n")
    r = run(job)
    return str(r.folder), r["vb"]


def test_two_processes_running_one_bench_use_their_own_folders():
    """Two test workers (or two make targets) running the same bench at once must not
    delete each other's deck folder: each process gets its own."""
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(2) as ex:
        got = list(ex.map(_divider_folder, range(2)))
    mine = _divider_folder()
    folders = {f for f, _ in got} | {mine[0]}
    assert all(abs(v - 0.5) < 1e-9 for _, v in got + [mine])
    assert len(folders) >= 2 and mine[0] not in {f for f, _ in got}
