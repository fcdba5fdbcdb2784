# Truth table and arc tests
import itertools
import random

import pytest

from cornerwatch.errors import CornerwatchError
from cornerwatch.logic import (
    NEGATIVE,
    POSITIVE,
    Arc,
    check_function,
    equivalent,
    find_arcs,
    parse_function,
    side_state_pins,
    sum_of_products,
    truth_table,
)

AOI22_INPUTS = ("A1", "A2", "B1", "B2")
AOI22 = "!((A1 * A2) + (B1 * B2))"
AOI22_SOP = "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)"
ADDER_INPUTS = ("A", "B", "CI")
ADDER_SN = "!(A ^ B ^ CI)"
ADDER_CON = "!((A * B) + (A * CI) + (B * CI))"


def run(text, **values):
    return int(parse_function(text).evaluate(values))


def cell_table(inputs, functions):
    tables = [truth_table(function, inputs) for function in functions]
    return {vector: tuple(table[vector] for table in tables) for vector in tables[0]}


# Parse and evaluate

@pytest.mark.parametrize("text, values, expected", [
    ("A + B * C", dict(A=0, B=1, C=0), 0),
    ("A + B * C", dict(A=1, B=0, C=0), 1),
    ("!A * B", dict(A=0, B=0), 0),
    ("!A * B", dict(A=0, B=1), 1),
    ("A ^ B + C", dict(A=1, B=0, C=1), 1),
    ("A ^ B + C", dict(A=1, B=1, C=0), 0),
    ("A ^ B * C", dict(A=1, B=1, C=0), 1),
    ("A & B | C", dict(A=0, B=1, C=1), 1),
])
def test_precedence(text, values, expected):
    print(f"precedence: {text} at {values} -> {expected}")
    assert run(text, **values) == expected


def test_precedence_against_bracketed():
    print("precedence: NOT > AND > XOR > OR over all vectors")
    pairs = [
        ("A + B * C", "A + (B * C)"),
        ("!A * B", "(!A) * B"),
        ("A ^ B + C", "(A ^ B) + C"),
        ("A + B ^ C * D", "A + (B ^ (C * D))"),
    ]
    for plain, bracketed in pairs:
        inputs = parse_function(plain).inputs
        assert truth_table(plain, inputs) == truth_table(bracketed, inputs)


def test_postfix_not():
    print("postfix ': A', (A + B)', A' * B")
    inputs = ("A", "B")
    assert truth_table("A'", ("A",)) == truth_table("!A", ("A",))
    assert truth_table("(A + B)'", inputs) == truth_table("!(A + B)", inputs)
    assert truth_table("A' * B", inputs) == truth_table("!A * B", inputs)
    assert truth_table("A''", ("A",)) == truth_table("A", ("A",))


def test_space_is_and():
    print("space as AND: A B, A1 A2 + B1 B2, (A)(B)")
    assert truth_table("A B", ("A", "B")) == truth_table("A * B", ("A", "B"))
    assert truth_table("A1 A2 + B1 B2", AOI22_INPUTS) == truth_table("(A1 * A2) + (B1 * B2)", AOI22_INPUTS)
    assert truth_table("(A)(B)", ("A", "B")) == truth_table("A * B", ("A", "B"))
    assert truth_table("A !B", ("A", "B")) == truth_table("A * !B", ("A", "B"))


def test_inputs_and_constants():
    print("inputs sorted, constants 0 and 1")
    assert parse_function("CI + B * A").inputs == ("A", "B", "CI")
    assert parse_function("1").inputs == ()
    assert run("0") == 0
    assert run("1") == 1
    assert run("A * 1", A=1) == 1
    assert run("A + 0", A=0) == 0


def test_missing_pin_value():
    print("evaluate without a pin value")
    with pytest.raises(CornerwatchError, match="no value for pin B"):
        parse_function("A * B").evaluate({"A": 1})


# Garbled expressions

