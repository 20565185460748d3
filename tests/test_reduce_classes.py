from types import SimpleNamespace
import math

import pytest

from otwirereduce.reduce.classes import ClassError, Shielding, class_of
from otwirereduce.reduce.judge import Played
from otwirereduce.reduce.playback import Error
from otwirereduce.reduce.study import StudyResult

PS = 1e-12


# class edges

@pytest.mark.parametrize("ratio, name", [
    (0.0, "A"),
    (0.2499, "A"), (0.25, "B"), (0.2501, "B"),
    (0.9999, "B"), (1.0, "C"), (1.0001, "C"),
    (3.9999, "C"), (4.0, "D"), (4.0001, "D"),
    (1e6, "D"),
])
def test_class_of_ratio(ratio, name):
    assert class_of(ratio) == name


@pytest.mark.parametrize("ratio", [-1e-9, -1.0, math.nan, math.inf])
def test_bad_ratio_fails(ratio):
    with pytest.raises(ClassError):
        class_of(ratio)


def test_each_edge_by_its_own_rd():
    shielding = Shielding(100.0, {"rise": 1000.0, "fall": 50.0})
    assert shielding.ratio("rise") == pytest.approx(0.1, rel=1e-12)
    assert shielding.ratio("fall") == pytest.approx(2.0, rel=1e-12)
    assert class_of(shielding.ratio("rise")) == "A"
    assert class_of(shielding.ratio("fall")) == "C"


@pytest.mark.parametrize("rd, name", [
    ({"rise": 99.0, "fall": 2000.0}, "C"),
    ({"rise": 2000.0, "fall": 99.0}, "C"),
    ({"fall": 2000.0, "rise": 99.0}, "C"),
    ({"rise": 24.0, "fall": 401.0}, "D"),
    ({"rise": 401.0, "fall": 24.0}, "D"),
    ({"rise": 399.0, "fall": 401.0}, "B"),
    ({"rise": 401.0, "fall": 399.0}, "B"),
], ids=["rise_higher", "fall_higher", "fall_given_first", "rise_d", "fall_d", "rise_b", "fall_b"])
def test_higher_class_is_taken(rd, name):
    assert Shielding(100.0, rd).name == name


