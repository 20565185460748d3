"""The playback study: which classes of shielding each method may write, decided over wires, drivers and temperatures."""

from __future__ import annotations

import statistics
from collections.abc import Callable, Sequence
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..kit import Kit
from ..spice import Runner
from .cells import CellLibrary, DriveArc, LoadRangeError
from .drives import measured_arc
from .classes import CLASSES, EDGES
from .judge import RECEIVER_ERROR, Played, play_points
from .playback import Error, worst
from .wires import WirePoint, fit_metals

DRIVERS = ("inv_2", "buf_8", "nand2_1", "nand3_1", "o21ai_2", "clkbuf_4")
# near and far receivers, swapped on every other length
RECEIVERS = (("inv_2", "A"), ("nand3_1", "A"))
WIDTH_SCALES = (1.0, 2.0, 7.0)
LENGTHS = (50.0, 100.0, 200.0, 400.0, 800.0, 1600.0, 3200.0, 5000.0)
TEMPS = (-40.0, 27.0, 125.0)
SLEWS = (50e-12, 300e-12)
METHODS = ("pi", "d2m")


@dataclass
class StudyResult:
    corner: str
    played: list[Played] = field(default_factory=list)
    not_classed: list[str] = field(default_factory=list)
    sessions: int = 0
    cpu_seconds: float = 0.0
    circuits: int = 0

    @property
    def drivers(self) -> list[str]:
        return sorted({entry.point.driver.cell for entry in self.played})

    def of(self, method: str, name: str, driver: str | None = None) -> list[Played]:
        return [entry for entry in self.played if entry.shielding.name == name and entry.errors.get(method)
                and driver in (None, entry.point.driver.cell)]

    def passes(self, method: str, name: str, driver: str) -> bool:
        """Written only where the class has points with the driver and every one of them passes."""
        points = self.of(method, name, driver)
        return bool(points) and all(worst(entry.errors[method]).share <= 1.0 for entry in points)

    def written(self) -> dict[str, dict[str, tuple[str, ...]]]:
        return {method: {driver: tuple(name for name in CLASSES if self.passes(method, name, driver))
                         for driver in self.drivers} for method in METHODS}

    def refused(self) -> dict[tuple[str, str, str], str]:
        """The worst point of each refused class with points, by method, driver and class."""
        found = {}
        for method in METHODS:
            for driver in self.drivers:
                for name in CLASSES:
                    points = self.of(method, name, driver)
                    if points and not self.passes(method, name, driver):
                        failing = sum(1 for entry in points if worst(entry.errors[method]).share > 1.0)
                        error = worst([error for entry in points for error in entry.errors[method]])
                        found[(method, driver, name)] = (f"{failing} of {len(points)} points fail, worst "
                                                         f"{error.describe()}")
        return found


def study_points(kit: Kit, cells: CellLibrary, fits, arc: DriveArc, temp: float, layer: str) -> tuple[list[WirePoint], list[str]]:
    for slew in SLEWS:
        arc.check_slew(slew)
    first, second = (cells.receiver(kit.cell_name(cell), pin) for cell, pin in RECEIVERS)
    metal = kit.metal(layer)
    points, not_classed = [], []
    for scale in WIDTH_SCALES:
        width = round(scale * metal.min_width, 9)
        for k, length in enumerate(LENGTHS):
            near, far = (first, second) if k % 2 == 0 else (second, first)
            name = f"w{len(points) + len(not_classed)}"
            for slew in SLEWS:
                point = WirePoint(name, metal, fits[layer], width, length, temp, slew, arc, near, far)
                try:
                    point.shielding()
                except LoadRangeError as error:
                    not_classed.append(f"{point.label}: {error}")
                    continue
                points.append(point)
    return points, not_classed


