"""Load limits, unit level (seconds, no simulator): the process specification read
with the standard library, LEF pin widths, the width-to-current conversion and its
configuration, the root finder on known functions, the em formula, the sidecar
format, the planted-fault text edit and the OpenSTA report parsing."""
from __future__ import annotations

import json
import math
import zlib

import numpy as np
import pytest

from peakcurrent.arcs.derive import Transition
from peakcurrent.characterize.results import CellResult, TransitionResult
from peakcurrent.errors import ConfigError, KitError, MeasureError
from peakcurrent.kit.header import Thresholds
from peakcurrent.limits.current import LimitConfig, pin_limit, width_to_current
from peakcurrent.limits.density import Metal1Rule, parse_metal1, read_metal1_rule
from peakcurrent.limits.emit import plant_maxcap_fault
from peakcurrent.limits.lef import pin_metal1_width, pin_rects, read_lef
from peakcurrent.limits.maxcap import crossing_estimate, value_at
from peakcurrent.limits.pdftext import Page, parse_cmap, pdf_pages
from peakcurrent.limits.playback import playback_points
from peakcurrent.limits.rootfind import find_crossing
from peakcurrent.limits.stacheck import _ROW, netlist
from peakcurrent.limits.toggle import EmTable, em_tables, read_sidecar, rms_at_rate, write_sidecar

from .conftest import ROOT

CASES = ROOT / "tests" / "cases"


# ---- PDF text (standard library only)

def _tiny_pdf(text_ops: bytes, cmap: bytes) -> bytes:
    """A one-page PDF whose content stream and ToUnicode CMap are Flate-compressed."""
    content = zlib.compress(text_ops)
    cm = zlib.compress(cmap)
    objs = [
        b"<</Type/Catalog/Pages 2 0 R>>",
        b"<</Type/Pages/Kids[3 0 R]/Count 1>>",
        b"<</Type/Page/Parent 2 0 R/Resources<</Font<</F1 5 0 R>>>>/Contents 4 0 R>>",
        b"<</Length %d/Filter/FlateDecode>>\nstream\n" % len(content) + content + b"\nendstream",
        b"<</Type/Font/Subtype/TrueType/BaseFont/X/ToUnicode 6 0 R>>",
        b"<</Length %d/Filter/FlateDecode>>\nstream\n" % len(cm) + cm + b"\nendstream",
    ]
    out = b"%PDF-1.4\n"
    for k, o in enumerate(objs, start=1):
        out += b"%d 0 obj\n" % k + o + b"\nendobj\n"
    return out + b"trailer\n<</Root 1 0 R>>\n%%EOF\n"


CMAP = b"""begincmap
1 begincodespacerange <00> <FF> endcodespacerange
3 beginbfchar
<01> <004D>
<02> <0031>
<03> <0020>
endbfchar
1 beginbfrange
<10> <19> <0030>
endbfrange
endcmap"""


def test_cmap_chars_and_ranges():
    cmap, width = parse_cmap(CMAP)
    assert width == 1
    assert cmap[0x01] == "M" and cmap[0x03] == " " and cmap[0x10] == "0" and cmap[0x19] == "9"


def test_pdf_text_of_a_known_page(tmp_path):
    # "M1 36" on one line (hex glyph codes through the CMap, a kerned TJ array), "7" below it
    ops = b"BT /F1 10 Tf 100 700 Td [<0102>-300<1316>] TJ 0 -14 Td <17> Tj ET"
    pdf = tmp_path / "tiny.pdf"
    pdf.write_bytes(_tiny_pdf(ops, CMAP))
    pages = pdf_pages(pdf)
    assert len(pages) == 1 and pages[0].lines == ["M1 36", "7"]


def test_pdf_errors_name_the_document(tmp_path):
    bad = tmp_path / "not.pdf"
    bad.write_bytes(b"hello")
    with pytest.raises(KitError, match="not a PDF"):
        pdf_pages(bad)
    with pytest.raises(KitError, match="missing"):
        read_metal1_rule(tmp_path)


