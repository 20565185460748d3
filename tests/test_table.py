import math

import pytest

from otwirereduce.liberty.table import (
    Edge,
    OffGridMiss,
    Table,
    cell_edges,
    midpoints,
    curvature_bounds,
    edge_misses,
    edge_next,
    envelope_peaks,
    off_grid_misses,
    point_misses,
    quarter_points,
    refine,
    screened_cells,
)


def lerp(a, b, t):
    return a + (b - a) * t


def bilinear(x1, x2, a1, b1, a2, b2, v_aa, v_ab, v_ba, v_bb):
    # along index_2 on both rows first, then along index_1
    u = (x2 - a2) / (b2 - a2)
    low = lerp(v_aa, v_ab, u)
    high = lerp(v_ba, v_bb, u)
    return lerp(low, high, (x1 - a1) / (b1 - a1))


def surface(x1, x2):
    return x1 * x2 + x1**2


def surface_table(index_1, index_2):
    return Table(
        tuple(index_1),
        tuple(index_2),
        tuple(tuple(surface(a, b) for b in index_2) for a in index_1),
    )


def simulate_midpoints(table):
    return {
        (i, j): surface(m1, m2)
        for i, m1 in enumerate(midpoints(table.index_1))
        for j, m2 in enumerate(midpoints(table.index_2))
    }


SMALL = Table((0.1, 0.5), (0.002, 0.02), ((0.11, 0.19), (0.23, 0.41)))

GRID = Table(
    (0.01, 0.1, 0.5),
    (0.001, 0.01, 0.05),
    (
        (0.031, 0.052, 0.144),
        (0.047, 0.069, 0.171),
        (0.102, 0.133, 0.255),
    ),
)


# interpolation

def test_small_table_inside():
    expected = bilinear(0.37, 0.0145, 0.1, 0.5, 0.002, 0.02, 0.11, 0.19, 0.23, 0.41)
    assert SMALL.at(0.37, 0.0145) == pytest.approx(expected, rel=1e-12)


def test_first_interval_both_axes():
    x1, x2 = 0.04, 0.004
    expected = bilinear(x1, x2, 0.01, 0.1, 0.001, 0.01, 0.031, 0.052, 0.047, 0.069)
    assert GRID.at(x1, x2) == pytest.approx(expected, rel=1e-12)


def test_last_interval_both_axes():
    x1, x2 = 0.23, 0.037
    expected = bilinear(x1, x2, 0.1, 0.5, 0.01, 0.05, 0.069, 0.171, 0.133, 0.255)
    assert GRID.at(x1, x2) == pytest.approx(expected, rel=1e-12)


def test_mixed_intervals():
    x1, x2 = 0.3, 0.006
    expected = bilinear(x1, x2, 0.1, 0.5, 0.001, 0.01, 0.047, 0.069, 0.102, 0.133)
    assert GRID.at(x1, x2) == pytest.approx(expected, rel=1e-12)


def test_exact_at_grid_points():
    for i, x1 in enumerate(GRID.index_1):
        for j, x2 in enumerate(GRID.index_2):
            assert GRID.at(x1, x2) == pytest.approx(GRID.values[i][j], rel=1e-12)


def test_extrapolates_past_last_index_1():
    x1 = 0.7
    slope = (0.133 - 0.069) / (0.5 - 0.1)
    assert GRID.at(x1, 0.01) == pytest.approx(0.133 + slope * (x1 - 0.5), rel=1e-12)


def test_extrapolates_past_last_index_2():
    x2 = 0.08
    slope = (0.171 - 0.069) / (0.05 - 0.01)
    assert GRID.at(0.1, x2) == pytest.approx(0.171 + slope * (x2 - 0.05), rel=1e-12)


def test_extrapolates_past_both_last_indexes():
    x1, x2 = 0.9, 0.07
    expected = bilinear(x1, x2, 0.1, 0.5, 0.01, 0.05, 0.069, 0.171, 0.133, 0.255)
    assert GRID.at(x1, x2) == pytest.approx(expected, rel=1e-12)
    assert GRID.at(x1, x2) > 0.255


