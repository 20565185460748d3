"""Driver arcs and receiver pins from Liberty: the timing table behind Rd, and the side inputs of each cell."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from ..kit import KitError, read_liberty_header
from ..liberty import function
from ..liberty.table import Table
from ..units import load_scale, scale

LN2 = math.log(2)
EDGES = ("rise", "fall")
# An index entry scaled to seconds or farads may miss a value given on it by rounding
ON_INDEX = 1e-9

_CELL_HEAD = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"\s)]+)"?[ \t]*\)[ \t]*\{', flags=re.M)


class CellError(Exception):
    pass


class LoadRangeError(CellError):
    """A load beyond the table, which no lookup may extrapolate to."""


class NoArcError(CellError):
    """A cell with no timing arc to the output, such as a tie cell."""


@dataclass(frozen=True)
class DriveArc:
    """The arc that playback toggles: one input with the others held where it switches the output."""

    cell: str
    pin: str
    output: str
    side: tuple[tuple[str, int], ...]
    sense: str
    # cell_rise and cell_fall in seconds against input slew (s) and load (F)
    tables: dict[str, Table]
    source: Path
    # why playback cannot toggle this arc, if it cannot
    unplayable: str | None = None
    # rise_transition and fall_transition, where the Liberty gives them
    transitions: dict[str, Table] = field(default_factory=dict)

    def out_edge(self, in_edge: str) -> str:
        if self.unplayable:
            raise CellError(f"{self.cell}: {self.unplayable}")
        if self.sense == "positive_unate":
            return in_edge
        return "fall" if in_edge == "rise" else "rise"

    def resistance(self, edge: str, slew: float, load: float) -> float:
        """Rd of one output edge: the table's (d delay / dC) / ln 2 at this slew and load."""
        return drive_resistance(self.tables[edge], slew, load, f"{self.cell} {self.pin} to {self.output} cell_{edge}")

    def delay(self, edge: str, slew: float, load: float) -> float:
        """cell_rise or cell_fall at this slew and load, extrapolated linearly off the grid."""
        try:
            return self.tables[edge].at(slew, load)
        except (KeyError, ValueError) as error:
            raise CellError(f"{self.cell} {self.pin} to {self.output} cell_{edge}: {error}") from None

    def transition(self, edge: str, slew: float, load: float) -> float:
        """The output's transition on one edge, from its table, extrapolated linearly off the grid."""
        what = f"{self.cell} {self.pin} to {self.output} {edge}_transition"
        if edge not in self.transitions:
            raise CellError(f"{what}: no such table in {self.source}")
        try:
            found = self.transitions[edge].at(slew, load)
        except ValueError as error:
            raise CellError(f"{what}: {error}") from None
        if not found > 0:
            raise CellError(f"{what}: {found * 1e12:.4g} ps at slew {slew * 1e12:g} ps and load {load * 1e15:g} fF")
        return found

    def check_slew(self, slew: float) -> None:
        for edge, table in self.tables.items():
            low, high = table.index_1[0], table.index_1[-1]
            if not _within(slew, low, high):
                raise CellError(f"{self.cell}: input slew {slew * 1e12:g} ps is outside the cell_{edge} index, "
                                f"{low * 1e12:g} to {high * 1e12:g} ps, of {self.source}")


@dataclass(frozen=True)
class ReceiverPin:
    cell: str
    pin: str
    output: str
    side: tuple[tuple[str, int], ...]
    capacitance: dict[str, float]
    source: Path

    @property
    def largest(self) -> float:
        return max(self.capacitance.values())


def _within(value: float, low: float, high: float) -> bool:
    return low * (1 - ON_INDEX) <= value <= high * (1 + ON_INDEX)


def drive_resistance(table: Table, slew: float, load: float, what: str = "table") -> float:
    """(d delay / dC) / ln 2 of the bilinear table at one point, in ohms.

    The slope is that of the load interval holding the point, as the lookup
    interpolates; a point on a grid load takes the interval above it.
    """
    if not (math.isfinite(slew) and math.isfinite(load)):
        raise CellError(f"{what}: lookup at slew {slew!r} and load {load!r}")
    slews, loads = table.index_1, table.index_2
    if not _within(slew, slews[0], slews[-1]):
        raise CellError(f"{what}: slew {slew * 1e12:g} ps is outside the index, {slews[0] * 1e12:g} to "
                        f"{slews[-1] * 1e12:g} ps")
    if not _within(load, loads[0], loads[-1]):
        raise LoadRangeError(f"{what}: load {load * 1e15:g} fF is outside the index, {loads[0] * 1e15:g} to "
                        f"{loads[-1] * 1e15:g} fF")
    i = min(max(next(k for k in range(len(slews) - 1) if slew <= slews[k + 1]), 0), len(slews) - 2)
    j = min(next((k for k in range(len(loads) - 1) if load < loads[k + 1]), len(loads) - 2), len(loads) - 2)
    t = min(max((slew - slews[i]) / (slews[i + 1] - slews[i]), 0.0), 1.0)
    values = table.values
    low = (1 - t) * values[i][j] + t * values[i + 1][j]
    high = (1 - t) * values[i][j + 1] + t * values[i + 1][j + 1]
    slope = (high - low) / (loads[j + 1] - loads[j])
    if not slope > 0:
        raise CellError(f"{what}: delay does not grow with load at {load * 1e15:g} fF")
    return slope / LN2


