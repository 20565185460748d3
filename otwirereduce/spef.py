"""SPEF (IEEE 1481) detailed nets, written and read."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

from . import __version__


class SpefError(Exception):
    pass


@dataclass(frozen=True)
class Conn:
    pin: str
    direction: str
    cell: str | None = None
    load: float | None = None
    line: int | None = field(default=None, compare=False)

    @property
    def is_port(self) -> bool:
        return DELIMITER not in self.pin

    @property
    def drives(self) -> bool:
        """An output pin of an instance, or an input port of the design."""
        return self.direction == ("I" if self.is_port else "O")


@dataclass(frozen=True)
class Net:
    name: str
    conns: tuple[Conn, ...]
    caps: tuple[tuple[str, float], ...]
    resistors: tuple[tuple[str, str, float], ...]
    # node of this net, node of the other net, value
    coupling: tuple[tuple[str, str, float], ...] = ()
    line: int | None = field(default=None, compare=False)
    # first line that names each node
    node_lines: dict[str, int] = field(default_factory=dict, compare=False)

    @property
    def total_capacitance(self) -> float:
        return math.fsum(value for _, value in self.caps) + math.fsum(value for *_, value in self.coupling)


@dataclass(frozen=True)
class ReducedNet:
    """A driver's Pi (C2 at the pin, R1, C1) and each load's *RC."""

    name: str
    driver: str
    cell: str
    near: float
    resistance: float
    far: float
    loads: tuple[tuple[str, float], ...]

    @property
    def total_capacitance(self) -> float:
        return self.near + self.far


@dataclass(frozen=True)
class Spef:
    design: str
    nets: dict[str, Net]
    time_unit: float
    cap_unit: float
    res_unit: float


DIVIDER = "/"
DELIMITER = ":"
DIRECTIONS = ("I", "O", "B")

_UNITS = {
    "*T_UNIT": {"NS": 1e-9, "PS": 1e-12},
    "*C_UNIT": {"PF": 1e-12, "FF": 1e-15},
    "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "*L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}

_WRITTEN_UNITS = {"*T_UNIT": "1 PS", "*C_UNIT": "1 FF", "*R_UNIT": "1 OHM", "*L_UNIT": "1 HENRY"}
_CAP_UNIT = 1e-15
_RES_UNIT = 1.0
_TIME_UNIT = 1e-12

# A D_NET total may differ from the sum of its caps by this share
_TOTAL_TOLERANCE = 1e-3

_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_QUOTED = re.compile(r'"([^"]*)"')


def unescaped(name: str) -> str:
    """A name without SPEF's backslash escapes, as a netlist or OpenSTA prints it."""
    return re.sub(r"\\(.)", r"\1", name)


def _node_problem(net: str, pins: set[str], node: str) -> str | None:
    owner, _, index = node.rpartition(DELIMITER)
    if node in pins or (owner == net and index.isdigit()):
        return None
    return f"node {node} is neither a pin of net {net} nor {net}{DELIMITER}k"


# writer

def _number(value: float) -> str:
    return f"{value:.12g}"


def _name_problem(name: str) -> str | None:
    if not name or re.search(r'[\s"*]', name):
        return f"name {name!r} cannot be written unescaped"
    return None


def _net_problems(net: Net) -> list[str]:
    problems = []
    pins = {conn.pin for conn in net.conns}
    for name in [net.name] + [conn.pin for conn in net.conns]:
        if problem := _name_problem(name):
            problems.append(problem)
    if len(pins) != len(net.conns):
        problems.append("a pin is listed twice in *CONN")
    for conn in net.conns:
        if conn.direction not in DIRECTIONS:
            problems.append(f"pin {conn.pin} has direction {conn.direction!r}")
        if conn.cell is not None and _name_problem(conn.cell):
            problems.append(f"pin {conn.pin} cannot carry *D {conn.cell!r}")
    for node, value in net.caps:
        problems.append(_node_problem(net.name, pins, node))
        if not value >= 0:
            problems.append(f"cap at {node} is {value!r} F")
    for first, second, value in net.resistors:
        problems += [_node_problem(net.name, pins, first), _node_problem(net.name, pins, second)]
        if not value >= 0:
            problems.append(f"resistor {first} {second} is {value!r} ohm")
    return [problem for problem in problems if problem]


