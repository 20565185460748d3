"""Receiver pin capacitance from Liberty, and the cell of each instance from a gate-level netlist."""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..units import load_scale


class ReceiverError(Exception):
    pass


RECEIVING = ("input", "inout")
TAKEN = ("capacitance", "rise_capacitance", "fall_capacitance")

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class _Pin:
    line: int
    direction: str | None = None
    values: dict[str, float] = field(default_factory=dict)


@dataclass
class _Cell:
    line: int
    pins: dict[str, _Pin] = field(default_factory=dict)
    bussed: dict[str, str] = field(default_factory=dict)


class PinCapacitance:
    """Input and inout pin capacitance of every cell of one Liberty file, in farads."""

    def __init__(self, path: Path, cells: dict[str, _Cell]):
        self.path = path
        self._cells = cells

    @property
    def cells(self) -> set[str]:
        return set(self._cells)

    def capacitance(self, cell: str, pin: str) -> float:
        """The upper end of OpenSTA's pin capacitance range, in farads."""
        return max(self.edges(cell, pin).values())

    def edges(self, cell: str, pin: str) -> dict[str, float]:
        """The pin's rise and fall capacitance, in farads."""
        if cell not in self._cells:
            raise ReceiverError(f"{self.path}: cell {cell} is not in this Liberty")
        found = self._cells[cell]

        if pin not in found.pins:
            bus = found.bussed.get(pin) or found.bussed.get(pin.split("[", 1)[0])
            if bus:
                raise ReceiverError(
                    f"{self.path}:{found.line}: pin {pin} of cell {cell} belongs to bus or bundle {bus}, "
                    "whose pins this reader does not take"
                )
            raise ReceiverError(f"{self.path}:{found.line}: cell {cell} has no pin {pin}")
        entry = found.pins[pin]

        where = f"{self.path}:{entry.line}: pin {pin} of cell {cell}"
        if entry.direction is None:
            raise ReceiverError(f"{where} has no direction")
        if entry.direction not in RECEIVING:
            raise ReceiverError(f"{where} is an {entry.direction} pin, not a receiver")

        # An edge without its own value takes capacitance, as OpenSTA does
        values = entry.values
        edges = {}
        for edge in ("rise", "fall"):
            value = values.get(f"{edge}_capacitance", values.get("capacitance"))
            if value is None:
                raise ReceiverError(f"{where} has neither {edge}_capacitance nor capacitance")
            edges[edge] = value
        return edges


# Liberty scan

# One statement: a group head before {, an attribute before ; or the text, mostly blank, before }
_STATEMENT = re.compile(r'\s*([^{};"]*(?:"[^"]*"[^{};"]*)*)([{};])')
_BRACE = re.compile(r'[^{}"]*(?:"[^"]*"[^{}"]*)*([{}])')
_HEAD = re.compile(r"\s*(\w+)\s*\((.*)\)\s*$", re.S)
_SIMPLE = re.compile(r"\s*(\w+)\s*:\s*(.*?)\s*$", re.S)


def _unquote(text: str) -> str:
    return text.strip().strip('"').strip()


def _names(text: str) -> list[str]:
    return [_unquote(name) for name in text.split(",")]


