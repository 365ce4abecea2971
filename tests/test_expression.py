import itertools
import re

import pytest

from bowl import expression

MUX_INPUTS = ["A0", "A1", "S", "S_N"]


def every_state(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def liberty_value(text, state):
    """A Liberty function evaluated with Liberty's own order: ! and ' first, then ^, then &, then |.
    Only the explicit operators are read, not a space as AND."""
    items = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[01]|[!'&*|+^()]", text)
    assert "".join(items) == re.sub(r"\s", "", text), f"'{text}' holds a symbol this reader does not know"
    at = 0

    def peek():
        return items[at] if at < len(items) else None

    def take():
        nonlocal at
        at += 1
        return items[at - 1]

    def factor():
        item = take()
        if item == "!":
            result = 1 - factor()
        elif item == "(":
            result = either()
            assert take() == ")"
        elif item in ("0", "1"):
            result = int(item)
        else:
            result = state[item]
        while peek() == "'":
            take()
            result = 1 - result
        return result

    def exclusive():
        result = factor()
        while peek() == "^":
            take()
            result ^= factor()
        return result

    def both():
        result = exclusive()
        while peek() in ("&", "*"):
            take()
            result &= exclusive()
        return result

    def either():
        result = both()
        while peek() in ("|", "+"):
            take()
            result |= both()
        return result

    result = either()
    assert peek() is None, f"'{text}' has {peek()} left over"
    return result


# parsing
def test_parse_tree():
    assert expression.parse("!(S ? A1 : A0)") == ("!", ("?", ("name", "S"), ("name", "A1"), ("name", "A0")))
    assert expression.parse("A | B & C") == ("|", ("name", "A"), ("&", ("name", "B"), ("name", "C")))
    assert expression.parse("~A ^ 1") == ("^", ("!", ("name", "A")), ("const", 1))


@pytest.mark.parametrize("text, compact", [
    ("A ", "A"),
    (" A", "A"),
    ("  A\t", "A"),
    ("!( S ? A1 : A0 )", "!(S?A1:A0)"),
    ("A\t&\tB", "A&B"),
    ("\t~A ^ 1\n", "~A^1"),
    ("S ?\tA1\n: A0", "S?A1:A0"),
])
def test_whitespace_is_skipped(text, compact):
    assert expression.parse(text) == expression.parse(compact)


@pytest.mark.parametrize("text, words", [
    ("A $ B", "'\\$' is not an operator"),
    ("A + B", "'\\+' is not an operator"),
    ("(A & B", "expected \\)"),
    ("!(S ? A1 : A0", "expected \\)"),
    ("S ? A1", "expected :"),
    ("A B", "'B' is left over"),
    ("(A) )", "'\\)' is left over"),
    ("A &", "expected a name"),
    ("& A", "expected a name"),
    ("", "expected a name"),
    (" \t ", "expected a name"),
    ("A \t$ B ", "'\\$' is not an operator"),
    ("A\tB", "'B' is left over"),
    ("A &\t", "expected a name"),
])
def test_parse_errors(text, words):
    with pytest.raises(expression.ExpressionError, match=words):
        expression.parse(text)


# values
def test_value_of_the_mux():
    tree = expression.parse("!(S ? A1 : A0)")
    for state in every_state(MUX_INPUTS):
        chosen = state["A1"] if state["S"] else state["A0"]
        assert expression.value(tree, state) == 1 - chosen


def test_value_missing_name():
    tree = expression.parse("A & B")
    with pytest.raises(expression.ExpressionError, match="no value for B"):
        expression.value(tree, {"A": 1})


def test_names():
    assert expression.names(expression.parse("!(S ? A1 : A0) | 1")) == {"S", "A1", "A0"}


# Liberty form
@pytest.mark.parametrize("text", ["!(S ? A1 : A0)", "A0 ^ A1 & S", "!(A0 | A1) ^ !S_N", "S ? !A1 : A0 ^ 1"])
def test_liberty_form_keeps_the_function(text):
    tree = expression.parse(text)
    written = expression.liberty(tree)
    for state in every_state(MUX_INPUTS):
        assert liberty_value(written, state) == expression.value(tree, state), (written, state)


def test_liberty_form_parses_back():
    tree = expression.parse("!(S ? A1 : A0)")
    again = expression.parse(expression.liberty(tree))
    for state in every_state(MUX_INPUTS):
        assert expression.value(again, state) == expression.value(tree, state)


# legal states
def test_states_without_a_legal_expression():
    assert expression.states(["A", "B"]) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


def test_states_with_a_complementary_pair():
    found = expression.states(MUX_INPUTS, "S ^ S_N")
    expected = [state for state in every_state(MUX_INPUTS) if state["S"] != state["S_N"]]
    assert found == expected
    assert len(found) == 8


def test_states_with_a_garbled_legal_expression():
    with pytest.raises(expression.ExpressionError):
        expression.states(MUX_INPUTS, "S ^^ S_N")


def test_condition():
    assert expression.condition({"A0": 0, "A1": 1, "S": 1, "S_N": 0}) == "!A0&A1&S&!S_N"
