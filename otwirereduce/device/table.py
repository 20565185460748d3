"""Driver tables: Rth, t0 and dt over input slew and load, their CSV form and their lookup."""

from __future__ import annotations

import csv
import math
from decimal import Decimal
from collections.abc import Iterable
from dataclasses import dataclass
from pathlib import Path

from ..liberty.table import Table

COLUMNS = (
    "model",
    "corner",
    "vdd_v",
    "temp_c",
    "extrapolated",
    "slew_ps",
    "load_ff",
    "rth_ohm",
    "t0_ps",
    "dt_ps",
    "residual20_ps",
    "residual80_ps",
    "flag",
    "reff_iv_ohm",
)

IV_COLUMNS = ("model", "corner", "vdd_v", "temp_c", "extrapolated", "sweep", "vgs_v", "vds_v", "id_a")

FLAGS = ("", "rth_lowered")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    model: str
    corner: str
    vdd: float
    temp: float
    extrapolated: bool
    slew: float
    load: float
    rth: float
    t0: float
    dt: float
    residual20: float
    residual80: float
    flag: str
    reff_iv: float


@dataclass(frozen=True)
class DriverTable:
    """One device at one corner and temperature. Slew and times in s, load in F."""

    model: str
    corner: str
    vdd: float
    temp: float
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    rth: Table
    t0: Table
    dt: Table

    def at(self, slew: float, load: float) -> tuple[float, float, float]:
        """Rth, t0 and dt, bilinear in slew and load as NLDM readers interpolate."""
        return self.rth.at(slew, load), self.t0.at(slew, load), self.dt.at(slew, load)


def table_from_rows(rows: Iterable[Row]) -> DriverTable:
    rows = list(rows)
    if not rows:
        raise TableError("no rows")
    keys = {(row.model, row.corner, row.vdd, row.temp) for row in rows}
    if len(keys) != 1:
        raise TableError(f"rows of more than one device, corner, supply or temperature: {sorted(keys)[:2]}")
    model, corner, vdd, temp = keys.pop()
    slews = tuple(sorted({row.slew for row in rows}))
    loads = tuple(sorted({row.load for row in rows}))
    points = {(row.slew, row.load): row for row in rows}
    if len(points) != len(rows):
        raise TableError(f"{model} at {temp:g} C: a slew and load appear twice")
    missing = [(s, c) for s in slews for c in loads if (s, c) not in points]
    if missing:
        slew, load = missing[0]
        raise TableError(f"{model} at {temp:g} C: no row at {slew * 1e12:g} ps, {load * 1e15:g} fF")

    def grid(name: str) -> Table:
        values = tuple(tuple(getattr(points[(s, c)], name) for c in loads) for s in slews)
        return Table(slews, loads, values)

    try:
        return DriverTable(model, corner, vdd, temp, slews, loads, grid("rth"), grid("t0"), grid("dt"))
    except ValueError as error:
        raise TableError(f"{model} at {temp:g} C: {error}") from None


def _format(value: float, shift: int = 0) -> str:
    # Scaled in decimal, so that a value read back and scaled again is the same float
    return format(Decimal(repr(float(value))).scaleb(shift).normalize(), "f") if shift else repr(float(value))


def _unscale(text: str, shift: int) -> float:
    return float(Decimal(text.strip()).scaleb(-shift))


def write_rows(path: Path, rows: Iterable[Row]) -> Path:
    path = Path(path)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(
                [
                    row.model,
                    row.corner,
                    _format(row.vdd),
                    _format(row.temp),
                    "yes" if row.extrapolated else "no",
                    _format(row.slew, 12),
                    _format(row.load, 15),
                    _format(row.rth),
                    _format(row.t0, 12),
                    _format(row.dt, 12),
                    _format(row.residual20, 12),
                    _format(row.residual80, 12),
                    row.flag,
                    _format(row.reff_iv),
                ]
            )
    return path


def write_iv(path: Path, model: str, corner: str, vdd: float, temps: Iterable[tuple[float, bool, Iterable]]) -> Path:
    """I-V points (sweep, vgs, vds, current) of one device, for each (temperature, extrapolated, points)."""
    path = Path(path)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(IV_COLUMNS)
        for temp, extrapolated, points in temps:
            for point in points:
                writer.writerow(
                    [model, corner, _format(vdd), _format(temp), "yes" if extrapolated else "no",
                     point.sweep, _format(point.vgs), _format(point.vds), _format(point.current)]
                )
    return path


def _number(path: Path, line: int, name: str, text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}:{line}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path}:{line}: {name} is {text}")
    return value


def read_rows(path: Path) -> list[Row]:
    path = Path(path)
    try:
        stream = open(path, newline="")
    except OSError as error:
        raise TableError(f"{path}: cannot read the driver table: {error.strerror}") from None
    with stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise TableError(f"{path}:1: columns are not {','.join(COLUMNS)}")
        rows = []
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}:{line}: {len(fields)} fields, {len(COLUMNS)} expected")
            value = dict(zip(COLUMNS, fields))
            for name in ("model", "corner"):
                if not value[name]:
                    raise TableError(f"{path}:{line}: {name} is empty")
            if value["extrapolated"] not in ("yes", "no"):
                raise TableError(f"{path}:{line}: extrapolated {value['extrapolated']!r} is not yes or no")
            if value["flag"] not in FLAGS:
                raise TableError(f"{path}:{line}: flag {value['flag']!r} is not one of {FLAGS}")
            number = {name: _number(path, line, name, value[name]) for name in COLUMNS if name.endswith(("_v", "_c", "_ps", "_ff", "_ohm"))}
            rows.append(
                Row(
                    model=value["model"],
                    corner=value["corner"],
                    vdd=number["vdd_v"],
                    temp=number["temp_c"],
                    extrapolated=value["extrapolated"] == "yes",
                    slew=_unscale(value["slew_ps"], 12),
                    load=_unscale(value["load_ff"], 15),
                    rth=number["rth_ohm"],
                    t0=_unscale(value["t0_ps"], 12),
                    dt=_unscale(value["dt_ps"], 12),
                    residual20=_unscale(value["residual20_ps"], 12),
                    residual80=_unscale(value["residual80_ps"], 12),
                    flag=value["flag"],
                    reff_iv=number["reff_iv_ohm"],
                )
            )
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


class DriverTables:
    """Every driver table read from a set of CSV files, found by device and temperature."""

    def __init__(self, rows: Iterable[Row]):
        groups: dict[tuple[str, float], list[Row]] = {}
        for row in rows:
            groups.setdefault((row.model, row.temp), []).append(row)
        self.tables = {key: table_from_rows(group) for key, group in groups.items()}

    @classmethod
    def read(cls, paths: Iterable[Path]) -> DriverTables:
        rows = []
        for path in paths:
            rows += read_rows(path)
        return cls(rows)

    def lookup(self, model: str, temp: float) -> DriverTable:
        key = (model, temp)
        if key not in self.tables:
            raise TableError(f"no driver table for {model} at {temp:g} C")
        return self.tables[key]
