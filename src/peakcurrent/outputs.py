"""Where a command reads and writes, checked before any deck runs.

A characterisation takes minutes to hours; finding only at the end that
``build/results`` is a file, that a per-cell ``.lib`` path is a folder or that the
build folder is read-only loses all of it.  Each command therefore names the
folders it will write into and the files it will replace or read, and these
checks refuse an unusable one first, with one numbered line.  They create
nothing: a folder that does not exist yet is judged by its nearest existing
parent.  ``write_guard`` turns an ``OSError`` met while writing anyway (a disk
that fills up during the run) into the same kind of line.
"""
from __future__ import annotations

import errno
import os
from contextlib import contextmanager
from pathlib import Path

from .errors import InputPathError, OutputPathError, WriteError


def _nearest_existing(path: Path) -> Path:
    p = Path(path).absolute()
    while not p.exists() and not p.is_symlink() and p != p.parent:
        p = p.parent
    return p


def writable(path: Path) -> bool:
    """Whether a file can be created in the existing folder ``path`` (mode bits and read-only mounts)."""
    return os.access(path, os.W_OK | os.X_OK)


def output_dir(path: Path, what: str) -> Path:
    """``path`` is, or can become, a folder this process can write into."""
    path = Path(path)
    base = _nearest_existing(path)
    if not base.is_dir():
        if base == path.absolute():
            raise OutputPathError(f"{what} {path} is a file, not a folder; move it away or choose another --build")
        raise OutputPathError(f"{what} {path} cannot be created: {base} is a file, not a folder")
    if not writable(base):
        raise OutputPathError(f"{what} {path} cannot be written: {base} is read-only")
    return path


def output_file(path: Path, what: str) -> Path:
    """``path`` can be written (replaced through a temporary name in its folder)."""
    path = Path(path)
    if path.is_dir():
        raise OutputPathError(f"{what} {path} is a folder, not a file; remove it or choose another path")
    output_dir(path.parent, f"folder of {what}")
    return path


def input_file(path: Path, what: str) -> Path:
    """``path`` is an existing, readable file."""
    path = Path(path)
    if path.is_dir():
        raise InputPathError(f"{what} {path} is a folder, not a file")
    if not path.exists():
        raise InputPathError(f"{what} {path} does not exist")
    if not os.access(path, os.R_OK):
        raise InputPathError(f"{what} {path} cannot be read")
    return path


def describe(e: OSError) -> str:
    """An OSError as a short phrase ('disk full', 'read-only file system', ...)."""
    names = {errno.ENOSPC: "no space left on the device (disk full)", errno.EROFS: "read-only file system",
             errno.EACCES: "permission denied", errno.EDQUOT: "disk quota exceeded",
             errno.EISDIR: "it is a folder", errno.ENOTDIR: "a parent is not a folder"}
    return names.get(e.errno, e.strerror or type(e).__name__)


@contextmanager
def write_guard(path: Path, what: str):
    """Turn an OSError raised while writing ``path`` into a one-line WriteError."""
    try:
        yield
    except OSError as e:
        raise WriteError(f"cannot write {what} {path}: {describe(e)}; nothing was replaced") from None