def run_study(kit: Kit, corner: str, liberties: Sequence[Path], receivers, runner: Runner, folder: Path,
              progress: Callable[[str], None]) -> StudyResult:
    """Every driver at every wire temperature, the cells at the corner's, as the bench runs them."""
    cells = CellLibrary(liberties)
    model = kit.model_line(kit.corner(corner))
    header = kit.header(corner)
    vdd, cell_temp = kit.corner(corner).vdd, kit.corner(corner).temp
    fits = fit_metals(kit, kit.metals, model, runner, f"playback study fits {corner}")
    # Rd from each driver's own tables, measured as the playback bench does
    with runner.executor() as pool:
        arcs = dict(zip(DRIVERS, pool.map(
            lambda driver: measured_arc(kit, corner, cells.drive_arc(kit.cell_name(driver)), SLEWS, runner), DRIVERS)))
    plans = []
    result = StudyResult(corner)
    for driver in DRIVERS:
        for temp in TEMPS:
            points = []
            for layer in kit.metals:
                found, skipped = study_points(kit, cells, fits, arcs[driver], temp, layer)
                result.not_classed += skipped
                points += [replace(point, name=f"{layer}_{point.name}") for point in found]
            if points:
                plans.append((driver, temp, points))

    def session(plan):
        driver, temp, points = plan
        title = f"study {driver} {temp:g}C".replace("-", "m")
        found = play_points(kit, header, model, vdd, cell_temp, points, METHODS, receivers,
                            Path(folder) / title.replace(" ", "_"), runner, title, transistor_receivers=True)
        progress(f"{title}: {found.circuits} circuits in {found.sessions} sessions, {found.cpu_seconds:.0f} CPU s")
        return found

    with runner.executor() as pool:
        for found in pool.map(session, plans):
            result.played += found.played
            result.sessions += found.sessions
            result.cpu_seconds += found.cpu_seconds
            result.circuits += found.circuits
    return result


# Report

def points_table(result: StudyResult, path: Path) -> Path:
    """Every point's class and worst share by method, for reading beside the report."""
    import csv

    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["point", "driver", "slew_ps", "class", "ratio", *(f"{method}_worst" for method in
                                                                             (*METHODS, RECEIVER_ERROR)), "pi_where"])
        for entry in result.played:
            shares = [f"{worst(entry.errors[method]).share:.4g}" if entry.errors.get(method) else ""
                      for method in (*METHODS, RECEIVER_ERROR)]
            where = worst(entry.errors["pi"]) if entry.errors.get("pi") else None
            writer.writerow([entry.point.label, entry.point.driver.cell, f"{entry.point.slew * 1e12:g}",
                             entry.shielding.name, f"{entry.shielding.highest:.4g}", *shares,
                             "" if where is None else f"{where.place} {where.quantity} {where.edge}"])
    return path


def _place_worst(errors: list[Error], place: str, quantity: str) -> str:
    chosen = [error for error in errors if error.place.startswith(place) and error.quantity == quantity]
    return f"{worst(chosen).share:.3g}" if chosen else ""


def _edge(name: str) -> str:
    index = CLASSES.index(name)
    low = 0 if index == 0 else EDGES[index - 1]
    return f"{low:g} and above" if index == len(EDGES) else f"{low:g} to {EDGES[index]:g}"


def histogram(result: StudyResult, path: Path) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(CLASSES), figsize=(13, 3.4), sharey=True)
    bins = [0, 0.25, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 12]
    for axis, name in zip(axes, CLASSES):
        for method in METHODS:
            shares = [min(worst(entry.errors[method]).share, bins[-1]) for entry in result.of(method, name)]
            axis.hist(shares, bins=bins, histtype="step", label=method, linewidth=1.5)
        axis.axvline(1.0, color="black", linestyle=":", linewidth=1)
        axis.set_title(f"class {name}, R1/Rd {_edge(name)}")
        axis.set_xlabel("worst share of 5% or 2 ps")
    axes[0].set_ylabel("points")
    axes[0].legend()
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path


