"""Boolean functions of cells, from simulated truth tables."""

from __future__ import annotations

from dataclasses import dataclass
from itertools import combinations, product


class FunctionError(Exception):
    pass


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
