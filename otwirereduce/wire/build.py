"""One wire or a set of wires: the resistance fit, (3.2), the default ladder and its files."""

from __future__ import annotations

import sys
from collections.abc import Callable, Sequence
from dataclasses import dataclass, field

from ..kit import Kit, MetalLayer
from ..spice import Runner
from .accuracy import LADDER_LIMIT_PCT, DelayError, delay_error, worst
from .geometry import WireError, capacitance_per_um
from .ladder import Ladder
from .line import LineSetup, kit_net
from .resistance import ResistanceFit, ResistorPoint, fit_resistance, proportional_error

FIT_LENGTH = 100.0
FIT_WIDTHS = (1.0, 2.0, 7.0)
FIT_TEMPS = (-40.0, 27.0, 125.0)
SECOND_LENGTH = 1000.0
# The served wire: widths up to the widest at which the wire bench checks the
# resistance law, lengths and spacings up to 100 mm (met1 at minimum width, 100 mm
# and 226.85 C runs in tests/test_wire_flow.py).
WIDEST = 50.0
LONGEST = 100e3
# The model's R is exactly proportional to length; this only allows for print rounding
PROPORTIONAL_LIMIT = 1e-9

# Candidate section counts, tried a batch per session until one is within the target
BATCHES = (range(1, 7), range(7, 13), range(13, 25), range(25, 49), range(49, 97))
# The search and the playback run on different time grids, which move the error by up to
# 0.02 points, so the search asks for a little less than the ladder's limit.
SEARCH_TARGET_PCT = 0.98 * LADDER_LIMIT_PCT


def _progress(line: str) -> None:
    print(line, file=sys.stderr, flush=True)


@dataclass(frozen=True)
class WireSpec:
    layer: str
    width: float
    length: float
    temp: float
    spacing: float | None = None
    section: str = "pi"
    segments: int | None = None

    @property
    def name(self) -> str:
        def word(value: float) -> str:
            return f"{value:g}".replace("-", "m").replace(".", "p").replace("+", "")

        # options off their defaults go into the name, so that no variant overwrites another's files
        name = f"wire_{self.layer}_w{word(self.width)}_l{word(self.length)}_{word(self.temp)}C"
        if self.spacing is not None:
            name += f"_s{word(self.spacing)}"
        if self.section != "pi":
            name += f"_{self.section}"
        if self.segments is not None:
            name += f"_n{self.segments}"
        return name


@dataclass
class Wire:
    spec: WireSpec
    metal: MetalLayer
    fit: ResistanceFit
    extrapolated: bool
    resistance: float
    capacitance: float
    c_per_um: float
    ladder: Ladder | None = None
    errors: dict[int, DelayError] = field(default_factory=dict)

    @property
    def magic_resistance(self) -> float:
        return self.metal.magic_sheet * self.spec.length / self.spec.width


def _outside(value: float, low: float, high: float) -> bool:
    return not low * (1 - 1e-9) <= value <= high * (1 + 1e-9)


def check_spec(kit: Kit, spec: WireSpec) -> MetalLayer:
    """The wire lies in the served ranges, which every message gives."""
    metal = kit.metal(spec.layer)
    widest = WIDEST * metal.min_width
    if spec.width < metal.min_width * (1 - 1e-9):
        raise WireError(f"{spec.layer}: width {spec.width:g} um is below the layer's minimum {metal.min_width:g} um; "
                        f"give {metal.min_width:g} to {widest:g} um")
    if spec.width > widest * (1 + 1e-9):
        raise WireError(f"{spec.layer}: width {spec.width:g} um lies outside {metal.min_width:g} to {widest:g} um, "
                        f"the layer's minimum to {WIDEST:g} times it, the widest that the wire bench checks")
    shortest = metal.min_area / spec.width
    if _outside(spec.length, shortest, LONGEST):
        raise WireError(f"{spec.layer}: length {spec.length:g} um lies outside {shortest:.4g} to {LONGEST:g} um, "
                        f"the layer's minimum area of {metal.min_area:g} um2 over the width {spec.width:g} um, to 100 mm")
    if spec.spacing is not None and _outside(spec.spacing, metal.min_spacing, LONGEST):
        raise WireError(f"{spec.layer}: spacing {spec.spacing:g} um lies outside {metal.min_spacing:g} to {LONGEST:g} um, "
                        f"the layer's minimum spacing to 100 mm; give no --spacing for no neighbours")
    if spec.segments is not None and spec.segments < 1:
        raise WireError(f"{spec.segments} sections: give one or more")
    return metal


def fit_points(metal: MetalLayer) -> list[tuple[float, float, float]]:
    points = [(round(scale * metal.min_width, 9), FIT_LENGTH, temp) for scale in FIT_WIDTHS for temp in FIT_TEMPS]
    points.append((metal.min_width, SECOND_LENGTH, FIT_TEMPS[1]))
    return points