def test_extrapolates_below_first_index():
    x1 = 0.0
    slope = (0.047 - 0.031) / (0.1 - 0.01)
    assert GRID.at(x1, 0.001) == pytest.approx(0.031 + slope * (x1 - 0.01), rel=1e-12)


def test_lookup_point_not_finite():
    with pytest.raises(ValueError):
        GRID.at(math.nan, 0.01)


def test_midpoints():
    assert midpoints((0.01, 0.1, 0.5)) == pytest.approx([0.055, 0.3])


# percent limit, error is h**2 / 4 from the x1**2 term

def test_percent_just_inside_passes():
    table = surface_table((0.2, 0.6), (1.0, 2.3))
    sim = simulate_midpoints(table)
    assert 100 * 0.04 / sim[(0, 0)] == pytest.approx(4.878, abs=1e-3)
    assert off_grid_misses(table, sim) == []


def test_percent_just_past_fails():
    table = surface_table((0.2, 0.6), (1.0, 2.1))
    sim = simulate_midpoints(table)
    misses = off_grid_misses(table, sim)
    assert len(misses) == 1
    miss = misses[0]
    assert (miss.i, miss.j) == (0, 0)
    assert (miss.x1, miss.x2) == pytest.approx((0.4, 1.55))
    assert miss.simulated == pytest.approx(0.78)
    assert miss.interpolated == pytest.approx(0.82)
    assert miss.error_pct == pytest.approx(100 * 0.04 / 0.78)
    assert miss.excess == pytest.approx(0.04 / (0.05 * 0.78))


def test_percent_limit_is_a_parameter():
    table = surface_table((0.2, 0.6), (1.0, 2.1))
    assert off_grid_misses(table, simulate_midpoints(table), limit_pct=5.2) == []


# absolute floor, 5 % of these values is far below 2 ps

def test_floor_just_inside_passes():
    table = surface_table((0.0, 0.088), (0.0, 0.1))
    sim = simulate_midpoints(table)
    assert off_grid_misses(table, sim) == []
    assert len(off_grid_misses(table, sim, limit_abs=0.0)) == 1


def test_floor_just_past_fails():
    table = surface_table((0.0, 0.092), (0.0, 0.1))
    misses = off_grid_misses(table, simulate_midpoints(table))
    assert len(misses) == 1
    assert misses[0].error == pytest.approx(0.002116)
    assert misses[0].allowed == 0.002


# ties, values chosen so the error equals the limit exactly in binary

SMALL_TIE = Table((0.0, 1.0), (0.0, 1.0), ((21.0, 21.0), (21.0, 21.0)))


def test_percent_tie_passes():
    assert off_grid_misses(SMALL_TIE, {(0, 0): 20.0}) == []
    assert len(off_grid_misses(SMALL_TIE, {(0, 0): 20.0}, limit_pct=4.9)) == 1


def test_floor_tie_passes():
    table = Table((0.0, 1.0), (0.0, 1.0), ((0.0, 0.002), (-0.002, 0.0)))
    assert table.at(0.5, 0.5) == 0.0
    assert off_grid_misses(table, {(0, 0): 0.002}) == []
    assert len(off_grid_misses(table, {(0, 0): 0.002}, limit_abs=0.0019)) == 1


# worst first

@pytest.mark.parametrize("worse", [(0, 0), (1, 0)])
@pytest.mark.parametrize("reverse", [False, True])
def test_misses_sorted_worst_first(worse, reverse):
    table = Table((0.0, 1.0, 2.0), (0.0, 1.0), ((1.0, 1.0), (1.0, 1.0), (1.0, 1.0)))
    lesser = (1, 0) if worse == (0, 0) else (0, 0)
    sim = {worse: 1.3, lesser: 1.1}
    if reverse:
        sim = dict(reversed(list(sim.items())))
    misses = off_grid_misses(table, sim)
    assert [(miss.i, miss.j) for miss in misses] == [worse, lesser]
    assert misses[0].excess > misses[1].excess > 1.0


