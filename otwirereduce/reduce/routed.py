"""The routed bench: listed gcd nets with their own driver cells, every written model against the detailed network."""

from __future__ import annotations

import math
import sys
from collections.abc import Callable
from dataclasses import dataclass, replace
from pathlib import Path

from ..kit import Kit
from ..spef import DELIMITER, read_spef
from ..spice import Runner
from .cells import CellLibrary
from .command import NetClass, Receivers, classify
from .methods import reduce_network
from .network import Network, network
from .opensta import complaints, render_tcl, run_sta, sta_pin
from .playback import Error, worst
from .receivers import PinCapacitance, read_pin_capacitance
from .replay import NetPlay, play_nets

FOLDER = Path("tests/cases/routed")
LIST = FOLDER / "nets.txt"
SPEF = FOLDER / "routed.spef"
VERILOG = Path("tests/fixtures/gcd/6_final.v")
TOP = "gcd"
# nets of each rule in the list
RULES = {"kind": 12, "shielding": 12}
# models are written at the slew that reduce takes by default, and judged at two others
WRITE_SLEW = 100e-12
JUDGED_SLEWS = (20e-12, 500e-12)
METHODS = ("pi", "d2m")
ELMORE_TOLERANCE = 1e-4
EDGES = ("rise", "fall")


class RoutedError(Exception):
    pass


@dataclass(frozen=True)
class Listed:
    net: str
    cell: str
    rule: str
    line: int


def read_list(path: Path) -> list[Listed]:
    """The bench's nets: net, driver cell, rule and ratio a line, '#' comments; a line that does not parse fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RoutedError(f"{path}: {error.strerror}") from None
    found: list[Listed] = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 4:
            raise RoutedError(f"{where}: {line.strip()!r}: give net, driver cell, rule and ratio")
        net, cell, rule, ratio = words
        if rule not in RULES:
            raise RoutedError(f"{where}: rule {rule!r} is not one of {', '.join(RULES)}")
        try:
            value = float(ratio)
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value >= 0):
            raise RoutedError(f"{where}: ratio {ratio!r}")
        if any(entry.net == net for entry in found):
            raise RoutedError(f"{where}: net {net} is listed twice")
        found.append(Listed(net, cell, rule, number))
    for rule, count in RULES.items():
        listed = sum(1 for entry in found if entry.rule == rule)
        if listed != count:
            raise RoutedError(f"{path}: {listed} nets by rule {rule}, not {count}")
    return found


# Elmore against OpenSTA's reading

def edge_network(net: Network, edge: str, table: PinCapacitance) -> Network:
    """The network with each cell pin's capacitance of one edge, as OpenSTA reduces it for that edge."""
    loads = []
    for load in net.loads:
        if load.source == "liberty":
            if load.cell is None:
                raise RoutedError(f"net {net.net}: load {load.pin} names no cell in *D")
            load = replace(load, capacitance=table.edges(load.cell, load.pin.rpartition(DELIMITER)[2])[edge])
        loads.append(load)
    return replace(net, loads=tuple(loads))


def elmore_script(liberty: Path, verilog: Path, top: str, spef: Path, nets: list[Network]) -> str:
    records = [dict(driver=sta_pin(net.driver), loads=[sta_pin(load.pin) for load in net.loads]) for net in nets]
    return render_tcl("routed_elmore.tcl", liberty=Path(liberty).resolve(), verilog=Path(verilog).resolve(), top=top,
                      spef=Path(spef).resolve(), nets=records)