def _cell_text(text: str, start: int) -> str:
    """The cell group opening at start, through its closing brace."""
    depth, quoted = 0, False
    for position in range(text.index("{", start), len(text)):
        character = text[position]
        if character == '"':
            quoted = not quoted
        elif not quoted and character == "{":
            depth += 1
        elif not quoted and character == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    raise CellError("cell group is never closed")


def _word(value) -> str | None:
    return None if value is None else str(value).strip().strip('"')


class _Library:
    """One Liberty file, read a cell at a time."""

    def __init__(self, path: Path):
        self.path = Path(path)
        try:
            header = read_liberty_header(self.path)
            self.time = scale(header.time_unit, "s")
            self.load = load_scale(header.capacitive_load_unit)
        except (KitError, ValueError) as error:
            raise CellError(f"{self.path}: {error}") from None
        self.text = self.path.read_text(errors="replace")
        self.starts = {}
        for match in _CELL_HEAD.finditer(self.text):
            self.starts.setdefault(match.group(1), match.start())
        self.groups = {}

    def cell(self, name: str):
        if name not in self.groups:
            try:
                text = _cell_text(self.text, self.starts[name])
                library = parse_liberty("library (cells) {\n" + text + "\n}\n")
            except CellError as error:
                raise CellError(f"{self.path}: cell {name}: {error}") from None
            except Exception as error:
                line = self.text.count("\n", 0, self.starts[name]) + 1
                raise CellError(f"{self.path}:{line}: cell {name} does not parse, lines counted from its group: "
                                f"{error}") from None
            self.groups[name] = library.get_groups("cell")[0]
        return self.groups[name]

    def table(self, group, cell: str) -> Table:
        try:
            rows = [[float(value) * self.time for value in row] for row in group.get_array("values")]
            return Table(
                tuple(float(value) * self.time for value in group.get_array("index_1")[0]),
                tuple(float(value) * self.load for value in group.get_array("index_2")[0]),
                tuple(tuple(row) for row in rows),
            )
        except Exception as error:
            raise CellError(f"{self.path}: cell {cell}: {group.group_name} table cannot be read: {error}") from None


def _pins(group) -> dict[str, object]:
    return {_word(pin.args[0]): pin for pin in group.get_groups("pin")}


def _combinational(cell: str, pins: dict, output: str) -> tuple[tuple[str, ...], function.TruthTable] | None:
    """Inputs and truth table of an output whose function names only input pins, else None."""
    text = _word(pins[output]["function"])
    if text is None:
        return None
    try:
        node = function.parse_function(text)
    except function.FunctionError as error:
        raise CellError(f"cell {cell}: function {text!r} of {output}: {error}") from None
    inputs = tuple(name for name, pin in pins.items() if _word(pin["direction"]) == "input")
    if not function.function_pins(node) <= set(inputs):
        return None
    levels = function.truth_table(node, inputs)
    return inputs, {vector: int(level) for vector, level in zip(function.vectors(len(inputs)), levels)}


def _outputs(pins: dict) -> list[str]:
    return [name for name, pin in pins.items() if _word(pin["direction"]) == "output"]


def searched(paths, separator: str) -> str:
    """Liberty files in search order, each marked where it is missing."""
    return separator.join(f"{path}" + ("" if Path(path).is_file() else " (not found)") for path in paths)


def liberty_corner(path: Path) -> tuple[float, float]:
    """nom_voltage and nom_temperature of a Liberty file; a file with no library group, or not one of each, fails."""
    text = Path(path).read_text(errors="replace")
    first = _CELL_HEAD.search(text)
    head = text[:first.start() if first else len(text)]
    if not re.search(r"^[ \t]*library[ \t]*\(", head, flags=re.M):
        raise CellError("not a Liberty file: no library group before its first cell")
    values = []
    for name in ("nom_voltage", "nom_temperature"):
        found = re.findall(rf"^[ \t]*{name}[ \t]*:[ \t]*([^;\n]*);", head, flags=re.M)
        if len(found) != 1:
            raise CellError(f"a Liberty file with {len(found)} {name} attributes before its first cell, not one")
        try:
            values.append(float(found[0].strip().strip('"')))
        except ValueError:
            raise CellError(f"{name} {found[0].strip()!r} is not a number") from None
    return values[0], values[1]