def test_excess_relative_to_allowed():
    # a 4 ps miss on a small value outranks a 7 % miss on a large one
    table = Table((0.0, 1.0, 2.0), (0.0, 1.0), ((0.001, 0.001), (0.001, 0.001), (1.0, 1.0)))
    sim = {(0, 0): 0.005, (1, 0): 0.5005 / 1.07}
    misses = off_grid_misses(table, sim)
    assert [(miss.i, miss.j) for miss in misses] == [(0, 0), (1, 0)]


# bad input

def test_missing_midpoint_raises():
    table = surface_table((0.2, 0.6, 1.0), (1.0, 2.0))
    sim = simulate_midpoints(table)
    del sim[(1, 0)]
    with pytest.raises(KeyError):
        off_grid_misses(table, sim)


def test_empty_simulation_raises():
    with pytest.raises(KeyError):
        off_grid_misses(SMALL, {})


def test_extra_midpoint_raises():
    sim = simulate_midpoints(SMALL)
    sim[(1, 0)] = 0.3
    with pytest.raises(ValueError):
        off_grid_misses(SMALL, sim)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite_simulation_raises(bad):
    with pytest.raises(ValueError):
        off_grid_misses(SMALL, {(0, 0): bad})


@pytest.mark.parametrize(
    "index_1, index_2, values",
    [
        ((0.1, 0.1), (0.0, 1.0), ((1.0, 2.0), (3.0, 4.0))),
        ((0.5, 0.1), (0.0, 1.0), ((1.0, 2.0), (3.0, 4.0))),
        ((0.1, 0.5), (1.0, 0.0), ((1.0, 2.0), (3.0, 4.0))),
        ((0.1,), (0.0, 1.0), ((1.0, 2.0),)),
        ((0.1, 0.5), (0.0, 1.0), ((1.0, 2.0),)),
        ((0.1, 0.5), (0.0, 1.0), ((1.0, 2.0), (3.0,))),
        ((0.1, 0.5), (0.0, 1.0), ((1.0, 2.0, 5.0), (3.0, 4.0, 6.0))),
        ((0.1, 0.5), (0.0, 1.0), ((1.0, math.nan), (3.0, 4.0))),
        ((0.1, math.inf), (0.0, 1.0), ((1.0, 2.0), (3.0, 4.0))),
    ],
)
def test_garbled_table_raises(index_1, index_2, values):
    with pytest.raises(ValueError):
        Table(index_1, index_2, values)


# refine

def miss_at(i, j):
    return OffGridMiss(i, j, 0.0, 0.0, 1.0, 2.0, 100.0, 0.05)


def test_refine_splits_both_axes():
    index_1 = [0.01, 0.1, 0.5, 1.5]
    index_2 = [0.001, 0.01, 0.05]
    new_1, new_2 = refine(index_1, index_2, [miss_at(0, 1), miss_at(2, 1), miss_at(2, 0)])
    assert new_1 == pytest.approx([0.01, 0.055, 0.1, 0.5, 1.0, 1.5])
    assert new_2 == pytest.approx([0.001, 0.0055, 0.01, 0.03, 0.05])


def test_refine_splits_one_axis_of_an_edge_miss():
    index_1 = [0.01, 0.1, 0.5, 1.5]
    index_2 = [0.001, 0.01, 0.05]
    along_1 = OffGridMiss(2, 1, 1.0, 0.05, 1.0, 2.0, 100.0, 0.05, axis=1)
    along_2 = OffGridMiss(0, 0, 0.01, 0.0055, 1.0, 2.0, 100.0, 0.05, axis=2)
    new_1, new_2 = refine(index_1, index_2, [along_1, along_2])
    assert new_1 == pytest.approx([0.01, 0.1, 0.5, 1.0, 1.5])
    assert new_2 == pytest.approx([0.001, 0.0055, 0.01, 0.05])


