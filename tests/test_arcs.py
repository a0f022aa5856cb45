"""Arc derivation from the kit's pins and functions (no simulation)."""
import pytest

from peakcurrent.arcs.derive import derive_arcs
from peakcurrent.kit.netlist import get_subckt


def arcs_of(kit, header, cell):
    sub = get_subckt(kit.cell_spice, cell)
    return derive_arcs(cell, list(sub.ports), header.cell(cell).pins)


def summary(ca):
    return sorted((a.related_pin, a.timing_type, a.timing_sense, a.when_string or "") for a in ca.arcs)


def test_inverter_and_buffer(kit, header):
    assert summary(arcs_of(kit, header, "sg13g2_inv_1")) == [("A", "combinational", "negative_unate", "")]
    assert summary(arcs_of(kit, header, "sg13g2_buf_8")) == [("A", "combinational", "positive_unate", "")]


def test_a21oi_b1_is_state_dependent(kit, header):
    ca = arcs_of(kit, header, "sg13g2_a21oi_1")
    b1 = [a for a in ca.arcs if a.related_pin == "B1"]
    assert sorted(a.when_string or "" for a in b1) == ["", "!A1&!A2", "!A1&A2", "A1&!A2"]
    assert all(a.timing_sense == "negative_unate" for a in b1)
    default = next(a for a in b1 if a.when is None)
    assert default.is_default and len(default.transitions) == 6
    a1 = [a for a in ca.arcs if a.related_pin == "A1"]
    assert len(a1) == 1 and a1[0].when is None  # only A2=1, B1=0 sensitises A1


def test_o21ai_b1_states(kit, header):
    ca = arcs_of(kit, header, "sg13g2_o21ai_1")
    whens = sorted(a.when_string or "" for a in ca.arcs if a.related_pin == "B1")
    assert whens == ["", "!A1&A2", "A1&!A2", "A1&A2"]


def test_xor2_non_unate_with_when_states(kit, header):
    ca = arcs_of(kit, header, "sg13g2_xor2_1")
    a = {(x.when_string or ""): x.timing_sense for x in ca.arcs if x.related_pin == "A"}
    assert a == {"!B": "positive_unate", "B": "negative_unate", "": "non_unate"}
    default = next(x for x in ca.arcs if x.related_pin == "A" and x.when is None)
    # the default arc's output-rise table comes from both input edges
    assert {t.input_edge for t in default.for_output_edge("rise")} == {"rise", "fall"}


def test_mux2_select_and_data_arcs(kit, header):
    ca = arcs_of(kit, header, "sg13g2_mux2_1")
    s = {(x.when_string or ""): x.timing_sense for x in ca.arcs if x.related_pin == "S"}
    assert s == {"!A0&A1": "positive_unate", "A0&!A1": "negative_unate", "": "non_unate"}
    a0 = [x for x in ca.arcs if x.related_pin == "A0"]
    assert len(a0) == 1 and a0[0].when is None and a0[0].timing_sense == "positive_unate"
    # S toggling with A0 == A1 moves no output: passive transitions
    passive_s = {tuple(sorted(t.side)) for t in ca.passive if t.related_pin == "S"}
    assert passive_s == {(("A0", 0), ("A1", 0)), (("A0", 1), ("A1", 1))}


def test_ebufn_tristate_arcs(kit, header):
    ca = arcs_of(kit, header, "sg13g2_ebufn_2")
    assert ca.three_state == {"Z": "TE_B"}
    got = summary(ca)
    assert ("A", "combinational", "positive_unate", "") in got
    assert ("TE_B", "three_state_enable", "negative_unate", "") in got
    assert ("TE_B", "three_state_disable", "positive_unate", "") in got
    en = next(a for a in ca.arcs if a.timing_type == "three_state_enable")
    # enable: TE_B falls; Z rises when A=1 and falls when A=0
    assert {(dict(t.side)["A"], t.input_edge, t.output_edge) for t in en.transitions} == {(1, "fall", "rise"), (0, "fall", "fall")}
    dis = next(a for a in ca.arcs if a.timing_type == "three_state_disable")
    # disable: cell_rise = 0->Z (A=0), cell_fall = 1->Z (A=1)
    assert {(dict(t.side)["A"], t.output_edge) for t in dis.transitions} == {(0, "rise"), (1, "fall")}
    # A data arcs are measured with the output enabled
    a_arc = next(a for a in ca.arcs if a.related_pin == "A")
    assert all(dict(t.side)["TE_B"] == 0 for t in a_arc.transitions)


def test_leakage_states_count(kit, header):
    for cell, n in [("sg13g2_inv_1", 2), ("sg13g2_nor3_1", 8), ("sg13g2_ebufn_2", 4), ("sg13g2_mux2_1", 8)]:
        assert len(arcs_of(kit, header, cell).leakage_states()) == n


def test_wrong_function_pin_is_an_error(kit, header):
    from peakcurrent.errors import ArcError
    from peakcurrent.kit.header import PinInfo

    pins = {"Y": PinInfo("Y", "output", function="!(A*Q)"), "A": PinInfo("A", "input")}
    with pytest.raises(ArcError, match="Q"):
        derive_arcs("bad", ["Y", "A", "VDD", "VSS"], pins)
