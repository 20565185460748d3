"""A driver cell into reduced nets and into their references, with kit receiver cells on every load."""

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit, LibertyHeader
from ..spice import Deck, render
from ..spice.deck import spice_number
from ..wire.ladder import Ladder
from .cells import DriveArc, ReceiverPin
from .network import Network

SHARE_PCT = 5.0
SHARE_FLOOR = 2e-12
LINE_SEGMENTS = 100
# A node must start and end within this share of the supply of its rails
RAIL_SHARE = 0.1
# Settling allowed after the input ramp, in time constants of driver and wire
WINDOW_TAUS = 4.0
SETTLE = 100e-12
T_START = 50e-12
# Largest time step of a transient, as a share of the fastest edge expected in it
EDGE_STEPS = 50
# Circuits share a session where their fastest edges and windows each fall within one factor of this
SCALE_BIN = 2.0


class PlaybackError(Exception):
    pass


def allowed(reference: float) -> float:
    """5% of the reference or 2 ps, whichever is larger."""
    return max(SHARE_PCT / 100.0 * abs(reference), SHARE_FLOOR)


def share(model: float, reference: float) -> float:
    """The error of a model's time as a share of what the bound allows."""
    if not (math.isfinite(model) and math.isfinite(reference)):
        raise PlaybackError(f"model {model!r} s against reference {reference!r} s")
    return abs(model - reference) / allowed(reference)


@dataclass(frozen=True)
class Measure:
    """Delay from the input's threshold crossing to the node's, and the node's slew (s).

    A model's node that had not crossed by the end of the run is given the end of the run, a lower
    bound, and marked so; its slew is None if it never reached the lower slew threshold.
    """

    delay: float
    slew: float | None
    bounded: bool = False


@dataclass(frozen=True)
class Error:
    """One figure of one model against its reference."""

    where: str
    # pin or load
    place: str
    # delay or slew
    quantity: str
    edge: str
    model: float
    reference: float
    # the model's figure is a lower bound: its node had not crossed by the end of the run
    bounded: bool = False

    @property
    def share(self) -> float:
        return share(self.model, self.reference)

    def describe(self) -> str:
        what = "50% time" if self.quantity == "delay" else "slew"
        least = "at least " if self.bounded else ""
        return (f"{self.where}, {self.place} {what}, input {self.edge}: {least}{self.model * 1e12:.4g} ps against "
                f"{self.reference * 1e12:.4g} ps, {least}{self.share:.3g} of the bound")


def worst(errors: Sequence[Error]) -> Error:
    if not errors:
        raise PlaybackError("no figure was measured")
    return max(errors, key=lambda error: error.share)


@dataclass
class Circuit:
    """One driver into one network, a receiver on each load in order.

    A receiver is a kit cell at transistor level, a capacitance (F) or None, for a port or a load
    whose capacitance the model itself carries.
    """

    name: str
    label: str
    driver: DriveArc
    lines: tuple[str, ...]
    pin: str
    loads: tuple[str, ...]
    receivers: tuple[ReceiverPin | float | None, ...]
    # time after the input ramp that the slowest node may take
    window: float
    # the fastest edge expected at any node, from the driver's transition table
    fastest: float
    include: Path | None = None
    # a reference must cross every threshold and settle; a model that does not is judged by a bound
    reference: bool = False
    # the node of another circuit whose waveform drives this one's pin in place of its own driver cell
    follows: str | None = None

    def __post_init__(self):
        if len(self.loads) != len(self.receivers):
            raise PlaybackError(f"{self.label}: {len(self.loads)} load nodes for {len(self.receivers)} receivers")
        for value in (self.window, self.fastest):
            if not (math.isfinite(value) and value > 0):
                raise PlaybackError(f"{self.label}: window {self.window!r} s and fastest edge {self.fastest!r} s")
        for receiver in self.receivers:
            if isinstance(receiver, float) and not (math.isfinite(receiver) and receiver >= 0):
                raise PlaybackError(f"{self.label}: receiver capacitance {receiver!r} F")