def test_refine_splits_both_axes_of_a_device_grid_cell():
    from otwirereduce.device.characterise import _Cell

    new_1, new_2 = refine([0.01, 0.03, 0.1], [1.0, 4.0, 16.0], [_Cell(1, 0)])
    assert new_1 == pytest.approx([0.01, 0.03, 0.065, 0.1])
    assert new_2 == pytest.approx([1.0, 2.5, 4.0, 16.0])


def test_refine_miss_of_no_axis_raises():
    with pytest.raises(ValueError, match="axis 3"):
        refine([0.1, 0.5], [0.0, 1.0], [OffGridMiss(0, 0, 0.3, 0.5, 1.0, 2.0, 100.0, 0.05, axis=3)])


def test_refine_without_misses_keeps_indexes():
    assert refine([0.1, 0.5], [0.0, 1.0], []) == ([0.1, 0.5], [0.0, 1.0])


def test_refine_miss_outside_raises():
    with pytest.raises(ValueError):
        refine([0.1, 0.5], [0.0, 1.0], [miss_at(1, 0)])


def test_refined_table_passes():
    table = surface_table((0.2, 0.6), (1.0, 2.1))
    misses = off_grid_misses(table, simulate_midpoints(table))
    new_1, new_2 = refine(table.index_1, table.index_2, misses)
    finer = surface_table(new_1, new_2)
    assert off_grid_misses(finer, simulate_midpoints(finer)) == []


# screened cells and their quarter points

def quadratic(x1, x2):
    # f'' is 6 along index_1 and 10 along index_2; the cross term bends neither axis
    return 1.0 + 3.0 * x1**2 + 5.0 * x2**2 + 0.7 * x1 * x2 + 0.2 * x1


def quadratic_table(index_1=(0.1, 0.3, 0.4, 1.0), index_2=(0.01, 0.05, 0.2)):
    return Table(tuple(index_1), tuple(index_2), tuple(tuple(quadratic(a, b) for b in index_2) for a in index_1))


def test_curvature_bound_of_a_quadratic_against_hand_values():
    table = quadratic_table()
    assert len({value for row in table.values for value in row}) == 12
    bounds = curvature_bounds(table)
    assert bounds.shape == (3, 2)
    for i, (a, b) in enumerate(zip(table.index_1, table.index_1[1:])):
        for j, (c, d) in enumerate(zip(table.index_2, table.index_2[1:])):
            assert bounds[i, j] == pytest.approx((b - a) ** 2 * 6.0 / 8 + (d - c) ** 2 * 10.0 / 8, rel=1e-9)


def test_curvature_bound_of_a_quadratic_is_its_midpoint_error():
    # the error of bilinear interpolation of a quadratic is greatest at the midpoint, where it equals the bound
    table = quadratic_table()
    bounds = curvature_bounds(table)
    for i, m1 in enumerate(midpoints(table.index_1)):
        for j, m2 in enumerate(midpoints(table.index_2)):
            assert table.at(m1, m2) - quadratic(m1, m2) == pytest.approx(bounds[i, j], rel=1e-9)


def test_plane_has_no_curvature():
    table = surface_table((0.1, 0.2, 0.5), (0.01, 0.03, 0.04))
    flat = Table(table.index_1, table.index_2,
                 tuple(tuple(2.0 + a - 3.0 * b + 0.5 * a * b for b in table.index_2) for a in table.index_1))
    assert curvature_bounds(flat).max() == pytest.approx(0.0, abs=1e-12)
    assert screened_cells(flat) == []


def test_two_entry_index_has_no_curvature_along_it():
    table = quadratic_table(index_1=(0.1, 1.0))
    bounds = curvature_bounds(table)
    assert bounds[0, 0] == pytest.approx((0.05 - 0.01) ** 2 * 10.0 / 8, rel=1e-9)


