"""A SPEF net as an RC network rooted at its driver, with the receivers' pin capacitance."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

import numpy as np

from .. import moments
from ..spef import Conn, Net


class NetworkError(Exception):
    pass


@dataclass(frozen=True)
class Load:
    pin: str
    node: int
    capacitance: float
    # *L, liberty or port
    source: str
    cell: str | None


@dataclass(frozen=True)
class Network:
    net: str
    driver: str
    driver_cell: str | None
    nodes: tuple[str, ...]
    wire_caps: np.ndarray
    resistors: tuple[tuple[int, int, float], ...]
    loads: tuple[Load, ...]
    coupling_count: int
    coupling_capacitance: float

    @property
    def caps(self) -> np.ndarray:
        caps = self.wire_caps.copy()
        for load in self.loads:
            caps[load.node] += load.capacitance
        return caps

    @property
    def wire_capacitance(self) -> float:
        return math.fsum(self.wire_caps)

    @property
    def pin_capacitance(self) -> float:
        return math.fsum(load.capacitance for load in self.loads)

    @property
    def total_capacitance(self) -> float:
        return self.wire_capacitance + self.pin_capacitance

    @property
    def is_tree(self) -> bool:
        return moments.is_tree(len(self.nodes), self.resistors)

    def moments(self) -> moments.Moments:
        return moments.moments(len(self.nodes), self.resistors, self.caps)


# farads and where they came from
PinLookup = Callable[[Conn], tuple[float, str]]


class _Merged:
    """Union of nodes joined by zero-ohm resistors."""

    def __init__(self):
        self.parent: dict[str, str] = {}

    def find(self, node: str) -> str:
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first: str, second: str) -> None:
        self.parent[self.find(first)] = self.find(second)


def _where(net: Net, node: str) -> str:
    line = net.node_lines.get(node)
    return f"net {net.name}" + (f", line {line}" if line else "")


def network(net: Net, pin_capacitance: PinLookup) -> Network:
    """The net rooted at its one driver, loads carrying their pin capacitance."""
    drivers = [conn for conn in net.conns if conn.drives]
    if not drivers:
        raise NetworkError(f"net {net.name} (line {net.line}) has no driver")
    if len(drivers) > 1:
        raise NetworkError(f"net {net.name} has {len(drivers)} drivers: {', '.join(c.pin for c in drivers)}")
    driver = drivers[0]
    for conn in net.conns:
        if conn.direction == "B":
            raise NetworkError(f"{conn.pin} of net {net.name} (line {conn.line}) is bidirectional")

    # zero-ohm resistors join their nodes
    merged = _Merged()
    for first, second, value in net.resistors:
        if value == 0:
            merged.join(first, second)
    names = [driver.pin] + [conn.pin for conn in net.conns] + [node for node, _ in net.caps]
    names += [node for node, *_ in net.coupling]
    names += [node for resistor in net.resistors for node in resistor[:2]]
    index: dict[str, int] = {merged.find(driver.pin): 0}
    for name in names:
        index.setdefault(merged.find(name), len(index))
    node = {name: index[merged.find(name)] for name in names}
    nodes = [""] * len(index)
    for name in reversed(names):
        nodes[node[name]] = name
    nodes[0] = driver.pin

    caps = np.zeros(len(index))
    for name, value in net.caps:
        caps[node[name]] += value
    for name, _, value in net.coupling:
        caps[node[name]] += value
    # a resistor whose ends were joined by zero-ohm ones carries no current
    resistors = tuple(
        (node[first], node[second], value)
        for first, second, value in net.resistors
        if value != 0 and node[first] != node[second]
    )

    # every node must reach the driver
    missing = moments.unreached(len(index), resistors)
    if missing:
        name = next(name for name in names if node[name] == missing[0])
        raise NetworkError(f"node {name} of {_where(net, name)} is dangling: no resistor path to {driver.pin}")

    loads = []
    for conn in net.conns:
        if conn is driver:
            continue
        capacitance, source = pin_capacitance(conn)
        if not (math.isfinite(capacitance) and capacitance >= 0):
            raise NetworkError(f"pin {conn.pin} of {_where(net, conn.pin)} has capacitance {capacitance!r}")
        loads.append(Load(conn.pin, node[conn.pin], capacitance, source, conn.cell))

    return Network(
        net=net.name,
        driver=driver.pin,
        driver_cell=driver.cell,
        nodes=tuple(nodes),
        wire_caps=caps,
        resistors=resistors,
        loads=tuple(loads),
        coupling_count=len(net.coupling),
        coupling_capacitance=math.fsum(value for *_, value in net.coupling),
    )
