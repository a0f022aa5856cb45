"""Every file an ngspice run reads, and one content key of them: the key of every cache.

Why it exists: a result is reused (a deck's log, ``spice.reuse``; a cell's results and
its max_capacitance in the bench; a captured driver waveform; the solver's device
tables) only when nothing it was computed from has changed, and the bench's baseline
pins the kit by the same files.  A deck names a few files (the corner's MOS library,
the resistor library, the diode models, the cell netlist); ngspice reads more, and
this module follows it:

* every ``.include``/``.inc`` file and every ``.lib <file> <section>`` library that a
  file it reads names, in every section of a library file, not only the section the
  deck asks for (ngspice reads a library file whole, and stops on a missing include
  even in a section nobody uses), followed recursively.  A relative name is the file
  beside the including file, by the path as named (a kit copy made of links reads its
  own sg13g2_moslv_mod.lib, not the one its cornerMOSlv.lib links to); failing that,
  the file on the ``sourcepath`` the kit's ``.spiceinit`` sets, then the one beside
  the file the including file links to.  A one-word ``.lib <section>`` opens a
  section and names no file;
* the kit's ``.spiceinit``, which the runner copies beside every deck, and the OSDI
  models its ``osdi`` lines load (``$PDK_ROOT``/``$PDK`` expanded as the runner's
  environment sets them);
* for ``run_key``, the ngspice executable found on PATH.

ngspice itself looks a relative name up in the deck's folder and on the sourcepath
*before* the including file's folder, so a corner library outside the kit (an updated
kit's cornerMOSlv.lib named by a change set) would silently include the installed
kit's model files.  ``as_named`` gives such a deck copies of the libraries that name
every file they include by its absolute path, so ngspice reads exactly the files
listed here.

A file named but found nowhere is an ``InputPathError`` naming it and the file that
names it (ngspice would stop on it).  The key hashes the content of every file in the
order ngspice reads them (the include structure is in the including files' content),
not where they lie: two kits whose files hold the same bytes share their results, and
an edit in any file ngspice reads, however deep, changes the key.
"""
from __future__ import annotations

import hashlib
import os
import re
import shlex
import shutil
import threading
from collections.abc import Iterable
from pathlib import Path

from ..errors import InputPathError
from ..kit.paths import PDK_NAME, Kit

_DIRECTIVE = re.compile(r"^[ \t]*\.(lib|include|inc)[ \t]+(.*?)[ \t]*$", re.IGNORECASE | re.MULTILINE)
_SOURCEPATH = re.compile(r"^\s*set(?:cs)?\s+sourcepath\s*=\s*\((.*)\)", re.IGNORECASE | re.MULTILINE)
_OSDI = re.compile(r"^\s*osdi\s+(.+?)\s*$", re.IGNORECASE | re.MULTILINE)
_memo: dict[tuple, object] = {}  # (what, path, mtime, size) -> parsed names or content hash


def _stamp(path: Path) -> tuple[str, int, int]:
    st = path.stat()
    return str(path), st.st_mtime_ns, st.st_size


def file_hash(path: Path) -> str:
    """sha256 of one file's content (kept while its path, mtime and size stay)."""
    key = ("sha", *_stamp(path))
    if key not in _memo:
        _memo[key] = hashlib.sha256(Path(path).read_bytes()).hexdigest()
    return _memo[key]


def _words(text: str) -> list[str]:
    try:
        return shlex.split(text, posix=True)
    except ValueError:  # an unbalanced quote: ngspice takes the words as they stand
        return text.split()


def named_in_text(text: str) -> list[str]:
    """The file names a netlist's ``.include``/``.inc`` lines and ``.lib <file> <section>``
    lines give, in order."""
    out = []
    for m in _DIRECTIVE.finditer(text):
        words = _words(m.group(2))
        if not words or (m.group(1).lower() == "lib" and len(words) < 2):
            continue  # '.lib <section>' opens a section of this library
        out.append(words[0])
    return out


def _named_in_file(path: Path) -> list[str]:
    key = ("names", *_stamp(path))
    if key not in _memo:
        _memo[key] = named_in_text(Path(path).read_text(errors="replace"))
    return _memo[key]


def _expand(text: str, kit: Kit) -> str:
    return text.replace("$PDK_ROOT", str(kit.pdk_root)).replace("$PDK", PDK_NAME)


def spiceinit_reads(kit: Kit) -> tuple[list[Path], list[Path]]:
    """The kit ``.spiceinit``'s sourcepath folders and the OSDI files it loads."""
    text = kit.spiceinit.read_text(errors="replace")
    folders: list[Path] = []
    for m in _SOURCEPATH.finditer(text):
        folders += [Path(_expand(w, kit)) for w in _words(m.group(1)) if not w.startswith("$sourcepath")]
    osdi = []
    for m in _OSDI.finditer(text):
        words = _words(m.group(1))
        if not words:
            continue
        p = Path(_expand(words[0], kit))
        p = p if p.is_absolute() else kit.spiceinit.parent / p
        if not p.is_file():
            raise InputPathError(f"the OSDI model {p} that {kit.spiceinit} loads is missing; ngspice cannot "
                                 "simulate the kit's devices without it")
        osdi.append(p)
    return folders, osdi


def _resolve(name: str, includer: Path | None, sourcepath: list[Path]) -> Path | None:
    """The file a name stands for: beside the including file (the deck's own names: in
    the working folder), then on the sourcepath, then beside the file the including
    file links to."""
    p = Path(os.path.expanduser(name))
    if p.is_absolute():
        return p if p.is_file() else None
    near = [includer.parent, Path(os.path.realpath(includer)).parent] if includer is not None else [Path.cwd()]
    for folder in near[:1] + sourcepath + near[1:]:
        if (folder / p).is_file():
            return folder / p
    return None