class _Scanner:
    def __init__(self, path: Path):
        self.path = path
        self.text = ""
        self.start = 0
        self.counted = 0
        self.counted_lines = 1
        self.cells: dict[str, _Cell] = {}
        self.library: tuple[str, int] | None = None
        self.load_unit: float | None = None
        # Each open group as (kind, name, head, line); kind is None for a group whose contents are skipped
        self.stack: list[tuple[str | None, object, str, int]] = []

    @property
    def line(self) -> int:
        """Line of the statement at self.start, counted on from the last one asked for."""
        self.counted_lines += self.text.count("\n", self.counted, self.start)
        self.counted = self.start
        return self.counted_lines

    def fail(self, message: str, line: int | None = None):
        raise ReceiverError(f"{self.path}:{line or self.line}: {message}")

    def number(self, text: str, what: str) -> float:
        text = _unquote(text)
        if not _NUMBER.fullmatch(text):
            self.fail(f"{what} is {text!r}, not a number")
        return float(text)

    def read(self) -> PinCapacitance:
        try:
            text = self.path.read_text(errors="replace")
        except OSError as error:
            raise ReceiverError(f"{self.path}: cannot be read: {error.strerror}") from None
        self.text = text = self.without_comments(text)

        # statements
        position = 0
        top = None
        while match := _STATEMENT.match(text, position):
            body, end = match.groups()
            self.start = match.start(1)
            position = match.end()
            if end == "{":
                self.open(body)
                top = self.stack[-1][0]
                if top is None:
                    position = self.skip(position)
                    top = self.stack[-1][0]
                continue
            if top is not None or not self.stack:
                self.attribute(body)
            if end == "}":
                self.close()
                top = self.stack[-1][0] if self.stack else None

        # what is left
        rest = text[position:]
        if rest.strip():
            self.start = len(text) - len(rest.lstrip())
            self.fail(f"cannot parse {rest.strip().splitlines()[0][:60]!r}")
        if self.stack:
            _, _, head, line = self.stack[-1]
            self.fail(f"group {head} is never closed; a }} is missing at or below it", line)
        if self.library is None:
            self.fail("no library group; this is not a Liberty file", 1)
        if self.load_unit is None:
            self.fail(f"library {self.library[0]} has no capacitive_load_unit", self.library[1])

        for cell in self.cells.values():
            for pin in cell.pins.values():
                pin.values = {name: value * self.load_unit for name, value in pin.values.items()}
        return PinCapacitance(self.path, self.cells)

    def without_comments(self, text: str) -> str:
        """The text with each comment blanked but for its newlines, so that line numbers stay true."""
        pieces = []
        kept = 0
        opening = text.find("/*")
        while opening >= 0:
            # An odd number of quotes before it on its line puts the /* inside a string
            if text.count('"', text.rfind("\n", 0, opening) + 1, opening) % 2:
                opening = text.find("/*", opening + 2)
                continue
            closing = text.find("*/", opening + 2)
            if closing < 0:
                self.text, self.start = text, opening
                self.fail("comment is never closed")
            pieces += [text[kept:opening], "\n" * text.count("\n", opening, closing)]
            kept = closing + 2
            opening = text.find("/*", kept)
        return "".join(pieces) + text[kept:] if pieces else text

    def open(self, text: str) -> None:
        match = _HEAD.match(text)
        if not match:
            self.fail(f"cannot parse group head {text.strip()[:60]!r}")
        keyword, argument = match.group(1), match.group(2)
        head = f"{keyword} ({argument.strip()})"
        parent = self.stack[-1] if self.stack else None
        kind, name = None, None

        if parent is None:
            if keyword != "library":
                self.fail(f"expected the library group, found {head}")
            if self.library is not None:
                self.fail(f"a second library group {head}")
            kind, name = "library", _unquote(argument)
            self.library = (name, self.line)

        elif parent[0] == "library" and keyword == "cell":
            kind, name = "cell", _unquote(argument)
            if name in self.cells:
                self.fail(f"cell {name} is given twice, first at line {self.cells[name].line}")
            self.cells[name] = _Cell(self.line)

        elif parent[0] == "cell" and keyword == "pin":
            kind, name = "pin", _names(argument)
            cell = self.cells[parent[1]]
            for pin in name:
                if pin in cell.pins:
                    self.fail(f"pin {pin} of cell {parent[1]} is given twice")
                cell.pins[pin] = _Pin(self.line)

        elif parent[0] == "cell" and keyword in ("bus", "bundle"):
            kind, name = keyword, _unquote(argument)
            self.cells[parent[1]].bussed[name] = name

        elif parent[0] in ("bus", "bundle") and keyword == "pin":
            cell = self.cells[self.stack[-2][1]]
            for pin in _names(argument):
                cell.bussed[pin] = parent[1]

        self.stack.append((kind, name, head, self.line))

    def skip(self, position: int) -> int:
        """Past the } that closes the group just opened, which holds nothing taken."""
        depth = 1
        while match := _BRACE.match(self.text, position):
            position = match.end()
            depth += 1 if match.group(1) == "{" else -1
            if not depth:
                self.stack.pop()
                return position
        _, _, head, line = self.stack[-1]
        self.fail(f"group {head} is never closed; a }} is missing at or below it", line)

    def close(self) -> None:
        if not self.stack:
            self.fail("} closes no group")
        self.stack.pop()

    def attribute(self, body: str) -> None:
        if not self.stack:
            if body.strip():
                self.fail(f"attribute {body.strip()[:60]!r} outside the library group")
            return
        kind = self.stack[-1][0]
        if kind == "library":
            self.library_attribute(body)
        elif kind == "pin":
            self.pin_attribute(body)
        elif kind == "bundle":
            match = _HEAD.match(body)
            if match and match.group(1) == "members":
                cell = self.cells[self.stack[-2][1]]
                for pin in _names(match.group(2)):
                    cell.bussed[pin] = self.stack[-1][1]

    def library_attribute(self, body: str) -> None:
        match = _HEAD.match(body)
        if not match or match.group(1) != "capacitive_load_unit":
            return
        if self.load_unit is not None:
            self.fail("capacitive_load_unit is given twice")
        words = _names(match.group(2))
        if len(words) != 2:
            self.fail(f"capacitive_load_unit ({match.group(2).strip()}) takes a number and a unit")
        multiplier = self.number(words[0], "capacitive_load_unit multiplier")
        if not multiplier > 0:
            self.fail(f"capacitive_load_unit multiplier {words[0]} is not positive")
        try:
            self.load_unit = load_scale((multiplier, words[1]))
        except ValueError:
            self.fail(f"capacitive_load_unit unit {words[1]!r} is not a farad unit such as pf or ff")

    def pin_attribute(self, body: str) -> None:
        match = _SIMPLE.match(body)
        if not match:
            return
        attribute, value = match.groups()
        if attribute != "direction" and attribute not in TAKEN:
            return
        _, names, _, _ = self.stack[-1]
        cell = self.stack[-2][1]
        pins = [self.cells[cell].pins[name] for name in names]
        what = f"{attribute} of pin {names[0]} of cell {cell}"

        if attribute == "direction":
            for pin in pins:
                if pin.direction is not None:
                    self.fail(f"{what} is given twice")
                pin.direction = _unquote(value)
            return

        number = self.number(value, what)
        if number < 0:
            self.fail(f"{what} is negative: {value}")
        for pin in pins:
            if attribute in pin.values:
                self.fail(f"{what} is given twice")
            pin.values[attribute] = number


