"""Technology mapping of a small design onto our own Liberty with Yosys."""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken

from .liberty.function import FunctionError, function_pins, parse_function, truth_table

_COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
_CELL = re.compile(r'\bcell\s*\(\s*"?([^"\s)]+)"?\s*\)')
_FLIP_FLOP = re.compile(r"\bff\s*\(")
_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
_NEEDS = "Yosys's abc needs an inverter and a two-input gate such as a nand2"


class MappingError(Exception):
    """The design could not be mapped onto the library's cells alone."""


@dataclass
class MappingResult:
    cells: dict[str, int]
    netlist: Path
    log: Path


def library_cells(text: str) -> set[str]:
    return set(_CELL.findall(_COMMENT.sub("", text)))


def has_flip_flop(text: str) -> bool:
    return _FLIP_FLOP.search(_COMMENT.sub("", text)) is not None


def foreign_cells(cells: dict[str, int], library: set[str]) -> list[str]:
    return sorted(name for name in cells if name not in library)


# library contents

def _text(value) -> str:
    return str(getattr(value, "value", value)).strip()


def read_library(liberty: Path, text: str):
    """The parsed library group, or a MappingError naming where parsing stopped."""
    try:
        library = parse_liberty(text)
    except ExceptionWithLineNum as error:
        cause = error.e
        if isinstance(cause, UnexpectedEndOfFile) or (
                isinstance(cause, UnexpectedToken) and cause.actual is None):
            reason = "the text ends before its groups are closed"
        elif isinstance(cause, UnexpectedToken):
            reason = f"expected {cause.expected}, found {cause.actual!r}"
        else:
            reason = str(cause) or type(cause).__name__

        # the parser counts a final newline too, which would point past the last line
        line = min(error.line_num + 1, max(len(text.splitlines()), 1))
        raise MappingError(f"{liberty}: does not parse at line {line}: {reason}") from error
    except LibertyParserError as error:
        raise MappingError(f"{liberty}: does not parse: {error}") from error
    if library.group_name != "library":
        raise MappingError(f"{liberty}: top group is {library.group_name}, not library")
    return library


def _cell_logic(liberty: Path, cell) -> tuple[list[str], list[tuple[tuple | None, bool]]]:
    name = _text(cell.args[0]) if cell.args else "?"
    inputs, outputs = [], []
    for pin in cell.get_groups("pin"):
        directions = pin.get_attributes("direction")
        names = [_text(argument) for argument in pin.args]
        if directions and _text(directions[0]) == "input":
            inputs += names
        elif directions and _text(directions[0]) == "output":
            node = None
            for function in pin.get_attributes("function"):
                try:
                    node = parse_function(_text(function))
                except FunctionError as error:
                    raise MappingError(f"{liberty}: cell {name}: function {_text(function)!r} "
                                       f"does not parse ({error})") from error
            outputs += [(node, "three_state" in pin) for _ in names]
    return inputs, outputs


def _unusable(cell, outputs: list[tuple[tuple | None, bool]]) -> str:
    # abc leaves these cells out of its library or fails on them
    if any(_text(value).lower() == "true" for value in cell.get_attributes("dont_use")):
        return "dont_use"
    if len(outputs) > 1:
        return "more than one output"
    if any(three_state for _, three_state in outputs):
        return "three-state"
    return ""


def check_gates(liberty: Path, library) -> None:
    """Fail unless the library holds an inverter and a two-input gate that is not linear."""
    inverters, gates, linear, skipped = [], [], [], []
    for cell in library.get_groups("cell"):
        name = _text(cell.args[0]) if cell.args else "?"
        inputs, outputs = _cell_logic(liberty, cell)
        reason = _unusable(cell, outputs)
        for node, _ in outputs:
            if node is None or len(inputs) > 2 or not function_pins(node) <= set(inputs):
                continue
            table = truth_table(node, inputs)
            if len(inputs) == 1 and table == (True, False):
                found = inverters
            elif len(inputs) == 2:
                # an odd count of ones rules out XOR, XNOR, constants and single inputs
                found = gates if sum(table) % 2 else linear
            else:
                continue
            if reason:
                skipped.append(f"{name} ({reason})")
            else:
                found.append(name)

    missing = []
    if not inverters:
        missing.append("no inverter")
    if not gates and linear:
        missing.append("no two-input gate other than XOR or XNOR, only linear ones ("
                       + ", ".join(sorted(set(linear))) + ")")
    elif not gates:
        missing.append("no two-input gate")
    if not missing:
        return
    if skipped:
        missing.append("abc skips " + ", ".join(sorted(set(skipped))))
    raise MappingError(f"{liberty}: {'; '.join(missing)}; {_NEEDS}")


def _quote(path: Path) -> str:
    text = str(path)
    if '"' in text or "\n" in text:
        raise MappingError(f"{text}: path cannot be quoted in a Yosys script")
    return f'"{text}"'


