"""Classes of resistive shielding: R1 of a net's Pi over its driver's resistance, and which each method writes."""

from __future__ import annotations

import math
from collections.abc import Mapping
from dataclasses import dataclass

CLASSES = ("A", "B", "C", "D")
# upper edge of A, B and C; D has none
EDGES = (0.25, 1.0, 4.0)
# bench points: shielding ratios at 0.9 of each class's upper edge and at its middle, D at 4 and 8
GATE_RATIOS = {"A": (0.125, 0.225), "B": (0.625, 0.9), "C": (2.5, 3.6), "D": (4.0, 8.0)}

# Decided by the playback study; see reports/playback.md. The table is kept by driver cell, because a
# class holds for one driver and not another; a driver the study did not run writes nothing.
STUDY = "make playback-report at 0000000"
WRITTEN: dict[str, dict[str, tuple[str, ...]]] = {"pi": {}, "d2m": {}}
# each refused class's worst study point, by method, driver and class
REFUSED: dict[tuple[str, str, str], str] = {}


class ClassError(Exception):
    pass


def class_of(ratio: float) -> str:
    if not (math.isfinite(ratio) and ratio >= 0):
        raise ClassError(f"shielding ratio {ratio!r}")
    for name, edge in zip(CLASSES, EDGES):
        if ratio < edge:
            return name
    return CLASSES[-1]


@dataclass(frozen=True)
class Shielding:
    """R1 over Rd of each output edge; the net takes the higher class."""

    r1: float
    rd: Mapping[str, float]

    def ratio(self, edge: str) -> float:
        rd = self.rd[edge]
        if not (math.isfinite(rd) and rd > 0):
            raise ClassError(f"driver resistance {rd!r} ohm on the {edge} edge")
        return self.r1 / rd

    @property
    def ratios(self) -> dict[str, float]:
        return {edge: self.ratio(edge) for edge in self.rd}

    @property
    def highest(self) -> float:
        if not self.rd:
            raise ClassError("no driver resistance")
        return max(self.ratios.values())

    @property
    def name(self) -> str:
        if not self.rd:
            raise ClassError("no driver resistance")
        return max((class_of(ratio) for ratio in self.ratios.values()), key=CLASSES.index)

    def describe(self) -> str:
        edges = ", ".join(f"{edge} {ratio:.3g} (Rd {self.rd[edge]:.4g} ohm)" for edge, ratio in self.ratios.items())
        return f"class {self.name}: R1 {self.r1:.4g} ohm over Rd, {edges}"


Table = Mapping[str, Mapping[str, tuple[str, ...]]]


def is_written(method: str, name: str, driver: str, table: Table | None = None) -> bool:
    table = WRITTEN if table is None else table
    return name in table.get(method, {}).get(driver, ())


def why_not(method: str, name: str, driver: str, table: Table | None = None) -> str:
    """Why a class is not written for a method and driver."""
    table = WRITTEN if table is None else table
    if driver not in table.get(method, {}):
        return f"the playback study ran no {driver}"
    found = REFUSED.get((method, driver, name), "no study point")
    return f"class {name} is refused for {method} with {driver} by the playback study ({found})"