def test_metal1_rows_parsed_from_text():
    lines = ["SG13G2 Process Specification Rev. 1.2", "2.15 \tMaximum Current Densities", "(11 years @105°C)",
             "Metal1 \tIMAXM1\tmA\t0.36\tA.v\tw = 0.16 ... 0.36 µm", "Metal1 \tJMAXM1\tmA/µm\t1\tA.v\tw > 0.36 µm",
             "Metal2\tIMAXM2\tmA\t0.6\tA.v\tw = 0.2 … 0.3 µm"]
    note = ["A.v\tMaximum Current Density of Metal Lines, Contacts and Vias", "estimated 0.01% failure.",
            "A.x\tnext note"]
    rule = parse_metal1([Page(1, lines[:1]), Page(16, lines), Page(24, note)])
    assert rule.imax_a == pytest.approx(0.36e-3) and rule.jmax_a_per_um == pytest.approx(1e-3)
    assert (rule.narrow_min_um, rule.narrow_max_um) == (0.16, 0.36)
    assert (rule.lifetime_years, rule.temperature_c, rule.page) == (11, 105, 16)
    assert rule.note == "estimated 0.01% failure."
    with pytest.raises(KitError, match="Metal1 rows"):
        parse_metal1([Page(16, lines[:3])])


def test_kit_process_spec_section_2_15(kit):
    rule = read_metal1_rule(kit.doc_dir)
    assert (rule.section, rule.page) == ("2.15", 16)
    assert rule.imax_a == pytest.approx(0.36e-3) and rule.jmax_a_per_um == pytest.approx(1e-3)
    assert (rule.narrow_min_um, rule.narrow_max_um) == (0.16, 0.36)
    assert (rule.lifetime_years, rule.temperature_c) == (11, 105)
    assert "0.01% failure" in rule.note
    assert Metal1Rule.from_dict(json.loads(json.dumps(rule.to_dict()))) == rule


# ---- LEF widths

LEF = """MACRO cellx
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1 1 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0 0.1 5 ;
      LAYER Metal1 ;
        RECT 0.855 0.61 1.085 3.175 ;
        RECT 2.2 1.05 5.52 1.21 ;
    END
  END Y
END cellx
"""


def test_lef_pin_width_is_narrowest_metal1_rect():
    rects = pin_rects(LEF, "cellx", "Y")
    assert len(rects) == 2  # the Metal2 rectangle is not counted
    assert pin_metal1_width(LEF, "cellx", "Y") == pytest.approx(0.16)
    with pytest.raises(KitError, match="not in the kit LEF"):
        pin_metal1_width(LEF, "celly", "Y")
    with pytest.raises(KitError, match="pin cellx/Z"):
        pin_metal1_width(LEF, "cellx", "Z")


def test_kit_lef_widths(kit):
    text = read_lef(kit.lef)
    assert pin_metal1_width(text, "sg13g2_inv_1", "Y") == pytest.approx(0.23)
    assert pin_metal1_width(text, "sg13g2_buf_8", "X") == pytest.approx(0.16)


# ---- conversion and configuration

RULE = Metal1Rule(imax_a=0.36e-3, narrow_min_um=0.16, narrow_max_um=0.36, jmax_a_per_um=1e-3, lifetime_years=11,
                  temperature_c=105, note="", document="spec.pdf", revision="Rev. 1.2", section="2.15",
                  title="Maximum Current Densities", page=16, rows=())


def test_width_to_current():
    assert width_to_current(RULE, 0.16)[0] == pytest.approx(0.36e-3)
    assert width_to_current(RULE, 0.36)[0] == pytest.approx(0.36e-3)
    amps, row = width_to_current(RULE, 0.5)
    assert amps == pytest.approx(0.5e-3) and "JMAXM1" in row
    with pytest.raises(ConfigError, match="below the rule's minimum"):
        width_to_current(RULE, 0.1)


def test_pin_limit_overrides():
    assert pin_limit(LimitConfig(), RULE, "c", "Y", 0.23).limit_a == pytest.approx(0.36e-3)
    assert pin_limit(LimitConfig(scale=0.5), RULE, "c", "Y", 0.23).limit_a == pytest.approx(0.18e-3)
    assert pin_limit(LimitConfig(metal1_width_um=0.8), RULE, "c", "Y", 0.23).limit_a == pytest.approx(0.8e-3)
    fixed = pin_limit(LimitConfig(current_limit_ma=1.5), None, "c", "Y", None)
    assert fixed.limit_a == pytest.approx(1.5e-3) and fixed.width_um is None
    with pytest.raises(ConfigError, match="no current-density rule"):
        pin_limit(LimitConfig(), None, "c", "Y", 0.23)


