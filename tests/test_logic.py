import pytest

from peakcurrent.arcs.logic import parse_function, sdf_cond_string, states, when_string
from peakcurrent.errors import ArcError


@pytest.mark.parametrize("text,truth", [
    ("!(A)", {(0,): 1, (1,): 0}),
    ("!(A*B)", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("(A^B)", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("A'+B", {(0, 0): 1, (0, 1): 1, (1, 0): 0, (1, 1): 1}),
    ("A B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A&!B|0", {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}),
])
def test_truth_tables(text, truth):
    f = parse_function(text)
    for bits, want in truth.items():
        assert f.eval(dict(zip(["A", "B"], bits))) == want, text


def test_mux_function_pins_and_values():
    f = parse_function("(!S*A0)+(S*A1)")
    assert f.pins() == {"S", "A0", "A1"}
    assert f.eval({"S": 0, "A0": 1, "A1": 0}) == 1
    assert f.eval({"S": 1, "A0": 1, "A1": 0}) == 0


@pytest.mark.parametrize("bad", ["A*", "(A+B", "A + + B", ""])
def test_bad_functions_raise(bad):
    with pytest.raises(ArcError):
        parse_function(bad)


def test_states_and_when_strings():
    s = list(states(["A1", "A2"]))
    assert s == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}, {"A1": 1, "A2": 1}]
    assert when_string({"A1": 1, "A2": 0}) == "A1&!A2"
    assert sdf_cond_string({"A1": 1, "A2": 0}) == "A1 == 1'b1 && A2 == 1'b0"
    # a when string parses back to a function true exactly in its state
    f = parse_function(when_string({"A1": 1, "A2": 0}))
    assert [f.eval(x) for x in s] == [0, 0, 1, 0]
