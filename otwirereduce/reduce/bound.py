"""Elmore's m1 against the simulated 50% step delay at every node of every RC tree."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..spef import Conn, read_spef
from ..spice import Deck, render
from ..spice.deck import spice_number
from .network import Network, network

# The step rises in this share of the run; a node must cross 50% at least
# RESOLVED times later, or its delay would be the ramp's and not the tree's.
RISE_SHARE = 1e-12
RESOLVED = 100.0


class BoundError(Exception):
    pass


@dataclass(frozen=True)
class NodeDelay:
    file: str
    net: str
    node: str
    m1: float
    t50: float

    @property
    def margin_pct(self) -> float:
        return margin_pct(self.m1, self.t50)


def margin_pct(m1: float, t50: float) -> float:
    if not (math.isfinite(m1) and math.isfinite(t50) and m1 > 0 and t50 > 0):
        raise BoundError(f"m1 {m1!r} s and t50 {t50!r} s give no margin")
    return 100.0 * (m1 - t50) / t50


def least(found: list[NodeDelay]) -> NodeDelay:
    if not found:
        raise BoundError("no node was measured")
    return min(found, key=lambda item: item.margin_pct)


def spef_loads(conn: Conn) -> tuple[float, str]:
    """Only what the file gives: *L, else nothing."""
    if conn.load is not None:
        return conn.load, "*L"
    return 0.0, "none"


@dataclass(frozen=True)
class TreeFile:
    path: Path
    trees: tuple[Network, ...]
    meshes: tuple[str, ...]


def read_trees(path: Path) -> TreeFile:
    spef = read_spef(path)
    trees, meshes = [], []
    for net in spef.nets.values():
        found = network(net, spef_loads)
        (trees if found.is_tree else meshes).append(found if found.is_tree else found.net)
    return TreeFile(Path(path), tuple(trees), tuple(meshes))


def _tree_lines(k: int, tree: Network) -> tuple[list[str], dict[str, int]]:
    def node(index: int) -> str:
        return "in" if index == 0 else f"n{k}_{index}"

    lines = [f"r{k}_{j} {node(a)} {node(b)} {spice_number(value)}" for j, (a, b, value) in enumerate(tree.resistors, 1)]
    lines += [f"c{k}_{index} {node(index)} 0 {spice_number(value)}" for index, value in enumerate(tree.caps) if index and value > 0]
    found = tree.moments()
    measured = {node(index): index for index in range(1, len(tree.nodes)) if found.m1[index] > 0}
    return lines, measured


class BoundDeck:
    def __init__(self, trees: TreeFile, models: str, title: str):
        self.trees = trees
        self.entries = []
        records = []
        largest = 0.0
        for k, tree in enumerate(trees.trees, 1):
            lines, measured = _tree_lines(k, tree)
            m1 = tree.moments().m1
            largest = max([largest] + [float(m1[index]) for index in measured.values()])
            self.entries.append((tree, measured, m1))
            records.append(dict(label=f"net {tree.net}", lines=lines, measured=list(measured)))
        if largest <= 0:
            raise BoundError(f"{trees.path}: no tree has a node with a delay")
        self.stop = 8 * largest
        self.rise = RISE_SHARE * self.stop
        text = render("elmore.sp", title=title, models=models, rise=self.rise, stop=self.stop, trees=records)
        self.deck = Deck(title, text, required=[f"t_{name}" for record in records for name in record["measured"]])

    def delays(self, values: dict[str, float]) -> list[NodeDelay]:
        found = []
        for tree, measured, m1 in self.entries:
            for name, index in measured.items():
                if f"t_{name}" not in values:
                    raise BoundError(f"{self.trees.path}: no 50% time for node {tree.nodes[index]} of net {tree.net}")
                t50 = values[f"t_{name}"] - self.rise / 2
                if not math.isfinite(t50):
                    raise BoundError(f"{self.trees.path}: 50% time of node {tree.nodes[index]} of net {tree.net} is {t50!r}")
                if t50 < RESOLVED * self.rise:
                    raise BoundError(
                        f"{self.trees.path}: node {tree.nodes[index]} of net {tree.net} crosses 50% "
                        f"{t50:.3g} s after the step, within {RESOLVED:g} times its {self.rise:.3g} s rise"
                    )
                found.append(NodeDelay(str(self.trees.path), tree.net, tree.nodes[index], float(m1[index]), t50))
        return found


@dataclass(frozen=True)
class BoundRun:
    delays: list[NodeDelay]
    trees: int
    meshes: int
    files: int


def run_bound(files: list[Path], models: str, runner) -> BoundRun:
    """One fresh session per file, every tree of it stepped at once."""
    decks, trees, meshes = [], 0, 0
    for path in files:
        found = read_trees(path)
        trees += len(found.trees)
        meshes += len(found.meshes)
        decks.append(BoundDeck(found, models, f"Elmore bound on {path.name}"))
    with runner.executor() as pool:
        results = list(pool.map(lambda deck: runner.run(deck.deck, fresh=True), decks))
    delays = [delay for deck, result in zip(decks, results) for delay in deck.delays(result.values)]
    return BoundRun(delays, trees, meshes, len(decks))
