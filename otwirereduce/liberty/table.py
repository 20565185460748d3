"""NLDM table lookup and the off-grid accuracy check."""

from __future__ import annotations

import math
from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass, replace

import numpy as np


def _check_index(name: str, index: Sequence[float]) -> tuple[float, ...]:
    values = tuple(float(x) for x in index)
    if len(values) < 2:
        raise ValueError(f"{name} needs at least 2 entries, got {len(values)}")
    if not all(math.isfinite(x) for x in values):
        raise ValueError(f"{name} has a non-finite entry: {values}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"{name} is not strictly increasing: {values}")
    return values


def _interval(index: np.ndarray, x: float) -> tuple[int, float]:
    # Outside the index the end interval is used as is, so t runs past 0..1
    # and the lookup extrapolates linearly like OpenSTA does.
    k = int(np.searchsorted(index, x, side="right")) - 1
    k = min(max(k, 0), len(index) - 2)
    t = (x - index[k]) / (index[k + 1] - index[k])
    return k, float(t)


@dataclass(frozen=True)
class Table:
    """Two-axis NLDM table, row i belongs to index_1[i]."""

    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def __post_init__(self) -> None:
        index_1 = _check_index("index_1", self.index_1)
        index_2 = _check_index("index_2", self.index_2)
        rows = tuple(tuple(float(v) for v in row) for row in self.values)
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            shape = [len(row) for row in rows]
            raise ValueError(
                f"values must be {len(index_1)} rows of {len(index_2)}, got row lengths {shape}"
            )
        if not all(math.isfinite(v) for row in rows for v in row):
            raise ValueError("values has a non-finite entry")

        object.__setattr__(self, "index_1", index_1)
        object.__setattr__(self, "index_2", index_2)
        object.__setattr__(self, "values", rows)

    def at(self, x1: float, x2: float) -> float:
        """Bilinear lookup, extrapolating linearly outside the grid."""
        if not (math.isfinite(x1) and math.isfinite(x2)):
            raise ValueError(f"lookup point ({x1}, {x2}) is not finite")
        grid = np.asarray(self.values)
        i, t = _interval(np.asarray(self.index_1), x1)
        j, u = _interval(np.asarray(self.index_2), x2)
        cell = grid[i : i + 2, j : j + 2]
        weights = np.outer([1.0 - t, t], [1.0 - u, u])
        return float(np.sum(cell * weights))


def midpoints(index: Sequence[float]) -> list[float]:
    values = _check_index("index", index)
    return [(a + b) / 2.0 for a, b in zip(values, values[1:])]


def _along(low: float, high: float, t: float) -> float:
    # Halves and quarters are taken as midpoints of split intervals, bit for bit, so that a later round finds
    # them measured.
    middle = (low + high) / 2.0
    if t == 0.5:
        return middle
    if t == 0.25:
        return (low + middle) / 2.0
    if t == 0.75:
        return (middle + high) / 2.0
    return low + t * (high - low)


@dataclass(frozen=True)
class OffGridMiss:
    """A grid cell whose midpoint, or another point of it, is off the table by more than allowed.

    axis 0 splits both intervals of the cell; a miss on an edge splits only the interval of index 1 or 2
    that the edge runs along.
    """

    i: int
    j: int
    x1: float
    x2: float
    simulated: float
    interpolated: float
    error_pct: float
    allowed: float
    axis: int = 0

    @property
    def error(self) -> float:
        return abs(self.interpolated - self.simulated)

    @property
    def excess(self) -> float:
        """Error over allowed error, above 1 for every miss."""
        if self.allowed == 0.0:
            return math.inf
        return self.error / self.allowed


def off_grid_misses(
    table: Table,
    simulated: Mapping[tuple[int, int], float],
    limit_pct: float = 5.0,
    limit_abs: float = 0.002,
) -> list[OffGridMiss]:
    """Cells whose midpoint misses, worst first.

    simulated[(i, j)] is the simulated value at midpoint i of index_1 and
    midpoint j of index_2. Every midpoint must be present.
    """
    _check_limits(limit_pct, limit_abs)

    mid_1 = midpoints(table.index_1)
    mid_2 = midpoints(table.index_2)
    expected = {(i, j) for i in range(len(mid_1)) for j in range(len(mid_2))}
    missing = sorted(expected - set(simulated))
    if missing:
        raise KeyError(f"no simulated value for midpoints {missing}")
    extra = sorted(set(simulated) - expected, key=repr)
    if extra:
        raise ValueError(f"simulated midpoints {extra} are outside the table")

    misses = []
    for i, j in sorted(expected):
        value = float(simulated[(i, j)])
        if not math.isfinite(value):
            raise ValueError(f"simulated value at midpoint {(i, j)} is {value}")
        if found := _judged(table, i, j, mid_1[i], mid_2[j], value, limit_pct, limit_abs):
            misses.append(found)
    return worst_first(misses)


def _check_limits(limit_pct: float, limit_abs: float) -> None:
    if not (math.isfinite(limit_pct) and limit_pct >= 0.0):
        raise ValueError(f"limit_pct must be finite and not negative, got {limit_pct}")
    if not (math.isfinite(limit_abs) and limit_abs >= 0.0):
        raise ValueError(f"limit_abs must be finite and not negative, got {limit_abs}")


def _judged(table: Table, i: int, j: int, x1: float, x2: float, value: float, limit_pct: float,
            limit_abs: float) -> OffGridMiss | None:
    """The miss of the table at one simulated point, None within 5% or the floor."""
    interpolated = table.at(x1, x2)
    error = abs(interpolated - value)
    allowed = max(limit_pct / 100.0 * abs(value), limit_abs)
    if error <= allowed:
        return None
    error_pct = 100.0 * error / abs(value) if value != 0.0 else math.inf
    return OffGridMiss(i, j, x1, x2, value, interpolated, error_pct, allowed)


def worst_first(misses: list[OffGridMiss]) -> list[OffGridMiss]:
    """Greatest excess first, then by cell."""
    return sorted(misses, key=lambda miss: (-miss.excess, miss.i, miss.j))


def refine(
    index_1: Sequence[float],
    index_2: Sequence[float],
    misses: Iterable[OffGridMiss],
) -> tuple[list[float], list[float]]:
    """Indexes with the failing intervals split at their midpoints, both of a cell's and one of an edge's."""
    index_1 = _check_index("index_1", index_1)
    index_2 = _check_index("index_2", index_2)
    mid_1 = midpoints(index_1)
    mid_2 = midpoints(index_2)

    # We split both intervals of every miss. Guessing the guilty axis would
    # save simulations, but splitting both always converges as cells shrink.
    new_1 = set(index_1)
    new_2 = set(index_2)
    for miss in misses:
        if not (0 <= miss.i < len(mid_1) and 0 <= miss.j < len(mid_2)):
            raise ValueError(f"miss at interval ({miss.i}, {miss.j}) is outside the indexes")
        if miss.axis not in (0, 1, 2):
            raise ValueError(f"miss at interval ({miss.i}, {miss.j}) has axis {miss.axis}")
        if miss.axis != 2:
            new_1.add(mid_1[miss.i])
        if miss.axis != 1:
            new_2.add(mid_2[miss.j])

    return sorted(new_1), sorted(new_2)


# Screened cells: a midpoint alone does not bound the error where the function bends inside its cell,
# so a cell whose neighbouring curvature allows more than the limit is also checked at its quarter points.

QUARTERS = (0.25, 0.75)


def _curvature(index: np.ndarray, values: np.ndarray) -> np.ndarray:
    """|f''| at each grid line from the second divided difference through it; an end line takes its neighbour's."""
    n = len(index)
    found = np.zeros(n)
    for k in range(1, n - 1):
        left = (values[k] - values[k - 1]) / (index[k] - index[k - 1])
        right = (values[k + 1] - values[k]) / (index[k + 1] - index[k])
        found[k] = abs(2.0 * (right - left) / (index[k + 1] - index[k - 1]))
    if n > 2:
        found[0], found[-1] = found[1], found[-2]
    return found


def curvature_bounds(table: Table) -> np.ndarray:
    """Per grid cell, the bilinear error that the curvature at its corners allows: h^2 max|f''| / 8 in each axis, summed."""
    index_1, index_2 = np.asarray(table.index_1), np.asarray(table.index_2)
    grid = np.asarray(table.values)
    along_1 = np.stack([_curvature(index_1, grid[:, j]) for j in range(len(index_2))], axis=1)
    along_2 = np.stack([_curvature(index_2, grid[i, :]) for i in range(len(index_1))], axis=0)
    bounds = np.zeros((len(index_1) - 1, len(index_2) - 1))
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            h_1, h_2 = index_1[i + 1] - index_1[i], index_2[j + 1] - index_2[j]
            bounds[i, j] = (h_1**2 * along_1[i:i + 2, j:j + 2].max() + h_2**2 * along_2[i:i + 2, j:j + 2].max()) / 8.0
    return bounds


def screened_cells(table: Table, limit_pct: float = 5.0, limit_abs: float = 0.002) -> list[tuple[int, int, float]]:
    """Cells whose curvature bound exceeds the limit at the least of their corner values, with its share, by cell."""
    bounds = curvature_bounds(table)
    grid = np.abs(np.asarray(table.values))
    found = []
    for i in range(bounds.shape[0]):
        for j in range(bounds.shape[1]):
            allowed = max(limit_pct / 100.0 * grid[i:i + 2, j:j + 2].min(), limit_abs)
            if bounds[i, j] > allowed:
                found.append((i, j, float(bounds[i, j] / allowed)))
    return found


def quarter_points(index_1: Sequence[float], index_2: Sequence[float],
                   cells: Iterable[tuple[int, int]]) -> list[tuple[float, float]]:
    """The four points at a quarter and three quarters of each cell in both axes, in order, each once."""
    index_1 = _check_index("index_1", index_1)
    index_2 = _check_index("index_2", index_2)
    points = set()
    for i, j in cells:
        if not (0 <= i < len(index_1) - 1 and 0 <= j < len(index_2) - 1):
            raise ValueError(f"cell ({i}, {j}) is outside the indexes")
        for a in QUARTERS:
            for b in QUARTERS:
                points.add((_along(index_1[i], index_1[i + 1], a), _along(index_2[j], index_2[j + 1], b)))
    return sorted(points)


def point_misses(
    table: Table,
    simulated: Mapping[tuple[float, float], float],
    limit_pct: float = 5.0,
    limit_abs: float = 0.002,
) -> list[OffGridMiss]:
    """Points strictly inside the table whose interpolation misses, worst first, each with the cell that holds it."""
    _check_limits(limit_pct, limit_abs)
    misses = []
    for (x1, x2), value in sorted(simulated.items()):
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"simulated value at ({x1}, {x2}) is {value}")
        if not (table.index_1[0] < x1 < table.index_1[-1] and table.index_2[0] < x2 < table.index_2[-1]):
            raise ValueError(f"point ({x1}, {x2}) is not inside the table")
        i, _ = _interval(np.asarray(table.index_1), x1)
        j, _ = _interval(np.asarray(table.index_2), x2)
        if found := _judged(table, i, j, x1, x2, value, limit_pct, limit_abs):
            misses.append(found)
    return worst_first(misses)