def _conn_line(conn: Conn) -> str:
    words = ["*P" if conn.is_port else "*I", conn.pin, conn.direction]
    if conn.load is not None:
        words += ["*L", _number(conn.load / _CAP_UNIT)]
    if conn.cell is not None:
        words += ["*D", conn.cell]
    return " ".join(words)


def _header(path: Path, design: str, program: str, version: str) -> list[str]:
    if _name_problem(design):
        raise SpefError(f"{path}: design {design!r} cannot be written unescaped")

    # *DATE is left empty so that the same nets always give the same file
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        f'*VENDOR "{program}"',
        f'*PROGRAM "{program}"',
        f'*VERSION "{version}"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
        f"*DIVIDER {DIVIDER}",
        f"*DELIMITER {DELIMITER}",
        "*BUS_DELIMITER [ ]",
    ]
    return lines + [f"{keyword} {unit}" for keyword, unit in _WRITTEN_UNITS.items()]


def _unique(path: Path, names: list[str]) -> None:
    if len(set(names)) != len(names):
        raise SpefError(f"{path}: a net is given twice in {names}")


def write_spef(
    path: Path,
    design: str,
    nets: Iterable[Net],
    program: str = "otwirereduce",
    version: str = __version__,
) -> None:
    path = Path(path)
    nets = list(nets)
    _unique(path, [net.name for net in nets])
    for net in nets:
        problems = _net_problems(net)
        if net.coupling:
            problems.append("coupling capacitors are not written")
        if problems:
            raise SpefError(f"{path}: net {net.name}: {'; '.join(problems)}")

    lines = _header(path, design, program, version)
    for net in nets:
        lines += ["", f"*D_NET {net.name} {_number(net.total_capacitance / _CAP_UNIT)}", "", "*CONN"]
        lines += [_conn_line(conn) for conn in net.conns]
        if net.caps:
            lines += ["", "*CAP"]
            lines += [f"{k} {node} {_number(value / _CAP_UNIT)}" for k, (node, value) in enumerate(net.caps, 1)]
        if net.resistors:
            lines += ["", "*RES"]
            lines += [
                f"{k} {first} {second} {_number(value / _RES_UNIT)}"
                for k, (first, second, value) in enumerate(net.resistors, 1)
            ]
        lines += ["*END"]

    path.write_text("\n".join(lines) + "\n")


def _reduced_problems(net: ReducedNet) -> list[str]:
    problems = [_name_problem(name) for name in (net.name, net.driver, net.cell)]
    problems += [_name_problem(pin) for pin, _ in net.loads]
    for name, value in (("C2", net.near), ("R1", net.resistance), ("C1", net.far)):
        if not (math.isfinite(value) and value >= 0):
            problems.append(f"{name} is {value!r}")
    if not net.loads:
        problems.append("no load")
    pins = [pin for pin, _ in net.loads]
    if len(set(pins)) != len(pins) or net.driver in pins:
        problems.append("a pin is listed twice")
    for pin, value in net.loads:
        if not (math.isfinite(value) and value >= 0):
            problems.append(f"*RC of {pin} is {value!r} s")
    return [problem for problem in problems if problem]