def scaled_table(scale):
    """Along index_2 only, f'' = 2 scale on a cell 0.2 wide, so its bound is scale / 100 against a floor of 2e-3."""
    index_1, index_2 = (0.0, 1.0), (0.0, 0.2, 0.4)
    return Table(index_1, index_2, tuple(tuple(1e-5 * a + scale * b**2 for b in index_2) for a in index_1))


@pytest.mark.parametrize("scale, screened", [(0.2 * 0.999999, False), (0.2 * 1.000001, True)])
def test_screen_at_the_floor_just_inside_and_past(scale, screened):
    # every corner value lies below 0.04, where 5% is under the 2e-3 floor
    table = scaled_table(scale)
    assert max(value for row in table.values for value in row) < 0.04
    found = screened_cells(table)
    assert bool(found) is screened
    if screened:
        assert {(i, j) for i, j, _ in found} == {(0, 0), (0, 1)}
        assert found[0][2] == pytest.approx(1.000001, rel=1e-9)


def test_screen_by_percent_of_the_least_corner():
    # 5% of the least corner, 20, is 1.0: the bound of a cell 1 wide with f'' 8 is 1.0, of one with f'' 8.01 just over
    for curvature, screened in ((8.0 * 0.999999, False), (8.0 * 1.000001, True)):
        index = (0.0, 1.0, 2.0)
        table = Table(index, (0.0, 1.0), tuple(tuple(20.0 + curvature / 2 * a**2 + 3.0 * b for b in (0.0, 1.0))
                                               for a in index))
        assert bool(screened_cells(table)) is screened


def kinked(x):
    # zero up to 0.9, a square to 1 and its tangent beyond: the bend sits next to the end of the cell [0, 1]
    if x <= 1.0:
        return 0.35 * max(0.0, x - 0.9) ** 2
    return 0.0035 + 0.07 * (x - 1.0)


def test_bend_inside_a_cell_passes_its_midpoint_and_misses_a_quarter_point():
    index_1, index_2 = (0.0, 1.0, 1.2, 1.4), (0.0, 1.0)
    table = Table(index_1, index_2, tuple(tuple(kinked(a) + 1e-4 * b for b in index_2) for a in index_1))
    mids = {(i, j): kinked(m1) + 1e-4 * m2 for i, m1 in enumerate(midpoints(index_1))
            for j, m2 in enumerate(midpoints(index_2))}
    assert off_grid_misses(table, mids) == []
    assert (0, 0) in {(i, j) for i, j, _ in screened_cells(table)}
    quarters = quarter_points(index_1, index_2, [(0, 0)])
    found = point_misses(table, {(x1, x2): kinked(x1) + 1e-4 * x2 for x1, x2 in quarters})
    assert {(miss.i, miss.j) for miss in found} == {(0, 0)}
    assert {miss.x1 for miss in found} == {0.75}
    # the table reads 0.75 of f(1) there, 2.625e-3, where the wire is flat
    assert found[0].error == pytest.approx(0.75 * kinked(1.0), rel=1e-9)


def test_quarter_points_of_cells_each_once_in_order():
    found = quarter_points((0.0, 1.0, 3.0), (0.0, 0.4, 0.8), [(1, 1), (0, 0), (1, 1)])
    assert found == sorted(found)
    assert found == [pytest.approx(point) for point in [(0.25, 0.1), (0.25, 0.3), (0.75, 0.1), (0.75, 0.3),
                                                         (1.5, 0.5), (1.5, 0.7), (2.5, 0.5), (2.5, 0.7)]]


@pytest.mark.parametrize("cell", [(2, 0), (0, 2), (-1, 0)])
def test_quarter_points_of_a_cell_outside_raise(cell):
    with pytest.raises(ValueError, match="outside the indexes"):
        quarter_points((0.0, 1.0, 3.0), (0.0, 0.4, 0.8), [cell])