# Edges: on a grid line the table is a straight line between two grid points, so its error there is a function
# of one variable, zero at both ends, which peaks off the midpoint where the curve bends near one end.

@dataclass(frozen=True)
class Edge:
    """Interval `interval` of index `axis` (1 or 2), on grid line `line` of the other index."""

    axis: int
    interval: int
    line: int

    def point(self, index_1: Sequence[float], index_2: Sequence[float], t: float) -> tuple[float, float]:
        """The point a fraction t along the edge, 0 < t < 1."""
        if not 0.0 < t < 1.0:
            raise ValueError(f"edge fraction {t} is not strictly between 0 and 1")
        along, across = (index_1, index_2) if self.axis == 1 else (index_2, index_1)
        x = _along(along[self.interval], along[self.interval + 1], t)
        return (x, across[self.line]) if self.axis == 1 else (across[self.line], x)

    def ends(self, table: Table) -> tuple[float, float]:
        """The table's values at t = 0 and t = 1."""
        k, line = self.interval, self.line
        if self.axis == 1:
            return table.values[k][line], table.values[k + 1][line]
        return table.values[line][k], table.values[line][k + 1]

    def cell(self, table: Table) -> tuple[int, int]:
        """The cell whose split mends a miss on this edge; the last grid line belongs to the cell below it."""
        if self.axis == 1:
            return self.interval, min(self.line, len(table.index_2) - 2)
        return min(self.line, len(table.index_1) - 2), self.interval


