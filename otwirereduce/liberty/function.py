"""Boolean functions of cells: written from simulated truth tables, and read back from Liberty function strings."""

from __future__ import annotations

import re
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from itertools import combinations, product


class FunctionError(Exception):
    pass


_FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)|([01])|([!'&*|+^()]))")


TruthTable = dict[tuple[int, ...], int]


def vectors(count: int) -> list[tuple[int, ...]]:
    return list(product((0, 1), repeat=count))


def when(levels) -> str:
    """Liberty condition of (name, level) pairs, such as A&!B."""
    return "&".join(name if level else f"!{name}" for name, level in levels)


def check_table(inputs: tuple[str, ...], table: TruthTable) -> None:
    expected = vectors(len(inputs))
    foreign = [vector for vector in table if vector not in expected]
    if foreign:
        raise FunctionError(f"truth table holds vectors that do not fit {len(inputs)} inputs, first {foreign[0]}")
    missing = [vector for vector in expected if vector not in table]
    if missing:
        raise FunctionError(f"truth table misses {len(missing)} input vectors, first {missing[0]}")
    if any(value not in (0, 1) for value in table.values()):
        raise FunctionError("truth table holds a value other than 0 or 1")


def _prime_implicants(ones: list[tuple[int, ...]]) -> set[tuple[int | None, ...]]:
    terms = {tuple(vector) for vector in ones}
    primes = set()
    while terms:
        merged = set()
        used = set()
        for left, right in combinations(sorted(terms, key=str), 2):
            differ = [k for k, (a, b) in enumerate(zip(left, right)) if a != b]
            if len(differ) == 1 and None not in (left[differ[0]], right[differ[0]]):
                term = list(left)
                term[differ[0]] = None
                merged.add(tuple(term))
                used.update((left, right))
        primes |= terms - used
        terms = merged
    return primes


def _covers(term, vector) -> bool:
    return all(bit is None or bit == value for bit, value in zip(term, vector))


def sum_of_products(inputs: tuple[str, ...], table: TruthTable) -> str:
    """A minimal sum of products in Liberty syntax."""
    check_table(inputs, table)
    ones = [vector for vector in vectors(len(inputs)) if table[vector]]
    if not ones or len(ones) == 2 ** len(inputs):
        raise FunctionError("output is constant")
    primes = sorted(_prime_implicants(ones), key=lambda term: (sum(bit is not None for bit in term), str(term)))
    best = None
    for size in range(1, len(primes) + 1):
        for choice in combinations(primes, size):
            if all(any(_covers(term, vector) for term in choice) for vector in ones):
                best = choice
                break
        if best:
            break
    products = []
    for term in best:
        literals = [name if bit else f"!{name}" for name, bit in zip(inputs, term) if bit is not None]
        products.append("(" + "&".join(literals) + ")")
    return " | ".join(products)


@dataclass(frozen=True)
class Sensitisation:
    pin: str
    side: tuple[tuple[str, int], ...]
    sense: str

    @property
    def when(self) -> str:
        return when(self.side)


def sensitisations(inputs: tuple[str, ...], table: TruthTable, pin: str) -> list[Sensitisation]:
    """Every side-input state under which the pin switches the output."""
    check_table(inputs, table)
    if pin not in inputs:
        raise FunctionError(f"{pin} is not an input of {', '.join(inputs)}")
    others = [name for name in inputs if name != pin]
    found = []
    for levels in product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low = table[tuple(0 if name == pin else state[name] for name in inputs)]
        high = table[tuple(1 if name == pin else state[name] for name in inputs)]
        if low == high:
            continue
        sense = "positive_unate" if high > low else "negative_unate"
        found.append(Sensitisation(pin, tuple(zip(others, levels)), sense))
    return found


def arc_sense(found: list[Sensitisation]) -> str:
    senses = {item.sense for item in found}
    if not senses:
        raise FunctionError("pin never switches the output")
    return senses.pop() if len(senses) == 1 else "non_unate"


# Liberty function strings

class _FunctionReader:
    """Recursive descent over a Liberty function, giving nested tuples."""

    def __init__(self, text: str):
        self.text = text
        self.tokens: list[tuple[str, str]] = []
        position = 0
        while text[position:].strip():
            match = _FUNCTION_TOKEN.match(text, position)
            if match is None:
                raise FunctionError(f"unexpected character {text[position:].lstrip()[0]!r} "
                                    f"in {text!r}")
            name, constant, operator = match.groups()
            if name:
                self.tokens.append(("pin", name))
            elif constant:
                self.tokens.append(("constant", constant))
            else:
                self.tokens.append(("operator", operator))
            position = match.end()
        self.index = 0

    def peek(self) -> tuple[str, str] | None:
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self) -> tuple[str, str]:
        token = self.peek()
        if token is None:
            raise FunctionError(f"{self.text!r} ends early")
        self.index += 1
        return token

    def operand_follows(self) -> bool:
        token = self.peek()
        return token is not None and (token[0] != "operator" or token[1] in "!(")

    def whole(self) -> tuple:
        if not self.tokens:
            raise FunctionError("empty function")
        node = self.either()
        if self.peek() is not None:
            raise FunctionError(f"unexpected {self.peek()[1]!r} in {self.text!r}")
        return node

    def either(self) -> tuple:
        node = self.both()
        while self.peek() in (("operator", "|"), ("operator", "+")):
            self.take()
            node = ("or", node, self.both())
        return node

    def both(self) -> tuple:
        node = self.differ()
        while True:
            if self.peek() in (("operator", "&"), ("operator", "*")):
                self.take()
            elif not self.operand_follows():
                return node
            node = ("and", node, self.differ())

    def differ(self) -> tuple:
        # Liberty binds ^ tighter than AND, as Yosys reads it too
        node = self.unary()
        while self.peek() == ("operator", "^"):
            self.take()
            node = ("xor", node, self.unary())
        return node

    def unary(self) -> tuple:
        if self.peek() == ("operator", "!"):
            self.take()
            return ("not", self.unary())
        node = self.primary()
        while self.peek() == ("operator", "'"):
            self.take()
            node = ("not", node)
        return node

    def primary(self) -> tuple:
        kind, value = self.take()
        if kind == "pin":
            return ("pin", value)
        if kind == "constant":
            return ("constant", value == "1")
        if value == "(":
            node = self.either()
            if self.take() != ("operator", ")"):
                raise FunctionError(f"unbalanced parentheses in {self.text!r}")
            return node
        raise FunctionError(f"unexpected {value!r} in {self.text!r}")


def parse_function(text: str) -> tuple:
    return _FunctionReader(text).whole()


def function_pins(node: tuple) -> set[str]:
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "constant":
        return set()
    return set().union(*(function_pins(child) for child in node[1:]))


def evaluate(node: tuple, levels: Mapping[str, bool]) -> bool:
    kind = node[0]
    if kind == "pin":
        if node[1] not in levels:
            raise FunctionError(f"no level for pin {node[1]}")
        return bool(levels[node[1]])
    if kind == "constant":
        return node[1]
    if kind == "not":
        return not evaluate(node[1], levels)
    left, right = evaluate(node[1], levels), evaluate(node[2], levels)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def evaluate_function(text: str, levels: Mapping[str, bool]) -> bool:
    return evaluate(parse_function(text), levels)


def truth_table(node: tuple, inputs: Sequence[str]) -> tuple[bool, ...]:
    return tuple(evaluate(node, dict(zip(inputs, bits)))
                 for bits in product((False, True), repeat=len(inputs)))