class CellLibrary:
    """Cells from Liberty files searched in order; the first file that holds a cell gives all of it."""

    def __init__(self, paths):
        self.paths = [Path(path) for path in paths]
        if not self.paths:
            raise CellError("no Liberty file given")
        self._libraries: dict[Path, _Library] = {}

    def _find(self, cell: str) -> _Library | None:
        for path in self.paths:
            if not path.is_file():
                continue
            if path not in self._libraries:
                self._libraries[path] = _Library(path)
            if cell in self._libraries[path].starts:
                return self._libraries[path]
        return None

    def _library(self, cell: str) -> _Library:
        found = self._find(cell)
        if found is None:
            raise CellError(f"cell {cell} is in no Liberty given: {searched(self.paths, ', ')}")
        return found

    def holds(self, cell: str) -> bool:
        return self._find(cell) is not None

    def source(self, cell: str) -> Path:
        return self._library(cell).path

    def drive_arc(self, cell: str, output: str | None = None) -> DriveArc:
        """The first input, in pin order, that switches the output, and its delay tables."""
        library = self._library(cell)
        group = library.cell(cell)
        pins = _pins(group)
        outputs = _outputs(pins)
        if output is None:
            if len(outputs) != 1:
                raise CellError(f"{library.path}: cell {cell} has {len(outputs)} outputs; name the driving one")
            output = outputs[0]
        if output not in outputs:
            raise CellError(f"{library.path}: cell {cell} has no output {output}")
        found = _combinational(cell, pins, output)
        if found is None:
            return self._clocked(library, group, cell, output)
        inputs, table = found
        for pin in inputs:
            options = function.sensitisations(inputs, table, pin)
            if not options:
                continue
            chosen = options[0]
            found = self._tables(library, group, cell, output, pin, chosen)
            if found is not None:
                tables, transitions = found
                return DriveArc(cell, pin, output, chosen.side, chosen.sense, tables, library.path,
                                transitions=transitions)
        raise NoArcError(f"{library.path}: cell {cell} has no unate arc with cell_rise and cell_fall to {output}")

    def _clocked(self, library, group, cell: str, output: str) -> DriveArc:
        """A clocked cell's clock-to-output tables, which give its class; its playback is not built."""
        for timing in _pins(group)[output].get_groups("timing"):
            if _word(timing["timing_type"]) in ("rising_edge", "falling_edge"):
                tables = {}
                for edge in EDGES:
                    groups = timing.get_groups(f"cell_{edge}")
                    if len(groups) != 1:
                        break
                    tables[edge] = library.table(groups[0], cell)
                else:
                    return DriveArc(cell, _word(timing["related_pin"]), output, (), "non_unate", tables, library.path,
                                    unplayable="a clocked driver is not played back yet")
        raise NoArcError(f"{library.path}: cell {cell} has no clock-to-output arc with cell_rise and cell_fall to "
                         f"{output}")

    def _tables(self, library, group, cell, output, pin, chosen) -> tuple[dict[str, Table], dict[str, Table]] | None:
        """cell_rise and cell_fall of the arc, and its transitions where given."""
        plain, matched = None, None
        for timing in _pins(group)[output].get_groups("timing"):
            if _word(timing["related_pin"]) != pin:
                continue
            condition = _word(timing["when"])
            if condition is None:
                plain = timing
            elif function.evaluate_function(condition, {name: bool(level) for name, level in chosen.side}):
                matched = matched or timing
        timing = matched or plain
        if timing is None:
            return None
        tables = {}
        for edge in EDGES:
            groups = timing.get_groups(f"cell_{edge}")
            if len(groups) != 1:
                raise CellError(f"{library.path}: cell {cell}: arc {pin} to {output} has {len(groups)} cell_{edge} tables")
            tables[edge] = library.table(groups[0], cell)
        transitions = {}
        for edge in EDGES:
            groups = timing.get_groups(f"{edge}_transition")
            if len(groups) > 1:
                raise CellError(f"{library.path}: cell {cell}: arc {pin} to {output} has {len(groups)} "
                                f"{edge}_transition tables")
            if groups:
                transitions[edge] = library.table(groups[0], cell)
        return tables, transitions

    def receiver(self, cell: str, pin: str) -> ReceiverPin:
        """An input pin with the others held where it switches the output (or low for a clocked cell)."""
        library = self._library(cell)
        pins = _pins(library.cell(cell))
        if pin not in pins or _word(pins[pin]["direction"]) != "input":
            raise CellError(f"{library.path}: cell {cell} has no input pin {pin}")
        values = {}
        for edge in EDGES:
            value = pins[pin][f"{edge}_capacitance"]
            if value is None:
                value = pins[pin]["capacitance"]
            if value is None:
                raise CellError(f"{library.path}: pin {pin} of cell {cell} has no {edge}_capacitance or capacitance")
            values[edge] = float(value) * library.load
        outputs = _outputs(pins)
        output = outputs[0] if outputs else ""
        side = None
        for name in outputs:
            found = _combinational(cell, pins, name)
            if found is not None:
                options = function.sensitisations(*found, pin)
                if options:
                    side, output = options[0].side, name
                    break
        if side is None:
            inputs = [name for name, entry in pins.items() if _word(entry["direction"]) == "input" and name != pin]
            side = tuple((name, 0) for name in inputs)
        return ReceiverPin(cell, pin, output, side, values, library.path)
