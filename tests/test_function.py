import pytest

from oxdroop.function import FunctionError, arc_sense, parse, side_states, truth_table
from oxdroop.kit import Kit

CORNER = "tt_025C_1v80"
CELLS = ["clkbuf_8", "a221oi_2", "mux2i_1", "fa_1", "inv_1", "nand2_1", "nor2_1", "xor2_1"]


def value(text, **assignment):
    return parse(text).evaluate(assignment)


# SYNTAX

def test_operators_and_constants():
    assert value("A&B", A=1, B=1) == 1
    assert value("A*B", A=1, B=0) == 0
    assert value("A B", A=1, B=0) == 0
    assert value("A B", A=1, B=1) == 1
    assert value("A|B", A=0, B=1) == 1
    assert value("A+B", A=0, B=0) == 0
    assert value("A^B", A=1, B=1) == 0
    assert value("A^B", A=1, B=0) == 1
    assert value("!A", A=1) == 0
    assert value("A'", A=0) == 1
    assert value("!!A", A=1) == 1
    assert value("A''", A=0) == 0
    assert value("1") == 1
    assert value("0") == 0
    assert value("A&1", A=1) == 1
    assert value("A|0", A=0) == 0
    assert value("!0") == 1


def test_negation_binds_tightest():
    assert value("!A&B", A=0, B=0) == 0
    assert value("A'&B", A=0, B=0) == 0
    assert value("!(A&B)", A=0, B=0) == 1
    assert value("(A&B)'", A=0, B=0) == 1
    assert value("!A^B", A=1, B=1) == 1
    assert value("A^B'", A=1, B=1) == 1


def test_xor_binds_tighter_than_and():
    # Liberty evaluates inversion, then XOR, then AND, then OR
    assert value("A&B^C", A=0, B=1, C=1) == 0
    assert value("A^B&C", A=1, B=0, C=0) == 0
    assert value("A B^C", A=0, B=1, C=1) == 0


def test_and_binds_tighter_than_or():
    assert value("A|B&C", A=1, B=0, C=0) == 1
    assert value("A&B|C", A=0, B=0, C=1) == 1
    assert value("A+B*C", A=1, B=0, C=0) == 1
    assert value("A B+C", A=0, B=1, C=1) == 1
    assert value("A|B^C", A=1, B=1, C=1) == 1
    assert value("A^B|C", A=1, B=1, C=1) == 1


def test_chains_run_left_to_right():
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                assert value("A^B^C", A=a, B=b, C=c) == a ^ b ^ c
                assert value("(A|B)&!C", A=a, B=b, C=c) == (a | b) & (1 - c)


def test_inputs_are_sorted_names():
    assert parse("(SCD&SCE) | (D&!SCE)").inputs == ["D", "SCD", "SCE"]
    assert parse("1").inputs == []


@pytest.mark.parametrize("text", ["", "   ", "(A&B", "A&B)", "A&", "&A", "A|", "A&&B",
                                  "A$B", "()", "!", "A B)", "'A", "A|(B"])
def test_garbled_strings_fail(text):
    with pytest.raises(FunctionError):
        parse(text)


def test_unknown_character_is_named():
    with pytest.raises(FunctionError, match=r"'\$'"):
        parse("A$B")


def test_not_a_string_fails():
    with pytest.raises(FunctionError):
        parse(None)


def test_evaluate_needs_every_input():
    with pytest.raises(FunctionError, match="no value given for input B"):
        parse("A&B").evaluate({"A": 1})
    with pytest.raises(FunctionError, match="not 0 or 1"):
        parse("A&B").evaluate({"A": 1, "B": 2})


# TRUTH TABLES AND SIDE STATES

def test_truth_table_follows_input_order():
    table = truth_table(parse("A&!B"), ["A", "B"])
    assert table == {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}
    table = truth_table(parse("A&!B"), ["B", "A"])
    assert table == {(0, 0): 0, (0, 1): 1, (1, 0): 0, (1, 1): 0}


