"""``make release``: source distribution and wheel, the version, the tag.

Refused (``Error PC-702``, naming the rows) while ``UNMET.toml`` lists a figure not
yet met: no release is cut while the project misses a bound it states.  Otherwise the
version is read from ``pyproject.toml``, the sdist and wheel are built with the build
frontend the environment has (``python -m build`` or setuptools' own backend,
without network access), the version is written to ``<dist>/VERSION``, and the
clean checkout is tagged ``v<version>``.
"""
from __future__ import annotations

import importlib.util
import subprocess
import sys
import tomllib
from pathlib import Path

from .errors import BenchError
from .unmet import ROOT, refuse_release_if_unmet


class ReleaseError(BenchError):
    """The release cannot be built or tagged (dirty checkout, existing tag, no build backend)."""

    code = "PC-703"


def _git(root: Path, *args: str) -> str:
    r = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    if r.returncode != 0:
        raise ReleaseError(f"git {' '.join(args)} failed in {root}: {r.stderr.strip() or r.stdout.strip()}")
    return r.stdout.strip()


def project_version(root: Path) -> str:
    return tomllib.loads((root / "pyproject.toml").read_text())["project"]["version"]


def _build_command(dist: Path) -> list[str]:
    if importlib.util.find_spec("build") is not None:
        cmd = [sys.executable, "-m", "build", "--no-isolation", "--outdir", str(dist), "."]
    else:
        if importlib.util.find_spec("wheel") is None:
            raise ReleaseError("neither the 'build' nor the 'wheel' package is installed: a wheel cannot be built "
                               "here; install one of them in the release environment")
        code = ("import sys; from setuptools import build_meta as b; "
                "b.build_sdist(sys.argv[1]); b.build_wheel(sys.argv[1])")
        cmd = [sys.executable, "-c", code, str(dist)]
    return cmd


def _build(root: Path, cmd: list[str]) -> None:
    r = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    if r.returncode != 0:
        tail = (r.stderr.strip() or r.stdout.strip()).splitlines()[-1:] or ["no message"]
        raise ReleaseError(f"building sdist and wheel failed: {tail[0]}")


def release(root: Path | None = None, dist: Path = Path("dist"), tag: bool = True) -> int:
    root = Path(root) if root is not None else ROOT
    refuse_release_if_unmet(root)
    version = project_version(root)
    if _git(root, "status", "--porcelain", "--untracked-files=no"):
        raise ReleaseError(f"{root} has uncommitted changes: commit them before a release")
    if tag and _git(root, "tag", "--list", f"v{version}"):
        raise ReleaseError(f"tag v{version} exists: raise the version in pyproject.toml")
    dist = dist if dist.is_absolute() else root / dist
    cmd = _build_command(dist)
    dist.mkdir(parents=True, exist_ok=True)
    _build(root, cmd)
    (dist / "VERSION").write_text(version + "\n")
    if tag:
        _git(root, "tag", "-a", f"v{version}", "-m", f"peakcurrent-bench {version}")
    print(f"release {version}: {', '.join(sorted(p.name for p in dist.iterdir()))}" + (f", tagged v{version}" if tag else ""))
    return 0
