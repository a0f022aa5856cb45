# A run configuration with a [limits] section (read by tests/test_limits.py).
name = "limits_case"

[limits]
current_limit_ma = 0.5
metal1_width_um = 0.3
em_points = 2
