"""Run ngspice in batch mode on a deck and read back its '@@' result lines.

Each deck runs in its own folder with the kit's ``.spiceinit`` copied beside it (the
kit file is read where it lies and copied only into build/).  A library the deck
names from outside the kit, whose relative includes ngspice would look up on the
kit's sourcepath before its own folder, is given as a copy that names them by
absolute path (``spice.inputs.as_named``): ngspice reads what the cache keys hash.  ngspice is forced
single-threaded (``set num_threads=1`` in the deck, OMP_NUM_THREADS=1 and
OMP_WAIT_POLICY=passive in the environment) so that a process pool scales.

A deck's ``.control`` loop prints one line per point::

    @@ <index> name=value name=value ...

A value that ngspice could not measure prints empty; that, a missing point, a
non-zero exit or a convergence message is a ``SimulationError`` whose text names
what was being simulated (the caller passes the cell, arc, edge, slew, load and
corner for every point).

Every ngspice starts in a process group of its own, so that stopping a run (Ctrl-C,
a failed job) ends exactly the simulators this run started and nothing else: pool
workers ignore SIGINT (the parent decides) and, on SIGTERM, kill the group of the
ngspice they are running before they exit.
"""
from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

from ..errors import ResultLineError, SimulationError
from ..kit.paths import Kit, ngspice_env
from ..outputs import write_guard
from .inputs import as_named

NGSPICE = "ngspice"
_CONVERGENCE = re.compile(r"(timestep too small|singular matrix|iteration limit reached|"
                          r"gmin stepping failed|source stepping failed|no convergence)", re.IGNORECASE)
_FATAL = re.compile(r"(could not find|unknown subckt|unable to find definition|Fatal error|"
                    r"error on line|no such file|cannot open)", re.IGNORECASE)
# ngspice's word that a transient stopped short; the '.measure' lines after it still
# print values, over whatever part of the window was simulated
_ABORTED = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)
_ABORT_TIME = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


@dataclass
class RunResult:
    records: dict[int, dict[str, str]]
    log: str


def prepare_dir(kit: Kit, workdir: Path) -> Path:
    """Create ``workdir`` with the kit's .spiceinit beside the decks.

    The copy goes through a temporary name and a rename, so a deck started by a
    parallel job in the same folder never reads a half-written .spiceinit.
    """
    with write_guard(workdir, "deck folder"):
        return _prepare_dir(kit, workdir)


def _prepare_dir(kit: Kit, workdir: Path) -> Path:
    workdir.mkdir(parents=True, exist_ok=True)
    target = workdir / ".spiceinit"
    if not target.exists() or target.read_bytes() != kit.spiceinit.read_bytes():
        tmp = workdir / f".spiceinit.{os.getpid()}.{threading.get_ident()}.tmp"
        shutil.copyfile(kit.spiceinit, tmp)
        tmp.replace(target)
    return workdir


_running: subprocess.Popen | None = None  # the ngspice this process is waiting for


