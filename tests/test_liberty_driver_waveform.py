"""liberty.check: the library's input shape (normalized_driver_waveform) is checked.

A small library is written here from the project's own shapes (smooth, 20-80 %
thresholds): it passes; each planted fault is caught by name: a waveform whose
threshold crossing time is not the index slew, a template on the wrong variable, an
input pin naming an undefined waveform.
"""
from __future__ import annotations

from peakcurrent.decks import shapes
from peakcurrent.kit.header import Thresholds
from peakcurrent.liberty.check import check_library

TH = Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1.0)
SLEWS = [0.0186, 0.3294, 2.5074]  # ns


def _nums(xs):
    return ", ".join(f"{x:.6g}" for x in xs)


def _library(tmp_path, times_scale=1.0, variable_2="normalized_voltage", fall_name="smooth_fall"):
    groups = []
    for edge in ("rise", "fall"):
        rows = [shapes.smooth(TH, edge, s * 1e-9) for s in SLEWS]
        values = ", ".join(f'"{_nums([t * 1e9 * times_scale for t in r.times])}"' for r in rows)
        groups.append(f"""  normalized_driver_waveform (driver_waveform_template) {{
    driver_waveform_name : "smooth_{edge}";
    index_1 ("{_nums(SLEWS)}");
    index_2 ("{_nums(rows[0].voltages)}");
    values ({values});
  }}""")
    text = f"""library (t) {{
  time_unit : "1ns";
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (driver_waveform_template) {{
    variable_1 : input_net_transition;
    variable_2 : {variable_2};
    index_1 ("{_nums(SLEWS)}");
    index_2 ("{_nums(shapes.voltages(TH))}");
  }}
{chr(10).join(groups)}
  cell (inv) {{
    pg_pin (VDD) {{ pg_type : primary_power; voltage_name : VDD; }}
    pg_pin (VSS) {{ pg_type : primary_ground; voltage_name : VSS; }}
    pin (A) {{
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      driver_waveform_rise : "smooth_rise";
      driver_waveform_fall : "{fall_name}";
    }}
  }}
}}
"""
    path = tmp_path / "t.lib"
    path.write_text(text)
    return path


def test_a_library_of_the_projects_shapes_passes(tmp_path):
    assert check_library(_library(tmp_path)) == []


def test_a_waveform_whose_crossing_time_is_not_the_index_slew_is_caught(tmp_path):
    problems = check_library(_library(tmp_path, times_scale=1.01))
    assert any("smooth_rise: at index slew 0.0186" in p for p in problems), problems


def test_a_template_on_the_wrong_variable_is_caught(tmp_path):
    problems = check_library(_library(tmp_path, variable_2="total_output_net_capacitance"))
    assert any("template variables" in p for p in problems), problems


def test_a_pin_naming_an_undefined_waveform_is_caught(tmp_path):
    problems = check_library(_library(tmp_path, fall_name="nope"))
    assert problems == ["inv/A: driver_waveform_fall missing or not a defined waveform"], problems
