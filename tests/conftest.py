import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))  # case generators the project writes itself


def _have_tools() -> bool:
    return all(shutil.which(t) for t in ("klayout", "magic", "netgen", "ngspice"))


def pytest_collection_modifyitems(config, items):
    # The kit tools are part of this machine kind; their absence fails the run.
    if not _have_tools():
        missing = [t for t in ("klayout", "magic", "netgen", "ngspice") if not shutil.which(t)]
        raise pytest.UsageError(f"EDA tools missing from PATH: {', '.join(missing)}")


@pytest.fixture
def out(request) -> Path:
    """A fresh folder under build/tests/ for one test's outputs."""
    d = ROOT / "build" / "tests" / request.node.name.replace("/", "_").replace("[", "_").rstrip("]")
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d
