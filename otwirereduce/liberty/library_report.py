"""reports/library.md: the whole library of make libraries, per corner and cell.

It joins three things that the run leaves behind: each corner's summary.json from the
characteriser, signoff's report.json of signoff/library.toml with its reference tables,
and the last line of signoff's output, its verdict.
"""

from __future__ import annotations

import csv
import json
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from ..report import table_points


class LibraryReportError(Exception):
    pass


@dataclass(frozen=True)
class ArcError:
    """One of signoff's delay or slew items: our table against the slowest side state in ngspice."""

    name: str
    table_ps: float
    ngspice_ps: float
    between: bool

    @property
    def pct(self) -> float:
        # a delay can be negative: a slow input into a fast cell
        return abs(self.table_ps - self.ngspice_ps) / abs(self.ngspice_ps) * 100.0


def _read_json(path: Path, what: str) -> dict:
    try:
        found = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LibraryReportError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise LibraryReportError(f"{path}: not a {what} ({error})") from None
    if not isinstance(found, dict):
        raise LibraryReportError(f"{path}: not a {what}")
    return found


def verdict(log: Path) -> str:
    """signoff's last line, which alone says whether the run is signed off."""
    try:
        lines = [line.strip() for line in Path(log).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise LibraryReportError(f"{log}: cannot read signoff's output ({error.strerror})") from None
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise LibraryReportError(f"{log}: the last line is not signoff's verdict")
    return lines[-1]


def arc_errors(report: dict) -> dict[tuple[str, str], list[ArcError]]:
    """signoff's delay and slew items of each (cell, corner)."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise LibraryReportError("signoff's report has no arcs items") from None
    found: dict[tuple[str, str], list[ArcError]] = {}
    for item in items:
        parts = str(item.get("name", "")).split("/")
        if len(parts) < 3 or parts[2] not in ("delay", "slew"):
            continue
        try:
            table = float(item["table_ps"])
            slowest = max(float(value) for value in item["ngspice_ps"])
        except (KeyError, TypeError, ValueError):
            raise LibraryReportError(f"signoff's item {item.get('name')} has no table_ps and ngspice_ps") from None
        if not (math.isfinite(table) and math.isfinite(slowest) and slowest != 0.0):
            raise LibraryReportError(f"signoff's item {item['name']}: {table} ps against {slowest} ps")
        found.setdefault((parts[0], parts[1]), []).append(ArcError(item["name"], table, slowest, parts[-1] == "between"))
    if not found:
        raise LibraryReportError("signoff's report has no delay or slew item")
    return found


# signoff's reference table rounds its entries, so a median taken from it moves a little
MEDIAN_AGREEMENT_PCT = 0.01


def kit_medians(path: Path) -> dict[str, float]:
    """Median of |ours - kit's| / |kit's| over each cell's entries of signoff's reference table, in %.

    The median over every entry is under the key "", for comparison with signoff's own figure.
    """
    errors: dict[str, list[float]] = {}
    try:
        with open(path, newline="") as stream:
            for line, row in enumerate(csv.DictReader(stream), start=2):
                try:
                    own, kit = float(row["own_ps"]), float(row["kit_ps"])
                except (KeyError, TypeError, ValueError):
                    raise LibraryReportError(f"{path}:{line}: no own_ps and kit_ps") from None
                if not (math.isfinite(own) and math.isfinite(kit) and kit != 0.0):
                    raise LibraryReportError(f"{path}:{line}: own {own} ps against kit {kit} ps")
                errors.setdefault(row["cell"], []).append(abs(own - kit) / abs(kit) * 100.0)
    except FileNotFoundError:
        raise LibraryReportError(f"{path}: reference table not found") from None
    if not errors:
        raise LibraryReportError(f"{path}: no entry")
    medians = {cell: statistics.median(values) for cell, values in errors.items()}
    medians[""] = statistics.median([value for values in errors.values() for value in values])
    return medians


def worst(errors: list[ArcError], between: bool) -> ArcError | None:
    chosen = [error for error in errors if error.between == between]
    return max(chosen, key=lambda error: error.pct) if chosen else None


def _worst_text(found: ArcError | None) -> str:
    return "" if found is None else f"{found.pct:.2f}"


@dataclass(frozen=True)
class Baseline:
    """An earlier reports/library.md: its commit, and each cell's CPU seconds and grid by corner."""

    commit: str
    cells: dict[str, dict[str, tuple[float, tuple[int, int]]]]


_ROW = re.compile(r"^\| (\S+) \| (?:yes|no) \|.*\| (\d+) x (\d+) \| \d+ \| \d+ \| ([\d.]+) \|")


def read_baseline(path: Path) -> Baseline:
    """The commit and per-cell CPU seconds and grid of an earlier library report; a report without them fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibraryReportError(f"{path}: cannot read the earlier library report ({error.strerror})") from None
    made = re.search(r"^Made by `make libraries` at commit (\w+)", text, flags=re.M)
    if made is None:
        raise LibraryReportError(f"{path}: no line 'Made by `make libraries` at commit'")
    cells: dict[str, dict[str, tuple[float, tuple[int, int]]]] = {}
    corner = None
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("## "):
            corner = line[3:].strip()
            cells[corner] = {}
        elif line.startswith("| sky130"):
            found = _ROW.match(line)
            if found is None or corner is None:
                raise LibraryReportError(f"{path}:{number}: not a cell row under a corner: {line}")
            name, rows, columns, cpu = found.groups()
            cells[corner][name] = (float(cpu), (int(rows), int(columns)))
    if not any(cells.values()):
        raise LibraryReportError(f"{path}: no cell row")
    return Baseline(made.group(1), cells)


def _per_point(cells: dict) -> float:
    """CPU seconds over the table points of every written arc of the cells given."""
    points = sum(table_points(cell["arcs"], cell["grid"]) for cell in cells.values())
    return sum(cell["cpu_seconds"] for cell in cells.values()) / points


def library_report(corners: list[str], out: Path, signoff_folder: Path, log: Path, made_at: str,
                   baseline: Baseline | None = None) -> str:
    report = _read_json(signoff_folder / "report.json", "signoff report")
    last = verdict(log)
    errors = arc_errors(report)
    figures = report.get("figures", {})
    lines = [
        "# The combinational library at three corners",
        "",
        f"Made by `make libraries` at commit {made_at}: `otwirereduce liberty` at each corner, then "
        "`signoff run signoff/library.toml`, whose last line was:",
        "",
        f"    {last}",
        "",
        "Per corner and cell: signoff's delay and slew items (arcs judged), the median error of our tables against "
        "the kit's (kit median, from signoff's reference table), the worst of signoff's items on the grid and between "
        "grid points against the slowest side state in ngspice, and the characteriser's grid, rounds, sessions and "
        "CPU time, with the CPU seconds per point of the four timing tables of every arc"
        + (f", and those of the run at {baseline.commit} on its own grid (from its `reports/library.md`), with the "
           "same arcs" if baseline else "")
        + ". The committed files are `lib/library/CORNER/otwirereduce.lib`.",
    ]
    for corner in corners:
        summary = _read_json(out / corner / "summary.json", "summary")
        medians = kit_medians(signoff_folder / "models" / f"reference.{corner}.csv")
        figure = figures.get(f"kit_median_error_{corner}_plain_pct")
        if not isinstance(figure, (int, float)):
            raise LibraryReportError(f"signoff's report has no kit median for {corner}")
        overall = medians[""]
        if abs(overall - figure) > MEDIAN_AGREEMENT_PCT:
            raise LibraryReportError(f"{corner}: the median of signoff's reference table is {overall:.4f}%, "
                                     f"but signoff's figure is {figure:.4f}%")
        cells = summary.get("cells", {})
        earlier = _earlier(baseline, corner, cells) if baseline else {}
        against = ""
        if baseline:
            then = _per_point({name: dict(cells[name], cpu_seconds=cpu, grid=grid)
                               for name, (cpu, grid) in earlier.items()})
            now = _per_point(cells)
            against = (f" CPU seconds per table point over the corner: {now:.4f}, against {then:.4f} at "
                       f"{baseline.commit} ({now / then:.2f} times).")
        lines += [
            "",
            f"## {corner}",
            "",
            f"Made by `{summary.get('command')}` at commit {summary.get('commit')}. "
            f"signoff's kit median over the corner: {figure:.2f}% (the median of its reference table, taken here "
            f"again: {overall:.2f}%).{against}",
            "",
            "| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | "
            "sessions | CPU s | CPU s a table point |" + (f" at {baseline.commit} |" if baseline else ""),
            "|---|---|---|---|---|---|---|---|---|---|---|" + ("---|" if baseline else ""),
        ]
        for name, cell in cells.items():
            found = errors.get((name, corner), [])
            if cell["written"] and not found:
                raise LibraryReportError(f"signoff judged no arc of {name} at {corner}")
            median = medians.get(name)
            lines.append(
                f"| {name} | {'yes' if cell['written'] else 'no'} | {len(found)} | "
                f"{'' if median is None else f'{median:.2f}'} | {_worst_text(worst(found, False))} | "
                f"{_worst_text(worst(found, True))} | {cell['grid'][0]} x {cell['grid'][1]} | {cell['rounds']} | "
                f"{cell['sessions']} | {cell['cpu_seconds']:.0f} | {_per_point({name: cell}):.4f} |"
                + (f" {_per_point({name: dict(cell, cpu_seconds=earlier[name][0], grid=earlier[name][1])}):.4f} |"
                   if baseline else "")
            )
    return "\n".join(lines) + "\n"


def _earlier(baseline: Baseline, corner: str, cells: dict) -> dict[str, tuple[float, tuple[int, int]]]:
    found = baseline.cells.get(corner)
    if not found:
        raise LibraryReportError(f"the report of {baseline.commit} has no corner {corner}")
    missing = sorted(set(cells) - set(found))
    if missing:
        raise LibraryReportError(f"the report of {baseline.commit} has no {missing[0]} at {corner}")
    return {name: found[name] for name in cells}
