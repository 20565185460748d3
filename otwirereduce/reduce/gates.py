"""The playback bench: every written class of each method at its gate points, against the kit's resistor line."""

from __future__ import annotations

import sys
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from ..bench import BenchCorner
from ..kit import Kit
from ..spice import Runner
from .cells import CellLibrary, DriveArc
from .drives import measured_arc
from .classes import CLASSES, GATE_RATIOS, WRITTEN, Table, is_written
from .judge import Played, play_points
from .playback import Error, worst
from .wires import PlacementError, WirePoint, fit_metals, place

# near and far receiver, cell and pin
RECEIVERS = (("inv_2", "A"), ("nand3_1", "A"))
# layer and width as a multiple of its minimum; 1.5 is not among the fit's 1, 2 and 7
WIRES = (("met1", 1.0), ("met3", 1.5))
TEMPS = (0.0, 150.0)
SLEW = 100e-12
METHODS = ("pi", "d2m")


class GateError(Exception):
    pass


@dataclass(frozen=True)
class GatePoint:
    planned: str
    target: float
    point: WirePoint


@dataclass
class BenchResult:
    played: list[tuple[GatePoint, Played]]
    unplaced: list[str]
    cpu_seconds: float
    drivers: tuple[str, ...] = ()

    def errors(self, method: str, table: Table = WRITTEN) -> list[Error]:
        return [error for gate, played in self.played
                if is_written(method, gate.planned, gate.point.driver.cell, table)
                for error in played.errors.get(method, [])]


def misplaced(played: Sequence[tuple[GatePoint, Played]]) -> list[str]:
    """Gate points whose net, read back from the written SPEF, lands in another class than planned."""
    return [f"{gate.point.label}: planned in class {gate.planned} at ratio {gate.target:g}, read back as "
            f"{result.shielding.describe()}" for gate, result in played if result.shielding.name != gate.planned]


def method_worst(result: BenchResult, method: str, table: Table = WRITTEN) -> Error:
    errors = result.errors(method, table)
    if not errors:
        drivers = {gate.point.driver.cell for gate, _ in result.played} | set(result.drivers)
        written = "; ".join(f"{driver.rsplit('__', 1)[-1]} {', '.join(table.get(method, {}).get(driver, ())) or 'none'}"
                            for driver in sorted(drivers))
        raise GateError(f"{method}: no point judged; with the bench's drivers it writes {written or 'nothing'}")
    return worst(errors)


def table_drivers(table: Table = WRITTEN) -> list[str]:
    """Every driver cell that the class table names, in its order."""
    return list(dict.fromkeys(driver for method in METHODS for driver in table.get(method, {})))


def gate_points(kit: Kit, cells: CellLibrary, fits, arc: DriveArc, classes: Sequence[str],
                temps: Sequence[float] = TEMPS) -> tuple[list[GatePoint], list[str]]:
    """Each class's points at 0.9 of its upper edge and at its middle, on every wire and temperature.

    A point that the driver's table cannot reach (its load would lie beyond the table) is returned
    by label, not placed.
    """
    arc.check_slew(SLEW)
    near, far = (cells.receiver(kit.cell_name(cell), pin) for cell, pin in RECEIVERS)
    points, unplaced = [], []
    for layer, scale in WIRES:
        metal = kit.metal(layer)
        width = round(scale * metal.min_width, 9)
        for temp in temps:
            for name in classes:
                for target in GATE_RATIOS[name]:
                    number = len(points) + len(unplaced)

                    def make(length, metal=metal, width=width, temp=temp, number=number):
                        return WirePoint(f"g{number}", metal, fits[metal.name], width, length, temp, SLEW, arc,
                                         near, far)

                    try:
                        points.append(GatePoint(name, target, place(make, target)))
                    except PlacementError as error:
                        unplaced.append(str(error))
    return points, unplaced


def run_gates(kit: Kit, bench: BenchCorner, liberties: Sequence[Path], receivers, runner: Runner,
              table: Table = WRITTEN) -> BenchResult:
    names = table_drivers(table)
    classes = {name: [grade for grade in CLASSES if any(is_written(method, grade, name, table) for method in METHODS)]
               for name in names}
    if not any(classes.values()):
        raise GateError(f"the class table writes no class for pi or d2m with {', '.join(names) or 'any driver'}; "
                        f"there is nothing to judge")
    cells = CellLibrary(liberties)
    corner = bench.corner.name
    header = kit.header(corner)
    fits = fit_metals(kit, sorted({layer for layer, _ in WIRES}), bench.models, runner, f"playback fits {corner}")

    # Rd from the driver's own tables, measured on the netlist that playback runs; the kit's
    # Liberty was made from extracted layouts and puts Rd some 30% high at ss_100C_1v60
    chosen = [name for name in names if classes[name]]
    with runner.executor() as pool:
        arcs = dict(zip(chosen, pool.map(
            lambda name: measured_arc(kit, corner, cells.drive_arc(name), (SLEW,), runner), chosen)))
    planned = {name: gate_points(kit, cells, fits, arcs[name], classes[name]) for name in chosen}

    def session(name: str):
        points = planned[name][0]
        if not points:
            return name, None
        methods = [method for method in METHODS
                   if any(is_written(method, gate.planned, name, table) for gate in points)]
        short = name.rsplit("__", 1)[-1]
        found = play_points(kit, header, bench.models, bench.vdd, bench.temp, [gate.point for gate in points],
                            methods, receivers, bench.folder / short, runner, f"playback {short} {corner}")
        return name, found

    with runner.executor() as pool:
        sessions = dict(pool.map(session, chosen))

    played, cpu = [], 0.0
    for name in chosen:
        found = sessions[name]
        if found is None:
            continue
        cpu += found.cpu_seconds
        by_name = {entry.point.name: entry for entry in found.played}
        played += [(gate, by_name[gate.point.name]) for gate in planned[name][0]]
    unplaced = [label for name in chosen for label in planned[name][1]]
    return BenchResult(played, unplaced, cpu, tuple(names))


def report(result: BenchResult, table: Table = WRITTEN) -> None:
    wrong = misplaced(result.played)
    if wrong:
        raise GateError(f"{len(wrong)} gate points land in another class: {wrong[0]}")
    for gate, played in result.played:
        print(f"point {gate.point.label}: class {gate.planned} at {gate.target:g}, read back as "
              f"{played.shielding.describe()}", file=sys.stderr)
    for label in result.unplaced:
        print(f"not placed: {label}", file=sys.stderr)
    for name in result.drivers:
        if not any(table.get(method, {}).get(name) for method in METHODS):
            print(f"not judged: {name} writes no class for pi or d2m", file=sys.stderr)
    figures = {}
    for method in ("pi", "d2m"):
        found = method_worst(result, method, table)
        print(f"{method} worst: {found.describe()}", file=sys.stderr)
        figures[method] = found.share
    print(f"pi_worst_ratio = {figures['pi']:.6g}")
    print(f"d2m_worst_ratio = {figures['d2m']:.6g}")
    for method in METHODS:
        pairs = sum(len(table.get(method, {}).get(name, ())) for name in result.drivers)
        print(f"{method}_classes = {pairs}")
    print(f"points = {len(result.played)}")
    print(f"points_not_placed = {len(result.unplaced)}")
