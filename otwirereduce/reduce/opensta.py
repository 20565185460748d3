"""What OpenSTA holds and reports for the nets that reduce writes, against our own values."""

from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import units
from ..spef import DELIMITER, DIVIDER, ReducedNet, unescaped
from ..spice.deck import template_environment

TCL = Path(__file__).resolve().parent.parent / "tcl"
# OpenSTA keeps capacitance in single precision
TOTAL_TOLERANCE = 1e-5

RISE_FALL = ("rise", "fall")
MIN_MAX = ("min", "max")
EDGES = tuple((edge, limit) for edge in RISE_FALL for limit in ("max", "min"))
# OpenSTA 3.1.0 keeps an R_NET for this edge and analysis only
R_NET_EDGES = (("rise", "max"),)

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
    edge: str
    ours: float
    theirs: float | None


@dataclass(frozen=True)
class Mismatch:
    net: str
    ours: float
    theirs: float | None
    end: str = "upper"

    def __str__(self) -> str:
        theirs = "absent" if self.theirs is None else f"{self.theirs:.6g} fF"
        return f"net {self.net}, {self.end} end: ours {self.ours:.6g} fF, OpenSTA {theirs}"


@dataclass(frozen=True)
class ArcTiming:
    """A delay from the driver input's threshold crossing and a slew, in seconds."""

    delay: float
    slew: float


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


def _differs(ours: float, theirs: float | None, tolerance: float) -> bool:
    """Capacitances in fF apart by more than the tolerance, relative, or an absent one."""
    return theirs is None or abs(ours - theirs) > tolerance * max(abs(ours), abs(theirs), 1e-3)


def total_mismatches(ours: dict[str, float], theirs: dict[str, NetCapacitance],
                     tolerance: float = TOTAL_TOLERANCE) -> list[Mismatch]:
    """Our total (fF) against the upper end of OpenSTA's, which takes each pin's larger capacitance."""
    if not ours:
        raise StaError("no net to compare")
    found = []
    for net, value in ours.items():
        reported = theirs.get(net)
        upper = None if reported is None else reported.total[1]
        if _differs(value, upper, tolerance):
            found.append(Mismatch(net, value, upper))
    return found


def capacitance_ends(pi_total: float, pins: dict[str, float], edges=EDGES) -> tuple[float, float]:
    """Both ends of report_net's total capacitance for a net whose Pi OpenSTA holds on the edges given.

    OpenSTA takes a Pi to hold the pins already. For each edge and analysis it keeps
    as wire what the Pi holds beyond that edge's pin capacitance, and none where the
    pins hold more or where it holds no Pi. report_net adds the least pin and the
    least wire capacitance for its lower end, and the greatest of each for its upper.
    """
    if set(pins) != set(RISE_FALL):
        raise StaError(f"pin capacitance needs rise and fall, not {', '.join(sorted(pins)) or 'nothing'}")
    held = set(edges)
    ends = []
    for limit, pick in (("min", min), ("max", max)):
        wires = [pi_total - pins[edge] if (edge, limit) in held and pi_total >= pins[edge] else 0.0
                 for edge in RISE_FALL]
        ends.append(pick(pins.values()) + pick(wires))
    return ends[0], ends[1]


def end_mismatches(expected: dict[str, tuple[float, float]], theirs: dict[str, NetCapacitance],
                   tolerance: float = TOTAL_TOLERANCE) -> list[Mismatch]:
    """Both ends of each net's total (fF) against OpenSTA's."""
    if not expected:
        raise StaError("no net to compare")
    found = []
    for net, ends in expected.items():
        reported = theirs.get(net)
        for end, ours, value in zip(("lower", "upper"), ends, reported.total if reported else (None, None)):
            if _differs(ours, value, tolerance):
                found.append(Mismatch(net, ours, value, end))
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