def test_truth_table_needs_every_name():
    with pytest.raises(FunctionError, match="lack B"):
        truth_table(parse("A&B"), ["A"])
    with pytest.raises(FunctionError, match="repeat"):
        truth_table(parse("A&B"), ["A", "B", "A"])


def test_side_states_follow_input_order():
    mux = parse("(!A0&!S) | (!A1&S)")
    states = side_states(mux, ["A0", "A1", "S"], "S")
    assert [(state.assignment, state.sense) for state in states] == [
        ({"A0": 0, "A1": 1}, "negative_unate"),
        ({"A0": 1, "A1": 0}, "positive_unate"),
    ]
    states = side_states(mux, ["A1", "A0", "S"], "S")
    assert [(state.assignment, state.sense) for state in states] == [
        ({"A1": 0, "A0": 1}, "positive_unate"),
        ({"A1": 1, "A0": 0}, "negative_unate"),
    ]
    assert arc_sense(mux, ["A0", "A1", "S"], "S") == "non_unate"
    assert arc_sense(mux, ["A0", "A1", "S"], "A0") == "negative_unate"


def test_pin_without_side_state_fails():
    with pytest.raises(FunctionError, match="does not depend on TE_B"):
        arc_sense(parse("(A)"), ["A", "TE_B"], "TE_B")
    with pytest.raises(FunctionError, match="not among the inputs"):
        side_states(parse("(A)"), ["A"], "B")


# AGAINST THE KIT

def kit_arcs(cell):
    arcs = []
    for pin in cell.pins.values():
        if pin.direction != "output" or pin.function is None:
            continue
        senses = {}
        for timing in cell.timing[pin.name]:
            if timing.timing_type in (None, "combinational"):
                senses.setdefault(timing.related_pin, set()).add(timing.timing_sense)
        arcs += [(pin, related, found) for related, found in senses.items()]
    return arcs


def check_arc(cell, pin, related, kit_senses):
    inputs = [name for name, entry in cell.pins.items() if entry.direction == "input"]
    expr = parse(pin.function)
    sense = arc_sense(expr, inputs, related)
    if len(kit_senses) == 1:
        assert sense == next(iter(kit_senses)), (cell.name, related, pin.name)
    else:
        found = {state.sense for state in side_states(expr, inputs, related)}
        assert sense == "non_unate"
        assert found == kit_senses, (cell.name, related, pin.name)


@pytest.mark.parametrize("name", CELLS)
def test_senses_match_the_kit(name):
    cell = Kit().cell(CORNER, name)
    arcs = kit_arcs(cell)
    assert arcs
    for pin, related, kit_senses in arcs:
        check_arc(cell, pin, related, kit_senses)


def test_split_arcs_are_the_non_unate_ones():
    kit = Kit()
    split = {(cell, related, pin.name)
             for cell in CELLS
             for pin, related, senses in kit_arcs(kit.cell(CORNER, cell)) if len(senses) > 1}
    assert split == {("mux2i_1", "S", "Y"), ("xor2_1", "A", "X"), ("xor2_1", "B", "X"),
                     ("fa_1", "A", "SUM"), ("fa_1", "B", "SUM"), ("fa_1", "CIN", "SUM")}


def test_ebufn_data_arc_matches_the_kit():
    cell = Kit().cell(CORNER, "ebufn_4")
    pin = cell.pins["Z"]
    senses = {timing.timing_sense for timing in cell.timing["Z"] if timing.related_pin == "A"}
    assert senses == {"positive_unate"}
    check_arc(cell, pin, "A", senses)
    assert parse(pin.three_state).inputs == ["TE_B"]


def test_a221oi_side_state_counts():
    cell = Kit().cell(CORNER, "a221oi_2")
    inputs = ["A1", "A2", "B1", "B2", "C1"]
    expr = parse(cell.pins["Y"].function)
    for pin in ["A1", "A2", "B1", "B2"]:
        assert len(side_states(expr, inputs, pin)) == 3
    assert len(side_states(expr, inputs, "C1")) == 9
    for state in side_states(expr, inputs, "A1"):
        assert state.assignment["A2"] == 1 and state.assignment["C1"] == 0
        assert state.sense == "negative_unate"
