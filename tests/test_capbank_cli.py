"""`drill capbank` and cc_array: outputs, bad input, netlist views, speed."""
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from drill import cc_array
from drill.check.netlist import for_netgen
from drill.sim.ngspice import Job, run

DRILL = [sys.executable, "-m", "drill.cli"]


def test_python_api_writes_every_view(out):
    bank = cc_array(ratios=[1, 2, 4], unit="cmim_u1")
    bank.place()
    bank.route(shield=True)
    paths = bank.write(out)
    assert sorted(paths) == ["cdl", "gds", "report", "spice", "sym"]
    for p in paths.values():
        assert p.exists() and p.stat().st_size > 0 and p.parent == out
    report = paths["report"].read_text()
    assert "common-centroid (this array)" in report and "row-by-row" in report
    assert "| ring | pass |" in report
    sym = paths["sym"].read_text()
    assert all(f"name={p} " in sym for p in ("T1", "B1", "T3", "B3", "VSS"))
    cdl = paths["cdl"].read_text()
    assert cdl.count("*netgen: ") == 16 + 2          # ring + two filler slots of the 3x3 core
    assert cdl.count(" cap_cmim w=7u l=7u m=1") == 7 + 18


def test_simulation_subcircuit_gives_the_drawn_ratios(out):
    bank = cc_array([1.2, 5.8, 7, 7, 8], "cmim_u1")
    bank.place()
    bank.route()
    paths = bank.write(out)
    deck = [f".include {paths['spice'].name}"]
    for i in range(1, 6):
        deck.append(f"V{i} t{i} 0 dc 0 ac {1 if i == 1 else 0}")
    deck.append("X1 " + " ".join(f"t{i} 0" for i in range(1, 6)) + " 0 capbank")
    deck += [".control"]
    for i in range(1, 6):
        deck += [f"alter v{i} acmag = 1", "ac lin 1 1e6 1e6",
                 f"let c = -imag(i(v{i})) / (2*pi*1e6) * 1e15", f'echo "@@ c[{i - 1}] $&c"',
                 f"alter v{i} acmag = 0", "destroy all"]
    deck.append(".endc")
    res = run(Job("capbank_subckt", "\n".join(deck), includes=(paths["spice"],)), out / "sim")
    c = res.vector("c")
    for ratio, value in zip([1.2, 5.8, 7, 7, 8], c):
        assert value / c[2] == pytest.approx(ratio / 7, rel=5e-4)


