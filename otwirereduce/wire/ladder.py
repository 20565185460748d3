"""Lumped sections and N-section ladders of a uniform RC line."""

from __future__ import annotations

import math
from dataclasses import dataclass

from ..spice.deck import spice_number
from .geometry import WireError

SECTIONS = ("pi", "t", "l")


@dataclass(frozen=True)
class Ladder:
    """A line of total R and C as N equal sections between the nodes near and far."""

    name: str
    section: str
    segments: int
    resistance: float
    capacitance: float

    def __post_init__(self):
        if self.section not in SECTIONS:
            raise WireError(f"section {self.section!r}: give one of {', '.join(SECTIONS)}")
        if self.segments < 1:
            raise WireError(f"{self.segments} sections: give one or more")
        if not all(math.isfinite(value) and value > 0.0 for value in (self.resistance, self.capacitance)):
            raise WireError(f"{self.name}: R and C must be positive")

    def nodes(self) -> list[str | int]:
        """Nodes from near to far; internal nodes are numbered from 1."""
        inner = self.segments if self.section == "t" else self.segments - 1
        return ["near", *range(1, inner + 1), "far"]

    def resistors(self) -> list[tuple[str | int, str | int, float]]:
        nodes = self.nodes()
        step = self.resistance / self.segments
        values = [step] * (len(nodes) - 1)
        if self.section == "t":
            # half a section's R at each end, whole ones between the centres
            values[0] = values[-1] = step / 2.0
        return [(nodes[i], nodes[i + 1], value) for i, value in enumerate(values)]

    def capacitors(self) -> list[tuple[str | int, float]]:
        nodes = self.nodes()
        step = self.capacitance / self.segments
        if self.section == "pi":
            values = [step] * len(nodes)
            values[0] = values[-1] = step / 2.0
        elif self.section == "t":
            values = [0.0] + [step] * self.segments + [0.0]
        else:
            values = [0.0] + [step] * self.segments
        return [(node, value) for node, value in zip(nodes, values) if value > 0.0]

    def subckt(self, title: str) -> str:
        def node(name):
            return name if isinstance(name, str) else f"n{name}"

        lines = [f"* {title}", f".subckt {self.name} near far"]
        for index, (a, b, ohms) in enumerate(self.resistors(), start=1):
            lines.append(f"r{index} {node(a)} {node(b)} {spice_number(ohms)}")
        for index, (at, farads) in enumerate(self.capacitors(), start=1):
            lines.append(f"c{index} {node(at)} 0 {spice_number(farads)}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