def _included(kit: Kit, name: str, includer: Path, sourcepath: list[Path]) -> Path:
    found = _resolve(name, includer, sourcepath)
    if found is None:
        raise InputPathError(f"'{name}', included by {includer}, is neither beside it nor on the sourcepath of "
                             f"{kit.spiceinit} ({', '.join(map(str, sourcepath)) or 'none'}); ngspice stops on it")
    return found


def _ngspice_finds(name: str, includer: Path, sourcepath: list[Path], deck_dir: Path) -> Path | None:
    """The file ngspice itself opens for a relative include: the deck's folder, the
    sourcepath, then the folder of the file the including file is (links resolved)."""
    p = Path(os.path.expanduser(name))
    if p.is_absolute():
        return p if p.is_file() else None
    for folder in [deck_dir] + sourcepath + [Path(os.path.realpath(includer)).parent]:
        if (folder / p).is_file():
            return folder / p
    return None


def read_files(kit: Kit, named: Iterable[Path | str]) -> list[Path]:
    """Every file ngspice reads for a deck that names ``named`` (its ``.lib`` and
    ``.include`` files, in order): those, every file they include, recursively, the
    kit's ``.spiceinit`` and its OSDI models.  Paths as ngspice opens them, in order."""
    sourcepath, osdi = spiceinit_reads(kit)
    out: list[Path] = []
    seen: set[str] = set()

    def visit(path: Path, chain: tuple[str, ...]) -> None:
        real = os.path.realpath(path)
        if str(path) in seen or real in chain:  # read already (or an include cycle)
            return
        seen.add(str(path))
        out.append(path)
        for name in _named_in_file(path):
            visit(_included(kit, name, path, sourcepath), chain + (real,))

    for n in named:
        found = _resolve(str(n), None, sourcepath)
        if found is None:
            raise InputPathError(f"the model or netlist file {n} that a deck names is missing")
        visit(found, ())
    return out + [kit.spiceinit] + osdi


def _rename_files(text: str, target) -> str:
    """``text`` with the file name of every ``.include``/``.lib <file>`` line replaced by
    ``target(name)`` (an absolute path), or kept where it gives None."""
    def line(m: re.Match) -> str:
        words = _words(m.group(2))
        if not words or (m.group(1).lower() == "lib" and len(words) < 2):
            return m.group(0)
        new = target(words[0])
        if new is None:
            return m.group(0)
        lead = m.group(0)[:m.start(1) - m.start(0) - 1]
        return f'{lead}.{m.group(1)} "{new}"' + "".join(f" {w}" for w in words[1:])

    return _DIRECTIVE.sub(line, text)


def _write_once(path: Path, text: str) -> None:
    if path.is_file() and path.read_text(errors="replace") == text:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    try:
        tmp.write_text(text)
        tmp.replace(path)
    finally:
        tmp.unlink(missing_ok=True)


def as_named(kit: Kit, deck: str, deck_dir: Path) -> str:
    """``deck`` as ngspice must be given it to read the files ``read_files`` lists: where
    ngspice's own search (the deck's folder and the sourcepath before the including
    file's folder) would open another file for a relative include, the library that
    includes it is replaced by a copy (``<deck_dir>/.as_named/<hash>/``) naming every
    file it includes by absolute path, and so on up to the deck.  A deck whose files
    all resolve alike (the kit's own libraries) is returned unchanged."""
    sourcepath, _ = spiceinit_reads(kit)
    settled: dict[str, Path] = {}

    def settle(path: Path, chain: tuple[str, ...]) -> Path:
        if str(path) in settled:
            return settled[str(path)]
        real = os.path.realpath(path)
        if real in chain:
            return path
        found: dict[str, Path] = {}
        for name in _named_in_file(path):
            mine = _included(kit, name, path, sourcepath)
            given = settle(mine, chain + (real,))
            theirs = _ngspice_finds(name, path, sourcepath, deck_dir)
            if given != mine or theirs is None or os.path.realpath(theirs) != os.path.realpath(mine):
                found[name] = given
        if not found:
            settled[str(path)] = path
            return path
        text = _rename_files(path.read_text(errors="replace"),
                             lambda n: found.get(n) or _resolve(n, path, sourcepath))
        copy = Path(deck_dir).absolute() / ".as_named" / hashlib.sha256(text.encode()).hexdigest()[:16] / path.name
        _write_once(copy, text)
        settled[str(path)] = copy
        return copy

    def top(name: str) -> Path | None:
        found = _resolve(name, None, sourcepath)
        if found is None:
            return None
        given = settle(found, ())
        return given if given != found else None

    return _rename_files(deck, top)


def content_key(paths: Iterable[Path]) -> str:
    """One hash of the content of ``paths``, in order (16 hex digits)."""
    h = hashlib.sha256()
    for p in paths:
        h.update(f"{file_hash(Path(p))}\0".encode())
    return h.hexdigest()[:16]


def executable_hash(ngspice: str) -> str:
    """The content hash of the ngspice executable found on PATH ('' when there is none)."""
    exe = shutil.which(ngspice)
    return file_hash(Path(exe)) if exe else ""


def run_key(kit: Kit, named: Iterable[Path | str], ngspice: str = "ngspice") -> str:
    """The key of everything an ngspice run naming ``named`` reads: every file of
    ``read_files`` by content, and the ngspice executable."""
    h = hashlib.sha256(content_key(read_files(kit, named)).encode())
    h.update(f"\0{executable_hash(ngspice)}".encode())
    return h.hexdigest()[:16]


__all__ = ["read_files", "named_in_text", "content_key", "file_hash", "run_key", "spiceinit_reads",
           "executable_hash", "as_named"]
