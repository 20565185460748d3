import re
from itertools import product

import pytest

from otwirereduce.liberty.function import (
    FunctionError,
    Sensitisation,
    arc_sense,
    check_table,
    evaluate_function,
    parse_function,
    sensitisations,
    sum_of_products,
    truth_table,
)


def truth(inputs, rule):
    return {vector: int(rule(*vector)) for vector in product((0, 1), repeat=len(inputs))}


CELLS = {
    "inv": (("A",), lambda a: not a),
    "buf": (("A",), lambda a: a),
    "nand2": (("A", "B"), lambda a, b: not (a and b)),
    "nand3": (("A", "B", "C"), lambda a, b, c: not (a and b and c)),
    "o21ai": (("A1", "A2", "B1"), lambda a1, a2, b1: not ((a1 or a2) and b1)),
    "xor2": (("A", "B"), lambda a, b: a != b),
}

PRODUCTS = {"inv": 1, "buf": 1, "nand2": 2, "nand3": 3, "o21ai": 2, "xor2": 2}


# Liberty expressions with ! & | and parentheses

def evaluate(expression: str, levels: dict[str, int]) -> int:
    tokens = re.findall(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|()])", expression)
    if "".join(tokens) != re.sub(r"\s+", "", expression):
        raise ValueError(f"cannot read {expression!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise ValueError(f"{expression!r}: expected {expected or 'more'} at token {position}")
        position += 1
        return token

    def either():
        value = both()
        while peek() == "|":
            take("|")
            value = both() | value
        return value

    def both():
        value = single()
        while peek() == "&":
            take("&")
            value = single() & value
        return value

    def single():
        token = take()
        if token == "!":
            return 1 - single()
        if token == "(":
            value = either()
            take(")")
            return value
        if token not in levels:
            raise ValueError(f"{expression!r}: unknown name {token}")
        return levels[token]

    value = either()
    if position != len(tokens):
        raise ValueError(f"{expression!r}: stray token {tokens[position]}")
    return value


def test_evaluator():
    assert evaluate("(!A&B) | (C)", {"A": 0, "B": 1, "C": 0}) == 1
    assert evaluate("(!A&B) | (C)", {"A": 1, "B": 1, "C": 0}) == 0
    assert evaluate("!(A|B)", {"A": 0, "B": 0}) == 1
    for garbled in ("(A", "A B", "A+B", "A&"):
        with pytest.raises(ValueError):
            evaluate(garbled, {"A": 1, "B": 1})


# sum of products

def agrees(inputs, table, expression) -> bool:
    return all(evaluate(expression, dict(zip(inputs, vector))) == value for vector, value in table.items())


@pytest.mark.parametrize("name", sorted(CELLS))
def test_sum_of_products(name):
    inputs, rule = CELLS[name]
    table = truth(inputs, rule)
    expression = sum_of_products(inputs, table)
    assert agrees(inputs, table, expression)
    assert len(expression.split("|")) == PRODUCTS[name]


def test_nand2_products():
    inputs, rule = CELLS["nand2"]
    assert sorted(sum_of_products(inputs, truth(inputs, rule)).split(" | ")) == ["(!A)", "(!B)"]


@pytest.mark.parametrize("count", [1, 2, 3])
def test_every_function(count):
    inputs = ("A", "B", "C")[:count]
    vectors = list(product((0, 1), repeat=count))
    for outputs in product((0, 1), repeat=len(vectors)):
        if len(set(outputs)) == 1:
            continue
        table = dict(zip(vectors, outputs))
        assert agrees(inputs, table, sum_of_products(inputs, table)), outputs


# sensitisation

def test_nand2_sensitisation():
    inputs, rule = CELLS["nand2"]
    found = sensitisations(inputs, truth(inputs, rule), "A")
    assert found == [Sensitisation("A", (("B", 1),), "negative_unate")]
    assert found[0].when == "B"
    assert arc_sense(found) == "negative_unate"


def test_o21ai_sensitisation():
    inputs, rule = CELLS["o21ai"]
    table = truth(inputs, rule)
    found = sensitisations(inputs, table, "A1")
    assert found == [Sensitisation("A1", (("A2", 0), ("B1", 1)), "negative_unate")]
    assert found[0].when == "!A2&B1"
    assert [item.side for item in sensitisations(inputs, table, "B1")] == [
        (("A1", 0), ("A2", 1)),
        (("A1", 1), ("A2", 0)),
        (("A1", 1), ("A2", 1)),
    ]


def test_xor2_sensitisation():
    inputs, rule = CELLS["xor2"]
    found = sensitisations(inputs, truth(inputs, rule), "A")
    assert [(item.side, item.sense) for item in found] == [
        ((("B", 0),), "positive_unate"),
        ((("B", 1),), "negative_unate"),
    ]
    assert arc_sense(found) == "non_unate"
    assert arc_sense(found[::-1]) == "non_unate"


@pytest.mark.parametrize("name, sense", [("inv", "negative_unate"), ("buf", "positive_unate")])
def test_one_input_sense(name, sense):
    inputs, rule = CELLS[name]
    found = sensitisations(inputs, truth(inputs, rule), "A")
    assert found == [Sensitisation("A", (), sense)]
    assert arc_sense(found) == sense


def test_pin_that_never_switches():
    inputs = ("A", "B")
    found = sensitisations(inputs, truth(inputs, lambda a, b: b), "A")
    assert found == []
    with pytest.raises(FunctionError, match="never switches"):
        arc_sense(found)


# refused tables

@pytest.mark.parametrize("level", [0, 1])
def test_constant_table(level):
    inputs = ("A", "B")
    with pytest.raises(FunctionError, match="constant"):
        sum_of_products(inputs, truth(inputs, lambda a, b: level))


def test_missing_vector():
    inputs, rule = CELLS["nand2"]
    table = truth(inputs, rule)
    del table[(1, 0)]
    with pytest.raises(FunctionError, match="misses 1 input vectors, first \\(1, 0\\)"):
        check_table(inputs, table)
    with pytest.raises(FunctionError, match="misses"):
        sum_of_products(inputs, table)
    with pytest.raises(FunctionError, match="misses"):
        sensitisations(inputs, table, "A")


def test_value_two():
    inputs, rule = CELLS["nand2"]
    table = truth(inputs, rule)
    table[(1, 1)] = 2
    with pytest.raises(FunctionError, match="other than 0 or 1"):
        check_table(inputs, table)
    with pytest.raises(FunctionError, match="other than 0 or 1"):
        sum_of_products(inputs, table)
    with pytest.raises(FunctionError, match="other than 0 or 1"):
        sensitisations(inputs, table, "B")


def test_vector_of_the_wrong_length():
    inputs, rule = CELLS["nand2"]
    table = truth(inputs, rule)
    table[(1, 1, 0)] = 0
    with pytest.raises(FunctionError):
        check_table(inputs, table)


def test_pin_that_is_not_an_input():
    inputs, rule = CELLS["nand2"]
    with pytest.raises(FunctionError):
        sensitisations(inputs, truth(inputs, rule), "C")


# Liberty function strings read back

def table(function: str) -> tuple[bool, ...]:
    return truth_table(parse_function(function), ["A", "B"])


AND_TABLE = (False, False, False, True)
OR_TABLE = (False, True, True, True)


@pytest.mark.parametrize("function, expected", [
    ("!A", (True, True, False, False)),
    ("A'", (True, True, False, False)),
    ("A&B", AND_TABLE),
    ("A*B", AND_TABLE),
    ("A B", AND_TABLE),
    ("(A)(B)", AND_TABLE),
    ("A|B", OR_TABLE),
    ("A+B", OR_TABLE),
    ("A^B", (False, True, True, False)),
    ("0", (False,) * 4),
    ("1", (True,) * 4),
    ("!(A&B)", (True, True, True, False)),
    ("(!A) | (!B)", (True, True, True, False)),
])
def test_function_operators(function, expected):
    assert table(function) == expected


@pytest.mark.parametrize("function", ["A|B&C", "A+B*C", "A | B C", "B&C|A", "B C + A"])
def test_and_binds_before_or(function):
    assert evaluate_function(function, {"A": True, "B": False, "C": False})
    assert not evaluate_function(function, {"A": False, "B": True, "C": False})


@pytest.mark.parametrize("function", ["A^B&C", "C&A^B"])
def test_xor_binds_before_and(function):
    assert not evaluate_function(function, {"A": True, "B": True, "C": False})
    assert evaluate_function(function, {"A": True, "B": False, "C": True})


def test_postfix_inversion():
    assert table("(A&B)'") == (True, True, True, False)
    assert table("A'B'") == (True, False, False, False)
    assert table("!A'") == (False, False, True, True)


@pytest.mark.parametrize("function", ["A&", "(A", "A)", "A#B", "", "  ", "A & | B", "!"])
def test_garbled_function_fails(function):
    with pytest.raises(FunctionError):
        parse_function(function)


def test_function_without_level_fails():
    with pytest.raises(FunctionError, match="pin B"):
        evaluate_function("A&B", {"A": True})
