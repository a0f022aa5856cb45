"""Finished ngspice runs kept on disk, keyed by everything that determines their output.

A characterisation run saves the log of every deck as soon as ngspice finishes it
(through a temporary name and a rename), so a crash, a full disk or Ctrl-C loses
only the decks that were running.  The key is a hash of

* the rendered deck text (cell, arc, points, corner, options, stimulus);
* ``spice.inputs.run_key`` of the files its ``.lib`` and ``.include`` lines name: the
  content of every file ngspice reads for it (those, everything they include,
  recursively, the kit's ``.spiceinit`` and the OSDI models it loads) and the ngspice
  executable found on PATH, the same key the bench's caches use.

Files a deck writes besides its log (the load-current waveforms of ``[sim] ccs``) are
kept with it as one zip archive and put back where the deck wrote them.
A re-run with unchanged deck inputs reads the log back instead of running ngspice;
the measurement itself (``.measure`` results -> quantities) is always redone from the
log, so a change to the measurement code never reuses a stale number.
"""
from __future__ import annotations

import hashlib
import io
import os
import zipfile
from pathlib import Path

from ..characterize.results import atomic_write
from ..kit.paths import Kit
from . import inputs


def read_files(kit: Kit, deck: str) -> list[Path]:
    """Every file a deck makes ngspice read (``spice.inputs.read_files`` of the files it names)."""
    return inputs.read_files(kit, inputs.named_in_text(deck))


def deck_key(kit: Kit, deck: str, ngspice: str) -> str:
    h = hashlib.sha256(deck.encode())
    h.update(f"\0{inputs.run_key(kit, inputs.named_in_text(deck), ngspice)}".encode())
    return h.hexdigest()[:24]


def finished_log(store: Path, key: str) -> str | None:
    """The saved log of a finished deck, or None."""
    p = Path(store) / f"{key}.log"
    try:
        return p.read_text()
    except FileNotFoundError:
        return None


def save_log(store: Path, key: str, log: str) -> None:
    atomic_write(Path(store) / f"{key}.log", log)


def save_products(store: Path, key: str, workdir: Path, pattern: str) -> None:
    """The files matching ``pattern`` in ``workdir``, as ``<key>.zip`` in ``store``."""
    from ..outputs import write_guard

    buf = io.BytesIO()
    with zipfile.ZipFile(buf, "w", zipfile.ZIP_DEFLATED) as z:
        for f in sorted(Path(workdir).glob(pattern)):
            z.writestr(f.name, f.read_bytes())
    path = Path(store) / f"{key}.zip"
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    with write_guard(path, "file"):
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            tmp.write_bytes(buf.getvalue())
            tmp.replace(path)
        finally:
            if tmp.exists():
                tmp.unlink()


def restore_products(store: Path, key: str, workdir: Path, pattern: str) -> bool:
    """Put a finished deck's files back in ``workdir``; False when none were kept (the
    deck then runs again)."""
    path = Path(store) / f"{key}.zip"
    try:
        z = zipfile.ZipFile(path)
    except (FileNotFoundError, zipfile.BadZipFile):
        return False
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for old in workdir.glob(pattern):
        old.unlink()
    with z:
        for n in z.namelist():
            (workdir / n).write_bytes(z.read(n))
    return True


def count(store: Path) -> int:
    return sum(1 for _ in Path(store).glob("*.log")) if Path(store).is_dir() else 0


__all__ = ["deck_key", "finished_log", "save_log", "read_files", "count", "save_products", "restore_products"]