@pytest.mark.parametrize("text, position, what", [
    ("A + (B * C", 5, "unclosed '('"),
    ("A + B) * C", 6, "unmatched ')'"),
    ("A * + B", 3, "no right operand"),
    ("A * B +", 7, "no right operand"),
    ("+ A", 1, "no left operand"),
    ("A # B", 3, "unknown character '#'"),
    ("A2 * 2", 6, "bad constant '2'"),
])
def test_garbled(text, position, what):
    print(f"garbled: {text!r} at position {position}")
    with pytest.raises(CornerwatchError) as caught:
        parse_function(text)
    message = str(caught.value)
    assert f'"{text}"' in message
    assert f"position {position}" in message
    assert what in message


def test_empty_expression():
    print("garbled: empty text")
    with pytest.raises(CornerwatchError, match="empty"):
        parse_function("  ")


# Sum of products

@pytest.mark.parametrize("inputs, function, expected", [
    (AOI22_INPUTS, AOI22, AOI22_SOP),
    (("A", "B"), "A ^ B", "(A * !B) + (!A * B)"),
    (ADDER_INPUTS, ADDER_SN, "(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)"),
    (ADDER_INPUTS, ADDER_CON, "(!A * !B) + (!A * !CI) + (!B * !CI)"),
    (("A", "B", "C"), "(A * B) + (A * C) + (B * C)", "(A * B) + (A * C) + (B * C)"),
    (("A",), "A", "A"),
    (("A",), "!A", "!A"),
    (("A", "B"), "!(A * B)", "!A + !B"),
    (("A", "B"), "A * B", "(A * B)"),
    (("A", "B"), "0", "0"),
    (("A", "B"), "1", "1"),
    (("A", "B"), "A * !A", "0"),
    ((), "1", "1"),
])
def test_sum_of_products(inputs, function, expected):
    print(f"sop: {function} -> {expected}")
    truth = truth_table(function, inputs)
    text = sum_of_products(inputs, truth)
    assert text == expected
    assert truth_table(text, inputs) == truth


def test_sop_ignores_dict_order():
    print("sop: cyclic cover, table in forward, reversed and shuffled order")
    inputs = ("A", "B", "C")
    ones = {0, 1, 2, 5, 6, 7}
    forward = {vector: int(index in ones) for index, vector in enumerate(itertools.product((0, 1), repeat=3))}
    shuffled = list(forward.items())
    random.Random(3).shuffle(shuffled)
    results = {
        sum_of_products(inputs, forward),
        sum_of_products(inputs, dict(reversed(list(forward.items())))),
        sum_of_products(inputs, dict(shuffled)),
    }
    assert len(results) == 1
    text = results.pop()
    assert text.count("+") == 2
    assert truth_table(text, inputs) == forward


def test_sop_six_inputs_round_trip():
    print("sop: 40 seeded six-input tables re-parse to the same table")
    inputs = ("A", "B", "C", "D", "E", "F")
    generator = random.Random(11)
    for _ in range(40):
        truth = {vector: generator.randint(0, 1) for vector in itertools.product((0, 1), repeat=6)}
        assert truth_table(sum_of_products(inputs, truth), inputs) == truth


def test_sop_too_many_inputs():
    print("sop: seven inputs refused")
    inputs = tuple("ABCDEFG")
    with pytest.raises(CornerwatchError, match="at most 6"):
        sum_of_products(inputs, truth_table("A", inputs))


def test_sop_bad_tables():
    print("sop: missing row and non-binary value")
    truth = truth_table("A * B", ("A", "B"))
    del truth[(1, 0)]
    with pytest.raises(CornerwatchError, match="no row for input vector A=1 B=0"):
        sum_of_products(("A", "B"), truth)
    truth[(1, 0)] = 2
    with pytest.raises(CornerwatchError, match="A=1 B=0 has value 2"):
        sum_of_products(("A", "B"), truth)


# Function checks

def test_equivalent():
    print("equivalent: AOI22 against its SOP, a wrong function and a foreign pin")
    truth = truth_table(AOI22, AOI22_INPUTS)
    assert equivalent(AOI22_SOP, AOI22_INPUTS, truth)
    assert not equivalent("!((A1 * B1) + (A2 * B2))", AOI22_INPUTS, truth)
    with pytest.raises(CornerwatchError, match="uses pin C"):
        equivalent("A1 * C", AOI22_INPUTS, truth)


