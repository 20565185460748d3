"""Wires for playback: the model through `wire`'s fit and a written SPEF, the reference from the kit's resistor model."""

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit, MetalLayer
from ..spef import Conn, Net, write_spef
from ..spice import Deck, Runner, render
from ..wire.build import FIT_TEMPS, fit_from, fit_points
from ..wire.geometry import capacitance_per_um
from ..wire.ladder import Ladder
from ..wire.line import kit_net
from ..wire.resistance import ResistanceFit, ResistorPoint
from .cells import DriveArc, LoadRangeError, ReceiverPin
from .classes import Shielding
from .methods import pi_model
from .network import Network

# The written SPEF: Pi sections, the near receiver one section from the driver
SPEF_SECTIONS = 20
NEAR_SECTION = 1
REFERENCE_SEGMENTS = 100
NEAR_SHARE = NEAR_SECTION / SPEF_SECTIONS
# Length search for a shielding ratio (um)
SHORTEST = 1.0
LONGEST = 20000.0
PLACE_TOLERANCE = 1e-6
STEP_CLEARANCE = 1e-3


class PlacementError(Exception):
    pass


def fit_metals(kit: Kit, layers: Sequence[str], models: str, runner: Runner, title: str) -> dict[str, ResistanceFit]:
    """`wire`'s resistance fit of each layer, from one session of resistor operating points."""
    wanted = [(layer, *point) for layer in layers for point in fit_points(kit.metal(layer))]
    probes = [dict(index=i, model=kit.metal(layer).resistor, width=width, length=length)
              for i, (layer, width, length, _) in enumerate(wanted)]
    temps = [dict(index=i, value=temp) for i, temp in enumerate(FIT_TEMPS)]
    text = render("resistors.sp", title=title, models=models, probes=probes, temps=temps)
    deck = Deck(title, text, required=[f"t{t}_r{i}" for t in range(len(FIT_TEMPS)) for i in range(len(probes))])
    values = runner.run(deck).values
    fits = {}
    for layer in layers:
        points = [ResistorPoint(width, length, temp, values[f"t{FIT_TEMPS.index(temp)}_r{i}"])
                  for i, (name, width, length, temp) in enumerate(wanted) if name == layer]
        fits[layer] = fit_from(kit.metal(layer), points)
    return fits


@dataclass(frozen=True)
class WirePoint:
    """One wire from a driver to a near and a far receiver, at one temperature and input slew."""

    name: str
    metal: MetalLayer
    fit: ResistanceFit
    width: float
    length: float
    temp: float
    slew: float
    driver: DriveArc
    near: ReceiverPin
    far: ReceiverPin

    @property
    def resistance(self) -> float:
        return self.fit.resistance(self.width, self.length, self.temp)

    @property
    def capacitance(self) -> float:
        return capacitance_per_um(self.metal, self.width) * self.length

    @property
    def label(self) -> str:
        short = self.driver.cell.rsplit("__", 1)[-1]
        return f"{self.metal.name} {self.width:g} x {self.length:.6g} um at {self.temp:g} C, {short}"

    def spef_net(self) -> Net:
        """The wire as `wire` gives it, R from the fit and C from (3.2), in SPEF_SECTIONS Pi sections."""
        ladder = Ladder(self.name, "pi", SPEF_SECTIONS, self.resistance, self.capacitance)
        pins = {"near": f"{self.name}_d:{self.driver.output}", "far": f"{self.name}_f:{self.far.pin}",
                NEAR_SECTION: f"{self.name}_n:{self.near.pin}"}

        def node(at) -> str:
            return pins.get(at) or f"{self.name}:{at}"

        conns = (Conn(pins["near"], "O", self.driver.cell), Conn(pins[NEAR_SECTION], "I", self.near.cell),
                 Conn(pins["far"], "I", self.far.cell))
        return Net(name=self.name, conns=conns,
                   caps=tuple((node(at), farads) for at, farads in ladder.capacitors()),
                   resistors=tuple((node(a), node(b), ohms) for a, b, ohms in ladder.resistors()))

    def reference(self, name: str) -> tuple[list[str], str, list[str]]:
        """The 100-segment line of the kit's resistor model at the wire's temperature: its lines, the pin
        node and the load nodes."""
        net = kit_net(name, self.metal, self.width, self.length, self.capacitance, self.resistance,
                      segments=REFERENCE_SEGMENTS, temp=self.temp)
        near = round(NEAR_SHARE * REFERENCE_SEGMENTS)
        return list(net.lines), f"near_{name}", [f"{name}_{near}", f"far_{name}"]

    def shielding(self, capacitance: dict[str, float] | None = None) -> Shielding:
        """The class of the wire as reduce computes it, from the in-memory network."""
        network = wire_network(self, capacitance)
        found = network.moments()
        pi = pi_model(found.y1, found.y2, found.y3)
        total = network.total_capacitance
        return Shielding(pi.resistance, {edge: self.driver.resistance(edge, self.slew, total) for edge in ("rise", "fall")})


def wire_network(point: WirePoint, capacitance: dict[str, float] | None = None) -> Network:
    """The SPEF net as reduce reads it, each receiver with its larger pin capacitance unless given."""
    from .network import network

    receivers = {f"{point.name}_n:{point.near.pin}": point.near, f"{point.name}_f:{point.far.pin}": point.far}

    def pin(conn: Conn) -> tuple[float, str]:
        if capacitance is not None:
            return capacitance[conn.pin], "given"
        return receivers[conn.pin].largest, "liberty"

    return network(point.spef_net(), pin)


def write_points(path: Path, points: Sequence[WirePoint], design: str) -> Path:
    write_spef(path, design, [point.spef_net() for point in points], program="otwirereduce reduce playback")
    return path


def place(make, target: float, shortest: float = SHORTEST, longest: float = LONGEST) -> WirePoint:
    """The wire, from make(length), whose net shielding ratio is the least at or above target.

    Bisection on the logarithm of the length; the ratio grows with length. Where it jumps past
    the target, the wire is the longest below the jump.
    """
    def ratio(length: float) -> float:
        try:
            return make(length).shielding().highest
        except LoadRangeError:
            return math.inf

    low, high = shortest, longest
    if ratio(low) >= target:
        raise PlacementError(f"{make(low).label}: ratio {ratio(low):.3g} is at or above {target:g} already")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if ratio(middle) >= target:
            high = middle
        else:
            low = middle
    point, found = make(high), ratio(high)
    if not math.isfinite(found):
        raise PlacementError(f"{point.label}: ratio {target:g} needs a load beyond the driver's table")
    if found < target:
        raise PlacementError(f"{point.label}: ratio {found:.3g} stays below {target:g}")
    # Rd steps where the total C crosses a load of the table, so the ratio can jump past the
    # target there. The wire is then taken 0.1% short of the step, clear of the rounding of
    # the written SPEF, which would otherwise put it on either side.
    if found > target * (1 + PLACE_TOLERANCE):
        point = make(low * (1 - STEP_CLEARANCE))
    return point
