"""File helpers: atomic writes, fresh run folders, input validation."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

from .errors import DrillError


def build_dir() -> Path:
    """The project's build folder (override with DRILL_BUILD)."""
    return Path(os.environ.get("DRILL_BUILD", "build"))


def fresh_run_dir(kind: str, name: str) -> Path:
    """A new, empty folder per run: the kit's LVS reads stale logs from a reused one."""
    base = build_dir() / "runs" / kind
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{name}-", dir=base))


def check_writable(path: Path | str) -> Path:
    path = Path(path)
    parent = path.parent if str(path.parent) else Path(".")
    try:
        parent.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise DrillError(f"cannot create output folder {parent}: {e.strerror}") from None
    if path.is_dir():
        raise DrillError(f"output path is a folder: {path}")
    # os.access says yes to root on /proc or /sys: really make (and remove) a file there
    try:
        fd, tmp = tempfile.mkstemp(prefix=".probe.", dir=parent)
        os.close(fd)
        os.unlink(tmp)
    except OSError as e:
        raise DrillError(f"output folder not writable: {parent} ({e.strerror})") from None
    if path.exists() and not os.access(path, os.W_OK):
        raise DrillError(f"output path not writable: {path}")
    return path


def _replace_atomically(path: Path | str, write, suffix: str = "") -> Path:
    """Call write(tmp) on a temporary file beside the target, then rename it over the
    target: a failure leaves the old file whole and no temporary behind."""
    path = check_writable(path)
    try:
        fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=suffix, dir=path.parent)
    except OSError as e:
        raise DrillError(f"cannot write {path}: {e.strerror}") from None
    os.close(fd)
    try:
        write(tmp)
        os.replace(tmp, path)
    except OSError as e:
        Path(tmp).unlink(missing_ok=True)
        raise DrillError(f"cannot write {path}: {e.strerror}") from None
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def write_atomic(path: Path | str, data: bytes | str) -> Path:
    """Write to a temporary file beside the target, then rename: never a half file."""
    mode = "wb" if isinstance(data, bytes) else "w"

    def write(tmp: str) -> None:
        with open(tmp, mode) as f:
            f.write(data)
    return _replace_atomically(path, write)


def write_gds_atomic(lib, path: Path | str) -> Path:
    """Write a gdstk Library atomically."""
    return _replace_atomically(path, lib.write_gds, suffix=".gds")


def require_file(path: Path | str, what: str = "file") -> Path:
    path = Path(path)
    if not path.is_file():
        raise DrillError(f"{what} not found: {path}")
    return path