def read_pin_capacitance(path: Path) -> PinCapacitance:
    return _Scanner(Path(path)).read()


# Verilog netlist

HIERARCHY_DIVIDER = "/"

_TOKEN = re.compile(
    r"""
    (?P<blank>\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\)|`[^\n]*)
  | (?P<open>/\*|\(\*)
  | (?P<escaped>\\\S+)
  | (?P<word>[A-Za-z_][\w$]*)
  | (?P<number>\d*'[sS]?[bBoOdDhH]\s*[\w?]+|\d[\d_]*(?:\.\d+)?)
  | (?P<string>"(?:\\.|[^"\\\n])*")
  | (?P<symbol>\S)
    """,
    re.S | re.X,
)

_DECLARATIONS = {
    "input", "output", "inout", "wire", "reg", "tri", "tri0", "tri1", "wand", "wor", "supply0", "supply1",
    "assign", "parameter", "localparam", "defparam", "genvar", "integer",
}

_NOT_STRUCTURAL = {
    "always", "initial", "generate", "begin", "function", "task", "specify", "primitive",
    "and", "nand", "or", "nor", "xor", "xnor", "buf", "not", "bufif0", "bufif1", "notif0", "notif1",
    "pullup", "pulldown", "nmos", "pmos", "cmos", "tran",
}


@dataclass
class _Module:
    line: int
    instances: dict[str, str] = field(default_factory=dict)
    lines: dict[str, int] = field(default_factory=dict)


