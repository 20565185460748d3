"""Pin capacitance and leakage of a written library against a second simulation of another kind."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..spice import Deck, Runner, render
from . import function
from .characterise import CellCharacteriser

# Both sides integrate the same charge between the same two static states,
# so they agree to a fraction of a percent; 2% still catches a swapped edge
LIMIT_PCT = 2.0


class SecondSimulationError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    figure: str
    liberty: float
    second: float
    limit_pct: float

    @property
    def error_pct(self) -> float:
        if self.second == 0:
            return math.inf
        return 100 * abs(self.liberty - self.second) / abs(self.second)

    @property
    def passed(self) -> bool:
        return self.error_pct <= self.limit_pct


def compare(liberty: dict[str, float], second: dict[str, float], limit_pct: float = LIMIT_PCT) -> list[Comparison]:
    """One comparison per figure, worst first; a figure missing on either side fails."""
    missing = sorted(set(liberty) ^ set(second))
    if missing:
        raise SecondSimulationError(f"figures on one side only: {', '.join(missing)}")
    if not liberty:
        raise SecondSimulationError("no figure to compare")
    for side in (liberty, second):
        for name, value in side.items():
            if not math.isfinite(value):
                raise SecondSimulationError(f"{name} is not finite")
    found = [Comparison(name, liberty[name], second[name], limit_pct) for name in sorted(liberty)]
    return sorted(found, key=lambda item: item.error_pct, reverse=True)


def liberty_figures(path: Path, cells: list[str]) -> dict[str, float]:
    """Pin rise and fall capacitance and per-state leakage, in library units."""
    try:
        library = parse_liberty(Path(path).read_text())
    except FileNotFoundError:
        raise SecondSimulationError(f"{path}: Liberty file not found") from None
    except Exception as error:
        raise SecondSimulationError(f"{path}: does not parse: {error}") from None
    figures = {}
    for name in cells:
        group = next((cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == name), None)
        if group is None:
            raise SecondSimulationError(f"{path}: no cell {name}")
        for pin in group.get_groups("pin"):
            if str(pin["direction"]).strip('"') != "input":
                continue
            pin_name = str(pin.args[0]).strip('"')
            for edge in ("rise", "fall"):
                value = pin[f"{edge}_capacitance"]
                if value is None:
                    raise SecondSimulationError(f"{path}: {name} pin {pin_name} has no {edge}_capacitance")
                figures[f"{name}/{pin_name}/{edge}_capacitance"] = float(value)
        for state in group.get_groups("leakage_power"):
            when = str(state["when"]).strip('"')
            figures[f"{name}/leakage/{when}"] = float(state["value"])
    return figures


class SecondSimulation:
    # The library's figures come from input ramps and operating points. Here
    # the pin charges through a resistor instead, and leakage is the mean
    # supply current of a long transient.
    # 100 kOhm into a 10 fF pin settles 40 time constants before tstop
    drive_ohms = 100e3
    t_start = 100e-12
    tstop = 40e-9
    tstep = 4e-12
    hold = 20e-9
    hold_step = 20e-12

    def __init__(self, runner: Runner):
        self.runner = runner

    def figures(self, characteriser: CellCharacteriser, truth: dict[str, function.TruthTable], reference_load: float) -> dict[str, float]:
        """The cell's figures, keyed like liberty_figures, from the characteriser's own arcs and deck values."""
        name = characteriser.name
        corner = characteriser.corner
        inputs = characteriser.netlist.inputs
        vdd = corner.vdd

        charges = []
        for arc in characteriser.sim_arcs(truth):
            rising = arc.in_edge == "rise"
            charges.append(
                {
                    "name": f"q{len(charges)}",
                    "figure": f"{name}/{arc.pin}/{arc.in_edge}_capacitance",
                    "pin": arc.pin,
                    "side": arc.side,
                    "v1": 0.0 if rising else vdd,
                    "v2": vdd if rising else 0.0,
                }
            )
        leakage = []
        for vector in function.vectors(len(inputs)):
            levels = list(zip(inputs, vector))
            leakage.append({"name": f"l{len(leakage)}", "figure": f"{name}/leakage/{function.when(levels)}", "levels": levels})

        text = render(
            "second.sp",
            title=f"second simulation {name} {corner.name}",
            load=reference_load * characteriser.load,
            drive_ohms=self.drive_ohms,
            t_start=self.t_start,
            tstop=self.tstop,
            tstep=self.tstep,
            hold=self.hold,
            hold_step=self.hold_step,
            charges=charges,
            leakage=leakage,
            **characteriser.deck_values(),
        )
        deck = Deck(name=f"second {name} {corner.name}", text=text, required=[item["name"] for item in charges + leakage])
        values = self.runner.run(deck, fresh=True).values

        figures: dict[str, float] = {}
        for item in charges:
            value = abs(values[item["name"]]) / vdd / characteriser.load
            figures[item["figure"]] = max(figures.get(item["figure"], 0.0), value)
        for item in leakage:
            figures[item["figure"]] = -values[item["name"]] * vdd / characteriser.leakage_unit
        return figures
