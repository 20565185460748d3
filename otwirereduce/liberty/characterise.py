"""NLDM characterisation of kit cells in ngspice."""

from __future__ import annotations

import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from .. import units
from ..kit import Corner, Kit, LibertyHeader
from ..spice import Deck, Runner, render
from ..spice.progress import Progress
from . import function
from .model import Cell, InternalPower, Leakage, Pin, TimingArc
from .table import (Edge, OffGridMiss, Table, cell_edges, edge_misses, edge_next, midpoints, off_grid_misses,
                    point_misses, quarter_points, refine, screened_cells, worst_first)


class CharacterisationError(Exception):
    pass


@dataclass(frozen=True)
class Limits:
    arc_pct: float = 5.0
    arc_seconds: float = 2e-12
    power_pct: float = 5.0
    power_joules: float = 0.1e-15
    rounds: int = 4
    # simulations along an edge after its midpoint, each where the error's envelope still exceeds the limit
    edge_steps: int = 3
    settled_fraction: float = 0.01

    def __post_init__(self):
        if self.rounds < 1:
            raise ValueError("at least one round is needed")
        if self.edge_steps < 1:
            raise ValueError("at least one edge step is needed")


@dataclass(frozen=True)
class SimArc:
    """One simulated edge: a pin switching one output under one side state."""

    name: str
    pin: str
    output: str
    side: tuple[tuple[str, int], ...]
    in_edge: str
    out_edge: str

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.pin, self.output, self.out_edge)


@dataclass
class CellResult:
    cell: Cell | None
    misses: dict[str, list[OffGridMiss]]
    rounds: int
    grid: tuple[tuple[float, ...], tuple[float, ...]]
    sessions: int
    runs: int
    cpu_seconds: float
    points: int
    history: list[str] = field(default_factory=list)

    @property
    def arcs(self) -> int:
        """Timing arcs written, 0 for a cell left out."""
        return sum(len(pin.timing) for pin in self.cell.pins) if self.cell else 0

    @property
    def worst(self) -> OffGridMiss | None:
        every = [miss for misses in self.misses.values() for miss in misses]
        return max(every, key=lambda miss: miss.excess) if every else None


QUANTITIES = ("tin", "tout", "tlow", "thigh", "qdd", "qin", "vend", "tstop")


def _round_note(number, slews, loads, misses, runs=None, reused=0, screened=0, searched=0) -> str:
    note = f"round {number}: {len(slews)} x {len(loads)}"
    if runs is not None:
        note += f", {runs} runs" + (f" and {reused} reused" if reused else "")
    if screened:
        note += f", {screened} cells screened"
    if searched:
        note += f", {searched} edges searched"
    every = [(miss, label) for label, found in misses.items() for miss in found]
    if not every:
        return note + ", every point within its limit"
    miss, label = max(every, key=lambda item: item[0].excess)
    return note + f", {len(every)} points miss, worst {label} {miss.error_pct:.1f}% at ({miss.x1:g}, {miss.x2:g})"


def _join(misses: dict[str, list[OffGridMiss]], label: str, found: list[OffGridMiss]) -> None:
    if found:
        misses[label] = worst_first(misses.get(label, []) + found)


def _split(edge: Edge, misses: dict[str, list[OffGridMiss]]) -> bool:
    """Whether a miss already splits the interval that the edge runs along."""
    return any(miss.axis in (0, edge.axis) and (miss.i if edge.axis == 1 else miss.j) == edge.interval
               for found in misses.values() for miss in found)


