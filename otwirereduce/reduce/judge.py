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
from .network import network
from .playback import Circuit, Error, PlaybackDeck, compare, measures_of, window
from .wires import WirePoint, write_points

EDGE_VARIANT = "pi_edge"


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


def play_points(kit: Kit, header: LibertyHeader, models: str, vdd: float, temp: float, points: Sequence[WirePoint],
                methods: Sequence[str], receivers, folder: Path, runner: Runner, title: str,
                edge_variant_temps: Sequence[float] = ()) -> Session:
    """One fresh session: each wire's reference line and each method's written subckt, both input edges.

    The cells run at temp, the corner's, as the Liberty that gives Rd was made; each reference line
    runs at its wire's own temperature.

    Points that share a name are one wire judged at several input slews. With edge_variant_temps,
    wires at those temperatures also play a Pi reduced with the receivers' rise capacitance on the
    rising wire edge and their fall capacitance on the falling one, as OpenSTA takes them.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = title.replace(" ", "_")
    wires = []
    for point in points:
        if all(wire.name != point.name for wire in wires):
            wires.append(point)
    spef_path = write_points(folder / f"{stem}.spef", wires, stem)
    nets = read_spef(spef_path).nets
    networks = {wire.name: network(nets[wire.name], receivers) for wire in wires}

    # references
    circuits: list[Circuit] = []
    references: dict[str, Circuit] = {}
    for k, wire in enumerate(wires):
        found = networks[wire.name]
        slowest = max(wire.driver.resistance(edge, point.slew, found.total_capacitance)
                      for point in points if point.name == wire.name for edge in ("rise", "fall"))
        lines, pin, loads = wire.reference(f"r{k}")
        span = window(slowest, found.total_capacitance, wire.resistance * wire.capacitance)
        references[wire.name] = Circuit(f"r{k}", f"{wire.label}, reference", wire.driver, tuple(lines), pin,
                                        tuple(loads), (wire.near, wire.far), span, reference=True)
    circuits += references.values()

    # written models
    models_of: list[tuple[str, str, str, tuple[str, ...]]] = []

    def add_models(method: str, reduced, path: Path, edges: dict[str, tuple[str, ...]]) -> None:
        names = write_subckts(path, reduced, [f"{method} models of {title}"], prefix=method)
        for item, subckt in zip(reduced, names):
            wire = next(found for found in wires if found.name == item.network.net)
            name = f"m{len(circuits)}"
            ports = (f"pin_{name}", *(f"ld_{name}_{k}" for k in range(1, len(item.stages) + 1)))
            circuits.append(Circuit(name, f"{wire.label}, {method}", wire.driver,
                                    (f"x_{name} {' '.join(ports)} {subckt}",), ports[0], ports[1:],
                                    (wire.near, wire.far), references[wire.name].window, path.resolve()))
            models_of.append((wire.name, name, method, edges[wire.name]))

    for method in methods:
        reduced = [reduce_network(networks[wire.name], method) for wire in wires]
        add_models(method, reduced, folder / f"{stem}.{method}.sp", {wire.name: ("rise", "fall") for wire in wires})

    variant = [wire for wire in wires if wire.temp in edge_variant_temps]
    for edge in ("rise", "fall") if variant else ():
        reduced = []
        for wire in variant:
            given = {f"{wire.name}_n:{wire.near.pin}": wire.near.capacitance[edge],
                     f"{wire.name}_f:{wire.far.pin}": wire.far.capacitance[edge]}
            found = network(nets[wire.name], lambda conn, given=given: (given[conn.pin], "liberty"))
            reduced.append(reduce_network(found, "pi"))
        # the input edge that gives this wire edge
        edges = {wire.name: tuple(e for e in ("rise", "fall") if wire.driver.out_edge(e) == edge) for wire in variant}
        add_models(f"{EDGE_VARIANT}_{edge}", reduced, folder / f"{stem}.{EDGE_VARIANT}_{edge}.sp", edges)

    # one session
    slews = tuple(sorted({point.slew for point in points}))
    playback = PlaybackDeck(kit, header, models, vdd, temp, circuits, slews, title)
    result = runner.run(playback.deck(), fresh=True)
    measures = playback.read(result.values)

    played = []
    for point in points:
        found = networks[point.name]
        moments = found.moments()
        pi = pi_model(moments.y1, moments.y2, moments.y3)
        rd = {edge: point.driver.resistance(edge, point.slew, found.total_capacitance) for edge in ("rise", "fall")}
        entry = Played(point, Shielding(pi.resistance, rd))
        places = ("driver", f"near {point.near.cell.rsplit('__', 1)[-1]}", f"far {point.far.cell.rsplit('__', 1)[-1]}")
        reference = measures_of(measures, references[point.name].name)
        for wire_name, name, method, edges in models_of:
            if wire_name != point.name:
                continue
            runs = [(point.slew, edge) for edge in edges]
            kind = EDGE_VARIANT if method.startswith(EDGE_VARIANT) else method
            entry.errors.setdefault(kind, []).extend(
                compare(point.label, places, measures_of(measures, name), reference, runs))
        played.append(entry)
    return Session(played, result.cpu_seconds, len(circuits))