def cell_edges(index_1: Sequence[float], index_2: Sequence[float]) -> list[Edge]:
    """Every edge of the grid once, those along index 1 first."""
    index_1 = _check_index("index_1", index_1)
    index_2 = _check_index("index_2", index_2)
    along_1 = [Edge(1, k, line) for k in range(len(index_1) - 1) for line in range(len(index_2))]
    along_2 = [Edge(2, k, line) for line in range(len(index_1)) for k in range(len(index_2) - 1)]
    return along_1 + along_2


def _edge_samples(table: Table, edge: Edge, simulated: Mapping[float, float]) -> list[tuple[float, float, float]]:
    """(t, table value, simulated value) at both ends and every simulated fraction, in order."""
    if not (edge.axis in (1, 2) and 0 <= edge.interval < len(table.index_1 if edge.axis == 1 else table.index_2) - 1
            and 0 <= edge.line < len(table.index_2 if edge.axis == 1 else table.index_1)):
        raise ValueError(f"edge {edge} is outside the table")
    first, last = edge.ends(table)
    samples = [(0.0, first, first), (1.0, last, last)]
    for t, value in simulated.items():
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"simulated value at {t} along {edge} is {value}")
        x1, x2 = edge.point(table.index_1, table.index_2, t)
        samples.append((float(t), table.at(x1, x2), value))
    return sorted(samples)