def test_limits_toml_section():
    from peakcurrent.config import load_config

    cfg = LimitConfig.from_raw(load_config(CASES / "limits.toml").raw)
    assert cfg.current_limit_ma == 0.5 and cfg.metal1_width_um == 0.3 and cfg.em_points == 2
    assert cfg.with_(current_limit_ma=None, scale=0.9).current_limit_ma == 0.5  # None leaves the file's value
    with pytest.raises(ConfigError, match="unknown \\[limits\\] key"):
        LimitConfig.from_raw({"limits": {"current_limit": 1}})
    with pytest.raises(ConfigError, match="positive"):
        LimitConfig(current_limit_ma=-1)
    with pytest.raises(ConfigError, match="em_rtol"):
        LimitConfig(em_rtol=0.9)


def test_command_line_options_reach_the_configuration():
    from peakcurrent.limits.__main__ import build_parser

    args = build_parser().parse_args(["derive", "--cells", "sg13g2_inv_1", "--current-limit-ma", "0.7", "--jobs", "1"])
    assert args.cells == ["sg13g2_inv_1"] and args.current_limit_ma == 0.7 and args.jobs == 1
    assert LimitConfig().with_(current_limit_ma=args.current_limit_ma).current_limit_ma == 0.7


# ---- root finding and screening

def test_root_finder_on_known_function():
    calls = []

    def g(c):
        calls.append(c)
        return (c / 0.37) ** 0.8

    cx = find_crossing(g, guess=0.05, min_load=1e-3, max_load=100.0)
    assert cx.load == pytest.approx(0.37, rel=1e-5) and cx.ratio_at_root == pytest.approx(1.0, abs=1e-5)
    assert cx.evaluations == len(set(calls)) < 25
    cx = find_crossing(g, guess=10.0, min_load=1e-3, max_load=100.0)  # from above
    assert cx.load == pytest.approx(0.37, rel=1e-5)


def test_root_finder_limit_never_reached_or_already_exceeded():
    sat = find_crossing(lambda c: 0.4 * c / (c + 1.0), guess=1.0, min_load=1e-3, max_load=1e3)
    assert sat.load is None and sat.ratio_at_root < 1
    with pytest.raises(MeasureError, match="smallest load"):
        find_crossing(lambda c: 2.0, guess=1.0, min_load=1e-3, max_load=1e3, what="cell/Y")


def test_table_screening():
    loads = [0.001, 0.01, 0.1, 1.0]
    vals = [1e-3, 1e-2, 1e-1, 1.0]  # proportional
    assert crossing_estimate(loads, vals, 0.05) == pytest.approx(0.05)
    assert crossing_estimate(loads, vals, 10.0) == pytest.approx(10.0)  # extrapolated
    assert math.isinf(crossing_estimate(loads, [1, 2, 3, 3], 5))  # saturates
    assert value_at(loads, vals, 0.05) == pytest.approx(0.05)


# ---- em formula and sidecar

def _fake_inverter(rms_r, win_r, rms_f, win_f, slew=1e-10):
    slews, loads = [0.02, 0.3], [0.01, 0.1]
    tr_r = Transition("Y", "A", (), "fall", "rise", "combinational")
    tr_f = Transition("Y", "A", (), "rise", "fall", "combinational")

    def tab(rms, win):
        return {"iout_rms": rms, "t_window": win, "slew": [[slew] * 2] * 2}

    cr = CellResult(cell="cellx", corner={"vdd": 1.2}, sim={}, kit={}, inputs=["A"], outputs=["Y"],
                    functions={"Y": "!A"}, three_state={})
    cr.transitions = {tr_r.key: TransitionResult(tr_r, slews, loads, tab(rms_r, win_r)),
                      tr_f.key: TransitionResult(tr_f, slews, loads, tab(rms_f, win_f))}
    return cr


TH = Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1.0)