def window(driver: DriveArc, slews: Sequence[float], capacitance: float, wire_rc: float) -> float:
    """Time after the input ramp for the slowest node: the cell's own delay, then driver and wire time constants.

    The cell's delay counts, because a delay cell such as clkdlybuf4s50_1 takes longer than a few
    time constants of a short net to reach its output's threshold at all.
    """
    delay = max(max(driver.delay(edge, slew, capacitance) for edge in ("rise", "fall")) for slew in slews)
    rd = max(driver.resistance(edge, slew, capacitance) for edge in ("rise", "fall") for slew in slews)
    return max(delay, 0.0) + WINDOW_TAUS * (rd * capacitance + wire_rc) + SETTLE


def fastest_edge(driver: DriveArc, slews: Sequence[float], load: float) -> float:
    """The driver's quickest output transition over both edges and the slews, at the net's total capacitance."""
    return min(driver.transition(edge, slew, load) for edge in ("rise", "fall") for slew in slews)


def time_scale(circuit: Circuit) -> tuple[int, int]:
    """Bins of the fastest edge and the window; fixed bins, so a circuit's bin never depends on its company."""
    return (math.floor(math.log(circuit.fastest / 1e-12, SCALE_BIN)),
            math.floor(math.log(circuit.window / 1e-12, SCALE_BIN)))


def time_groups(units: Sequence[tuple[Circuit, object]], limit: int) -> list[list]:
    """Items of like time scale together, at most limit a group; each unit is (circuit, item), the
    circuit setting the item's time scale.

    Groups keep the order in which their bins first appear, and a bin depends on its circuit alone,
    so an item joining never moves another item to another bin.
    """
    if limit < 1:
        raise PlaybackError(f"{limit} items a session")
    bins: dict[tuple[int, int], list] = {}
    for circuit, item in units:
        bins.setdefault(time_scale(circuit), []).append(item)
    return [found[start:start + limit] for found in bins.values() for start in range(0, len(found), limit)]


# Networks

def _node(name: str, index: int) -> str:
    return f"pin_{name}" if index == 0 else f"n_{name}_{index}"


def chain_order(network: Network) -> list[int] | None:
    """The nodes from the driver along a net that is one unbranched chain, else None."""
    count = len(network.nodes)
    neighbours: dict[int, list[int]] = {index: [] for index in range(count)}
    for a, b, _ in network.resistors:
        neighbours[a].append(b)
        neighbours[b].append(a)
    if len(network.resistors) != count - 1 or len(neighbours[0]) != 1:
        return None
    if any(len(found) > 2 for found in neighbours.values()):
        return None
    order, previous = [0], None
    while len(order) < count:
        ahead = [node for node in neighbours[order[-1]] if node != previous]
        if len(ahead) != 1:
            return None
        previous = order[-1]
        order.append(ahead[0])
    return order


def network_lines(name: str, network: Network) -> tuple[list[str], list[str]]:
    """The detailed network as read: its resistors and wire capacitance, and the node of each load."""
    lines = [f"r_{name}_{k} {_node(name, a)} {_node(name, b)} {spice_number(value)}"
             for k, (a, b, value) in enumerate(network.resistors, 1)]
    lines += [f"c_{name}_{index} {_node(name, index)} 0 {spice_number(value)}"
              for index, value in enumerate(network.wire_caps) if value > 0]
    return lines, [_node(name, load.node) for load in network.loads]


def relaid_lines(name: str, network: Network, order: list[int],
                 segments: int = LINE_SEGMENTS) -> tuple[list[str], list[str]]:
    """A chain as a uniform line of its total R and C, each load at the section nearest its share of R."""
    total_r = math.fsum(value for *_, value in network.resistors)
    total_c = network.wire_capacitance
    if not (total_r > 0 and total_c > 0):
        raise PlaybackError(f"net {network.net}: a chain with R {total_r:g} ohm and C {total_c:g} F is no line")
    ladder = Ladder(f"line_{name}", "pi", segments, total_r, total_c)
    names = {"near": 0, "far": segments}

    def node(at) -> str:
        return _node(name, names.get(at, at) if isinstance(at, str) else at)

    lines = [f"r_{name}_{k} {node(a)} {node(b)} {spice_number(value)}"
             for k, (a, b, value) in enumerate(ladder.resistors(), 1)]
    lines += [f"c_{name}_{k} {node(at)} 0 {spice_number(value)}" for k, (at, value) in enumerate(ladder.capacitors(), 1)]

    # resistance from the driver to each chain node
    ohms = {(a, b): value for a, b, value in network.resistors}
    ohms.update({(b, a): value for (a, b), value in list(ohms.items())})
    reached, position = {order[0]: 0.0}, 0.0
    for previous, current in zip(order, order[1:]):
        position += ohms[(previous, current)]
        reached[current] = position
    loads = [_node(name, round(segments * reached[load.node] / total_r)) for load in network.loads]
    return lines, loads