def test_point_misses_off_grid_in_both_axes_and_in_the_last_interval():
    table = quadratic_table()
    points = [(0.2, 0.03), (0.85, 0.15), (0.35, 0.12)]
    found = point_misses(table, {point: quadratic(*point) for point in points}, 0.0, 0.0)
    assert {(miss.i, miss.j) for miss in found} == {(0, 0), (2, 1), (1, 1)}
    for miss in found:
        assert miss.interpolated == pytest.approx(table.at(miss.x1, miss.x2), rel=1e-12)
        assert miss.interpolated > miss.simulated


@pytest.mark.parametrize("order", [1, -1])
def test_point_misses_worst_first_in_either_order(order):
    table = quadratic_table()
    # a wider cell, so a larger error against the same floor
    points = [(0.7, 0.1), (0.2, 0.03)][::order]
    found = point_misses(table, {point: quadratic(*point) for point in points}, 0.0, 1e-9)
    assert [miss.x1 for miss in found] == [0.7, 0.2]
    assert found[0].error > found[1].error


@pytest.mark.parametrize("share, missed", [(0.999999, False), (1.000001, True)])
def test_point_miss_just_inside_and_past_the_floor(share, missed):
    table = Table((0.0, 1.0), (0.0, 1.0), ((0.0, 0.0), (0.0, 0.0)))
    assert bool(point_misses(table, {(0.5, 0.5): share * 0.002})) is missed


@pytest.mark.parametrize("point", [(0.0, 0.5), (0.5, 1.0), (1.5, 0.5), (0.5, -0.1)])
def test_point_not_inside_the_table_raises(point):
    table = Table((0.0, 1.0), (0.0, 1.0), ((0.0, 0.1), (0.2, 0.4)))
    with pytest.raises(ValueError, match="not inside the table"):
        point_misses(table, {point: 0.1})


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_point_value_not_finite_raises(bad):
    table = Table((0.0, 1.0), (0.0, 1.0), ((0.0, 0.1), (0.2, 0.4)))
    with pytest.raises(ValueError, match="simulated value"):
        point_misses(table, {(0.5, 0.5): bad})


@pytest.mark.parametrize("limits", [(-1.0, 0.002), (5.0, math.nan)])
def test_point_misses_bad_limit_raises(limits):
    table = Table((0.0, 1.0), (0.0, 1.0), ((0.0, 0.1), (0.2, 0.4)))
    with pytest.raises(ValueError, match="must be finite and not negative"):
        point_misses(table, {(0.5, 0.5): 0.1}, *limits)


# edges: the search for an error's peak along a grid line

def test_edges_of_a_grid_each_once():
    found = cell_edges((0.0, 1.0, 3.0), (0.0, 0.4))
    assert found == [Edge(1, 0, 0), Edge(1, 0, 1), Edge(1, 1, 0), Edge(1, 1, 1), Edge(2, 0, 0), Edge(2, 0, 1),
                     Edge(2, 0, 2)]


def test_edge_points_ends_and_cells_in_both_axes_and_the_last_interval():
    index_1, index_2 = GRID.index_1, GRID.index_2
    along_1 = Edge(1, 1, 2)
    along_2 = Edge(2, 1, 2)
    assert along_1.point(index_1, index_2, 0.5) == pytest.approx((0.3, 0.05))
    assert along_1.point(index_1, index_2, 0.3) == pytest.approx((0.22, 0.05))
    assert along_2.point(index_1, index_2, 0.25) == pytest.approx((0.5, 0.02))
    assert along_1.ends(GRID) == (0.171, 0.255)
    assert along_2.ends(GRID) == (0.133, 0.255)
    # the last grid line belongs to the cell below it
    assert along_1.cell(GRID) == (1, 1) and along_2.cell(GRID) == (1, 1)
    assert Edge(1, 0, 0).cell(GRID) == (0, 0) and Edge(2, 0, 1).cell(GRID) == (1, 0)