def test_em_rate_formula_on_known_values():
    rms = [[1e-4, 2e-4], [1e-4, 2e-4]]
    win = [[1e-10, 1e-9], [1e-10, 1e-9]]
    cr = _fake_inverter(rms, win, rms, win)
    (t,) = em_tables(cr, "Y", 0.36e-3, TH, 1e-9)
    s_sum = 2 * np.asarray(rms) ** 2 * np.asarray(win)
    f = 2 * 0.36e-3 ** 2 / s_sum
    assert np.allclose(t.array(), f * 1e-9, rtol=1e-5)
    # the formula back: at the tabulated rate the RMS current is the limit
    assert rms_at_rate(t.s_sum[0][1], t.values[0][1] / 1e-9) == pytest.approx(0.36e-3, rel=1e-5)
    # realisable when one toggle per half period fits the longer window and the input ramp
    half = 1 / f
    ramp = np.array([TH.input_ramp_time(s * 1e-9, "rise") for s in (0.02, 0.3)])[:, None]
    assert np.array_equal(np.asarray(t.realisable), half >= np.maximum(np.asarray(win), ramp))
    pts = playback_points(t, 3)
    assert len(pts) == 3 and len(set(pts)) == 3
    assert all(t.realisable[i][j] for i, j in pts[:int(np.sum(t.realisable))][:3])


def test_sidecar_round_trip_and_format(tmp_path):
    rms = [[1e-4, 2e-4], [1e-4, 2e-4]]
    win = [[1e-10, 1e-9], [1e-10, 1e-9]]
    (t,) = em_tables(_fake_inverter(rms, win, rms, win), "Y", 0.36e-3, TH, 1e-9)
    p = write_sidecar(tmp_path / "cellx.em.json", "cellx", [t], {"corner": "tt"})
    doc = json.loads(p.read_text())
    assert doc["format"] == "peakcurrent-em-1" and doc["cell"] == "cellx"
    assert doc["template_variables"] == ["input_transition_time", "total_output_net_capacitance"]
    assert "toggles per library time unit" in doc["unit"]["values"]
    meta, (back,) = read_sidecar(p)
    assert meta["corner"] == "tt" and back == t
    doc["tables"][0]["values"] = [[1.0]]
    p.write_text(json.dumps(doc))
    with pytest.raises(MeasureError, match="do not fit"):
        read_sidecar(p)


# ---- planted fault text and OpenSTA parsing

def test_plant_maxcap_fault_scales_every_pin(tmp_path):
    src = tmp_path / "a.lib"
    src.write_text("  default_max_transition : 2.5;\n    pin (Y) {\n      max_capacitance : 0.625751;\n"
                   "    }\n    pin (X) {\n      max_capacitance : 0.0246313;\n    }\n")
    changes = plant_maxcap_fault(src, tmp_path / "b.lib")
    text = (tmp_path / "b.lib").read_text()
    assert "max_capacitance : 625.751;" in text and "max_capacitance : 24.6313;" in text
    assert "default_max_transition : 2.5;" in text and len(changes) == 2


def test_sta_violator_rows_and_netlist():
    log = ("Pin                                        Limit         Cap       Slack\n"
           "u_sg13g2_inv_1/Y                        0.625751   19.787992  -19.162241 (VIOLATED)\n")
    m = _ROW.search(log)
    assert m.group(1) == "u_sg13g2_inv_1" and m.group(2) == "Y" and float(m.group(3)) == pytest.approx(0.625751)
    from peakcurrent.limits.maxcap import PinLimits

    pl = PinLimits("sg13g2_ebufn_2", "Z", 0.6, "slew", 2.5, {})
    v = netlist([pl], {"sg13g2_ebufn_2": ["A", "TE_B"]})
    assert "sg13g2_ebufn_2 u_sg13g2_ebufn_2 (.A(a), .TE_B(a), .Z(o_sg13g2_ebufn_2_Z));" in v


def test_em_table_dataclass_is_plain_json():
    t = EmTable("c", "Y", "A", [0.1], [0.01], [[1.0]], 3.6e-4, [["-"]], [[1e-18]], [[1e-10]], [[True]], 1e-9,
                [[1e-10]])
    assert EmTable.from_dict(json.loads(json.dumps(t.to_dict()))) == t
