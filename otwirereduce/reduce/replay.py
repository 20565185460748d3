"""SPEF nets played back by reduce: each written model against the net as read, its driver at transistor level."""

from __future__ import annotations

from collections.abc import Callable, Sequence
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit, LibertyHeader
from ..spice import Runner, SimulationError
from .cells import DriveArc
from .classes import Shielding
from .files import write_subckts
from .methods import Reduced
from .network import Network
from .playback import (Circuit, Error, PlaybackDeck, PlaybackError, chain_order, compare, fastest_edge, measures_of,
                       network_lines, relaid_lines, time_groups, window)

# nets in one session at most
SESSION_NETS = 40


@dataclass
class NetPlay:
    """One net to play: its network, driver arc and class."""

    network: Network
    driver: DriveArc
    shielding: Shielding
    slew: float
    errors: dict[str, list[Error]] = field(default_factory=dict)


def reference_circuit(name: str, item: NetPlay) -> Circuit:
    """The net as read, or a chain re-laid as a line, with each load's pin capacitance as its receiver."""
    network = item.network
    order = chain_order(network)
    lines, loads = relaid_lines(name, network, order) if order else network_lines(name, network)
    how = "the 100-segment line of its R and C" if order else "the network as read"
    wire_rc = sum(value for *_, value in network.resistors) * network.wire_capacitance
    span = window(item.driver, (item.slew,), network.total_capacitance, wire_rc)
    fastest = fastest_edge(item.driver, (item.slew,), network.total_capacitance)
    return Circuit(name, f"net {network.net}, {how}", item.driver, tuple(lines), f"pin_{name}", tuple(loads),
                   tuple(load.capacitance for load in network.loads), span, fastest, reference=True)


def play_nets(kit: Kit, header: LibertyHeader, models: str, vdd: float, temp: float, items: Sequence[NetPlay],
              reduced: dict[str, list[Reduced]], folder: Path, runner: Runner,
              progress: Callable[[str], None]) -> None:
    """Fills each item's errors by method; one session per driver cell, time scale and up to SESSION_NETS nets."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    groups: dict[str, list[NetPlay]] = {}
    for item in items:
        groups.setdefault(item.driver.cell, []).append(item)
    # each reference built once, its name unique within its driver's nets
    batches = []
    for group in groups.values():
        units = [(reference_circuit(f"r{k}", item), item) for k, item in enumerate(group)]
        batches += time_groups([(circuit, (circuit, item)) for circuit, item in units], SESSION_NETS)

    def session(number: int, units: list[tuple[Circuit, NetPlay]]) -> None:
        circuits = [circuit for circuit, _ in units]
        batch = [item for _, item in units]
        title = f"playback {number} {batch[0].driver.cell.rsplit('__', 1)[-1]}"
        pairs = []
        nets = {item.network.net for item in batch}
        for method, found in reduced.items():
            chosen = [entry for entry in found if entry.network.net in nets]
            path = folder / f"{title.replace(' ', '_')}.{method}.sp"
            names = write_subckts(path, chosen, [f"{method} models played back by reduce"])
            for entry, subckt in zip(chosen, names):
                k = next(index for index, item in enumerate(batch) if item.network.net == entry.network.net)
                reference = circuits[k]
                name = f"m{len(circuits)}"
                ports = (f"pin_{name}", *(f"ld_{name}_{j}" for j in range(1, len(entry.stages) + 1)))
                # the subckt's Pi carries each load's pin capacitance, and its load ports are buffered
                circuits.append(Circuit(name, f"net {entry.network.net}, {method}", batch[k].driver,
                                        (f"x_{name} {' '.join(ports)} {subckt}",), ports[0], ports[1:],
                                        (None,) * len(entry.stages), reference.window, reference.fastest,
                                        path.resolve()))
                pairs.append((batch[k], method, name, reference.name))
        slews = tuple(sorted({item.slew for item in batch}))
        deck = PlaybackDeck(kit, header, models, vdd, temp, circuits, slews, title)
        try:
            result = runner.run(deck.deck(), fresh=True)
            measures = deck.read(result.values)
        except (SimulationError, PlaybackError) as error:
            raise PlaybackError(f"playback of net {', '.join(sorted(nets))} failed: {error}") from None
        progress(f"{title}: {len(batch)} nets, {len(circuits)} circuits, {result.cpu_seconds:.1f} CPU s")
        for item, method, name, reference in pairs:
            places = ["driver"] + [load.pin for load in item.network.loads]
            runs = [(item.slew, edge) for edge in ("rise", "fall")]
            item.errors[method] = compare(f"net {item.network.net}", places, measures_of(measures, name),
                                          measures_of(measures, reference), runs)

    with runner.executor() as pool:
        list(pool.map(lambda pair: session(*pair), enumerate(batches, 1)))