def _kill_group(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        pass
    proc.wait()


def _on_sigterm(signum, frame):  # noqa: ARG001 - signal handler signature
    # no Popen.wait() here: the interrupted code may hold the Popen's wait lock
    if _running is not None:
        try:
            os.killpg(_running.pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass
    os._exit(128 + signum)


def worker_init() -> None:
    """Initializer of pool workers: Ctrl-C is the parent's to handle; SIGTERM ends
    the running ngspice (its whole process group) and then the worker."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _on_sigterm)


def _spawn(deck_path: Path, workdir: Path, kit: Kit, timeout: float) -> subprocess.CompletedProcess:
    global _running
    try:
        proc = subprocess.Popen([NGSPICE, "-b", deck_path.name], cwd=workdir, env=ngspice_env(kit),
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, process_group=0)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH; install ngspice 45 or put it on PATH") from None
    _running = proc
    try:
        out, err = proc.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        _kill_group(proc)
        raise SimulationError(f"ngspice ran longer than {timeout:.0f} s on {deck_path}") from None
    except BaseException:  # Ctrl-C in a process that runs ngspice itself: end its group, then stop
        _kill_group(proc)
        raise
    finally:
        _running = None
    return subprocess.CompletedProcess(proc.args, proc.returncode, out, err)


def run_ngspice(kit: Kit, deck: str, workdir: Path, name: str = "deck", timeout: float = 1800.0,
                reuse: Path | None = None, products: str | None = None) -> str:
    """Write ``deck`` to ``workdir/name.sp``, run ``ngspice -b`` there, return stdout+stderr.

    With ``reuse`` (a folder of finished runs, see ``spice.reuse``) a deck whose inputs
    are unchanged is not run again: its saved log is returned; a fresh run's log is
    saved there as soon as ngspice has finished it cleanly.  ``products``: a glob (in
    ``workdir``) of the files the deck writes (its waveforms); they are kept with the
    log and put back in ``workdir`` when the log is reused."""
    from . import reuse as store

    key = store.deck_key(kit, deck, NGSPICE) if reuse is not None else None
    if key is not None:
        saved = store.finished_log(reuse, key)
        if saved is not None and (products is None or store.restore_products(reuse, key, workdir, products)):
            return saved
    prepare_dir(kit, workdir)
    for old in (workdir.glob(products) if products else ()):
        old.unlink()  # a file left by an earlier run is never read as this run's
    deck_path = workdir / f"{name}.sp"
    with write_guard(deck_path, "deck"):
        # the files spice.inputs lists, even where ngspice's own search would open others
        deck_path.write_text(as_named(kit, deck, workdir))
    proc = _spawn(deck_path, workdir, kit, timeout)
    log = proc.stdout  # stderr merged in order: an abort message sits before the point it cut short
    with write_guard(workdir / f"{name}.log", "ngspice log"):
        (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        status = (f"was killed by signal {-proc.returncode}" if proc.returncode < 0
                  else f"exited with {proc.returncode}")
        raise SimulationError(f"ngspice {status} on {deck_path}: {failure_line(log, '')}")
    fatal = _FATAL.search(log)
    if fatal:
        raise SimulationError(f"ngspice could not read {deck_path}: {fatal.group(0)}")
    if key is not None:
        if products:
            store.save_products(reuse, key, workdir, products)
        store.save_log(reuse, key, log)
    return log


def failure_line(stderr: str, stdout: str) -> str:
    """The line of a failed ngspice run that says why: its first error line on stderr,
    else the last line it wrote to stderr, else the first error line of stdout."""
    for text in (stderr, stdout):
        lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
        hit = next((ln for ln in lines if _FATAL.search(ln) or re.search(r"error", ln, re.IGNORECASE)), None)
        if hit:
            return hit
        if text is stderr and lines:
            return lines[-1]
    return "it printed nothing on stderr and no error line on stdout"


def parse_records(log: str, source: str = "ngspice output") -> dict[int, dict[str, str]]:
    """The '@@ i k=v ...' lines of a log, by point index; a line that does not have
    that shape (or repeats an index) is a ResultLineError quoting it."""
    records: dict[int, dict[str, str]] = {}
    for n, line in enumerate(log.splitlines(), 1):
        if not line.startswith("@@") or line.strip() == "@@ done":
            continue
        parts = line[2:].split()
        pairs = [p.partition("=") for p in parts[1:]]
        if not parts or not parts[0].isdigit() or any(not k or not sep for k, sep, _ in pairs):
            raise ResultLineError(f"{source} line {n}: malformed result line {line.strip()[:80]!r} "
                                  f"(expected '@@ <index> name=value ...')")
        idx = int(parts[0])
        if idx in records:
            raise ResultLineError(f"{source} line {n}: point {idx} printed twice")
        records[idx] = {k: v for k, _, v in pairs}
    return records


def aborted_points(log: str) -> dict[int, float]:
    """Points whose transient ngspice aborted: point index (the next '@@' line after the
    abort message; -1 when no result line follows) -> simulated time at the abort
    (0 when ngspice did not say)."""
    out: dict[int, float] = {}
    pending: list[float] = []
    last_time = 0.0
    for line in log.splitlines():
        m = _ABORT_TIME.search(line)
        if m:
            try:
                last_time = float(m.group(1))
            except ValueError:
                last_time = 0.0
        if _ABORTED.search(line):
            pending.append(last_time)
            last_time = 0.0
        elif line.startswith("@@") and pending:
            parts = line[2:].split()
            if parts and parts[0].isdigit():
                out[int(parts[0])] = pending[-1]  # the last transient is the measured one
            pending = []
    if pending:
        out[-1] = pending[-1]
    return out


def convergence_message(log: str) -> str | None:
    m = _CONVERGENCE.search(log)
    return m.group(0) if m else None


def values_for(records: dict[int, dict[str, str]], index: int, names: list[str], what: str, log: str) -> dict[str, float]:
    """Float values of ``names`` for point ``index``, or a SimulationError naming ``what``."""
    rec = records.get(index)
    if rec is None:
        conv = convergence_message(log)
        raise SimulationError(f"no result for {what}" + (f" (ngspice: {conv})" if conv else " (ngspice stopped before it)"))
    aborted = aborted_points(log).get(index)
    if aborted is not None:
        # harmless only when the window the measurements cover had been simulated
        try:
            window_end = float(rec.get("t_end", ""))
        except ValueError:
            window_end = None
        if window_end is None or window_end <= 0 or aborted < window_end:
            raise SimulationError(f"ngspice aborted the transient of {what} at {aborted:.4g} s "
                                  f"({convergence_message(log) or 'simulation aborted'}), before its "
                                  f"measurement window ended")
    out = {}
    for n in names:
        text = rec.get(n, "")
        try:
            out[n] = float(text)
        except ValueError:
            conv = convergence_message(log)
            hint = f"ngspice: {conv}" if conv else "the waveform never reached the measured level"
            raise SimulationError(f".measure {n} failed for {what} ({hint})") from None
    return out
