"""Reduced-supply (DVFS) corner and stack sizing factors (Release 4b).

devices   geometry of the inverter's reference devices and the cells' series stacks
vth       threshold voltage measured in ngspice (constant current; max-gm cross-check)
supplies  reduced and near-threshold supplies derived from the measured threshold
rootfind  the width ratio at which a drive meets its target (scipy brentq)
factors   stack factors rho_X,m by current, with and without body effect, and by delay
study     the whole study over supplies and MOS corners -> build/stack/study.json
corner    the reduced-supply corner characterised into one checked Liberty file
report    reports/dvfs_stack.md
"""