class CellCharacteriser:
    # Output probe current for the static output resistance
    probe = 10e-6
    # Each transient runs this many static output resistances times the load past the input edge
    settle_factor = 15
    # A round's runs are split into sessions of about this many runs times the cell's transistors.
    # Loading the kit's models takes about 9 CPU s, as long as some 500 of them, so a session carries about five loads' worth.
    session_work = 2400
    # Seconds from 0 to the start of the input edge
    t_start = 20e-12
    # Seconds past the input edge before the load's own settling time
    settle = 0.5e-9
    steps = 2000

    def __init__(self, kit: Kit, corner: Corner, header: LibertyHeader, cell: str, runner: Runner,
                 limits: Limits = Limits(), progress: Progress | None = None):
        self.kit = kit
        self.corner = corner
        self.header = header
        self.runner = runner
        self.limits = limits
        self.progress = progress
        self.netlist = kit.netlist(cell)
        self.name = self.netlist.name
        self.time = units.scale(header.time_unit, "s")
        self.load = units.load_scale(header.capacitive_load_unit)
        self.volt = units.scale(header.voltage_unit, "V")
        self.leakage_unit = units.scale(header.leakage_power_unit, "W")
        self.energy = self.load * self.volt**2
        self.sessions = 0
        self.runs = 0
        self.output_ohms = 0.0
        self.cpu_seconds = 0.0
        self.lock = threading.Lock()
        # measured values of each (arc, slew, load), kept over the rounds
        self.measured: dict[tuple[str, float, float], dict[str, float]] = {}

    def deck_values(self) -> dict:
        return dict(
            model_library=self.kit.model_library,
            section=self.corner.section,
            cell_netlists=self.kit.cell_netlists,
            temp=self.corner.temp,
            vdd=self.corner.vdd,
            inputs=self.netlist.inputs,
            outputs=self.netlist.outputs,
            nodes=self.netlist.nodes(),
            cell=self.name,
        )

    def _run(self, deck: Deck, label: str, runs: int):
        result = self.runner.run(deck)
        with self.lock:
            self.sessions += 1
            self.cpu_seconds += result.cpu_seconds
        if self.progress:
            self.progress.session(f"{self.name} {label}", runs, result)
        return result

    # static states
    def logic(self) -> tuple[dict[str, function.TruthTable], dict[tuple[int, ...], float]]:
        inputs = self.netlist.inputs
        states = []
        for number, vector in enumerate(function.vectors(len(inputs))):
            states.append({"number": number, "levels": list(zip(inputs, vector)), "vector": vector})
        deck = Deck(
            name=f"logic {self.name} {self.corner.name}",
            text=render(
                "logic.sp", title=f"logic {self.name} {self.corner.name}", states=states, probe=self.probe, **self.deck_values()
            ),
            required=[f"s{s['number']}/{pin}{end}" for s in states for pin in self.netlist.outputs for end in ("", "/pulled", "/pushed")]
            + [f"s{s['number']}/idd" for s in states],
        )
        if self.progress:
            self.progress.plan(1)
        values = self._run(deck, "logic", len(states)).values
        self.runs += len(states)
        tables: dict[str, function.TruthTable] = {pin: {} for pin in self.netlist.outputs}
        supply: dict[tuple[int, ...], float] = {}
        vdd = self.corner.vdd
        for state in states:
            for pin in self.netlist.outputs:
                level = values[f"s{state['number']}/{pin}"]
                if level < 0.1 * vdd:
                    tables[pin][state["vector"]] = 0
                elif level > 0.9 * vdd:
                    tables[pin][state["vector"]] = 1
                else:
                    raise CharacterisationError(
                        f"{self.name}: output {pin} sits at {level:.3f} V in state {state['levels']}"
                    )
                resistance = (values[f"s{state['number']}/{pin}/pushed"] - values[f"s{state['number']}/{pin}/pulled"]) / (2 * self.probe)
                if not resistance > 0:
                    raise CharacterisationError(f"{self.name}: output {pin} has no positive resistance in state {state['levels']}")
                self.output_ohms = max(self.output_ohms, resistance)
            supply[state["vector"]] = values[f"s{state['number']}/idd"] * vdd
            if not supply[state["vector"]] >= 0:
                raise CharacterisationError(f"{self.name}: supply current is negative in state {state['levels']}")
        return tables, supply

    def sim_arcs(self, tables: dict[str, function.TruthTable]) -> list[SimArc]:
        arcs = []
        for output in self.netlist.outputs:
            for pin in self.netlist.inputs:
                for item in function.sensitisations(self.netlist.inputs, tables[output], pin):
                    for in_edge in ("rise", "fall"):
                        rising = in_edge == "rise"
                        out_rising = rising == (item.sense == "positive_unate")
                        arcs.append(
                            SimArc(
                                name=f"a{len(arcs)}",
                                pin=pin,
                                output=output,
                                side=item.side,
                                in_edge=in_edge,
                                out_edge="rise" if out_rising else "fall",
                            )
                        )
        if not arcs:
            raise CharacterisationError(f"{self.name}: no input switches any output")
        return arcs

    def _arc_values(self, arc: SimArc, points) -> dict:
        header, vdd = self.header, self.corner.vdd
        rising_in = arc.in_edge == "rise"
        edge = arc.out_edge
        side = function.when(arc.side) or "no side inputs"
        return dict(
            name=arc.name,
            label=f"{arc.pin} {arc.in_edge} -> {arc.output} {arc.out_edge}, {side}",
            pin=arc.pin,
            output=arc.output,
            side=arc.side,
            v1=0.0 if rising_in else vdd,
            v2=vdd if rising_in else 0.0,
            in_edge=arc.in_edge,
            out_edge=arc.out_edge,
            vin=vdd * (header.input_threshold_pct_rise if rising_in else header.input_threshold_pct_fall) / 100,
            vout=vdd * getattr(header, f"output_threshold_pct_{edge}") / 100,
            vlow=vdd * getattr(header, f"slew_lower_threshold_pct_{edge}") / 100,
            vhigh=vdd * getattr(header, f"slew_upper_threshold_pct_{edge}") / 100,
            points=points,
        )

    def arcs_deck(self, points: list[tuple[SimArc, float, float]], title: str) -> Deck:
        """One transient per (arc, slew, load), in library units, each named arc/k."""
        full_swing = self.header.driver_waveform.ramp_span()
        settle_ohms = self.settle_factor * self.output_ohms
        blocks: list[tuple[SimArc, list[dict]]] = []
        required = []
        for number, (arc, slew, load) in enumerate(points):
            if not blocks or blocks[-1][0] != arc:
                blocks.append((arc, []))
            full = slew * self.time * full_swing
            tstop = self.t_start + 2 * full + self.settle + load * self.load * settle_ohms
            name = f"{arc.name}/{number}"
            blocks[-1][1].append(
                dict(name=name, slew=slew, load=load, full=full, farads=load * self.load, tstop=tstop, tstep=tstop / self.steps)
            )
            required += [f"{name}/{quantity}" for quantity in QUANTITIES]
        text = render(
            "arcs.sp",
            title=f"arcs {self.name} {self.corner.name} {title}",
            arcs=[self._arc_values(arc, entries) for arc, entries in blocks],
            t_start=self.t_start,
            **self.deck_values(),
        )
        return Deck(name=f"arcs {self.name} {self.corner.name} {title}", text=text, required=required)

    def _figures(self, arc: SimArc, measured: dict[str, float], where: str, load: float, supply) -> dict[str, float]:
        vdd = self.corner.vdd
        target = vdd if arc.out_edge == "rise" else 0.0
        if not abs(measured["vend"] - target) <= self.limits.settled_fraction * vdd:
            raise CharacterisationError(
                f"{self.name}: {arc.output} has not settled at the end of {where} ({measured['vend']:.4f} V)"
            )
        final = dict(arc.side)
        final[arc.pin] = 1 if arc.in_edge == "rise" else 0
        final_vector = tuple(final[name] for name in self.netlist.inputs)
        supplied = -measured["qdd"] * vdd
        leaked = supply[final_vector] * measured["tstop"]
        charged = load * self.load * vdd**2 if arc.out_edge == "rise" else 0.0
        return {
            "delay": (measured["tout"] - measured["tin"]) / self.time,
            "transition": abs(measured["thigh"] - measured["tlow"]) / self.header.slew_derate_from_library / self.time,
            "energy": (supplied - leaked - charged) / self.energy,
            "capacitance": abs(measured["qin"]) / vdd / self.load,
        }

    def sessions_of(self, points: list) -> list[list]:
        """The round's points in contiguous pieces of near-equal size."""
        count = max(1, len(points) * self.netlist.devices // self.session_work)
        count = min(count, len(points))
        size, extra = divmod(len(points), count)
        pieces, start = [], 0
        for number in range(count):
            end = start + size + (number < extra)
            pieces.append(points[start:end])
            start = end
        return pieces

    def simulate(self, arcs: list[SimArc], points: list[tuple[float, float]], number: int,
                 what: str = "") -> tuple[int, int]:
        """Measure every (arc, point) not measured in an earlier round; the new and the reused counts."""
        wanted = [(arc, slew, load) for arc in arcs for slew, load in points if (arc.name, slew, load) not in self.measured]
        reused = len(arcs) * len(points) - len(wanted)
        if not wanted:
            return 0, reused
        pieces = self.sessions_of(wanted)
        if self.progress:
            self.progress.plan(len(pieces))

        def run(item):
            part, piece = item
            title = f"round {number}{what}" + (f", part {part} of {len(pieces)}" if len(pieces) > 1 else "")
            values = self._run(self.arcs_deck(piece, title), f"arcs {title}", len(piece)).values
            for index, (arc, slew, load) in enumerate(piece):
                name = f"{arc.name}/{index}"
                self.measured[(arc.name, slew, load)] = {quantity: values[f"{name}/{quantity}"] for quantity in QUANTITIES}

        with ThreadPoolExecutor(max_workers=len(pieces)) as pool:
            list(pool.map(run, enumerate(pieces, start=1)))
        self.runs += len(wanted)
        return len(wanted), reused

    def characterise(self) -> CellResult:
        tables, supply = self.logic()
        arcs = self.sim_arcs(tables)
        slews, loads = self.kit.index_grid(self.corner.name, self.name)
        reference = (slews[len(slews) // 2], loads[len(loads) // 2])
        limit_abs = self.limits.arc_seconds / self.time
        energy_abs = self.limits.power_joules / self.energy
        history: list[str] = []

        for number in range(1, self.limits.rounds + 1):
            grid = [(slew, load) for slew in slews for load in loads]
            mids = [(slew, load) for slew in midpoints(slews) for load in midpoints(loads)]
            edges = cell_edges(slews, loads)
            halves = [edge.point(slews, loads, 0.5) for edge in edges]
            runs, reused = self.simulate(arcs, grid + mids + halves, number)

            grid_tables, mid_values, capacitance = self._collect(arcs, slews, loads, supply, reference)
            misses = {}
            for label, table in grid_tables.items():
                if label.endswith("energy"):
                    found = off_grid_misses(table, mid_values[label], self.limits.power_pct, energy_abs)
                else:
                    found = off_grid_misses(table, mid_values[label], self.limits.arc_pct, limit_abs)
                if found:
                    misses[label] = found
            timing = {label: table for label, table in grid_tables.items() if not label.endswith("energy")}

            # quarter points of the delay and transition cells that curvature screens, less those split already
            split = {(miss.i, miss.j) for found in misses.values() for miss in found}
            screened = sorted({(i, j) for table in timing.values()
                               for i, j, _ in screened_cells(table, self.limits.arc_pct, limit_abs)} - split)
            quarters = quarter_points(slews, loads, screened) if screened else []

            # each edge from its midpoint toward where its error peaks
            at_halves = self._values_at(arcs, halves, supply)
            along = {(label, edge): {0.5: at_halves[label][point]}
                     for label in timing for edge, point in zip(edges, halves)}
            for (label, edge), found in along.items():
                _join(misses, label, edge_misses(timing[label], edge, found, self.limits.arc_pct, limit_abs))
            searched = set()
            for step in range(1, self.limits.edge_steps + 1):
                wanted = {}
                for (label, edge), found in along.items():
                    if not _split(edge, misses) and (fractions := edge_next(timing[label], edge, found,
                                                                             self.limits.arc_pct, limit_abs)):
                        wanted[(label, edge)] = fractions
                points = {edge.point(slews, loads, t) for (_, edge), fractions in wanted.items() for t in fractions}
                if step == 1:
                    points |= set(quarters)
                if not points:
                    break
                new, old = self.simulate(arcs, sorted(points), number,
                                         " quarter points" if step == 1 else f" edge step {step}")
                runs, reused = runs + new, reused + old
                values = self._values_at(arcs, sorted(points), supply)
                for (label, edge), fractions in wanted.items():
                    for t in fractions:
                        along[(label, edge)][t] = values[label][edge.point(slews, loads, t)]
                searched |= {edge for _, edge in wanted}
                if step == 1:
                    for label, table in timing.items():
                        _join(misses, label, point_misses(table, {point: values[label][point] for point in quarters},
                                                          self.limits.arc_pct, limit_abs))
                for label, edge in wanted:
                    _join(misses, label, edge_misses(timing[label], edge, along[(label, edge)], self.limits.arc_pct,
                                                     limit_abs))

            history.append(_round_note(number, slews, loads, misses, runs, reused, len(screened), len(searched)))
            if not misses:
                break
            if number < self.limits.rounds:
                every = [miss for found in misses.values() for miss in found]
                slews, loads = (tuple(index) for index in refine(slews, loads, every))

        cell = None if misses else self._cell(tables, supply, grid_tables, capacitance, slews, loads, reference)
        return CellResult(
            cell=cell,
            misses=misses,
            rounds=number,
            grid=(tuple(slews), tuple(loads)),
            sessions=self.sessions,
            runs=self.runs,
            cpu_seconds=self.cpu_seconds,
            points=len(slews) * len(loads),
            history=history,
        )

    def _collect(self, arcs, slews, loads, supply, reference):
        """The grid's tables, the midpoints' values by interval, and each input's capacitance at the reference."""
        mids = (midpoints(slews), midpoints(loads))
        grid = self._values_at(arcs, [(slew, load) for slew in slews for load in loads], supply)
        at_mids = self._values_at(arcs, [(slew, load) for slew in mids[0] for load in mids[1]], supply)
        mid = {label: {(i, j): entry[(slew, load)] for i, slew in enumerate(mids[0]) for j, load in enumerate(mids[1])}
               for label, entry in at_mids.items()}
        tables = {label: Table(tuple(slews), tuple(loads),
                               tuple(tuple(entry[(slew, load)] for load in loads) for slew in slews))
                  for label, entry in grid.items()}
        capacitance: dict[tuple[str, str], float] = {}
        for arc in arcs:
            figures = self._figures(arc, self.measured[(arc.name, *reference)], f"{arc.name} at {reference}",
                                    reference[1], supply)
            key = (arc.pin, arc.in_edge)
            capacitance[key] = max(capacitance.get(key, 0.0), figures["capacitance"])
        return tables, mid, capacitance

    def _values_at(self, arcs, points, supply) -> dict[str, dict[tuple[float, float], float]]:
        """Each table's value at each point: its largest over the side states."""
        found: dict[str, dict[tuple[float, float], float]] = {}
        for arc in arcs:
            base = "/".join(arc.key)
            for slew, load in points:
                figures = self._figures(arc, self.measured[(arc.name, slew, load)], f"{arc.name} at ({slew:g}, {load:g})",
                                        load, supply)
                for quantity in ("delay", "transition", "energy"):
                    entry = found.setdefault(f"{base}/{quantity}", {})
                    # each table's own largest
                    entry[(slew, load)] = max(entry.get((slew, load), figures[quantity]), figures[quantity])
        return found

    def _cell(self, tables, supply, grid_tables, capacitance, slews, loads, reference) -> Cell:
        inputs = self.netlist.inputs
        pins = []
        for pin in inputs:
            rise = capacitance[(pin, "rise")]
            fall = capacitance[(pin, "fall")]
            pins.append(
                Pin(
                    name=pin,
                    direction="input",
                    capacitance=(rise + fall) / 2,
                    rise_capacitance=rise,
                    fall_capacitance=fall,
                    max_transition=slews[-1],
                )
            )
        for output in self.netlist.outputs:
            entry = Pin(
                name=output,
                direction="output",
                function=function.sum_of_products(inputs, tables[output]),
                max_capacitance=loads[-1],
            )
            for pin in inputs:
                found = function.sensitisations(inputs, tables[output], pin)
                if not found:
                    continue
                base = f"{pin}/{output}"
                entry.timing.append(
                    TimingArc(
                        related_pin=pin,
                        timing_sense=function.arc_sense(found),
                        cell_rise=grid_tables[f"{base}/rise/delay"],
                        cell_fall=grid_tables[f"{base}/fall/delay"],
                        rise_transition=grid_tables[f"{base}/rise/transition"],
                        fall_transition=grid_tables[f"{base}/fall/transition"],
                    )
                )
                entry.internal_power.append(
                    InternalPower(
                        related_pin=pin,
                        rise_power=grid_tables[f"{base}/rise/energy"],
                        fall_power=grid_tables[f"{base}/fall/energy"],
                    )
                )
            pins.append(entry)
        leakage = []
        for vector, watts in supply.items():
            leakage.append(Leakage(when=function.when(zip(inputs, vector)), value=watts / self.leakage_unit))
        return Cell(
            name=self.name,
            area=self.kit.area(self.name),
            pg_pins=self.netlist.pg_pins,
            pins=pins,
            leakage=leakage,
            reference=reference,
        )