def read_back_script(liberty: Path, verilog: Path, top: str, nets: list[ReducedNet], spef: Path | None = None,
                     tcl: Path | None = None, sdf: Path | None = None) -> str:
    """The model as an R_NET SPEF or as Tcl, with the SDF where given."""
    if (spef is None) == (tcl is None):
        raise StaError("read back an R_NET SPEF or a Tcl model, one of them")
    records = [dict(driver=sta_pin(net.driver), loads=[sta_pin(pin) for pin, _ in net.loads]) for net in nets]
    return render_tcl(
        "read_back.tcl",
        liberty=Path(liberty).resolve(), verilog=Path(verilog).resolve(), top=top,
        spef=None if spef is None else Path(spef).resolve(), tcl=None if tcl is None else Path(tcl).resolve(),
        sdf=None if sdf is None else Path(sdf).resolve(), nets=records,
    )


def _value(word: str, line: str) -> float:
    try:
        return float(word)
    except ValueError:
        raise StaError(f"cannot read {line!r}") from None


def _index(word: str, line: str) -> int:
    if not word.isdigit():
        raise StaError(f"cannot read {line!r}")
    return int(word)


@dataclass(frozen=True)
class Held:
    """The Pi of each net (by its place in the list, from 1) and the value of each of its loads, per edge."""

    pis: dict[tuple[int, str, str], tuple[float, ...] | None]
    values: dict[tuple[int, int, str, str], float]


def held_values(output: str) -> Held:
    """The pi and rc lines of the read-back; a line that starts so and does not parse fails."""
    pis: dict[tuple[int, str, str], tuple[float, ...] | None] = {}
    values: dict[tuple[int, int, str, str], float] = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["pi"]:
            if len(words) not in (4, 7) or words[2] not in RISE_FALL or words[3] not in MIN_MAX:
                raise StaError(f"cannot read {line!r}")
            key = (_index(words[1], line), words[2], words[3])
            found = tuple(_value(word, line) for word in words[4:])
            if key in pis:
                raise StaError(f"{line!r} repeats a Pi")
            pis[key] = found or None
        elif words[:1] == ["rc"]:
            if len(words) != 6 or words[3] not in RISE_FALL or words[4] not in MIN_MAX:
                raise StaError(f"cannot read {line!r}")
            key = (_index(words[1], line), _index(words[2], line), words[3], words[4])
            if key in values:
                raise StaError(f"{line!r} repeats a value")
            values[key] = _value(words[5], line)
    if not pis:
        raise StaError("OpenSTA printed no Pi")
    return Held(pis, values)


def read_back_mismatches(output: str, nets: list[ReducedNet], edges=EDGES,
                         tolerance: float = TOTAL_TOLERANCE) -> list[ReadBack]:
    """Each Pi element and load value that OpenSTA holds on the edges given against ours; an absent one is a mismatch."""
    held = held_values(output)
    found = []

    def compare(net: str, what: str, edge: str, ours: float, theirs: float | None, scale: float) -> None:
        if theirs is None or abs(ours - theirs) > tolerance * max(abs(ours), abs(theirs), scale):
            found.append(ReadBack(net, what, edge, ours, theirs))

    for k, net in enumerate(nets, 1):
        for edge, limit in edges:
            label = f"{edge} {limit}"
            pi = held.pis.get((k, edge, limit)) or (None, None, None)
            for what, ours, theirs, scale in zip(("C2", "R1", "C1"), (net.near, net.resistance, net.far), pi,
                                                 (net.total_capacitance, 1.0, net.total_capacitance)):
                compare(net.name, what, label, ours, theirs, scale)
            for j, (pin, rc) in enumerate(net.loads, 1):
                compare(net.name, f"*RC {pin}", label, rc, held.values.get((k, j, edge, limit)), 1e-15)
    return found