def test_edge_halves_and_quarters_are_the_midpoints_of_split_intervals():
    low, high = 0.0793701, 0.223607
    middle = (low + high) / 2
    edge = Edge(1, 0, 0)
    assert edge.point((low, high), (0.1, 0.2), 0.5)[0] == midpoints((low, high))[0]
    assert edge.point((low, high), (0.1, 0.2), 0.25)[0] == midpoints((low, middle))[0]
    assert edge.point((low, high), (0.1, 0.2), 0.75)[0] == midpoints((middle, high))[0]


@pytest.mark.parametrize("t", [0.0, 1.0, -0.1])
def test_edge_point_not_strictly_inside_raises(t):
    with pytest.raises(ValueError, match="strictly between"):
        Edge(1, 0, 0).point((0.0, 1.0), (0.0, 1.0), t)


def test_envelope_of_a_tent_peaks_at_its_corner():
    # a tent of height 1 at 0.4: the lines through (0, 0) and the quarter point and through the half and
    # three-quarter points meet at its corner
    tent = [(t, min(t / 0.4, (1 - t) / 0.6)) for t in (0.0, 0.25, 0.5, 0.75, 1.0)]
    found = envelope_peaks(tent)
    assert found[1] == pytest.approx((0.4, 1.0))
    assert max(value for _, value in found) == pytest.approx(1.0)


def test_envelope_of_a_parabola_by_hand():
    # 4 t (1 - t) at the quarters: 3 t meets 1 + (0.5 - t) at 0.375, at 1.125
    found = envelope_peaks([(t, 4 * t * (1 - t)) for t in (0.0, 0.25, 0.5, 0.75, 1.0)])
    assert found[1] == pytest.approx((0.375, 1.125)) and found[2] == pytest.approx((0.625, 1.125))
    assert found[0] == pytest.approx((0.125, 0.75)) and found[3] == pytest.approx((0.875, 0.75))


def test_envelope_of_a_midpoint_alone_peaks_on_the_ends():
    assert envelope_peaks([(0.0, 0.0), (0.5, 1.0), (1.0, 0.0)]) == [pytest.approx((0.0, 2.0)), pytest.approx((1.0, 2.0))]


def test_envelope_never_below_its_own_samples():
    # not concave: the line through the first two samples passes under the third
    found = envelope_peaks([(0.0, 0.0), (0.25, 0.1), (0.5, 0.9), (0.75, 0.1), (1.0, 0.0)])
    assert all(value >= 0.9 for _, value in found[1:3])


@pytest.mark.parametrize("samples", [[(0.0, 0.0), (1.0, 0.0)], [(0.0, 0.0), (0.5, 1.0), (0.5, 0.9), (1.0, 0.0)],
                                     [(0.0, 0.0), (0.6, 1.0), (0.5, 0.9), (1.0, 0.0)]])
def test_envelope_of_too_few_or_unordered_samples_raises(samples):
    with pytest.raises(ValueError):
        envelope_peaks(samples)


def kinked_edge(knee=0.3, rise=0.18):
    """Table 1 to 1 + rise along index_1 on line 0, and the function under it: flat up to the knee, then straight."""
    table = Table((0.0, 1.0), (0.0, 1.0), ((1.0, 5.0), (1.0 + rise, 6.0)))
    return table, (lambda t: 1.0 + rise * max(0.0, t - knee) / (1.0 - knee))


