"""SDF (IEEE 1497) interconnect delays, written for OpenSTA."""

from __future__ import annotations

import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable

from . import __version__
from .spef import DELIMITER, DIVIDER


class SdfError(Exception):
    pass


@dataclass(frozen=True)
class Interconnect:
    source: str
    sink: str
    rise: float
    fall: float


_TIMESCALE = 1e-12

# Backslash pairs that SPEF already escaped are kept. A leading digit is escaped because OpenSTA
# would read it as the start of a number.
_ESCAPE = re.compile(r"\\.|^[0-9]|[^A-Za-z0-9_]")
_BIT_SELECT = re.compile(r"(.+)(\[\d+\])")


# header

def _text_problem(what: str, text: str) -> str | None:
    if not text:
        return f"{what} is empty"
    if re.search(r'[\s"]', text):
        return f"{what} {text!r} holds whitespace or a quote"
    return None


# names

def _name_problem(name: str) -> str | None:
    if problem := _text_problem("name", name):
        return problem
    instance, delimiter, pin = name.rpartition(DELIMITER)
    if not pin or (delimiter and not instance):
        return f"name {name!r} has an empty instance or pin"
    return None


def _identifier(name: str, bit_select: bool) -> str:
    """The name escaped for SDF, but for a closing [k] kept as a bus bit select when bit_select is set."""
    select = ""
    if bit_select and (match := _BIT_SELECT.fullmatch(name)):
        name, select = match.groups()
    return _ESCAPE.sub(lambda found: found[0] if len(found[0]) == 2 else "\\" + found[0], name) + select


def _sdf_pin(name: str) -> str:
    instance, _, pin = name.rpartition(DELIMITER)
    if not instance:
        return _identifier(pin, bit_select=True)
    # an unescaped divider in a SPEF name is a level of hierarchy
    path = [_identifier(part, bit_select=False) for part in re.split(r"(?<!\\)" + re.escape(DIVIDER), instance)]
    return DIVIDER.join(path + [_identifier(pin, bit_select=True)])


# delays

def _delay_problem(edge: str, value) -> str | None:
    if not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
        return f"{edge} delay {value!r} s is not a finite, non-negative number"
    return None


def _number(value: float) -> str:
    # Keep the decimal point: OpenSTA reads 1e-05 as the integer 1 followed by a name and stops on a
    # syntax error, while 1.00000000e-05 is read as a number.
    return f"{value / _TIMESCALE:#.9g}"


# file

def write_sdf(
    path: Path,
    design: str,
    interconnects: Iterable[Interconnect],
    program: str = "otwirereduce",
    version: str = __version__,
    comments: Iterable[str] = (),
) -> None:
    path = Path(path)
    for what, text in (("design", design), ("program", program), ("version", version)):
        if problem := _text_problem(what, text):
            raise SdfError(f"{path}: {problem}")
    interconnects = list(interconnects)
    if not interconnects:
        raise SdfError(f"{path}: no interconnect to write")

    # checks
    rows = []
    pairs = set()
    for item in interconnects:
        label = f"{path}: INTERCONNECT {item.source} {item.sink}"
        problems = [_name_problem(item.source), _name_problem(item.sink)]
        problems += [_delay_problem("rise", item.rise), _delay_problem("fall", item.fall)]
        problems = [problem for problem in problems if problem]
        if problems:
            raise SdfError(f"{label}: {'; '.join(problems)}")
        pair = (_sdf_pin(item.source), _sdf_pin(item.sink))
        if pair[0] == pair[1]:
            raise SdfError(f"{label}: source and sink are the same pin")
        if pair in pairs:
            raise SdfError(f"{label}: this source and sink are given twice")
        pairs.add(pair)
        rows.append((*pair, _number(item.rise), _number(item.fall)))

    # header and cell
    lines = [f"// {comment}" for comment in comments]
    lines += [
        "(DELAYFILE",
        '  (SDFVERSION "3.0")',
        f'  (DESIGN "{design}")',
        '  (DATE "")',  # empty, so that the same delays always give the same file
        f'  (VENDOR "{program}")',
        f'  (PROGRAM "{program}")',
        f'  (VERSION "{version}")',
        f"  (DIVIDER {DIVIDER})",
        "  (TIMESCALE 1ps)",
        "  (CELL",
        f'    (CELLTYPE "{design}")',
        "    (INSTANCE)",
        "    (DELAY",
        "      (ABSOLUTE",
    ]

    # interconnects
    lines += [
        f"        (INTERCONNECT {source} {sink} ({rise}::{rise}) ({fall}::{fall}))"
        for source, sink, rise, fall in rows
    ]
    lines += ["      )", "    )", "  )", ")"]

    path.write_text("\n".join(lines) + "\n")
