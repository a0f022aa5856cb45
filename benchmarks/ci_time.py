"""CI's wall time, test count and peak memory on two cores, written into the README.

    python3 benchmarks/ci_time.py            # clone HEAD, run .ci/run on cores 0 and 1, rewrite the README block
    python3 benchmarks/ci_time.py --readme-only   # rewrite the block from build/benchmarks/ci_time.json

The README's figure of the suite (how many tests, how long CI takes on two cores, its peak
memory) is not typed in: this clones the committed HEAD into a fresh folder, installs it into a
virtual environment of its own (the system's packages visible, as on a machine of this kind, and
this checkout's own installation left alone), runs exactly `.ci/run` under `taskset -c 0,1` and
GNU time with CI=true, reads pytest's closing line and GNU time's wall clock and maximum
resident set size, keeps them in build/benchmarks/ci_time.json and rewrites the README between
its `ci-time` markers.  A test (tests/test_committed_artefacts.py) fails when the suite's
test count is no longer the one written there; in the clone being measured, the README states
the count collected there, so that test measures the suite as it will be committed.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "build" / "benchmarks" / "ci_time.json"
README = ROOT / "README.md"
BEGIN = "<!-- ci-time: written by `python3 benchmarks/ci_time.py` -->"
END = "<!-- /ci-time -->"


def measure(cores: str = "0,1") -> dict:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    with tempfile.TemporaryDirectory(prefix="ci-time-") as tmp:
        clone = Path(tmp) / "clone"
        subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
        venv = Path(tmp) / "venv"
        subprocess.run([sys.executable, "-m", "venv", "--system-site-packages", str(venv)], check=True)
        env = dict(os.environ, CI="true", PATH=f"{venv / 'bin'}{os.pathsep}{os.environ['PATH']}")
        env.pop("PYTHONPATH", None)
        # the suite checks the README's figure against its own test count, so the clone's README is given the
        # count this run is about to measure (collected in the clone), never the old figure: the run then
        # measures the suite as it will be committed; the committed README gets only what the run measured
        collected = _collected(clone, env)
        _write_block(clone / "README.md", {"commit": head, "status": 0, "cores": cores, "wall_s": 0.0,
                                           "counts": {"passed": collected}, "max_rss_kb": 0,
                                           "date": time.strftime("%Y-%m-%d")})
        t0 = time.time()
        p = subprocess.run(["taskset", "-c", cores, "/usr/bin/time", "-v", "bash", ".ci/run"], cwd=clone, env=env,
                           capture_output=True, text=True)
        wall = time.time() - t0
    out = p.stdout + p.stderr
    (ROOT / "build" / "benchmarks").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "benchmarks" / "ci_time.log").write_text(out)
    summary = re.findall(r"^=*\s*((?:\d+ \w+(?:, )?)+) in ([\d.]+)s", out, re.MULTILINE)
    counts = dict((k, int(n)) for n, k in re.findall(r"(\d+) (\w+)", summary[-1][0])) if summary else {}
    rss = re.search(r"Maximum resident set size \(kbytes\): (\d+)", out)
    return {"commit": head, "status": p.returncode, "cores": cores, "wall_s": round(wall, 1),
            "pytest_s": float(summary[-1][1]) if summary else None, "counts": counts,
            "max_rss_kb": int(rss.group(1)) if rss else None, "date": time.strftime("%Y-%m-%d")}


def block(d: dict) -> str:
    m, s = divmod(int(round(d["wall_s"])), 60)
    c = d["counts"]
    others = ", ".join(f"{n} {k}" for k, n in sorted(c.items()) if k != "passed")
    return (f"{BEGIN}\nMeasured on a clean clone of commit {d['commit']} restricted to two cores "
            f"(`taskset -c {d['cores']} bash .ci/run` with CI=true, install included, other work on the remaining "
            f"cores), on {d['date']}: {m} min {s:02d} s for {c.get('passed', 0)} tests passed"
            + (f" ({others})" if others else "") + f", peak memory {d['max_rss_kb'] / 1024 ** 2:.2f} GB, "
            f"against CI's 60-minute budget; exit status {d['status']}.\n{END}")


def _collected(clone: Path, env: dict) -> int:
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider"], cwd=clone,
                       env=dict(env, PYTHONPATH=str(clone / "src")), capture_output=True, text=True)
    m = re.search(r"^(\d+) tests? collected", p.stdout, re.MULTILINE)
    if not m:
        raise SystemExit(f"could not collect the suite in {clone}:\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    return int(m.group(1))


def _write_block(readme: Path, d: dict) -> None:
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{readme}: no ci-time block ({BEGIN} ... {END})")
    a, b = text.index(BEGIN), text.index(END) + len(END)
    readme.write_text(text[:a] + block(d) + text[b:])


def write_readme(d: dict) -> None:
    _write_block(README, d)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--readme-only", action="store_true")
    ap.add_argument("--cores", default="0,1")
    args = ap.parse_args(argv)
    if args.readme_only:
        d = json.loads(DATA.read_text())
    else:
        d = measure(args.cores)
        DATA.write_text(json.dumps(d, indent=1, sort_keys=True))
    write_readme(d)
    print(block(d))
    return 0 if d["status"] == 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