def study_report(result: StudyResult, command: str, picture: Path, made_at: str) -> str:
    written = result.written()
    lines = [
        "# Playback of Pi and D2M against the full line",
        "",
        f"Made by `{command}` at commit {made_at}, corner {result.corner}.",
        "",
        "Each wire was written as `wire` gives it (R from the fitted resistor law, C from formula (3.2)), as a "
        "SPEF net of 20 Pi sections with a receiver one section (5%) from the driver and one at the far end. "
        "`reduce` read it back, with each receiver's pin capacitance from the Liberty, and wrote its Pi and D2M "
        "models. The kit driver cell, at the corner's temperature, drove the written subcircuit and, beside it, "
        "the 100-segment line of the kit's resistor model at the wire's temperature, with each receiver as the "
        "pin capacitance that the model carries, so that the figures are the reduction's alone. The 50% time "
        "(from the input's threshold crossing) and the 20-80% slew at the driver pin and both loads were compared "
        "for both input edges. A figure's error is given as its share of 5% or 2 ps, whichever is larger. Each "
        "transient's largest time step was a fiftieth of the driver's output transition at the net's total "
        "capacitance, and wires of like time scale shared a session.",
        "",
        "| swept | values |",
        "|---|---|",
        f"| layers | {', '.join(sorted({entry.point.metal.name for entry in result.played}))} |",
        f"| widths | {', '.join(f'{scale:g}' for scale in WIDTH_SCALES)} times the minimum |",
        f"| lengths (um) | {', '.join(f'{length:g}' for length in LENGTHS)} |",
        f"| temperatures (C) | {', '.join(f'{temp:g}' for temp in TEMPS)} |",
        f"| drivers | {', '.join(DRIVERS)} |",
        f"| receivers | {' and '.join(cell for cell, _ in RECEIVERS)}, swapped between the near and far end on every other length |",
        f"| input slews (ps) | {', '.join(f'{slew * 1e12:g}' for slew in SLEWS)} |",
        "",
        f"{len(result.played)} points were played in {result.sessions} sessions ({result.circuits} circuits, "
        f"{result.cpu_seconds / 60:.0f} CPU minutes). {len(result.not_classed)} wire and slew pairs put a load "
        "beyond the driver's table and were not classed.",
        "",
        "## Classes",
        "",
        "The worst share of each class and driver, at the driver pin and at the loads, 50% time and slew apart. "
        "A class is written for a driver only where every point of that driver passes.",
        "",
        "| method | driver | class | R1/Rd | points | pin 50% | pin slew | loads 50% | loads slew | written |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for method in METHODS:
        for driver in result.drivers:
            for name in CLASSES:
                points = result.of(method, name, driver)
                errors = [error for entry in points for error in entry.errors[method]]
                cells = [_place_worst(errors, place, quantity) for place in ("pin", "load")
                         for quantity in ("delay", "slew")]
                verdict = "yes" if name in written[method][driver] else ("no points" if not points else "refused")
                lines.append(f"| {method} | {driver.rsplit('__', 1)[-1]} | {name} | {_edge(name)} | {len(points)} | "
                             f"{' | '.join(cells)} | {verdict} |")

    lines += ["", f"![worst share per point and class]({picture.name})", "", "## Refused classes", ""]
    refused = result.refused()
    if not refused:
        lines.append("None.")
    for (method, driver, name), text in refused.items():
        lines.append(f"- {method}, {driver.rsplit('__', 1)[-1]}, class {name}: {text}.")

    lines += [
        "",
        "## Receivers as capacitances",
        "",
        "Every reference was played a second time with the kit netlists of the receivers on its loads. The share "
        "below is the line with the pin capacitances against the line with the receiver cells, the error that "
        "taking a receiver as its Liberty capacitance adds on top of the reduction's. It does not decide the class "
        "table. Transistor receivers are judged in the whole path of `sta`.",
        "",
        "| driver | class | points | pi worst | d2m worst | receivers median | receivers worst | where |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for driver in result.drivers:
        for name in CLASSES:
            points = [entry for entry in result.of("pi", name, driver) if entry.errors.get(RECEIVER_ERROR)]
            if not points:
                continue
            shares = [worst(entry.errors[RECEIVER_ERROR]).share for entry in points]
            methods = [f"{max(worst(entry.errors[method]).share for entry in points):.3g}" for method in METHODS]
            found = worst([error for entry in points for error in entry.errors[RECEIVER_ERROR]])
            lines.append(f"| {driver.rsplit('__', 1)[-1]} | {name} | {len(points)} | {' | '.join(methods)} | "
                         f"{statistics.median(shares):.3g} | {max(shares):.3g} | {found.describe()} |")
    if result.not_classed:
        lines += ["", "## Not classed", "", "Wire and slew pairs whose load lies beyond the driver's table:", ""]
        lines += [f"- {label}" for label in result.not_classed[:20]]
        if len(result.not_classed) > 20:
            lines.append(f"- and {len(result.not_classed) - 20} more")
    lines += ["", "## Written", "", "| method | driver | classes |", "|---|---|---|"]
    lines += [f"| {method} | {driver.rsplit('__', 1)[-1]} | {', '.join(names) or 'none'} |"
              for method in METHODS for driver, names in written[method].items()]
    return "\n".join(lines) + "\n"