def held_on(output: str, nets: list[ReducedNet], edges) -> list[str]:
    """Every Pi and non-zero load value that OpenSTA holds on the edges given; a line missing for one fails.

    sta::find_elmore gives 0 where it holds no value, so a zero counts as absent.
    """
    held = held_values(output)
    found = []
    for k, net in enumerate(nets, 1):
        for edge, limit in edges:
            if (k, edge, limit) not in held.pis:
                raise StaError(f"net {net.name}: no Pi line for {edge} {limit}")
            if held.pis[(k, edge, limit)] is not None:
                found.append(f"net {net.name} {edge} {limit}: Pi")
            for j, (pin, _) in enumerate(net.loads, 1):
                value = held.values.get((k, j, edge, limit))
                if value is None:
                    raise StaError(f"net {net.name}: no value line for load {pin} {edge} {limit}")
                if value != 0:
                    found.append(f"net {net.name} {edge} {limit}: load {pin}")
    return found


def dcalc_script(liberty: Path, verilog: Path, top: str, port: str, slew: float, driver_input: str, driver: str,
                 loads: list[str], time_unit: str, tcl: Path | None = None, spef: Path | None = None) -> str:
    """report_dcalc of one driver arc and the arrival and slew at its loads, with a Tcl model or an R_NET SPEF.

    Pins are named as OpenSTA names them, and every time printed is in time_unit.
    """
    if (spef is None) == (tcl is None):
        raise StaError("time an R_NET SPEF or a Tcl model, one of them")
    return render_tcl(
        "dcalc_arcs.tcl",
        liberty=Path(liberty).resolve(), verilog=Path(verilog).resolve(), top=top,
        tcl=None if tcl is None else Path(tcl).resolve(), spef=None if spef is None else Path(spef).resolve(),
        port=port, slew=f"{slew / units.scale(time_unit, 's'):.9g}", driver_input=driver_input, driver=driver,
        loads=loads, time_unit=time_unit,
    )


_ARC = re.compile(r"^\S+ ([\^v]) -> \S+ ([\^v])$")
_ARROW = {"^": "rise", "v": "fall"}


def parse_dcalc(output: str, time_unit: str,
                loads: list[str]) -> tuple[dict[str, ArcTiming], dict[tuple[str, str], ArcTiming]]:
    """The driver arc by output edge (its Delay and Driver waveform slew) and each load by pin and edge, in seconds.

    Every number is read in time_unit; report_dcalc gives its table values in the
    Liberty's unit whatever the command units, so the script sets them alike.
    """
    scale = units.scale(time_unit, "s")
    arcs: dict[str, ArcTiming] = {}
    found: dict[tuple[int, str], ArcTiming] = {}
    edge, figures = None, {}

    def close() -> None:
        if edge is None:
            return
        missing = [name for name in ("Delay", "Driver waveform slew") if name not in figures]
        if missing:
            raise StaError(f"report_dcalc of the {edge} output has no {' or '.join(missing)}")
        if edge in arcs:
            raise StaError(f"report_dcalc gives the {edge} output twice")
        arcs[edge] = ArcTiming(figures["Delay"] * scale, figures["Driver waveform slew"] * scale)

    for line in output.splitlines():
        if match := _ARC.match(line.strip()):
            close()
            edge, figures = _ARROW[match.group(2)], {}
        elif edge is not None and (match := re.fullmatch(r"(Delay|Driver waveform slew) = (\S+)", line.strip())):
            figures[match.group(1)] = _value(match.group(2), line)
        elif line.startswith("load "):
            words = line.split()
            if len(words) != 5 or words[2] not in RISE_FALL:
                raise StaError(f"cannot read {line!r}")
            key = (_index(words[1], line), words[2])
            if key in found:
                raise StaError(f"{line!r} repeats a load")
            found[key] = ArcTiming(_value(words[3], line) * scale, _value(words[4], line) * scale)
    close()
    if set(arcs) != set(RISE_FALL):
        raise StaError(f"report_dcalc gives {', '.join(sorted(arcs)) or 'no'} output edges, not rise and fall")
    timed = {}
    for k, pin in enumerate(loads, 1):
        for edge in RISE_FALL:
            if (k, edge) not in found:
                raise StaError(f"no {edge} arrival and slew at load {pin}")
            timed[(pin, edge)] = found.pop((k, edge))
    if found:
        raise StaError(f"arrival and slew of {len(found)} loads not asked for")
    return arcs, timed
