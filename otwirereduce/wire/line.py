"""The driver cell into wires: far-end 50% delays of ladders and of the kit's resistor line."""

from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from ..kit import Corner, Kit, LibertyHeader, MetalLayer
from ..spice import Deck, render
from ..spice.deck import spice_number
from .geometry import WireError
from .ladder import Ladder

# Input slews (s): a sharp edge and a slow one
SLEWS = (30e-12, 300e-12)
REFERENCE_SEGMENTS = 100


@dataclass(frozen=True)
class Net:
    """One driven net: a ladder (inline or from a written file) or the kit's resistor line."""

    name: str
    label: str
    lines: tuple[str, ...]
    tau: float
    capacitance: float
    include: Path | None = None


def ladder_net(name: str, ladder: Ladder, include: Path | None = None) -> Net:
    """A ladder's subckt inline, or read from the file that `wire` wrote."""
    lines = (f"x_{name} near_{name} far_{name} {ladder.name}",)
    if include is None:
        lines = (*ladder.subckt(f"{ladder.section} ladder, {ladder.segments} sections").splitlines(), *lines)
    label = f"{ladder.name}: {ladder.segments} {ladder.section} sections" + (f" from {include}" if include else "")
    return Net(name, label, lines, ladder.resistance * ladder.capacitance, ladder.capacitance, include)


def kit_net(name: str, metal: MetalLayer, width: float, length: float, capacitance: float, ohms: float,
            section: str = "pi", segments: int = REFERENCE_SEGMENTS, temp: float | None = None) -> Net:
    """Sections whose resistors are the kit's model, so ngspice applies the kit's own temperature law.

    ohms only sizes the transient window; the model sets R. With temp, each resistor is at that
    temperature whatever the circuit's.
    """
    ladder = Ladder(f"{name}_kit", section, segments, ohms, capacitance)

    def node(at) -> str:
        return f"{at}_{name}" if isinstance(at, str) else f"{name}_{at}"

    lines = []
    for index, (a, b, value) in enumerate(ladder.resistors()):
        piece = length * value / ohms
        at = "" if temp is None else f" temp={spice_number(temp)}"
        lines.append(f"r_{name}_{index} {node(a)} {node(b)} {metal.resistor} w={spice_number(width)} "
                     f"l={spice_number(piece)}{at}")
    for index, (at, farads) in enumerate(ladder.capacitors()):
        lines.append(f"c_{name}_{index} {node(at)} 0 {spice_number(farads)}")
    label = f"{metal.name} {width:g} x {length:g} um, {segments} {section} sections of {metal.resistor}"
    return Net(name, label, tuple(lines), ohms * capacitance, capacitance)


@dataclass(frozen=True)
class Delays:
    """Far-end delays (s) from the input's threshold, by input edge."""

    rise: float
    fall: float


@dataclass
class LineSetup:
    kit: Kit
    corner: Corner
    header: LibertyHeader
    models: str
    vdd: float
    temp: float
    slews: tuple[float, ...] = SLEWS
    t_start: float = 50e-12
    settle: float = 0.5e-9
    driver_allowance: float = 1e3
    steps: int = 250

    def __post_init__(self):
        self.full_swing = self.header.driver_waveform.ramp_span()
        self.driver = self.kit.netlist(self.kit.wire_driver)
        if len(self.driver.inputs) != 1 or len(self.driver.outputs) != 1:
            raise WireError(f"{self.driver.name}: a wire driver needs one input and one output")

    def _driver_nodes(self, name: str) -> list[str]:
        signals = {self.driver.inputs[0]: "in", self.driver.outputs[0]: f"near_{name}"}
        return [signals.get(port, node) for port, node in zip(self.driver.ports, self.driver.nodes())]

    def _slews(self, nets: Sequence[Net]) -> list[dict]:
        # The driver's resistance is not known before the run, so the window allows
        # 1 kOhm for it; a far end that has not crossed by then fails the session.
        window = max(2.0 * net.tau + 2.0 * self.driver_allowance * net.capacitance for net in nets)
        found = []
        for index, slew in enumerate(self.slews):
            full = slew * self.full_swing
            stop = self.t_start + full + self.settle + window
            found.append(dict(index=index, value=slew, full=full, stop=stop, step=stop / self.steps))
        return found

    def _edges(self) -> list[dict]:
        header = self.header
        return [
            dict(name="rise", v1=0.0, v2=self.vdd, vin=self.vdd * header.input_threshold_pct_rise / 100.0,
                 vout=self.vdd * header.output_threshold_pct_rise / 100.0, start=0.0),
            dict(name="fall", v1=self.vdd, v2=0.0, vin=self.vdd * header.input_threshold_pct_fall / 100.0,
                 vout=self.vdd * header.output_threshold_pct_fall / 100.0, start=self.vdd),
        ]

    def deck(self, nets: Sequence[Net], title: str, probes: Sequence[dict] = (), probe_temps: Sequence[float] = ()) -> Deck:
        names = [net.name for net in nets]
        if len(set(names)) != len(names):
            raise WireError(f"{title}: two nets share a name")
        slews = self._slews(nets)
        edges = self._edges()
        text = render(
            "line.sp",
            title=title,
            models=self.models,
            cell_netlists=self.kit.cell_netlists,
            includes=sorted({str(net.include) for net in nets if net.include}),
            vdd=self.vdd,
            temp=self.temp,
            t_start=self.t_start,
            driver=self.driver.name,
            nets=[dict(name=net.name, label=net.label, lines=net.lines, driver_nodes=self._driver_nodes(net.name))
                  for net in nets],
            slews=slews,
            edges=edges,
            probes=list(probes),
            probe_temps=[dict(index=i, value=temp) for i, temp in enumerate(probe_temps)],
        )
        required = [f"S{slew['index']}/{edge['name']}/tin" for slew in slews for edge in edges]
        required += [f"S{slew['index']}/{edge['name']}/{name}/{value}"
                     for slew in slews for edge in edges for name in names for value in ("t", "v0")]
        required += [f"t{i}_r{probe['index']}" for i in range(len(probe_temps)) for probe in probes]
        return Deck(name=title, text=text, required=required)

    def delays(self, nets: Sequence[Net], values: dict[str, float]) -> dict[tuple[str, float], Delays]:
        """Far-end delays of each net at each slew; a far end that does not start at its rail fails."""
        found = {}
        for index, slew in enumerate(self.slews):
            measured = {}
            for edge in self._edges():
                base = f"S{index}/{edge['name']}/"
                for net in nets:
                    start = values[f"{base}{net.name}/v0"]
                    if not abs(start - edge["start"]) <= 0.01 * self.vdd:
                        raise WireError(f"{net.label} at {slew * 1e12:g} ps, input {edge['name']}: far end starts "
                                        f"at {start:.4f} V, not at its rail")
                    measured[(net.name, edge["name"])] = values[f"{base}{net.name}/t"] - values[f"{base}tin"]
            for net in nets:
                found[(net.name, slew)] = Delays(rise=measured[(net.name, "rise")], fall=measured[(net.name, "fall")])
        return found
