"""A characterised library, in Liberty's own terms and units."""

from __future__ import annotations

from dataclasses import dataclass, field

from ..kit import LibertyHeader, PgPin
from .table import Table


@dataclass
class TimingArc:
    related_pin: str
    timing_sense: str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    timing_type: str = "combinational"
    when: str | None = None


@dataclass
class InternalPower:
    related_pin: str
    rise_power: Table
    fall_power: Table
    when: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    timing: list[TimingArc] = field(default_factory=list)
    internal_power: list[InternalPower] = field(default_factory=list)


@dataclass
class Leakage:
    when: str
    value: float


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: tuple[PgPin, ...]
    pins: list[Pin]
    leakage: list[Leakage]
    # Slew and load of the Verilog specify delays and the pin capacitance
    reference: tuple[float, float] | None = None

    @property
    def cell_leakage_power(self) -> float:
        return sum(state.value for state in self.leakage) / len(self.leakage)


@dataclass
class Library:
    name: str
    corner: str
    header: LibertyHeader
    vdd: float
    temp: float
    cells: list[Cell]
    comment: str = ""