def test_check_function_passes():
    print("check_function: matching table returns the measured SOP")
    truth = truth_table(AOI22, AOI22_INPUTS)
    assert check_function("AOI22xp5_ASAP7_75t_R", "Y", AOI22, AOI22_INPUTS, truth) == AOI22_SOP


@pytest.mark.parametrize("vector, name", [
    ((0, 0, 0, 0), "A1=0 A2=0 B1=0 B2=0"),
    ((1, 1, 1, 1), "A1=1 A2=1 B1=1 B2=1"),
])
def test_check_function_names_vector(vector, name):
    print(f"check_function: one flipped row at {name}")
    truth = truth_table(AOI22, AOI22_INPUTS)
    truth[vector] = 1 - truth[vector]
    with pytest.raises(CornerwatchError) as caught:
        check_function("AOI22xp5_ASAP7_75t_R", "Y", AOI22, AOI22_INPUTS, truth)
    message = str(caught.value)
    assert "AOI22xp5_ASAP7_75t_R" in message
    assert "output Y" in message
    assert AOI22 in message
    assert sum_of_products(AOI22_INPUTS, truth) in message
    assert f"first difference at {name}" in message


# Timing arcs

def test_arcs_buffer():
    print("arcs: BUF, one positive arc")
    arcs = find_arcs("BUFx2_ASAP7_75t_R", ("A",), ("Y",), cell_table(("A",), ["A"]))
    assert len(arcs) == 1
    arc = arcs[0]
    assert (arc.related_pin, arc.output, arc.sense, arc.when) == ("A", "Y", POSITIVE, None)
    assert arc.side_states == ((),)
    assert arc.name == "A->Y"
    assert arc.side_vector(arc.side_states[0]) == {"A": 0}


def test_arcs_inverter():
    print("arcs: INV, one negative arc")
    arcs = find_arcs("INVx1_ASAP7_75t_R", ("A",), ("Y",), cell_table(("A",), ["!A"]))
    assert [(arc.name, arc.sense) for arc in arcs] == [("A->Y", NEGATIVE)]


def test_arcs_aoi22():
    print("arcs: AOI22, four negative arcs with three side states each")
    arcs = find_arcs("AOI22xp5_ASAP7_75t_R", AOI22_INPUTS, ("Y",), cell_table(AOI22_INPUTS, [AOI22]))
    assert [arc.name for arc in arcs] == ["A1->Y", "A2->Y", "B1->Y", "B2->Y"]
    for arc in arcs:
        assert arc.sense == NEGATIVE
        assert arc.when is None
        assert len(arc.side_states) == 3
    first = arcs[0]
    assert side_state_pins(first) == ("A2", "B1", "B2")
    assert first.side_states == (
        (("A2", 1), ("B1", 0), ("B2", 0)),
        (("A2", 1), ("B1", 0), ("B2", 1)),
        (("A2", 1), ("B1", 1), ("B2", 0)),
    )
    assert first.side_vector(first.side_states[0]) == {"A1": 0, "A2": 1, "B1": 0, "B2": 0}
    assert list(first.side_vector(first.side_states[0], 1)) == list(AOI22_INPUTS)


def test_arcs_xor2():
    print("arcs: XOR2, two arcs per pin, each with when")
    arcs = find_arcs("XOR2xp5_ASAP7_75t_R", ("A", "B"), ("Y",), cell_table(("A", "B"), ["A ^ B"]))
    assert [(arc.name, arc.sense, arc.when) for arc in arcs] == [
        ("A->Y:pos", POSITIVE, "!B"),
        ("A->Y:neg", NEGATIVE, "B"),
        ("B->Y:pos", POSITIVE, "!A"),
        ("B->Y:neg", NEGATIVE, "A"),
    ]
    assert arcs[0].side_states == ((("B", 0),),)
    assert arcs[1].side_states == ((("B", 1),),)


