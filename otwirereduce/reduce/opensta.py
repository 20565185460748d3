"""Capacitance of every net as OpenSTA reads a SPEF, against our own."""

from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..spef import DELIMITER, DIVIDER, ReducedNet, unescaped
from ..spice.deck import template_environment

TCL = Path(__file__).resolve().parent.parent / "tcl"
# OpenSTA keeps capacitance in single precision
TOTAL_TOLERANCE = 1e-5

_environment = template_environment(TCL)
_environment.filters["braced"] = lambda value: "{" + str(value) + "}"


def render_tcl(template: str, **values) -> str:
    return _environment.get_template(template).render(**values)


class StaError(Exception):
    pass


@dataclass(frozen=True)
class NetCapacitance:
    pins: tuple[float, float]
    wire: tuple[float, float]
    total: tuple[float, float]


@dataclass(frozen=True)
class ReadBack:
    net: str
    what: str
    ours: float
    theirs: float | None


@dataclass(frozen=True)
class Mismatch:
    net: str
    ours: float
    theirs: float | None

    def __str__(self) -> str:
        theirs = "absent" if self.theirs is None else f"{self.theirs:.6g} fF"
        return f"net {self.net}: ours {self.ours:.6g} fF, OpenSTA {theirs}"


def report_nets_script(liberty: Path, verilog: Path, top: str, spef: Path, sdf: Path | None = None,
                       keep_coupling: bool = True) -> str:
    return render_tcl(
        "report_nets.tcl",
        liberty=Path(liberty).resolve(), verilog=Path(verilog).resolve(), top=top, spef=Path(spef).resolve(),
        sdf=None if sdf is None else Path(sdf).resolve(), keep_coupling=keep_coupling,
    )


def run_sta(script: str, folder: Path, timeout: int = 600) -> str:
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "script.tcl").write_text(script)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "script.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise StaError(f"{folder / 'script.tcl'}: OpenSTA took over {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / "sta.log").write_text(output)
    if done.returncode != 0:
        raise StaError(f"{folder / 'script.tcl'}: OpenSTA exited with {done.returncode}")
    return output


def complaints(output: str) -> list[str]:
    return [line for line in output.splitlines() if re.search(r"\b(warning|error)\b", line, flags=re.I)]


def _range(text: str, line: str) -> tuple[float, float]:
    parts = text.split("-")
    if len(parts) not in (1, 2):
        raise StaError(f"cannot read the range in {line!r}")
    try:
        values = [float(part) for part in parts]
    except ValueError:
        raise StaError(f"cannot read the range in {line!r}") from None
    return values[0], values[-1]


_BLOCK = ("Pin capacitance", "Wire capacitance", "Total capacitance")


def parse_report_net(output: str) -> dict[str, NetCapacitance]:
    lines = output.splitlines()
    found: dict[str, NetCapacitance] = {}
    for k, line in enumerate(lines):
        if not line.startswith("Net "):
            continue
        name = line[4:].strip()
        values = []
        for label, text in zip(_BLOCK, lines[k + 1:k + 4]):
            match = re.fullmatch(rf" {label}: (\S+)", text)
            if not match:
                raise StaError(f"net {name}: expected {label}, found {text!r}")
            values.append(_range(match.group(1), text))
        if len(values) != 3:
            raise StaError(f"net {name}: report ends early")
        if name in found:
            raise StaError(f"net {name} is reported twice")
        found[name] = NetCapacitance(*values)
    if not found:
        raise StaError("OpenSTA reported no net")
    return found


def total_mismatches(ours: dict[str, float], theirs: dict[str, NetCapacitance],
                     tolerance: float = TOTAL_TOLERANCE) -> list[Mismatch]:
    """Our total (fF) against the upper end of OpenSTA's, which takes each pin's larger capacitance."""
    if not ours:
        raise StaError("no net to compare")
    found = []
    for net, value in ours.items():
        reported = theirs.get(net)
        if reported is None:
            found.append(Mismatch(net, value, None))
        elif abs(value - reported.total[1]) > tolerance * max(abs(value), abs(reported.total[1]), 1e-3):
            found.append(Mismatch(net, value, reported.total[1]))
    return found


_NET_ARCS = ("internal net arcs", "net arcs from primary inputs", "net arcs to primary outputs")


def annotated_net_arcs(output: str) -> tuple[int, int]:
    """Net arcs that the SDF annotated, and those it left out, from report_annotated_delay."""
    annotated = missing = 0
    for row in _NET_ARCS:
        match = re.search(rf"^{row} +(\d+) +(\d+) +(\d+) *$", output, flags=re.M)
        if not match:
            raise StaError(f"report_annotated_delay has no row {row!r}")
        total, done, left = (int(value) for value in match.groups())
        if done + left != total:
            raise StaError(f"report_annotated_delay row {row!r} does not add up")
        annotated += done
        missing += left
    return annotated, missing


def sta_pin(name: str) -> str:
    """A SPEF pin as OpenSTA names it: escapes dropped, the delimiter made a divider."""
    instance, delimiter, pin = name.rpartition(DELIMITER)
    name = f"{instance}{DIVIDER}{pin}" if delimiter else pin
    return unescaped(name)


def read_back_script(liberty: Path, verilog: Path, top: str, spef: Path, sdf: Path, nets: list[ReducedNet]) -> str:
    records = [dict(driver=sta_pin(net.driver), loads=[sta_pin(pin) for pin, _ in net.loads]) for net in nets]
    return render_tcl(
        "read_back.tcl",
        liberty=Path(liberty).resolve(), verilog=Path(verilog).resolve(), top=top, spef=Path(spef).resolve(),
        sdf=Path(sdf).resolve(), nets=records,
    )


def _value(word: str, line: str) -> float:
    try:
        return float(word)
    except ValueError:
        raise StaError(f"cannot read {line!r}") from None


def read_back_mismatches(output: str, nets: list[ReducedNet], tolerance: float = TOTAL_TOLERANCE) -> list[ReadBack]:
    """Each Pi element and *RC that OpenSTA holds against the one written; an absent one is a mismatch."""
    pis: dict[int, list[float]] = {}
    rcs: dict[tuple[int, int], float] = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["pi"] and len(words) in (2, 5):
            pis[int(words[1])] = [_value(word, line) for word in words[2:]]
        elif words[:1] == ["rc"] and len(words) == 4:
            rcs[(int(words[1]), int(words[2]))] = _value(words[3], line)
    if not pis:
        raise StaError("OpenSTA printed no Pi")

    found = []

    def compare(net: str, what: str, ours: float, theirs: float | None, scale: float) -> None:
        if theirs is None or abs(ours - theirs) > tolerance * max(abs(ours), abs(theirs), scale):
            found.append(ReadBack(net, what, ours, theirs))

    for k, net in enumerate(nets, 1):
        held = pis.get(k) or [None, None, None]
        for what, ours, theirs, scale in zip(("C2", "R1", "C1"), (net.near, net.resistance, net.far), held,
                                             (net.total_capacitance, 1.0, net.total_capacitance)):
            compare(net.name, what, ours, theirs, scale)
        for j, (pin, rc) in enumerate(net.loads, 1):
            compare(net.name, f"*RC {pin}", rc, rcs.get((k, j)), 1e-15)
    return found
