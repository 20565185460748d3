"""Transfer and driving-point moments of an RC network driven at its root.

We follow these papers:

- W. C. Elmore, "The transient response of damped linear networks with
  particular regard to wideband amplifiers" (m1 as a delay);
- J. Rubinstein, P. Penfield and M. A. Horowitz, "Signal delay in RC tree
  networks" (shared path resistance on a tree);
- C. L. Ratzlaff and L. T. Pillage, "RICE: rapid interconnect circuit
  evaluation using AWE" (moments by path tracing);
- P. R. O'Brien and T. L. Savarino, "Modeling the driving-point
  characteristic of resistive interconnect for accurate delay estimation"
  (the Pi from y1, y2 and y3);
- C. J. Alpert, A. Devgan and C. V. Kashyap, "RC delay metrics for
  performance optimization" (D2M).

Node 0 is the root, held by an ideal source. With V(s) = 1 - m1 s + m2 s^2 - ...
at every node, m1 = G^-1 C 1 and m2 = G^-1 C m1, so every moment is positive,
and the current into the network is Y(s) = y1 s + y2 s^2 + y3 s^3 + ...
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

import numpy as np
from scipy.sparse import csc_matrix
from scipy.sparse.linalg import splu


class MomentError(Exception):
    pass


Resistor = tuple[int, int, float]


@dataclass(frozen=True)
class Moments:
    m1: np.ndarray
    m2: np.ndarray
    y1: float
    y2: float
    y3: float


def _check(count: int, resistors: Sequence[Resistor], caps: Sequence[float]) -> np.ndarray:
    caps = np.asarray(caps, dtype=float)
    if count < 1 or caps.shape != (count,):
        raise MomentError(f"{len(caps)} capacitances for {count} nodes")
    if not np.all(np.isfinite(caps)) or np.any(caps < 0):
        raise MomentError("a capacitance is negative or not finite")
    for first, second, value in resistors:
        if not (0 <= first < count and 0 <= second < count) or first == second:
            raise MomentError(f"resistor between nodes {first} and {second} of {count}")
        if not (math.isfinite(value) and value > 0):
            raise MomentError(f"resistor between nodes {first} and {second} is {value!r} ohm")
    return caps


def _adjacency(count: int, resistors: Sequence[Resistor]) -> list[list[tuple[int, float]]]:
    adjacent: list[list[tuple[int, float]]] = [[] for _ in range(count)]
    for first, second, value in resistors:
        adjacent[first].append((second, value))
        adjacent[second].append((first, value))
    return adjacent


def _reached(count: int, resistors: Sequence[Resistor]) -> list[int]:
    """Nodes in breadth-first order from the root."""
    adjacent = _adjacency(count, resistors)
    seen = [False] * count
    seen[0] = True
    order = [0]
    for node in order:
        for other, _ in adjacent[node]:
            if not seen[other]:
                seen[other] = True
                order.append(other)
    return order


def unreached(count: int, resistors: Sequence[Resistor]) -> list[int]:
    reached = set(_reached(count, resistors))
    return [node for node in range(count) if node not in reached]


def is_tree(count: int, resistors: Sequence[Resistor]) -> bool:
    return len(resistors) == count - 1 and not unreached(count, resistors)


def _admittance(caps: np.ndarray, m1: np.ndarray, m2: np.ndarray) -> tuple[float, float, float]:
    return math.fsum(caps), -math.fsum(caps * m1), math.fsum(caps * m2)


def tree_moments(count: int, resistors: Sequence[Resistor], caps: Sequence[float]) -> Moments:
    caps = _check(count, resistors, caps)
    if not is_tree(count, resistors):
        raise MomentError("the network is not a tree rooted at node 0")
    adjacent = _adjacency(count, resistors)

    # parent edges
    order = [0]
    parent = [-1] * count
    edge = [0.0] * count
    for node in order:
        for other, value in adjacent[node]:
            if other != parent[node] and other != 0 and parent[other] == -1:
                parent[other] = node
                edge[other] = value
                order.append(other)

    previous = np.ones(count)
    found = []
    for _ in range(2):
        # downstream charge, leaves first
        charge = caps * previous
        for node in reversed(order[1:]):
            charge[parent[node]] += charge[node]

        # path sums, root first
        moment = np.zeros(count)
        for node in order[1:]:
            moment[node] = moment[parent[node]] + edge[node] * charge[node]
        found.append(moment)
        previous = moment

    m1, m2 = found
    return Moments(m1, m2, *_admittance(caps, m1, m2))


def mesh_moments(count: int, resistors: Sequence[Resistor], caps: Sequence[float]) -> Moments:
    caps = _check(count, resistors, caps)
    if missing := unreached(count, resistors):
        raise MomentError(f"nodes {missing} have no resistive path to the root")
    m1 = np.zeros(count)
    m2 = np.zeros(count)
    if count > 1:
        # conductance matrix without the root's row and column
        rows, columns, values = [], [], []
        for first, second, value in resistors:
            conductance = 1.0 / value
            for a, b in ((first, first), (second, second)):
                if a:
                    rows.append(a - 1)
                    columns.append(b - 1)
                    values.append(conductance)
            if first and second:
                rows += [first - 1, second - 1]
                columns += [second - 1, first - 1]
                values += [-conductance, -conductance]
        solver = splu(csc_matrix((values, (rows, columns)), shape=(count - 1, count - 1)))
        m1[1:] = solver.solve(caps[1:])
        m2[1:] = solver.solve(caps[1:] * m1[1:])
    return Moments(m1, m2, *_admittance(caps, m1, m2))


def moments(count: int, resistors: Sequence[Resistor], caps: Sequence[float]) -> Moments:
    if is_tree(count, resistors):
        return tree_moments(count, resistors, caps)
    return mesh_moments(count, resistors, caps)