@pytest.mark.parametrize("function", ["(A ^ B)", "!(A ^ B)"])
def test_xor2_when_against_truth_table(function):
    print(f"arcs: each when of {function} holds exactly where the table switches in its sense")
    table = cell_table(("A", "B"), [function])
    arcs = find_arcs("XOR2xp5_ASAP7_75t_SL", ("A", "B"), ("Y",), table)
    assert sorted(arc.sense for arc in arcs) == [NEGATIVE, NEGATIVE, POSITIVE, POSITIVE]
    for arc in arcs:
        (side,) = arc.side_pins
        for value in (0, 1):
            low = {arc.related_pin: 0, side: value}
            high = {arc.related_pin: 1, side: value}
            before, after = table[(low["A"], low["B"])][0], table[(high["A"], high["B"])][0]
            rising = (before, after) == (0, 1)
            falling = (before, after) == (1, 0)
            holds = bool(run(arc.when, **{side: value}))
            assert holds == (rising if arc.sense == POSITIVE else falling), (arc.name, side, value)
            assert holds == (((side, value),) in arc.side_states)


def test_arcs_full_adder():
    print("arcs: FAx1, CON unate and SN split by sense")
    table = cell_table(ADDER_INPUTS, [ADDER_CON, ADDER_SN])
    arcs = find_arcs("FAx1_ASAP7_75t_R", ADDER_INPUTS, ("CON", "SN"), table)
    assert [arc.name for arc in arcs] == [
        "A->CON", "B->CON", "CI->CON",
        "A->SN:pos", "A->SN:neg", "B->SN:pos", "B->SN:neg", "CI->SN:pos", "CI->SN:neg",
    ]
    carry = arcs[0]
    assert (carry.sense, carry.when) == (NEGATIVE, None)
    assert carry.side_states == ((("B", 0), ("CI", 1)), (("B", 1), ("CI", 0)))

    # Check each split arc's when against its side states
    rising, falling = arcs[3], arcs[4]
    assert (rising.sense, falling.sense) == (POSITIVE, NEGATIVE)
    assert rising.when == "(B * !CI) + (!B * CI)"
    assert falling.when == "(B * CI) + (!B * !CI)"
    for arc in (rising, falling):
        states = {tuple(value for _, value in state) for state in arc.side_states}
        assert len(states) == 2
        for vector, value in truth_table(arc.when, ("B", "CI")).items():
            assert value == int(vector in states)


def test_arcs_skip_dead_input():
    print("arcs: input that never sensitises gives no arc")
    table = cell_table(("A", "B"), ["A"])
    arcs = find_arcs("nokit_cell", ("A", "B"), ("Y",), table)
    assert [arc.name for arc in arcs] == ["A->Y"]
    assert arcs[0].side_states == ((("B", 0),), (("B", 1),))


def test_arc_is_frozen():
    print("arcs: Arc is frozen")
    arc = find_arcs("BUFx2_ASAP7_75t_R", ("A",), ("Y",), cell_table(("A",), ["A"]))[0]
    assert isinstance(arc, Arc)
    with pytest.raises(AttributeError):
        arc.sense = NEGATIVE


def test_arcs_missing_vector():
    print("arcs: table without one input vector")
    table = cell_table(AOI22_INPUTS, [AOI22])
    del table[(0, 1, 1, 0)]
    with pytest.raises(CornerwatchError) as caught:
        find_arcs("AOI22xp5_ASAP7_75t_R", AOI22_INPUTS, ("Y",), table)
    message = str(caught.value)
    assert "AOI22xp5_ASAP7_75t_R" in message
    assert "A1=0 A2=1 B1=1 B2=0" in message


@pytest.mark.parametrize("value", [(2,), (0.5,), ("1",), (None,), (0, 1), 1])
def test_arcs_bad_output_value(value):
    print(f"arcs: output value {value!r} refused")
    table = cell_table(("A", "B"), ["A * B"])
    table[(1, 1)] = value
    with pytest.raises(CornerwatchError, match="A=1 B=1 has value"):
        find_arcs("nokit_cell", ("A", "B"), ("Y",), table)


def test_arcs_bad_row_key():
    print("arcs: row key of the wrong width")
    table = cell_table(("A", "B"), ["A * B"])
    table[(1, 1, 0)] = (1,)
    with pytest.raises(CornerwatchError, match="row key"):
        find_arcs("nokit_cell", ("A", "B"), ("Y",), table)