def _script(liberty: Path, design: Path, top: str, netlist: Path,
            netlist_json: Path, sequential: bool) -> str:
    lines = [
        f"read_liberty -lib {_quote(liberty)}",
        f"read_verilog {_quote(design)}",
        f"hierarchy -check -top {top}",
        # flatten before synth, because synth -flatten leaves $scopeinfo
        # cells behind that would count as foreign cells
        "flatten -noscopeinfo",
        f"synth -top {top}",
    ]
    if sequential:
        lines.append(f"dfflibmap -liberty {_quote(liberty)}")
    lines += [
        f"abc -liberty {_quote(liberty)}",
        "opt_clean",
        f"write_verilog -noattr {_quote(netlist)}",
        f"write_json {_quote(netlist_json)}",
    ]
    return "\n".join(lines) + "\n"


def _first_error(log: Path, stderr: str) -> str:
    lines = log.read_text(errors="replace").splitlines() if log.exists() else []
    lines += stderr.splitlines()
    error = next((line.strip() for line in lines if line.startswith("ERROR")), "")

    # the abc pass only reports that its script failed, so add ABC's own reason
    reason = next((line.strip() for line in lines if line.startswith("ABC: Error")), "")
    if error and reason:
        error = f"{error} ({reason})"
    return error


def _read_top(netlist_json: Path, top: str) -> dict:
    try:
        module = json.loads(netlist_json.read_text())["modules"][top]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{netlist_json}: cannot read module {top} ({error})") from error
    if not isinstance(module.get("cells"), dict) or not isinstance(module.get("ports"), dict):
        raise MappingError(f"{netlist_json}: module {top} has no cells or ports section")
    return module


def _constant_nets(module: dict) -> list[str]:
    # Yosys writes a constant or undriven bit as the string "0", "1", "x" or "z"
    found = []
    for name, port in module["ports"].items():
        if port["direction"] != "input":
            found += [f"port {name}[{index}] = {bit}" for index, bit in enumerate(port["bits"])
                      if isinstance(bit, str)]
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if cell.get("port_directions", {}).get(pin) == "output":
                continue
            found += [f"{cell['type']} {name} pin {pin} = {bit}" for bit in bits
                      if isinstance(bit, str)]
    return found


def map_design(liberty: Path, design: Path, top: str, workdir: Path) -> MappingResult:
    liberty = Path(liberty).resolve()
    design = Path(design).resolve()
    workdir = Path(workdir).resolve()

    # inputs
    if not _IDENTIFIER.fullmatch(top):
        raise MappingError(f"{design}: top module name {top!r} is not a plain identifier")
    for path in (liberty, design):
        if not path.is_file():
            raise MappingError(f"{path}: file not found")

    # library
    try:
        liberty_text = liberty.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"{liberty}: cannot read ({error})") from error
    parsed = read_library(liberty, liberty_text)
    library = library_cells(liberty_text)
    if not parsed.get_groups("cell"):
        raise MappingError(f"{liberty}: no cell groups found")
    check_gates(liberty, parsed)

    # tool
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError(f"{design}: yosys not found on PATH")

    # script
    script = workdir / f"{top}_map.ys"
    log = workdir / f"{top}_map.log"
    netlist = workdir / f"{top}_mapped.v"
    netlist_json = workdir / f"{top}_mapped.json"
    try:
        workdir.mkdir(parents=True, exist_ok=True)
        for stale in (log, netlist, netlist_json):
            stale.unlink(missing_ok=True)
        script.write_text(_script(liberty, design, top, netlist, netlist_json, has_flip_flop(liberty_text)))
    except OSError as error:
        raise MappingError(f"{workdir}: cannot write the work folder ({error.strerror or error})") from None

    # run
    # abc hangs when TMPDIR is a long path, so Yosys gets a short one under
    # /tmp. It is private to this run because Yosys caches the converted
    # Liberty there by path and whole-second mtime, and a library rewritten
    # within the same second would otherwise be mapped from the stale cache.
    with tempfile.TemporaryDirectory(prefix="otw-yosys-", dir="/tmp") as scratch:
        environment = dict(os.environ, TMPDIR=scratch)
        run = subprocess.run([yosys, "-q", "-l", str(log), "-s", str(script)],
                             cwd=workdir, env=environment, capture_output=True, text=True)
    error = _first_error(log, run.stderr)
    if run.returncode != 0:
        if not error:
            error = next((line.strip() for line in run.stderr.splitlines() if line.strip()),
                         "no error line")
        raise MappingError(f"{design}: yosys exited with {run.returncode}: {error} (log {log})")
    if error:
        raise MappingError(f"{design}: {error} (log {log})")

    # mapped netlist
    module = _read_top(netlist_json, top)
    try:
        cells = dict(Counter(cell["type"] for cell in module["cells"].values()))
        constants = _constant_nets(module)
    except (KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"{netlist_json}: unexpected netlist layout ({error})") from error
    foreign = foreign_cells(cells, library)
    if foreign:
        raise MappingError(f"{netlist}: cells not in {liberty.name}: {', '.join(foreign)}")
    if constants:
        raise MappingError(f"{netlist}: needs a constant driver, which the library lacks: "
                           + "; ".join(constants))
    if not cells:
        raise MappingError(f"{netlist}: no cells after mapping")
    return MappingResult(cells=cells, netlist=netlist, log=log)