def parse_elmore(output: str) -> dict[tuple[int, int, str], float]:
    """Each elmore line: net and load by place from 1, edge, seconds; a line that starts so and does not parse fails."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["elmore"]:
            continue
        if len(words) != 5 or not (words[1].isdigit() and words[2].isdigit()) or words[3] not in EDGES:
            raise RoutedError(f"cannot read {line!r}")
        try:
            value = float(words[4])
        except ValueError:
            raise RoutedError(f"cannot read {line!r}") from None
        key = (int(words[1]), int(words[2]), words[3])
        if key in found:
            raise RoutedError(f"{line!r} repeats a load")
        found[key] = value
    return found


@dataclass(frozen=True)
class ElmoreDiff:
    net: str
    load: str
    edge: str
    ours: float
    theirs: float

    @property
    def relative(self) -> float:
        scale = max(abs(self.ours), abs(self.theirs))
        return 0.0 if scale == 0 else abs(self.ours - self.theirs) / scale

    def describe(self) -> str:
        return (f"net {self.net}, load {self.load}, {self.edge}: ours {self.ours * 1e12:.6g} ps, OpenSTA "
                f"{self.theirs * 1e12:.6g} ps, {self.relative:.3g} apart")


def elmore_diffs(nets: list[Network], table: PinCapacitance, theirs: dict[tuple[int, int, str], float]) -> list[ElmoreDiff]:
    """Every load's m1 on both edges against OpenSTA's; a load that OpenSTA did not print fails."""
    found = []
    for k, net in enumerate(nets, 1):
        for edge in EDGES:
            stages = reduce_network(edge_network(net, edge, table), "elmore").stages
            for j, (load, stage) in enumerate(zip(net.loads, stages), 1):
                if (k, j, edge) not in theirs:
                    raise RoutedError(f"OpenSTA printed no Elmore delay for net {net.net}, load {load.pin}, {edge}")
                found.append(ElmoreDiff(net.net, load.pin, edge, stage.m1, theirs[(k, j, edge)]))
    if len(found) != len(theirs):
        raise RoutedError(f"OpenSTA printed {len(theirs)} Elmore delays for {len(found)} loads and edges")
    return found


def widest(diffs: list[ElmoreDiff]) -> ElmoreDiff:
    if not diffs:
        raise RoutedError("no Elmore delay was compared")
    return max(diffs, key=lambda diff: diff.relative)


# Playback

@dataclass
class RoutedResult:
    elmore: list[ElmoreDiff]
    played: list[NetPlay]

    def written(self, item: NetPlay, method: str) -> bool:
        errors = item.errors.get(method)
        return bool(errors) and worst(errors).share <= 1.0

    @property
    def unwritten(self) -> list[str]:
        """Each listed net whose pi is not written, and why."""
        return [worst(item.errors["pi"]).describe() if item.errors.get("pi") else f"net {item.network.net}: not played"
                for item in self.played if not self.written(item, "pi")]

    def judged(self) -> list[Error]:
        return [error for item in self.played for method in METHODS if self.written(item, method)
                for error in item.judged_errors.get(method, [])]


def listed_nets(listed: list[Listed], spef: Path, receivers: Receivers) -> list[Network]:
    read = read_spef(spef)
    missing = [entry.net for entry in listed if entry.net not in read.nets]
    if missing:
        raise RoutedError(f"{spef}: no net {missing[0]}, which {LIST} lists")
    found = [network(read.nets[entry.net], receivers) for entry in listed]
    for entry, net in zip(listed, found):
        if net.driver_cell != entry.cell:
            raise RoutedError(f"{LIST}:{entry.line}: net {entry.net} is driven by {net.driver_cell}, not {entry.cell}")
    return found


def run_routed(kit: Kit, corner: str, models: str, vdd: float, temp: float, folder: Path, runner: Runner,
               progress: Callable[[str], None], root: Path = Path(".")) -> RoutedResult:
    liberty = kit.liberty(corner)
    listed = read_list(root / LIST)
    receivers = Receivers(liberty, root / VERILOG)
    nets = listed_nets(listed, root / SPEF, receivers)

    output = run_sta(elmore_script(liberty, root / VERILOG, TOP, root / SPEF, nets), folder / "opensta")
    said = complaints(output)
    if said:
        raise RoutedError(f"OpenSTA: {said[0]}")
    diffs = elmore_diffs(nets, read_pin_capacitance(liberty), parse_elmore(output))

    items = [_play_item(entry) for entry in classify(nets, receivers, CellLibrary([liberty]), None, WRITE_SLEW)]
    reduced = {method: [reduce_network(net, method) for net in nets] for method in METHODS}
    play_nets(kit, kit.header(corner), models, vdd, temp, items, reduced, folder / "playback", runner, progress)
    return RoutedResult(diffs, items)


def _play_item(entry: NetClass) -> NetPlay:
    net = entry.network.net
    if entry.shielding is None:
        raise RoutedError(f"net {net} has no class: {entry.reason}")
    if entry.driver.unplayable:
        raise RoutedError(f"net {net}: {entry.driver.unplayable}")
    for slew in JUDGED_SLEWS:
        entry.driver.check_slew(slew)
    return NetPlay(entry.network, entry.driver, entry.shielding, WRITE_SLEW, JUDGED_SLEWS)


def report(result: RoutedResult) -> int:
    """The bench's figures on stdout; non-zero only where a listed net was not played.

    worst_ratio is the worst share of its own bound over all that the bench judges: each load's
    Elmore delay against OpenSTA's (1e-4), pi of a listed net not written at the slew it is written
    for, and every written model at the judged slews.
    """
    wide = widest(result.elmore)
    elmore_share = wide.relative / ELMORE_TOLERANCE
    print(f"widest Elmore difference: {wide.describe()}", file=sys.stderr)
    print(f"elmore_mismatch = {wide.relative:.6g}")
    print(f"elmore_loads = {len(result.elmore)}")
    unplayed = [item.network.net for item in result.played if not item.errors.get("pi")]
    if unplayed:
        print(f"routed: net {unplayed[0]} was not played", file=sys.stderr)
        return 1
    print(f"nets = {len(result.played)}")
    for method in METHODS:
        print(f"{method}_written = {sum(1 for item in result.played if result.written(item, method))}")
    if elmore_share > 1:
        print(f"routed: our reading of {SPEF} differs from OpenSTA's by more than {ELMORE_TOLERANCE:g}",
              file=sys.stderr)
    for line in result.unwritten:
        print(f"routed: not written as one Pi at {WRITE_SLEW * 1e12:g} ps: {line}", file=sys.stderr)
    found = worst(result.judged() + [worst(item.errors["pi"]) for item in result.played
                                     if not result.written(item, "pi")])
    print(f"worst: {found.describe()}", file=sys.stderr)
    print(f"worst_ratio = {max(found.share, elmore_share):.6g}")
    return 0
