import pytest

from efidel.arcs import ArcError, CELLS, cell_arcs, evaluate, input_states
from efidel.kit import open_kit


@pytest.fixture(scope="module")
def ports():
    kit = open_kit()
    return {cell: kit.ports(cell) for cell in CELLS}


# function evaluation
@pytest.mark.parametrize("function, levels, expected", [
    ("!A&B", {"A": 0, "B": 1}, 1),
    ("!A&B", {"A": 1, "B": 1}, 0),
    ("!(A&B)", {"A": 1, "B": 0}, 1),
    ("A'", {"A": 1}, 0),
    ("(A&B)'", {"A": 1, "B": 1}, 0),
    ("A*B+C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("(A|B)&C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A^B", {"A": 1, "B": 0}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    # the Liberty reference puts XOR above AND, as OpenSTA reads it
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 0),
    ("A^B&C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A&B^C", {"A": 0, "B": 1, "C": 1}, 0),
    ("A^(B&C)", {"A": 1, "B": 1, "C": 0}, 1),
    ("!((A1&A2)|B1)", {"A1": 1, "A2": 1, "B1": 0}, 0),
    ("!((A1&A2)|B1)", {"A1": 1, "A2": 0, "B1": 0}, 1),
])
def test_evaluate(function, levels, expected):
    assert evaluate(function, levels) == expected


def test_unknown_pin():
    with pytest.raises(ArcError, match="D"):
        evaluate("A&D", {"A": 1, "B": 0})


@pytest.mark.parametrize("function", ["A&", "A)", "(A", "A#B", "", "&A", "A!B"])
def test_garbled_function(function):
    with pytest.raises(ArcError):
        evaluate(function, {"A": 1, "B": 0})


# arcs of the six cells
def arcs_by_pin(cell, ports):
    found = {}
    for arc in cell_arcs(cell, ports[cell]):
        found.setdefault(arc.related, []).append((arc.when, arc.sense))
    return found


def test_inv(ports):
    assert arcs_by_pin("sg13g2_inv_2", ports) == {"A": [("1", "negative_unate")]}


def test_buf(ports):
    assert arcs_by_pin("sg13g2_buf_8", ports) == {"A": [("1", "positive_unate")]}


def test_nand3(ports):
    assert arcs_by_pin("sg13g2_nand3_1", ports) == {
        "A": [("B&C", "negative_unate")],
        "B": [("A&C", "negative_unate")],
        "C": [("A&B", "negative_unate")],
    }


def test_a21oi(ports):
    assert arcs_by_pin("sg13g2_a21oi_1", ports) == {
        "A1": [("A2&!B1", "negative_unate")],
        "A2": [("A1&!B1", "negative_unate")],
        "B1": [("!A1&!A2", "negative_unate"), ("!A1&A2", "negative_unate"), ("A1&!A2", "negative_unate")],
    }


def test_xor2(ports):
    assert arcs_by_pin("sg13g2_xor2_1", ports) == {
        "A": [("!B", "positive_unate"), ("B", "negative_unate")],
        "B": [("!A", "positive_unate"), ("A", "negative_unate")],
    }


def test_mux2(ports):
    assert arcs_by_pin("sg13g2_mux2_1", ports) == {
        "A0": [("!A1&!S", "positive_unate"), ("A1&!S", "positive_unate")],
        "A1": [("!A0&S", "positive_unate"), ("A0&S", "positive_unate")],
        "S": [("!A0&A1", "positive_unate"), ("A0&!A1", "negative_unate")],
    }


def test_arc_names_are_unique(ports):
    names = [arc.name for cell in CELLS for arc in cell_arcs(cell, ports[cell])]
    assert len(names) == len(set(names)) == 1 + 1 + 3 + 5 + 4 + 6


def test_unknown_cell(ports):
    with pytest.raises(ArcError, match="sg13g2_nor2_1"):
        cell_arcs("sg13g2_nor2_1", ["Y", "A", "B", "VDD", "VSS"])


def test_output_missing_from_ports():
    with pytest.raises(ArcError, match="no output"):
        cell_arcs("sg13g2_xor2_1", ["Y", "A", "B", "VDD", "VSS"])


# input vectors
@pytest.mark.parametrize("cell, output, count", [
    ("sg13g2_inv_2", "Y", 2),
    ("sg13g2_xor2_1", "X", 4),
    ("sg13g2_a21oi_1", "Y", 8),
    ("sg13g2_mux2_1", "X", 8),
])
def test_input_states(ports, cell, output, count):
    states = list(input_states(ports[cell], output))
    assert len(states) == count
    assert len({when for when, _ in states}) == count
    assert all(set(levels) == set(ports[cell]) - {output, "VDD", "VSS"} for _, levels in states)


def test_input_state_when():
    states = dict(input_states(["Y", "A1", "A2", "B1", "VDD", "VSS"], "Y"))
    assert states["!A1&A2&B1"] == {"A1": 0, "A2": 1, "B1": 1}
