"""Every metal at one corner and temperature: fits, default ladders, and their playback against fresh runs."""

from __future__ import annotations

from collections.abc import Callable, Sequence
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit, LibertyHeader
from ..spice import Runner
from .accuracy import DelayError, delay_error, worst
from .build import WIDEST, LayerSearch, Wire, WireSpec, _progress, search_layer
from .files import write_wire
from .geometry import WireError
from .line import REFERENCE_SEGMENTS, Delays, LineSetup, kit_net, ladder_net
from .resistance import ResistorPoint, error_pct

LENGTHS = (800.0, 2400.0, 3200.0)
# Resistance check: widths as multiples of the minimum, and temperatures, that the fit never saw
CHECK_SCALES = (1.0, 1.5, 4.0, 12.0, WIDEST)
CHECK_TEMPS = (0.0, 85.0, 150.0)
CHECK_LENGTH = 800.0


@dataclass(frozen=True)
class ResistanceError:
    layer: str
    point: ResistorPoint
    pct: float


@dataclass
class Survey:
    corner: str
    temp: float
    searches: dict[str, LayerSearch]
    wires: list[Wire]
    playback: dict[str, DelayError] = field(default_factory=dict)
    delays: dict[str, dict[float, tuple[Delays, Delays]]] = field(default_factory=dict)
    resistance: list[ResistanceError] = field(default_factory=list)
    files: list[Path] = field(default_factory=list)
    sessions: int = 0
    cpu_seconds: float = 0.0
    setup: LineSetup | None = None

    def ladder_worst(self) -> DelayError:
        return worst(self.playback.values())

    def resistance_worst(self) -> ResistanceError:
        if not self.resistance:
            raise WireError("no resistance point to judge")
        return max(self.resistance, key=lambda error: error.pct)


def check_probes(kit: Kit, layers: Sequence[str]) -> list[tuple[str, float, float]]:
    return [(layer, round(scale * kit.metal(layer).min_width, 9), CHECK_LENGTH)
            for layer in layers for scale in CHECK_SCALES]


def survey(kit: Kit, corner: str, header: LibertyHeader, models: str, vdd: float, temp: float, runner: Runner,
           out: Path, command: str, layers: Sequence[str] | None = None, lengths: Sequence[float] = LENGTHS,
           check_resistance: bool = True, progress: Callable[[str], None] = _progress) -> Survey:
    layers = list(layers or kit.metals)
    label = f"{corner} {temp:g} C"

    setup = LineSetup(kit, kit.corner(corner), header, models, vdd, temp)
    specs = {layer: [WireSpec(layer, kit.metal(layer).min_width, length, temp) for length in lengths] for layer in layers}
    with runner.executor() as pool:
        searches = dict(zip(layers, pool.map(
            lambda layer: search_layer(setup, layer, specs[layer], runner, f"wire {layer} {label}", progress), layers)))
    wires = [wire for layer in layers for wire in searches[layer].wires]

    result = Survey(corner, temp, searches, wires, setup=setup)
    folder = Path(out) / corner
    for wire in wires:
        result.files += write_wire(kit, wire, corner, folder, command)

    # playback of the written files against fresh reference lines
    nets, pairs = [], []
    for index, wire in enumerate(wires):
        reference = kit_net(f"ref{index}", wire.metal, wire.spec.width, wire.spec.length, wire.capacitance,
                            wire.resistance)
        written = ladder_net(f"w{index}", wire.ladder, include=(folder / f"{wire.spec.name}.sp").resolve())
        nets += [reference, written]
        pairs.append((wire, reference.name, written.name))
    wanted = check_probes(kit, layers) if check_resistance else []
    probes = [dict(index=i, model=kit.metal(layer).resistor, width=width, length=length)
              for i, (layer, width, length) in enumerate(wanted)]
    temps = list(CHECK_TEMPS) if wanted else []
    deck = setup.deck(nets, f"wire playback {label}", probes, temps)
    run = runner.run(deck, fresh=True)
    progress(f"wire playback {label}: {len(nets)} nets, {len(probes)} resistor probes, {run.cpu_seconds:.1f} CPU s")
    delays = setup.delays(nets, run.values)
    for wire, reference, written in pairs:
        result.delays[wire.spec.name] = {slew: (delays[(written, slew)], delays[(reference, slew)]) for slew in setup.slews}
        result.playback[wire.spec.name] = worst(
            delay_error(f"{wire.spec.name} ({wire.ladder.segments} {wire.ladder.section}) at {slew * 1e12:g} ps",
                        delays[(written, slew)], delays[(reference, slew)])
            for slew in setup.slews
        )
    for i, (layer, width, length) in enumerate(wanted):
        for t, check_temp in enumerate(temps):
            point = ResistorPoint(width, length, check_temp, run.values[f"t{t}_r{i}"])
            result.resistance.append(ResistanceError(layer, point, error_pct(searches[layer].fit, point)))

    runs = [run] + [found for search in searches.values() for found in search.results]
    result.sessions = len(runs)
    result.cpu_seconds = sum(found.cpu_seconds for found in runs)
    return result


# The reference line against one with twice its segments
CONVERGENCE_LIMIT_PCT = 0.1


def convergence(setup: LineSetup, wire: Wire, runner: Runner) -> DelayError:
    """Far-end delay of the 100-segment line against a 200-segment one, fresh."""
    spec = wire.spec
    nets = [kit_net(f"s{count}", wire.metal, spec.width, spec.length, wire.capacitance, wire.resistance,
                    segments=count) for count in (REFERENCE_SEGMENTS, 2 * REFERENCE_SEGMENTS)]
    deck = setup.deck(nets, f"wire convergence {spec.name} {setup.corner.name}")
    run = runner.run(deck, fresh=True)
    delays = setup.delays(nets, run.values)
    return worst(delay_error(f"{spec.name}, {REFERENCE_SEGMENTS} against {2 * REFERENCE_SEGMENTS} segments at "
                             f"{slew * 1e12:g} ps", delays[("s100", slew)], delays[("s200", slew)])
                 for slew in setup.slews)