def test_edge_search_finds_a_knee_that_its_midpoint_and_quarter_points_pass():
    # the table reads 0.054 high at the knee, 5.4% of 1; 3.67% at the midpoint, 4.5% and 1.73% at the quarters
    table, under = kinked_edge()
    edge = Edge(1, 0, 0)
    simulated = {0.5: under(0.5)}
    assert edge_next(table, edge, simulated) == [0.25, 0.75]
    simulated |= {t: under(t) for t in (0.25, 0.75)}
    assert edge_misses(table, edge, simulated) == []
    # the first interval's envelope reaches 0.0514 at its outer end, so it is halved
    assert edge_next(table, edge, simulated) == [0.125, pytest.approx(0.3)]
    simulated |= {t: under(t) for t in (0.125, 0.3)}
    (found,) = edge_misses(table, edge, simulated)
    assert (found.i, found.j, found.axis) == (0, 0, 1)
    assert (found.x1, found.x2) == pytest.approx((0.3, 0.0))
    assert found.error == pytest.approx(0.054) and found.error_pct == pytest.approx(5.4)
    assert edge_next(table, edge, simulated) == []


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_edge_search_alike_for_either_sign_of_error(sign):
    table, under = kinked_edge()
    mirrored = Table(table.index_1, table.index_2, tuple(tuple(2.0 - value for value in row) for row in table.values))
    edge = Edge(1, 0, 0)
    chosen = table if sign > 0 else mirrored
    simulated = {t: under(t) if sign > 0 else 2.0 - under(t) for t in (0.25, 0.5, 0.75)}
    assert edge_next(chosen, edge, simulated) == [0.125, pytest.approx(0.3)]


def half_share_edge(share, increasing):
    """An edge from 1 to 2, or 2 to 1, whose midpoint error is share of half the limit at 1, 0.05."""
    ends = (1.0, 2.0) if increasing else (2.0, 1.0)
    table = Table((0.0, 1.0), (0.0, 1.0), ((ends[0], 9.0), (ends[1], 9.0)))
    return table, {0.5: 1.5 - share * 0.025}


@pytest.mark.parametrize("increasing, half", [(True, [0.25]), (False, [0.75])])
@pytest.mark.parametrize("share, searched", [(0.999999, False), (1.000001, True)])
def test_edge_searched_just_past_half_the_limit_at_the_lesser_end_of_an_interval(share, searched, increasing, half):
    # the half toward 2 allows 5% of 1.5 there, so it is not searched
    table, simulated = half_share_edge(share, increasing)
    assert edge_next(table, Edge(1, 0, 0), simulated) == (half if searched else [])


def test_edge_search_stops_at_a_miss():
    table, under = kinked_edge(knee=0.5, rise=0.3)
    simulated = {0.5: under(0.5)}
    assert edge_misses(table, Edge(1, 0, 0), simulated)
    assert edge_next(table, Edge(1, 0, 0), simulated) == []


@pytest.mark.parametrize("share, missed", [(0.999999, False), (1.000001, True)])
def test_edge_miss_just_inside_and_past_the_floor(share, missed):
    table = Table((0.0, 1.0), (0.0, 1.0), ((0.0, 0.0), (0.0, 0.0)))
    assert bool(edge_misses(table, Edge(2, 0, 1), {0.3: share * 0.002})) is missed


@pytest.mark.parametrize("order", [1, -1])
def test_edge_misses_worst_first_in_either_order(order):
    table = Table((0.0, 1.0), (0.0, 1.0), ((0.0, 0.0), (0.0, 0.0)))
    simulated = dict([(0.3, 0.003), (0.6, 0.005)][::order])
    found = edge_misses(table, Edge(2, 0, 1), simulated)
    assert [(miss.x1, miss.x2) for miss in found] == [pytest.approx((1.0, 0.6)), pytest.approx((1.0, 0.3))]
    assert {(miss.i, miss.j, miss.axis) for miss in found} == {(0, 0, 2)}


@pytest.mark.parametrize("edge", [Edge(1, 1, 0), Edge(2, 0, 2), Edge(3, 0, 0)])
def test_edge_outside_the_table_raises(edge):
    with pytest.raises(ValueError, match="outside the table"):
        edge_misses(SMALL, edge, {0.5: 0.2})


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_edge_value_not_finite_raises(bad):
    with pytest.raises(ValueError, match="simulated value"):
        edge_misses(SMALL, Edge(1, 0, 0), {0.5: bad})


def test_edge_with_no_simulated_point_raises():
    with pytest.raises(ValueError, match="no simulated point"):
        edge_next(SMALL, Edge(1, 0, 0), {})
