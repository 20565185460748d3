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

_COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
_CELL = re.compile(r'\bcell\s*\(\s*"?([^"\s)]+)"?\s*\)')
_FLIP_FLOP = re.compile(r"\bff\s*\(")
_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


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

    # inputs and tool
    if not _IDENTIFIER.fullmatch(top):
        raise MappingError(f"{design}: top module name {top!r} is not a plain identifier")
    for path in (liberty, design):
        if not path.is_file():
            raise MappingError(f"{path}: file not found")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError(f"{design}: yosys not found on PATH")
    try:
        liberty_text = liberty.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"{liberty}: cannot read ({error})") from error
    library = library_cells(liberty_text)
    if not library:
        raise MappingError(f"{liberty}: no cell groups found")

    # script
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{top}_map.ys"
    log = workdir / f"{top}_map.log"
    netlist = workdir / f"{top}_mapped.v"
    netlist_json = workdir / f"{top}_mapped.json"
    for stale in (log, netlist, netlist_json):
        stale.unlink(missing_ok=True)
    script.write_text(_script(liberty, design, top, netlist, netlist_json,
                              has_flip_flop(liberty_text)))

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