# Deck

@dataclass
class Run:
    slew: float
    edge: str

    @property
    def key(self) -> str:
        return f"S{self.slew * 1e12:g}/{self.edge}".replace(".", "p")


@dataclass
class PlaybackDeck:
    """Every circuit in every run, the cells at one temperature; a wire's own temperature is in its lines."""

    kit: Kit
    header: LibertyHeader
    models: str
    vdd: float
    temp: float
    circuits: list[Circuit]
    slews: tuple[float, ...]
    title: str

    def __post_init__(self):
        names = [circuit.name for circuit in self.circuits]
        if len(set(names)) != len(names):
            raise PlaybackError(f"{self.title}: two circuits share a name")
        if not self.circuits:
            raise PlaybackError(f"{self.title}: no circuit")
        self.full_swing = self.header.driver_waveform.ramp_span()

    def _threshold(self, kind: str, edge: str) -> float:
        return self.vdd * getattr(self.header, f"{kind}_pct_{edge}") / 100.0

    def _nodes(self, netlist, signals: dict[str, str]) -> list[str]:
        return [signals.get(port, node) for port, node in zip(netlist.ports, netlist.nodes())]

    def _circuit_values(self, circuit: Circuit) -> dict:
        arc = circuit.driver
        netlist = self.kit.netlist(arc.cell)
        signals = {arc.pin: "in", arc.output: circuit.pin}
        signals.update({name: "vdd" if level else "0" for name, level in arc.side})
        unknown = set(signals) - set(netlist.ports)
        if unknown:
            raise PlaybackError(f"{arc.cell}: the netlist has no pin {sorted(unknown)[0]}")
        receivers, capacitors = [], []
        for k, (node, receiver) in enumerate(zip(circuit.loads, circuit.receivers), 1):
            if receiver is None:
                continue
            if isinstance(receiver, float):
                if receiver > 0:
                    capacitors.append(dict(name=f"cr_{circuit.name}_{k}", node=node, value=receiver))
                continue
            cell = self.kit.netlist(receiver.cell)
            pins = {receiver.pin: node}
            pins.update({name: "vdd" if level else "0" for name, level in receiver.side})
            pins.update({name: f"o_{circuit.name}_{k}_{name}" for name in cell.outputs})
            receivers.append(dict(cell=cell.name, nodes=self._nodes(cell, pins)))
        return dict(name=circuit.name, label=circuit.label, driver=netlist.name,
                    driver_nodes=self._nodes(netlist, signals), lines=circuit.lines, receivers=receivers,
                    capacitors=capacitors, pin=circuit.pin, follows=circuit.follows)

    def runs(self) -> list[Run]:
        return [Run(slew, edge) for slew in self.slews for edge in ("rise", "fall")]

    def _run_values(self, run: Run) -> dict:
        full = run.slew * self.full_swing
        chosen = self.circuits
        stop = T_START + full + max(circuit.window for circuit in chosen)
        step = min(circuit.fastest for circuit in chosen) / EDGE_STEPS
        probes = []
        for circuit in chosen:
            edge = circuit.driver.out_edge(run.edge)
            for k, node in enumerate((circuit.pin, *circuit.loads)):
                probes.append(dict(
                    key=f"{run.key}/{circuit.name}/{k}", node=node, edge=edge, reference=circuit.reference,
                    mid=self._threshold("output_threshold", edge),
                    low=self._threshold("slew_lower_threshold", edge),
                    high=self._threshold("slew_upper_threshold", edge),
                ))
        rising = run.edge == "rise"
        return dict(label=f"{run.slew * 1e12:g} ps, input {run.edge}", key=run.key,
                    edge=run.edge, v1=0.0 if rising else self.vdd, v2=self.vdd if rising else 0.0, full=full,
                    stop=stop, step=step, vin=self._threshold("input_threshold", run.edge), probes=probes)

    def deck(self) -> Deck:
        runs = [self._run_values(run) for run in self.runs()]
        text = render(
            "playback.sp", title=self.title, models=self.models, cell_netlists=self.kit.cell_netlists,
            includes=sorted({str(circuit.include) for circuit in self.circuits if circuit.include}),
            vdd=self.vdd, temp=self.temp, t_start=T_START,
            circuits=[self._circuit_values(circuit) for circuit in self.circuits],
            runs=runs,
        )
        probes = [probe for run in runs for probe in run["probes"]]
        required = [f"{run['key']}/tin" for run in runs]
        required += [f"{probe['key']}/{name}" for probe in probes for name in ("first", "last")]
        required += [f"{probe['key']}/{name}" for probe in probes if probe["reference"] for name in ("mid", "low", "high")]
        optional = [f"{probe['key']}/{name}" for probe in probes if not probe["reference"]
                    for name in ("mid", "low", "high")]
        return Deck(self.title, text, required=required, optional=optional)

    def read(self, values: dict[str, float]) -> dict[tuple[str, float, str, int], Measure]:
        """Measures keyed by circuit, slew, input edge and node (0 the pin, then each load)."""
        found = {}
        for run in self.runs():
            tin = values[f"{run.key}/tin"]
            stop = self._run_values(run)["stop"]
            for circuit in self.circuits:
                edge = circuit.driver.out_edge(run.edge)
                start, end = (0.0, self.vdd) if edge == "rise" else (self.vdd, 0.0)
                for k, node in enumerate((circuit.pin, *circuit.loads)):
                    key = f"{run.key}/{circuit.name}/{k}"
                    where = f"{circuit.label}, node {node}, {run.slew * 1e12:g} ps, input {run.edge}"
                    if abs(values[f"{key}/first"] - start) > RAIL_SHARE * self.vdd:
                        raise PlaybackError(f"{where}: starts at {values[f'{key}/first']:.4f} V, not at its rail")
                    if circuit.reference and abs(values[f"{key}/last"] - end) > RAIL_SHARE * self.vdd:
                        raise PlaybackError(f"{where}: ends at {values[f'{key}/last']:.4f} V, not settled")
                    found[(circuit.name, run.slew, run.edge, k)] = self._measure(values, key, tin, stop)
        return found

    def _measure(self, values: dict[str, float], key: str, tin: float, stop: float) -> Measure:
        derate = self.header.slew_derate_from_library
        mid, low, high = (values.get(f"{key}/{name}") for name in ("mid", "low", "high"))
        if mid is not None and low is not None and high is not None:
            return Measure(mid - tin, abs(high - low) / derate)
        slew = None if low is None else ((stop if high is None else high) - low) / derate
        return Measure((stop if mid is None else mid) - tin, slew, bounded=True)


def compare(label: str, places: Sequence[str], model: dict, reference: dict, runs: Sequence[tuple[float, str]]) -> list[Error]:
    """Every figure of a model circuit against its reference, by node in the same order.

    model and reference map (slew, edge, node) to a Measure.
    """
    errors = []
    for slew, edge in runs:
        for k, place in enumerate(places):
            ours, theirs = model[(slew, edge, k)], reference[(slew, edge, k)]
            where = f"{label}, {slew * 1e12:g} ps"
            kind = "pin" if k == 0 else "load"
            errors.append(Error(where, f"{kind} {place}", "delay", edge, ours.delay, theirs.delay, ours.bounded))
            # a node that never reached the lower slew threshold has no slew; its delay bound stands for it
            if ours.slew is not None:
                errors.append(Error(where, f"{kind} {place}", "slew", edge, ours.slew, theirs.slew, ours.bounded))
    return errors


def measures_of(measures: dict, circuit: str) -> dict:
    return {key[1:]: value for key, value in measures.items() if key[0] == circuit}
