"""Wire points through the SPEF writer and reader and each method, played back against the kit's resistor line."""

from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit, LibertyHeader
from ..spef import read_spef
from ..spice import Runner
from .classes import Shielding
from .files import write_subckts
from .methods import pi_model, reduce_network
from .network import Network, network
from .playback import Circuit, Error, PlaybackDeck, compare, fastest_edge, measures_of, time_groups, window
from .wires import WirePoint, write_points

# the reference with the receivers' kit netlists, against the one with their pin capacitance
RECEIVER_ERROR = "receivers"
# wires in one session at most
SESSION_WIRES = 24


@dataclass
class Played:
    point: WirePoint
    # the class of the net as read back from the written SPEF
    shielding: Shielding
    errors: dict[str, list[Error]] = field(default_factory=dict)


@dataclass
class Session:
    played: list[Played]
    cpu_seconds: float
    circuits: int
    sessions: int = 1


@dataclass
class _Wire:
    point: WirePoint
    network: Network
    circuits: list[Circuit] = field(default_factory=list)
    # (method, circuit name) of each model
    models: list[tuple[str, str]] = field(default_factory=list)


def play_points(kit: Kit, header: LibertyHeader, models: str, vdd: float, temp: float, points: Sequence[WirePoint],
                methods: Sequence[str], receivers, folder: Path, runner: Runner, title: str,
                transistor_receivers: bool = False) -> Session:
    """Each wire's reference line and each method's written subckt, both input edges, in fresh sessions
    of like time scale.

    The cells run at temp, the corner's, as the Liberty that gives Rd was made; each reference line
    runs at its wire's own temperature. Every receiver is the pin capacitance that the model carries,
    on both sides, so that the figures are the reduction's alone. With transistor_receivers, each
    reference is also played with the receivers' kit netlists and judged against the one with their
    pin capacitance, under RECEIVER_ERROR.

    Points that share a name are one wire judged at several input slews.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = title.replace(" ", "_")
    unique = []
    for point in points:
        if all(wire.name != point.name for wire in unique):
            unique.append(point)
    spef_path = write_points(folder / f"{stem}.spef", unique, stem)
    nets = read_spef(spef_path).nets
    wires = {point.name: _Wire(point, network(nets[point.name], receivers)) for point in unique}

    # references, each with the time scale of its wire
    for k, wire in enumerate(wires.values()):
        found, point = wire.network, wire.point
        slews = [item.slew for item in points if item.name == point.name]
        lines, pin, loads = point.reference(f"r{k}")
        span = window(point.driver, slews, found.total_capacitance, point.resistance * point.capacitance)
        fastest = fastest_edge(point.driver, slews, found.total_capacitance)
        capacitances = tuple(load.capacitance for load in found.loads)
        wire.circuits.append(Circuit(f"r{k}", f"{point.label}, reference", point.driver, tuple(lines), pin,
                                     tuple(loads), capacitances, span, fastest, reference=True))
        if transistor_receivers:
            lines, pin, loads = point.reference(f"t{k}")
            wire.circuits.append(Circuit(f"t{k}", f"{point.label}, reference with receiver cells", point.driver,
                                         tuple(lines), pin, tuple(loads), (point.near, point.far), span, fastest,
                                         reference=True))

    # written models; the subckt's Pi carries each load's pin capacitance, and its load ports are buffered
    for method in methods:
        reduced = [reduce_network(wire.network, method) for wire in wires.values()]
        path = folder / f"{stem}.{method}.sp"
        names = write_subckts(path, reduced, [f"{method} models of {title}"], prefix=method)
        for item, subckt in zip(reduced, names):
            wire = wires[item.network.net]
            reference = wire.circuits[0]
            name = f"m{len(wire.models)}_{reference.name}"
            ports = (f"pin_{name}", *(f"ld_{name}_{k}" for k in range(1, len(item.stages) + 1)))
            wire.circuits.append(Circuit(name, f"{wire.point.label}, {method}", wire.point.driver,
                                         (f"x_{name} {' '.join(ports)} {subckt}",), ports[0], ports[1:],
                                         (None,) * len(item.stages), reference.window, reference.fastest,
                                         path.resolve()))
            wire.models.append((method, name))

    # sessions of like time scale
    groups = time_groups([(wire.circuits[0], wire) for wire in wires.values()], SESSION_WIRES)

    def session(number: int, group: list[_Wire]):
        names = {wire.point.name for wire in group}
        slews = tuple(sorted({point.slew for point in points if point.name in names}))
        label = f"{title} {number}" if len(groups) > 1 else title
        deck = PlaybackDeck(kit, header, models, vdd, temp, [circuit for wire in group for circuit in wire.circuits],
                            slews, label)
        result = runner.run(deck.deck(), fresh=True)
        return deck.read(result.values), result.cpu_seconds

    with runner.executor() as pool:
        results = list(pool.map(lambda pair: session(*pair), enumerate(groups, 1)))
    measures = {key: value for found, _ in results for key, value in found.items()}

    played = []
    for point in points:
        wire = wires[point.name]
        moments = wire.network.moments()
        pi = pi_model(moments.y1, moments.y2, moments.y3)
        rd = {edge: point.driver.resistance(edge, point.slew, wire.network.total_capacitance)
              for edge in ("rise", "fall")}
        entry = Played(point, Shielding(pi.resistance, rd))
        places = ("driver", f"near {point.near.cell.rsplit('__', 1)[-1]}", f"far {point.far.cell.rsplit('__', 1)[-1]}")
        reference = measures_of(measures, wire.circuits[0].name)
        runs = [(point.slew, edge) for edge in ("rise", "fall")]
        for method, name in wire.models:
            entry.errors[method] = compare(point.label, places, measures_of(measures, name), reference, runs)
        if transistor_receivers:
            cells = measures_of(measures, wire.circuits[1].name)
            entry.errors[RECEIVER_ERROR] = compare(point.label, places, reference, cells, runs)
        played.append(entry)
    circuits = sum(len(wire.circuits) for wire in wires.values())
    return Session(played, sum(cpu for _, cpu in results), circuits, len(groups))
