"""An exclusive lock on a build folder, held while a command writes into it.

Two ``characterize`` runs into one build folder would interleave their result
files (one grid's indices with the other's numbers).  The lock is an ``fcntl.flock``
on ``<build>/.peakcurrent.lock``: the kernel drops it when the holding process
ends, however it ends, so a crashed run never leaves a stale lock behind.  The
holder removes the file when it is done (a run leaves nothing behind in the build
folder); a process that locked a file just removed sees that its inode is no longer
the one at the path and tries again.  The second run stops at once with one
``Error PC-501`` line naming the holder.
"""
from __future__ import annotations

import fcntl
import os
from contextlib import contextmanager
from pathlib import Path

from ..errors import BuildLockedError, WriteError

LOCK_NAME = ".peakcurrent.lock"


@contextmanager
def build_lock(build: Path, command: str):
    """Hold the build folder's lock for the duration of ``command``."""
    build = Path(build)
    path = build / LOCK_NAME
    while True:
        try:
            build.mkdir(parents=True, exist_ok=True)
            fd = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
        except OSError as e:
            raise WriteError(f"cannot use build folder {build}: {e.strerror or e}; "
                             f"give a writable folder with --build") from None
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = os.pread(fd, 200, 0).decode(errors="replace").strip() or "another process"
            os.close(fd)
            raise BuildLockedError(f"build folder {build} is in use by {holder}; wait for it to finish "
                                   f"or give this run its own folder with --build") from None
        try:
            same = os.path.samestat(os.fstat(fd), os.stat(path))
        except FileNotFoundError:
            same = False
        if same:
            break
        os.close(fd)  # locked a file its holder had just removed: take the new one
    try:
        os.ftruncate(fd, 0)
        os.pwrite(fd, f"'peakcurrent {command}' (pid {os.getpid()})\n".encode(), 0)
        yield path
    finally:
        try:
            path.unlink()  # still holding the lock, so no other run holds this file
        except OSError:
            pass
        os.close(fd)  # releases the lock
