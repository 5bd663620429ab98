"""The one list of open figures (signoff/open-figures.toml) and the release gate.

A failing figure that is not on the list fails CI, and so does a listed figure that now
passes; no test anywhere is left out, expected to fail or switched off (scanned here);
`make release` refuses while the list holds a row.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from drill.signoff import openfigs
from drill.signoff.openfigs import Measured, Row, hold, load
from drill.signoff.report import CellReport, Report

ROOT = Path(__file__).resolve().parents[1]
ROW = """[[row]]
block = "demo"
figure = "gain_db"
corner = "tt"
limit = ">= 6"
measured = 4.5
why = "planted by the test"
"""


def test_failing_figure_not_on_the_list_is_a_problem(tmp_path):
    rows = load(_listing(tmp_path, ""))
    problems = hold("demo", [Measured("gain_db", "tt", 4.5, False)], rows)
    assert len(problems) == 1 and "not on open-figures.toml" in problems[0]


def test_listed_figure_that_passes_is_a_problem(tmp_path):
    rows = load(_listing(tmp_path, ROW))
    problems = hold("demo", [Measured("gain_db", "tt", 6.5, True)], rows)
    assert len(problems) == 1 and "now passes" in problems[0]


def test_listed_failure_and_unlisted_pass_are_fine(tmp_path):
    rows = load(_listing(tmp_path, ROW))
    assert hold("demo", [Measured("gain_db", "tt", 4.6, False),
                         Measured("gain_db", "ss", 7.0, True)], rows) == []
    assert hold("other", [Measured("gain_db", "tt", 7.0, True)], rows) == []   # block matters


def test_sign_off_report_holds_its_figures_against_the_list(tmp_path):
    """The same two cases through the flow's report: a planted failing spec row."""
    cell = CellReport("c1", "demo", "c1", post={"specs": [
        {"bench": "ac", "figure": "gain_db", "corner": "tt", "limit": ">= 6", "value": 4.5,
         "passed": False}]})
    assert len(Report([cell]).problems(rows=[])) == 1
    assert Report([cell]).problems(rows=load(_listing(tmp_path, ROW))) == []
    cell.post["specs"][0].update(value=6.5, passed=True)
    assert "now passes" in Report([cell]).problems(rows=load(_listing(tmp_path, ROW)))[0]


def test_malformed_list_is_refused(tmp_path):
    with pytest.raises(ValueError, match="fields must be exactly"):
        load(_listing(tmp_path, ROW.replace('why = "planted by the test"\n', "")))
    with pytest.raises(ValueError, match="duplicate"):
        load(_listing(tmp_path, ROW + "\n" + ROW))


def test_committed_list_reads_and_prints_with_its_count():
    rows = load()
    assert all(isinstance(r, Row) and r.why for r in rows)
    r = subprocess.run([sys.executable, "-m", "drill.signoff.openfigs"], capture_output=True,
                       text=True, cwd=ROOT)
    assert r.returncode == 0 and f"open figures: {len(rows)} row(s)" in r.stdout
    assert openfigs.table([]).endswith("open figures: 0 row(s)")


def test_ci_prints_the_list():
    text = (ROOT / ".ci" / "run").read_text()
    assert "drill.signoff.openfigs" in text and "trap" in text


# ------------------------------------------------------------------- nothing switched off

# the words are built from pieces so that this file does not match its own scan
_WORDS = ["x" + "fail", "sk" + "ip", "importor" + "sk" + "ip"]
_DISABLED = [r"def\s+_+test", r"__test__\s*=", "collect_" + "ignore", "--" + "deselect",
             r"pytest\.exit", r"\bif\s+False\s*:", r"-k\s+['\"]?not\b"]


def test_no_test_is_switched_off():
    pattern = re.compile("|".join([*map(re.escape, _WORDS), *_DISABLED]), re.I)
    hits = []
    for path in sorted((ROOT / "tests").rglob("*")):
        if path.is_file() and path.suffix in (".py", ".cfg", ".ini", ".toml", ".txt"):
            for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
                if pattern.search(line):
                    hits.append(f"{path.relative_to(ROOT)}:{n}: {line.strip()}")
    for cfg in ("pyproject.toml", "pytest.ini", "setup.cfg", "tox.ini"):
        p = ROOT / cfg
        if p.exists():
            hits += [f"{cfg}: {ln.strip()}" for ln in p.read_text().splitlines()
                     if pattern.search(ln) or re.search(r"addopts.*(--ignore|-k\b)", ln)]
    assert not hits, "\n".join(hits)


def test_the_scan_finds_what_it_looks_for(tmp_path):
    pattern = re.compile("|".join([*map(re.escape, _WORDS), *_DISABLED]), re.I)
    planted = ["@pytest.mark." + _WORDS[0] + "(strict=True)", "pytest." + _WORDS[1] + "('x')",
               "pytest." + _WORDS[2] + "('m')", "def __" + "test_off():", "if " + "False:"]
    assert all(pattern.search(p) for p in planted)
    assert not pattern.search("def test_ok():  # holds its figures")


# ------------------------------------------------------------------- release gate

def _project(tmp_path, rows: str, changelog=True, datasheet=True) -> Path:
    root = tmp_path / "proj"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "open-figures.toml").write_text("# list\n" + rows)
    shutil.copy(ROOT / "pyproject.toml", root / "pyproject.toml")
    if changelog:
        shutil.copy(ROOT / "CHANGELOG.md", root / "CHANGELOG.md")
    blk = root / "src" / "drill" / "blocks" / "demo"
    (blk / "datasheet").mkdir(parents=True)
    (blk / "__init__.py").write_text("")
    if datasheet:
        (blk / "datasheet" / "datasheet.md").write_text("# demo datasheet\n")
    return root


def _gate(root: Path):
    return subprocess.run([sys.executable, "-m", "drill.signoff.release", "--root", str(root)],
                          capture_output=True, text=True, cwd=ROOT)


def test_release_refuses_while_the_list_has_rows(tmp_path):
    r = _gate(_project(tmp_path, ROW))
    assert r.returncode == 1
    assert "release refused" in r.stderr and "gain_db" in r.stderr and "1 row(s)" in r.stderr


def test_release_passes_with_an_empty_list(tmp_path):
    r = _gate(_project(tmp_path, ""))
    assert r.returncode == 0, r.stderr
    assert "release" in r.stdout


@pytest.mark.parametrize("what, message", [("changelog", "CHANGELOG.md missing"),
                                           ("datasheet", "generated datasheet missing")])
def test_release_refuses_without_changelog_or_datasheet(tmp_path, what, message):
    r = _gate(_project(tmp_path, "", **{what: False}))
    assert r.returncode == 1 and message in r.stderr


def test_changelog_has_an_entry_for_the_version():
    import tomllib
    version = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["version"]
    assert re.search(rf"(?m)^## {re.escape(version)}$", (ROOT / "CHANGELOG.md").read_text())


def test_make_release_refuses_on_the_committed_gate(tmp_path):
    """`make release` itself, against a non-empty and an empty list (gate only: an empty
    list goes on to build the wheel, which is not this test's business)."""
    full = _listing(tmp_path, ROW)
    r = subprocess.run(["make", "-s", "--no-print-directory", "release-gate",
                        f"OPEN_FIGURES={full}"], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0 and "gain_db" in r.stderr
    empty = _listing(tmp_path / "e", "")
    r = subprocess.run(["make", "-s", "--no-print-directory", "release-gate",
                        f"OPEN_FIGURES={empty}"], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr


def _listing(folder: Path, rows: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / "open-figures.toml"
    p.write_text("# test list\n" + rows)
    return p