def write_reduced_spef(
    path: Path,
    design: str,
    nets: Iterable[ReducedNet],
    program: str = "otwirereduce",
    version: str = __version__,
    comments: Iterable[str] = (),
) -> None:
    path = Path(path)
    nets = list(nets)
    _unique(path, [net.name for net in nets])
    for net in nets:
        if problems := _reduced_problems(net):
            raise SpefError(f"{path}: net {net.name}: {'; '.join(problems)}")

    lines = _header(path, design, program, version)
    lines += [f"// {comment}" for comment in comments]
    for net in nets:
        pi = (net.near / _CAP_UNIT, net.resistance / _RES_UNIT, net.far / _CAP_UNIT)
        lines += [
            "",
            f"*R_NET {net.name} {_number(net.total_capacitance / _CAP_UNIT)}",
            f"*DRIVER {net.driver}",
            f"*CELL {net.cell}",
            "*C2_R1_C1 " + " ".join(_number(value) for value in pi),
            "*LOADS",
        ]
        lines += [f"*RC {pin} {_number(value / _TIME_UNIT)}" for pin, value in net.loads]
        lines += ["*END"]

    path.write_text("\n".join(lines) + "\n")


# reader

class _Reader:
    def __init__(self, path: Path):
        self.path = path
        self.line_number = 0
        self.header: dict[str, str] = {}
        self.units: dict[str, float] = {}
        self.name_map: dict[str, str] = {}
        self.nets: dict[str, Net] = {}
        self.section = None
        self.net: dict | None = None

    def fail(self, message: str, line_number: int | None = None):
        raise SpefError(f"{self.path}:{line_number or self.line_number or 1}: {message}")

    def number(self, word: str, what: str) -> float:
        if not _NUMBER.fullmatch(word):
            self.fail(f"{what} {word!r} is not a number")
        return float(word)

    def mapped(self, word: str) -> str:
        """A name with its *N map index, if any, replaced by the mapped name."""
        match = re.match(r"\*\d+", word)
        if not match:
            return word
        index = match.group()
        if index not in self.name_map:
            self.fail(f"{index} is not in the *NAME_MAP")
        return self.name_map[index] + word[match.end():]

    def read(self) -> Spef:
        try:
            text = self.path.read_text()
        except OSError as error:
            raise SpefError(f"{self.path}: cannot be read: {error.strerror}") from None
        for self.line_number, line in enumerate(text.splitlines(), 1):
            words = line.split("//", 1)[0].split()
            if words:
                self.statement(line.strip(), words)

        if self.net is not None:
            self.fail(f"file ends inside *D_NET {self.net['name']}, with no *END")
        if "*SPEF" not in self.header:
            self.fail("no *SPEF line; this is not a SPEF file")
        self.check_units()
        return Spef(
            design=self.header.get("*DESIGN", ""),
            nets=self.nets,
            time_unit=self.units["*T_UNIT"],
            cap_unit=self.units["*C_UNIT"],
            res_unit=self.units["*R_UNIT"],
        )

    def statement(self, line: str, words: list[str]) -> None:
        keyword = words[0]
        if not self.header and keyword != "*SPEF":
            self.fail(f"file does not begin with *SPEF: {line!r}")

        if self.net is not None:
            self.net_statement(line, words)
        elif keyword == "*D_NET":
            self.begin_net(line, words)
        elif keyword in ("*R_NET", "*INDUC"):
            self.fail(f"{keyword} is not supported")
        elif keyword in _UNITS:
            self.unit(line, words)
        elif keyword in ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW"):
            self.quoted(line, words)
        elif keyword in ("*DIVIDER", "*DELIMITER", "*BUS_DELIMITER"):
            self.character(line, words)
        elif keyword in ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS"):
            self.section = keyword
            if keyword in ("*NAME_MAP", "*PORTS") and len(words) > 1:
                self.fail(f"{keyword} is followed by {' '.join(words[1:])!r}")
        elif self.section == "*NAME_MAP" and re.fullmatch(r"\*\d+", keyword) and len(words) == 2:
            if keyword in self.name_map:
                self.fail(f"{keyword} is mapped twice")
            self.name_map[keyword] = words[1]
        elif self.section == "*PORTS" and len(words) >= 2 and words[1] in DIRECTIONS:
            self.attributes(line, words[2:], allowed=("*C", "*L", "*S"))
        elif self.section in ("*POWER_NETS", "*GROUND_NETS") and not keyword.startswith("*"):
            pass
        else:
            self.fail(f"cannot parse {line!r}")

    def quoted(self, line: str, words: list[str]) -> None:
        keyword = words[0]
        rest = line[len(keyword):].strip()
        values = _QUOTED.findall(rest)
        if not values or _QUOTED.sub("", rest).strip():
            self.fail(f"{keyword} takes quoted text: {line!r}")
        if keyword in self.header:
            self.fail(f"{keyword} is given twice")
        self.header[keyword] = values[0]

    def character(self, line: str, words: list[str]) -> None:
        keyword = words[0]
        value = "".join(words[1:])
        expected = {"*DIVIDER": (DIVIDER,), "*DELIMITER": (DELIMITER,), "*BUS_DELIMITER": ("[]", "[", "{}", "()", "<>")}
        if value not in expected[keyword]:
            self.fail(f"{keyword} {value!r} is not supported; this reader takes {' or '.join(expected[keyword])}")
        self.header[keyword] = value

    def unit(self, line: str, words: list[str]) -> None:
        keyword = words[0]
        if len(words) != 3:
            self.fail(f"cannot parse {line!r}")
        multiplier = self.number(words[1], keyword)
        if not multiplier > 0:
            self.fail(f"{keyword} multiplier {words[1]} is not positive")
        prefixed = _UNITS[keyword]
        unit = words[2].upper()
        if unit not in prefixed:
            self.fail(f"{keyword} unit {words[2]!r} is not one of {', '.join(prefixed)}")
        if keyword in self.units:
            self.fail(f"{keyword} is given twice")
        self.units[keyword] = multiplier * prefixed[unit]

    def check_units(self) -> None:
        for keyword in _UNITS:
            if keyword not in self.units:
                self.fail(f"no {keyword} line before this point")

    def attributes(self, line: str, words: list[str], allowed: tuple[str, ...]) -> dict[str, list[str]]:
        counts = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}
        found = {}
        k = 0
        while k < len(words):
            keyword = words[k]
            if keyword not in allowed:
                self.fail(f"{keyword} is not read here: {line!r}")
            values = words[k + 1:k + 1 + counts[keyword]]
            if len(values) != counts[keyword] or keyword in found:
                self.fail(f"cannot parse {line!r}")
            if keyword != "*D":
                for value in values:
                    self.number(value, keyword)
            found[keyword] = values
            k += 1 + counts[keyword]
        return found

    # D_NET

    def begin_net(self, line: str, words: list[str]) -> None:
        self.check_units()
        if len(words) != 3:
            self.fail(f"cannot parse {line!r}")
        name = self.mapped(words[1])
        if name in self.nets:
            self.fail(f"net {name} is given twice")
        total = self.number(words[2], "total capacitance") * self.units["*C_UNIT"]
        self.net = {
            "name": name,
            "line": self.line_number,
            "total": total,
            "conns": [],
            "caps": [],
            "resistors": [],
            "coupling": [],
            "lines": {},
        }
        self.section = "*D_NET"

    def net_statement(self, line: str, words: list[str]) -> None:
        keyword = words[0]
        order = ("*D_NET", "*CONN", "*CAP", "*RES")
        if keyword in order[1:]:
            if len(words) != 1 or order.index(keyword) <= order.index(self.section):
                self.fail(f"cannot parse {line!r} here")
            self.section = keyword
        elif keyword == "*END":
            if len(words) != 1:
                self.fail(f"cannot parse {line!r}")
            self.end_net()
        elif self.section == "*CONN" and keyword in ("*I", "*P"):
            self.conn(line, words)
        elif self.section == "*CONN" and keyword == "*N":
            if len(words) < 2:
                self.fail(f"cannot parse {line!r}")
            self.check_node(self.mapped(words[1]))
            self.attributes(line, words[2:], allowed=("*C",))
        elif self.section == "*CAP":
            self.cap(line, words)
        elif self.section == "*RES":
            self.resistor(line, words)
        else:
            self.fail(f"cannot parse {line!r} in *D_NET {self.net['name']}")

    def conn(self, line: str, words: list[str]) -> None:
        if len(words) < 3:
            self.fail(f"cannot parse {line!r}")
        keyword, pin, direction = words[0], self.mapped(words[1]), words[2]
        if (keyword == "*P") != (DELIMITER not in pin):
            self.fail(f"{keyword} {pin}: a port has no {DELIMITER} and an instance pin has one")
        if direction not in DIRECTIONS:
            self.fail(f"direction {direction!r} of {pin} is not I, O or B")
        found = self.attributes(line, words[3:], allowed=("*C", "*L", "*D"))
        if "*L" in found and float(found["*L"][0]) < 0:
            self.fail(f"load {found['*L'][0]} of {pin} is negative")
        load = float(found["*L"][0]) * self.units["*C_UNIT"] if "*L" in found else None
        cell = found["*D"][0] if "*D" in found else None
        self.net["conns"].append(Conn(pin, direction, cell, load, self.line_number))
        self.net["lines"].setdefault(pin, self.line_number)

    def node_problem(self, node: str) -> str | None:
        return _node_problem(self.net["name"], {conn.pin for conn in self.net["conns"]}, node)

    def check_node(self, node: str) -> None:
        if problem := self.node_problem(node):
            self.fail(problem)
        self.net["lines"].setdefault(node, self.line_number)

    def index(self, word: str) -> None:
        if not word.isdigit():
            self.fail(f"element index {word!r} is not a whole number")

    def cap(self, line: str, words: list[str]) -> None:
        if len(words) not in (3, 4):
            self.fail(f"cannot parse {line!r}")
        self.index(words[0])
        nodes = [self.mapped(word) for word in words[1:-1]]
        value = self.number(words[-1], "capacitance")
        if value < 0:
            self.fail(f"capacitance {words[-1]} is negative")
        value *= self.units["*C_UNIT"]
        if len(nodes) == 1:
            self.check_node(nodes[0])
            self.net["caps"].append((nodes[0], value))
            return

        # coupling: one end on this net, the other on another net
        own = [node for node in nodes if self.node_problem(node) is None]
        if len(own) != 1:
            what = "both ends" if own else "neither end"
            self.fail(f"coupling capacitor {nodes[0]} to {nodes[1]} has {what} on net {self.net['name']}")
        other = nodes[1] if own[0] == nodes[0] else nodes[0]
        self.check_node(own[0])
        self.net["coupling"].append((own[0], other, value))

    def resistor(self, line: str, words: list[str]) -> None:
        if len(words) != 4:
            self.fail(f"cannot parse {line!r}")
        self.index(words[0])
        first, second = self.mapped(words[1]), self.mapped(words[2])
        self.check_node(first)
        self.check_node(second)
        value = self.number(words[3], "resistance")
        if value < 0:
            self.fail(f"resistance {words[3]} is negative")
        self.net["resistors"].append((first, second, value * self.units["*R_UNIT"]))

    def end_net(self) -> None:
        found = self.net
        net = Net(
            found["name"],
            tuple(found["conns"]),
            tuple(found["caps"]),
            tuple(found["resistors"]),
            tuple(found["coupling"]),
            found["line"],
            found["lines"],
        )
        total = net.total_capacitance
        if abs(found["total"] - total) > _TOTAL_TOLERANCE * max(abs(found["total"]), abs(total)):
            self.fail(
                f"*D_NET {net.name} gives {found['total']:.6g} F in total but its caps sum to {total:.6g} F",
                found["line"],
            )
        self.nets[net.name] = net
        self.net = None
        self.section = None


def read_spef(path: Path) -> Spef:
    return _Reader(Path(path)).read()