@pytest.mark.parametrize("rd", [0.0, -50.0, math.nan, math.inf], ids=["zero", "negative", "nan", "inf"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bad_rd_fails(rd, edge):
    shielding = Shielding(100.0, {"rise": 500.0, "fall": 500.0, edge: rd})
    with pytest.raises(ClassError, match=edge):
        shielding.ratio(edge)
    with pytest.raises(ClassError):
        shielding.name


def test_negative_r1_fails():
    with pytest.raises(ClassError):
        Shielding(-1.0, {"rise": 500.0, "fall": 500.0}).name


# class acceptance

BUF, INV = "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2"


def played(name: str, *shares: float, driver: str = BUF) -> Played:
    """A point of one class whose pi figures have these shares of the bound (a 20 ps reference, 2 ps allowed)."""
    ratio = {"A": 0.1, "B": 0.5, "C": 2.0, "D": 8.0}[name]
    errors = [Error(f"point {name}", "load l1:A", "delay", "rise", (20 + 2 * value) * PS, 20 * PS)
              for value in shares]
    point = SimpleNamespace(driver=SimpleNamespace(cell=driver))
    return Played(point, Shielding(ratio * 1000.0, {"rise": 1000.0, "fall": 1000.0}), {"pi": errors})


def result(*points: Played) -> StudyResult:
    return StudyResult("tt_025C_1v80", played=list(points))


def test_shares_of_the_helper():
    point = played("B", 0.999, 1.001)
    assert [error.share for error in point.errors["pi"]] == pytest.approx([0.999, 1.001], rel=1e-9)
    assert point.shielding.name == "B"


@pytest.mark.parametrize("first_fails", [True, False], ids=["failing_first", "failing_last"])
def test_one_failing_point_refuses_its_class(first_fails):
    points = [played("B", 0.2, 1.001), played("B", 0.5, 0.999), played("B", 0.1)]
    if not first_fails:
        points.reverse()
    found = result(*points, played("A", 0.999), played("C", 0.3))
    assert not found.passes("pi", "B", BUF)
    assert found.passes("pi", "A", BUF)
    assert found.passes("pi", "C", BUF)
    assert found.written()["pi"] == {BUF: ("A", "C")}


def test_class_passes_with_every_point_at_most_one():
    found = result(played("D", 0.2), played("D", 0.999), played("D", 0.0))
    assert found.passes("pi", "D", BUF)


def test_class_with_no_point_is_not_written():
    found = result(played("A", 0.5), played("C", 0.5))
    assert not found.passes("pi", "B", BUF)
    assert not found.passes("pi", "D", BUF)
    assert found.written() == {"pi": {BUF: ("A", "C")}, "d2m": {BUF: ()}}
    assert not result().passes("pi", "A", BUF)
    assert result().written() == {"pi": {}, "d2m": {}}


def test_class_of_a_method_with_no_figures_is_not_written():
    found = result(played("A", 0.5))
    assert not found.passes("d2m", "A", BUF)
    assert found.written()["d2m"] == {BUF: ()}


@pytest.mark.parametrize("order", [1, -1], ids=["buf_first", "inv_first"])
def test_class_is_decided_for_each_driver(order):
    points = [played("A", 0.4, driver=BUF), played("A", 1.2, driver=INV)][::order]
    found = result(*points)
    assert found.written()["pi"] == {BUF: ("A",), INV: ()}
    assert list(found.refused()) == [("pi", INV, "A")]
    assert found.refused()[("pi", INV, "A")].startswith("1 of 1 points fail, worst ")


# the refused classes on the pending list

def test_every_refused_class_stands_on_the_pending_list():
    from pathlib import Path

    from otwirereduce.pending import read_rows
    from otwirereduce.reduce.classes import REFUSED, WRITTEN

    keys = {row.key for row in read_rows(Path(__file__).resolve().parents[1] / "signoff/pending")}
    refused = {f"miss:reduce:{method}/{driver.rsplit('__', 1)[-1]}/{name}" for method, driver, name in REFUSED}
    listed = {key for key in keys if key.startswith(("miss:reduce:pi/", "miss:reduce:d2m/"))}
    assert refused == listed
    for method, driver, name in REFUSED:
        assert name not in WRITTEN[method][driver]


# the receivers' own error in the study report

def with_receivers(name: str, pi: float, d2m: float, receivers: float) -> Played:
    entry = played(name, pi)
    for key, value in (("d2m", d2m), ("receivers", receivers)):
        entry.errors[key] = [Error(f"point {name} {key}", "load l1:A", "slew", "fall", (20 + 2 * value) * PS,
                                   20 * PS)]
    entry.point.label = f"wire {receivers}"
    return entry


@pytest.mark.parametrize("order", [1, -1], ids=["worst_last", "worst_first"])
def test_report_gives_the_receivers_median_and_worst(order):
    from pathlib import Path

    from otwirereduce.reduce.study import study_report

    entries = [with_receivers("A", 0.2, 0.3, 0.1), with_receivers("A", 0.6, 0.4, 1.4),
               with_receivers("A", 0.4, 0.9, 0.5)][::order]
    for entry in entries:
        entry.point.slew, entry.point.metal = 50 * PS, SimpleNamespace(name="met1")
    text = study_report(result(*entries), "test", Path("picture.png"), "abc1234")
    rows = [line for line in text.splitlines() if line.startswith("| buf_8 | A | 3 |")]
    assert len(rows) == 1
    cells = [cell.strip() for cell in rows[0].strip("|").split("|")]
    assert cells[3:7] == ["0.6", "0.9", "0.5", "1.4"]
    assert "1.4 of the bound" in cells[7]
