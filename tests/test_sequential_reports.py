"""The committed sequential reports (written by `make sequential CORNER=<corner>`, i.e.
`python3 -m peakcurrent.sequential run` and `report`): their medians against the kit
are checked against the mission's 25 % bound through the list of figures not yet met,
every written check passed its ngspice playback (at tt every internal_power group too), and the
run time is stated."""
import re
from pathlib import Path

from peakcurrent.report.accuracy_report import DELAY_BOUND
from peakcurrent.unmet import check_figure

REPORTS = Path(__file__).resolve().parents[1] / "reports"
CORNERS = ["tt", "typ_1p20V_25C", "typ_1p50V_25C", "slow_1p08V_125C", "slow_1p35V_125C", "fast_1p32V_m40C",
           "fast_1p65V_m40C", "tt_all_cells"]  # tt_all_cells: the 16 sequential cells on the reduced grid


def _summary(text: str, title: str):
    """(points, median) of a relative row, or (points, relative median) of a check row."""
    row = re.search(rf"^\| {re.escape(title)}(?: \(ours - kit\))? \| (\d+) \| ([^|]+) \|.*\|([^|]*)\|$", text,
                    re.MULTILINE)
    assert row, title
    if "ps" in row.group(2):
        rel = re.match(r"\s*([\d.]+) % / ([\d.]+) % / ([\d.]+) % \((\d+) pts\)", row.group(3))
        return int(rel.group(4)), float(rel.group(1)) / 100
    return int(row.group(1)), float(row.group(2).strip().rstrip("%")) / 100


def test_committed_sequential_reports():
    found = [c for c in CORNERS if (REPORTS / f"accuracy_sequential_{c}.md").exists()]
    assert set(CORNERS[1:7]) <= set(found), found  # the six kit libraries (tt: the kit's own grids, when run)
    for corner in found:
        name = f"reports/accuracy_sequential_{corner}.md"
        text = (REPORTS / f"accuracy_sequential_{corner}.md").read_text()
        assert re.search(r"Run time of the characterisation at \S+ .*: [\d.]+ min wall clock", text), name
        assert "0 structural problem(s); OpenSTA reads it with no warning." in text, name
        n, delay = _summary(text, "clock -> output delay (flop clock, latch enable, clock gate)")
        assert n >= 40, (name, n)
        check_figure(f"seq-median-delay-{corner}", delay, DELAY_BOUND,
                     f"median clock -> output delay error against the kit at {corner} ({name})")
        n, checks = _summary(text, "all checks")
        assert n >= 5, (name, n)  # check points where the kit's value exceeds 50 ps
        check_figure(f"seq-median-checks-{corner}", checks, DELAY_BOUND,
                     f"median setup/hold/recovery/removal/non_seq/min_pulse_width error against the kit (kit value "
                     f"> 50 ps) at {corner} ({name})")
        # every written check passed 2 ps outside and failed 2 ps inside (or sat at the input's swing floor)
        rows = re.findall(r"^\| (sg13g2_\w+) \| (\d+) \| (\d+) \| (\d+) \| (\d+) \| (\d+) of (\d+) \|$", text,
                          re.MULTILINE)
        assert rows, name
        for cell, pts, outside, inside, floor, arcs_ok, arcs in rows:
            assert int(outside) == int(pts) and int(inside) + int(floor) == int(pts), (name, cell)
        if corner == "tt":  # every internal_power group played back within its tolerance
            assert "## internal_power against an independent ngspice run" in text, name
            assert "Beyond tolerance or refused by the structure check: 0." in text, name
            power = re.findall(r"^\| (sg13g2_\w+) \| ([^|]+) \| (\d+) \| [\d.]+ % \| [\d.]+ % \| [\d.]+ fJ \| ([\d.]+) \|$",
                               text, re.MULTILINE)
            assert {c for c, *_ in power} == {c for c, *_ in rows}, name
            assert all(float(x) <= 1 for *_, x in power), (name, power)