def edge_misses(table: Table, edge: Edge, simulated: Mapping[float, float], limit_pct: float = 5.0,
                limit_abs: float = 0.002) -> list[OffGridMiss]:
    """Simulated points along an edge, by fraction t, whose interpolation misses, worst first."""
    _check_limits(limit_pct, limit_abs)
    i, j = edge.cell(table)
    misses = []
    for t, _, value in _edge_samples(table, edge, simulated)[1:-1]:
        x1, x2 = edge.point(table.index_1, table.index_2, t)
        if found := _judged(table, i, j, x1, x2, value, limit_pct, limit_abs):
            misses.append(replace(found, axis=edge.axis))
    return worst_first(misses)


def _line(a: tuple[float, float], b: tuple[float, float]) -> tuple[float, float]:
    """Slope and intercept of the line through two samples."""
    slope = (b[1] - a[1]) / (b[0] - a[0])
    return slope, a[1] - slope * a[0]


def envelope_peaks(samples: Sequence[tuple[float, float]]) -> list[tuple[float, float]]:
    """Per interval between samples (t, g) in order, where the concave envelope through them peaks, and its value.

    Each interval is bounded by the lines through the two samples beyond either side of it, which bound any
    concave g there; an end interval has one such line. The value is never below the interval's own samples.
    """
    if len(samples) < 3:
        raise ValueError(f"an envelope needs at least 3 samples, got {len(samples)}")
    if any(b[0] <= a[0] for a, b in zip(samples, samples[1:])):
        raise ValueError("samples are not in strictly increasing order")
    found = []
    for k in range(len(samples) - 1):
        low, high = samples[k][0], samples[k + 1][0]
        lines = []
        if k >= 1:
            lines.append(_line(samples[k - 1], samples[k]))
        if k + 2 < len(samples):
            lines.append(_line(samples[k + 1], samples[k + 2]))
        candidates = [low, high]
        if len(lines) == 2 and lines[0][0] != lines[1][0]:
            cross = (lines[1][1] - lines[0][1]) / (lines[0][0] - lines[1][0])
            if low < cross < high:
                candidates.append(cross)
        t, value = max(((t, min(slope * t + intercept for slope, intercept in lines)) for t in candidates),
                       key=lambda item: item[1])
        own = max(samples[k][1], samples[k + 1][1])
        found.append((t, value) if value > own else ((low + high) / 2, own))
    return found


def edge_next(table: Table, edge: Edge, simulated: Mapping[float, float], limit_pct: float = 5.0,
              limit_abs: float = 0.002) -> list[float]:
    """Fractions along an edge to simulate next: none where a sample misses or the envelope of the error stays
    within the limit at the lesser value of each interval, else where it peaks in each interval that exceeds it.

    The error's sign is that of its largest sample. A peak on an existing sample, as on an end, takes the
    interval's midpoint instead.
    """
    if not simulated:
        raise ValueError(f"no simulated point along {edge}")
    if edge_misses(table, edge, simulated, limit_pct, limit_abs):
        return []
    samples = _edge_samples(table, edge, simulated)
    errors = [(t, interpolated - value) for t, interpolated, value in samples]
    sign = math.copysign(1.0, max(errors, key=lambda item: abs(item[1]))[1])
    wanted = []
    for k, (t, bound) in enumerate(envelope_peaks([(t, sign * error) for t, error in errors])):
        allowed = max(limit_pct / 100.0 * min(abs(samples[k][2]), abs(samples[k + 1][2])), limit_abs)
        if bound <= allowed:
            continue
        low, high = errors[k][0], errors[k + 1][0]
        wanted.append(t if low < t < high else (low + high) / 2)
    return wanted
