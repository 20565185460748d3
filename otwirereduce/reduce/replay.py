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
from .methods import Pi, Reduced
from .network import Network
from .playback import (Circuit, Error, PlaybackDeck, PlaybackError, chain_order, compare, fastest_edge, measures_of,
                       network_lines, relaid_lines, time_groups, window)

# nets in one session at most
SESSION_NETS = 40
EDGES = ("rise", "fall")


@dataclass
class NetPlay:
    """One net to play: its network, driver arc and class, at the slew it is written for and any others judged."""

    network: Network
    driver: DriveArc
    shielding: Shielding
    slew: float
    judged: tuple[float, ...] = ()
    # by method, at slew
    errors: dict[str, list[Error]] = field(default_factory=dict)
    # by method, at the judged slews
    judged_errors: dict[str, list[Error]] = field(default_factory=dict)

    @property
    def slews(self) -> tuple[float, ...]:
        return (self.slew, *self.judged)


def reference_circuit(name: str, item: NetPlay) -> Circuit:
    """The net as read, or a chain re-laid as a line, with each load's pin capacitance as its receiver."""
    network = item.network
    order = chain_order(network)
    lines, loads = relaid_lines(name, network, order) if order else network_lines(name, network)
    how = "the 100-segment line of its R and C" if order else "the network as read"
    wire_rc = sum(value for *_, value in network.resistors) * network.wire_capacitance
    span = window(item.driver, item.slews, network.total_capacitance, wire_rc)
    fastest = fastest_edge(item.driver, item.slews, network.total_capacitance)
    return Circuit(name, f"net {network.net}, {how}", item.driver, tuple(lines), f"pin_{name}", tuple(loads),
                   tuple(load.capacitance for load in network.loads), span, fastest, reference=True)


def play_nets(kit: Kit, header: LibertyHeader, models: str, vdd: float, temp: float, items: Sequence[NetPlay],
              reduced: dict[str, list[Reduced]], folder: Path, runner: Runner,
              progress: Callable[[str], None]) -> int:
    """Fills each item's errors by method, and gives the number of sessions: one per time scale and up to
    SESSION_NETS nets.

    Driver cells share a session: the kit's cell netlists are loaded once a session whatever it
    holds, and the models' load is most of a short net's cost.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # each reference built once, its name unique among all nets
    units = [(reference_circuit(f"r{k}", item), item) for k, item in enumerate(items)]
    batches = time_groups([(circuit, (circuit, item)) for circuit, item in units], SESSION_NETS)

    def session(number: int, units: list[tuple[Circuit, NetPlay]]) -> None:
        circuits = [circuit for circuit, _ in units]
        batch = [item for _, item in units]
        title = f"playback {number}"
        pairs = []
        nets = {item.network.net for item in batch}
        # the pin of each net's first model circuit, by its Pi
        driven: dict[tuple[str, Pi], str] = {}
        for method, found in reduced.items():
            chosen = [entry for entry in found if entry.network.net in nets]
            path = folder / f"{title.replace(' ', '_')}.{method}.sp"
            names = write_subckts(path, chosen, [f"{method} models played back by reduce"])
            for entry, subckt in zip(chosen, names):
                k = next(index for index, item in enumerate(batch) if item.network.net == entry.network.net)
                reference = circuits[k]
                name = f"m{len(circuits)}"
                ports = (f"pin_{name}", *(f"ld_{name}_{j}" for j in range(1, len(entry.stages) + 1)))
                # A model whose Pi equals one already driven takes that pin's waveform, which is the same,
                # and saves a driver cell; its loads, behind buffers, are its own
                key = (entry.network.net, entry.pi)
                # the subckt's Pi carries each load's pin capacitance, and its load ports are buffered
                circuits.append(Circuit(name, f"net {entry.network.net}, {method}", batch[k].driver,
                                        (f"x_{name} {' '.join(ports)} {subckt}",), ports[0], ports[1:],
                                        (None,) * len(entry.stages), reference.window, reference.fastest,
                                        path.resolve(), follows=driven.get(key)))
                driven.setdefault(key, ports[0])
                pairs.append((batch[k], method, name, reference.name))
        slews = tuple(sorted({slew for item in batch for slew in item.slews}))
        deck = PlaybackDeck(kit, header, models, vdd, temp, circuits, slews, title)
        try:
            result = runner.run(deck.deck(), fresh=True)
            measures = deck.read(result.values)
        except (SimulationError, PlaybackError) as error:
            raise PlaybackError(f"playback of net {', '.join(sorted(nets))} failed: {error}") from None
        progress(f"{title}: {len(batch)} nets, {len(circuits)} circuits, {result.cpu_seconds:.1f} CPU s")
        for item, method, name, reference in pairs:
            places = ["driver"] + [load.pin for load in item.network.loads]
            model, found = measures_of(measures, name), measures_of(measures, reference)
            label = f"net {item.network.net}"
            item.errors[method] = compare(label, places, model, found, [(item.slew, edge) for edge in EDGES])
            if item.judged:
                item.judged_errors[method] = compare(label, places, model, found,
                                                     [(slew, edge) for slew in item.judged for edge in EDGES])

    with runner.executor() as pool:
        list(pool.map(lambda pair: session(*pair), enumerate(batches, 1)))
    return len(batches)