class _Netlist:
    def __init__(self, path: Path):
        self.path = path
        self.tokens: list[tuple[str, str, int]] = []
        self.index = 0
        self.end_line = 1
        self.modules: dict[str, _Module] = {}

    def fail(self, message: str, line: int | None = None):
        if line is None:
            line = self.tokens[min(self.index, len(self.tokens) - 1)][2] if self.tokens else 1
        raise ReceiverError(f"{self.path}:{line}: {message}")

    def read(self) -> dict[str, _Module]:
        try:
            text = self.path.read_text(errors="replace")
        except OSError as error:
            raise ReceiverError(f"{self.path}: cannot be read: {error.strerror}") from None

        # tokens
        line = 1
        for match in _TOKEN.finditer(text):
            kind = match.lastgroup
            if kind == "open":
                self.fail(f"{match.group()} is never closed", line)
            if kind != "blank":
                self.tokens.append((kind, match.group(), line))
            line += match.group().count("\n")
        self.end_line = line

        # modules
        while self.index < len(self.tokens):
            kind, value, line = self.tokens[self.index]
            if kind != "word" or value not in ("module", "macromodule"):
                self.fail(f"expected a module, found {value!r}")
            self.index += 1
            self.module(line)
        return self.modules

    def peek(self) -> tuple[str, str, int]:
        if self.index >= len(self.tokens):
            return ("end", "end of file", self.end_line)
        return self.tokens[self.index]

    def name(self) -> str | None:
        kind, value, _ = self.peek()
        if kind == "word":
            return value
        if kind == "escaped":
            return value[1:]
        return None

    def past(self, closing: str, what: str, line: int) -> None:
        """Move past the ; that ends a statement, or the ) that balances the ( just passed."""
        depth = 0
        while self.index < len(self.tokens):
            kind, value, _ = self.tokens[self.index]
            if (kind == "word" and value in ("module", "endmodule")) or (value == ";" and closing == ")"):
                break
            self.index += 1
            if value == "(":
                depth += 1
            elif value == ")":
                depth -= 1
                if closing == ")" and depth < 0:
                    return
            elif value == closing and depth == 0:
                return
        self.fail(f"no {closing} ends the {what}", line)

    def module(self, line: int) -> None:
        name = self.name()
        if name is None:
            self.fail(f"expected a module name, found {self.peek()[1]!r}")
        if name in self.modules:
            self.fail(f"module {name} is given twice, first at line {self.modules[name].line}")
        module = self.modules[name] = _Module(line)
        self.index += 1
        self.past(";", f"header of module {name}", line)

        while True:
            kind, value, statement_line = self.peek()
            if value == "endmodule" and kind == "word":
                self.index += 1
                return
            if kind == "end" or (kind == "word" and value in ("module", "macromodule")):
                self.fail(f"module {name} has no endmodule", line)
            if value == ";":
                self.index += 1
            elif kind == "word" and value in _DECLARATIONS:
                self.past(";", f"{value} statement", statement_line)
            elif kind == "word" and value in _NOT_STRUCTURAL:
                self.fail(f"{value} in module {name}; only structural netlists are read")
            elif kind in ("word", "escaped"):
                self.instances(module)
            else:
                self.fail(f"cannot parse {value!r} in module {name}")

    def instances(self, module: _Module) -> None:
        cell = self.name()
        self.index += 1
        if self.peek()[1] == "#":
            self.index += 1
            if self.peek()[1] != "(":
                self.fail(f"expected ( after # of {cell}")
            self.index += 1
            self.past(")", f"parameters of {cell}", self.peek()[2])

        while True:
            instance = self.name()
            _, value, line = self.peek()
            if instance is None:
                self.fail(f"expected an instance name after {cell}, found {value!r}")
            self.index += 1
            if self.peek()[1] == "[":
                self.fail(f"instance array {instance}[...] of {cell} is not read")
            if self.peek()[1] != "(":
                self.fail(f"expected ( after instance {instance}, found {self.peek()[1]!r}")
            self.index += 1
            self.past(")", f"connections of instance {instance}", line)

            if instance in module.instances:
                self.fail(f"instance {instance} is given twice, first at line {module.lines[instance]}", line)
            module.instances[instance] = cell
            module.lines[instance] = line

            _, value, _ = self.peek()
            self.index += 1
            if value == ";":
                return
            if value != ",":
                self.index -= 1
                self.fail(f"expected ; or , after instance {instance}, found {value!r}")


def _flatten(path: Path, modules: dict[str, _Module], name: str, prefix: str, found: dict[str, str],
             trail: tuple[str, ...]) -> None:
    module = modules[name]
    for instance, cell in module.instances.items():
        full = prefix + instance
        if cell in trail + (name,):
            raise ReceiverError(f"{path}:{module.lines[instance]}: module {cell} holds itself through {full}")
        if cell in modules:
            _flatten(path, modules, cell, full + HIERARCHY_DIVIDER, found, trail + (name,))
        elif full in found:
            raise ReceiverError(f"{path}:{module.lines[instance]}: instance {full} is given twice")
        else:
            found[full] = cell


def read_instances(path: Path, top: str | None = None) -> dict[str, str]:
    """Leaf instance name to cell name under the top module.

    A module of the same file that the top instantiates is flattened, its instances named by path with
    HIERARCHY_DIVIDER as OpenROAD's SPEF names them. An escaped name is given without its backslash.
    """
    path = Path(path)
    netlist = _Netlist(path)
    modules = netlist.read()
    if not modules:
        raise ReceiverError(f"{path}:{netlist.end_line}: no module in this file")

    # top module
    if top is not None and top not in modules:
        raise ReceiverError(f"{path}: no module {top}; the file holds {', '.join(modules)}")
    if top is None:
        used = {cell for module in modules.values() for cell in module.instances.values()}
        tops = [name for name in modules if name not in used]
        if len(tops) != 1:
            raise ReceiverError(
                f"{path}: modules {', '.join(modules)} leave {len(tops)} uninstantiated ({', '.join(tops)}); "
                "name the top one"
            )
        top = tops[0]

    found: dict[str, str] = {}
    _flatten(path, modules, top, "", found, ())
    return found