def fit_from(metal: MetalLayer, points: list[ResistorPoint]) -> ResistanceFit:
    """Fit one metal to its kit resistor model; the last point checks proportionality to length once."""
    short = next(point for point in points if point.width == metal.min_width and point.length == FIT_LENGTH
                 and point.temp == FIT_TEMPS[1])
    error = proportional_error(short, points[-1])
    if error > PROPORTIONAL_LIMIT:
        raise WireError(f"{metal.resistor}: R at {SECOND_LENGTH:g} um is {error:.2e} off proportion to "
                        f"{FIT_LENGTH:g} um, so R per length does not hold")
    return fit_resistance(metal.name, points[:-1])


def make_wire(kit: Kit, spec: WireSpec, fit: ResistanceFit) -> Wire:
    metal = check_spec(kit, spec)
    low, high = kit.temperature_range
    c_per_um = capacitance_per_um(metal, spec.width, spec.spacing)
    return Wire(
        spec=spec,
        metal=metal,
        fit=fit,
        extrapolated=not low <= spec.temp <= high,
        resistance=fit.resistance(spec.width, spec.length, spec.temp),
        capacitance=c_per_um * spec.length,
        c_per_um=c_per_um,
    )


def ladder_of(wire: Wire, segments: int) -> Ladder:
    return Ladder(wire.spec.name, wire.spec.section, segments, wire.resistance, wire.capacitance)


def window_ohms(metal: MetalLayer, spec: WireSpec) -> float:
    """R that sizes the transient window before the fit: twice the Magic sheet value."""
    return 2.0 * metal.magic_sheet * spec.length / spec.width


def least_within(errors: dict[int, DelayError], target: float = SEARCH_TARGET_PCT) -> int | None:
    """The least section count whose error is within the target, or None."""
    passing = [count for count, error in errors.items() if error.pct <= target]
    return min(passing) if passing else None


@dataclass
class LayerSearch:
    fit: ResistanceFit
    points: list[ResistorPoint]
    wires: list[Wire]
    results: list = field(default_factory=list)


def search_layer(setup: LineSetup, layer: str, specs: Sequence[WireSpec], runner: Runner, title: str,
                 progress: Callable[[str], None] = _progress) -> LayerSearch:
    """Fit one metal and find each wire's least N within the target, in as few sessions as one.

    The first session holds the fit's resistor probes, the 100-segment line of each wire and its
    candidate ladders, all built from the kit's resistor model. A wire that gives its own N is
    simulated at that N only, for the record.
    """
    kit = setup.kit
    metal = kit.metal(layer)
    for spec in specs:
        if spec.layer != layer:
            raise WireError(f"{spec.name} is not on {layer}")
        check_spec(kit, spec)
    wanted = fit_points(metal)
    probes = [dict(index=i, model=metal.resistor, width=width, length=length)
              for i, (width, length, _) in enumerate(wanted)]

    found = None
    waiting = list(range(len(specs)))
    errors: list[dict[int, DelayError]] = [{} for _ in specs]
    chosen: dict[int, int] = {}
    results = []
    for batch in BATCHES:
        nets, candidates = [], {}
        for index in waiting:
            spec = specs[index]
            capacitance = capacitance_per_um(metal, spec.width, spec.spacing) * spec.length
            ohms = window_ohms(metal, spec)
            nets.append(kit_net(f"ref{index}", metal, spec.width, spec.length, capacitance, ohms))
            for count in [spec.segments] if spec.segments else list(batch):
                name = f"w{index}n{count}"
                candidates[name] = (index, count)
                nets.append(kit_net(name, metal, spec.width, spec.length, capacitance, ohms, spec.section, count))
        first = found is None
        span = f"sections {batch.start} to {batch.stop - 1}"
        deck = setup.deck(nets, f"{title} {span}", probes if first else (), FIT_TEMPS if first else ())
        result = runner.run(deck)
        results.append(result)
        progress(f"{title}: {len(nets)} nets, {span}, {result.cpu_seconds:.1f} CPU s{' (cached)' if result.cached else ''}")
        if first:
            points = [ResistorPoint(width, length, temp, result.values[f"t{FIT_TEMPS.index(temp)}_r{i}"])
                      for i, (width, length, temp) in enumerate(wanted)]
            found = LayerSearch(fit_from(metal, points), points, [])
        delays = setup.delays(nets, result.values)
        for name, (index, count) in candidates.items():
            errors[index][count] = worst(
                delay_error(f"{specs[index].name} N = {count} at {slew * 1e12:g} ps", delays[(name, slew)],
                            delays[(f"ref{index}", slew)])
                for slew in setup.slews
            )
        left = []
        for index in waiting:
            spec = specs[index]
            least = least_within(errors[index])
            if spec.segments:
                chosen[index] = spec.segments
            elif least is not None:
                chosen[index] = least
            else:
                left.append(index)
        waiting = left
        if not waiting:
            break
    if waiting:
        names = ", ".join(specs[index].name for index in waiting)
        raise WireError(f"no ladder of up to {BATCHES[-1].stop - 1} sections is within {SEARCH_TARGET_PCT:g}% for {names}")

    for index, spec in enumerate(specs):
        wire = make_wire(kit, spec, found.fit)
        wire.errors = errors[index]
        wire.ladder = ladder_of(wire, chosen[index])
        found.wires.append(wire)
    found.results = results
    return found