def test_cli_writes_the_statement_bank(out):
    gds = out / "capbank.gds"
    r = subprocess.run(DRILL + ["capbank", "--ratios", "1.2,5.8,7,7,8", "--unit", "cmim_u1",
                                "-o", str(gds)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    for ext in (".gds", ".cdl", ".spice", ".sym", "_report.md"):
        assert (out / f"capbank{ext}").exists()
    assert "| equal | pass |" in r.stdout


@pytest.mark.parametrize("args, message", [
    (["--ratios", ""], "comma-separated"),
    (["--ratios", "0,1"], "positive"),
    (["--ratios=-1,2"], "positive"),
    (["--ratios", "nan,2"], "finite"),
    (["--ratios", "1,two"], "not a number"),
    (["--ratios", "1,2", "--unit", "cmim_u9"], "unknown unit"),
    (["--ratios", "5000"], "maximum of 4096"),
    (["--ratios", "1,2", "--shape", "1x1"], "slots"),
    (["--ratios", "1.5,1", "--shape", "1x3"], "need at least 2 rows"),
])
def test_cli_bad_input_one_line_no_file(out, args, message):
    gds = out / "bad.gds"
    r = subprocess.run(DRILL + ["capbank", *args, "-o", str(gds)], capture_output=True, text=True)
    assert r.returncode != 0
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0], r.stderr
    assert list(out.iterdir()) == []


def test_cli_unwritable_output(out):
    if os.geteuid() == 0:           # root writes through permission bits: use a pseudo-fs
        target = Path("/proc") / f"drill_capbank_{os.getpid()}.gds"
    else:
        ro = out / "ro"
        ro.mkdir()
        os.chmod(ro, 0o500)
        target = ro / "capbank.gds"
    r = subprocess.run(DRILL + ["capbank", "--ratios", "1,2,4", "-o", str(target)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert "not writable" in r.stderr and not target.exists()


def test_existing_output_replaced_whole_or_kept(out):
    keep = out / "capbank.gds"
    keep.write_bytes(b"old")
    r = subprocess.run(DRILL + ["capbank", "--ratios", "0,1", "-o", str(keep)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and keep.read_bytes() == b"old"
    r = subprocess.run(DRILL + ["capbank", "--ratios", "1,2,4", "-o", str(keep)],
                       capture_output=True, text=True)
    assert r.returncode == 0 and keep.read_bytes()[:4] == b"\x00\x06\x00\x02"
    assert not [p for p in out.iterdir() if p.name.startswith(".")]   # no temporary left


def test_cli_output_under_a_file_is_refused(out):
    blocker = out / "file"
    blocker.write_text("x")
    r = subprocess.run(DRILL + ["capbank", "--ratios", "1,2,4", "-o", str(blocker / "a.gds")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert blocker.read_text() == "x"


def test_for_netgen_rewrites_cmim_lines():
    text = """.SUBCKT b T1 B1 VSS
C1 T1 B1 cap_cmim w=7u l=7u m=2
C2 T1 B1 cap_cmim w=0 l=0 m=1 bw=7u bl=8.465u
*netgen: C3 VSS VSS cap_cmim w=7u l=7u m=1
* an ordinary comment
RTAP VSS sub! ptap1 A=0.6084p P=3.12u
.ENDS b
"""
    got = for_netgen(text, "b").splitlines()
    assert got[0].split() == [".subckt", "b", "T1", "B1", "VSS"]
    body = got[1:-1]
    assert body == ["X1_0 T1 B1 cap_cmim w=7u l=7u", "X1_1 T1 B1 cap_cmim w=7u l=7u",
                    "X2_0 T1 B1 cap_cmim w=7u l=8.465u", "X3_0 VSS VSS cap_cmim w=7u l=7u"]


def test_generation_time_64_and_1024_units():
    for units, limit in ((64, 0.5), (1024, 3.0)):
        ratios = [2 ** k for k in range(10) if 2 ** k < units] + [1]
        assert sum(ratios) == units
        t0 = time.process_time()      # CPU time: other test workers share the cores
        b = cc_array(ratios)
        b.place()
        b.route()
        b.gds_bytes()
        dt = time.process_time() - t0
        assert dt < limit, (units, dt)


def test_xschem_symbol_netlists_in_subcircuit_pin_order(out):
    import shutil

    from drill.tech import kit_file

    if not shutil.which("xschem"):
        pytest.fail("xschem missing from PATH")
    bank = cc_array([1, 2, 4], name="cbsym")
    bank.place()
    bank.route()
    paths = bank.write(out)
    import re

    pins = {m.group(5): ((float(m.group(1)) + float(m.group(3))) / 2,
                         (float(m.group(2)) + float(m.group(4))) / 2)
            for m in re.finditer(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)",
                                 paths["sym"].read_text())}
    (out / "top.sch").write_text(
        "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        "C {cbsym.sym} 0 0 0 0 {name=x1}\n"
        + "".join(f"C {{lab_pin.sym}} {pins[p][0]} {pins[p][1]} 0 0 {{name=l{k} lab={net}}}\n"
                  for k, (p, net) in enumerate((("T1", "TOP1"), ("B1", "BOT1")))))
    r = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile",
                        str(kit_file("xschem", "xschemrc")), "-o", str(out), "-N", "top.spice",
                        str(out / "top.sch")], capture_output=True, text=True, cwd=out, timeout=120)
    text = (out / "top.spice").read_text()
    inst = next(ln for ln in text.splitlines() if ln.lower().startswith("x1 "))
    assert inst.split()[1:3] == ["TOP1", "BOT1"] and inst.split()[-1] == "cbsym", (inst, r.stderr)
    assert len(inst.split()) == 2 + 7 and ".subckt cbsym" not in text.lower()
    subckt = paths["spice"].read_text()
    assert ".subckt cbsym T1 B1 T2 B2 T3 B3 VSS" in subckt
