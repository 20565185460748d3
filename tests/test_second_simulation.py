import math
from pathlib import Path

import pytest

from helpers import kit_init
from otwirereduce.kit import get_kit
from otwirereduce.liberty.characterise import CellCharacteriser
from otwirereduce.liberty.second import (
    LIMIT_PCT,
    SecondSimulation,
    SecondSimulationError,
    compare,
    liberty_figures,
)
from otwirereduce.spice import Runner

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
BUILT = ROOT / "build/lib" / CORNER / "otwirereduce.lib"


def test_just_inside_passes_and_just_past_fails():
    inside = compare({"c": 1.0199}, {"c": 1.0})
    past = compare({"c": 1.0201}, {"c": 1.0})
    assert inside[0].passed and inside[0].error_pct == pytest.approx(1.99)
    assert not past[0].passed


def test_limit_is_relative_to_the_second_simulation():
    # 2.01% of the second value, 1.97% of the Liberty value
    assert not compare({"c": 1.0}, {"c": 0.9803})[0].passed
    assert compare({"c": 0.9803}, {"c": 1.0})[0].passed


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_first_in_either_order(order):
    liberty = {"a": 1.05, "b": 1.01}
    second = {"a": 1.0, "b": 1.0}
    found = compare({name: liberty[name] for name in order}, {name: second[name] for name in order})
    assert [item.figure for item in found] == ["a", "b"]
    assert not found[0].passed and found[1].passed


def test_factor_of_two_and_swapped_edges_fail():
    second = {"rise": 4.0, "fall": 3.0}
    assert not compare({"rise": 8.0, "fall": 6.0}, second)[0].passed
    assert not all(item.passed for item in compare({"rise": 3.0, "fall": 4.0}, second))


def test_missing_figure_fails():
    with pytest.raises(SecondSimulationError, match="one side only"):
        compare({"a": 1.0, "b": 1.0}, {"a": 1.0})
    with pytest.raises(SecondSimulationError, match="no figure"):
        compare({}, {})


def test_non_finite_figure_fails():
    with pytest.raises(SecondSimulationError, match="not finite"):
        compare({"a": math.nan}, {"a": 1.0})
    with pytest.raises(SecondSimulationError, match="not finite"):
        compare({"a": 1.0}, {"a": math.inf})


def test_zero_second_value_never_passes():
    assert not compare({"a": 0.0}, {"a": 0.0})[0].passed


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SecondSimulationError, match="not found"):
        liberty_figures(tmp_path / "none.lib", ["x"])


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text("library (x) { cell (y) { area : 1 ")
    with pytest.raises(SecondSimulationError, match="does not parse"):
        liberty_figures(path, ["y"])


@pytest.mark.flow
def test_written_capacitance_and_leakage_match_second_simulation(tmp_path):
    assert BUILT.is_file(), f"{BUILT} is missing: run the characterisation first"
    kit = get_kit("sky130A")
    corner = kit.corner(CORNER)
    header = kit.header(CORNER)
    runner = Runner(tmp_path, jobs=1, init=kit_init())
    text = BUILT.read_text()
    cells = [name for name in ("inv_2", "buf_8", "nand2_1") if f"cell (sky130_fd_sc_hd__{name})" in text]
    assert cells, "the built library holds none of the first cells"
    names = [kit.cell_name(cell) for cell in cells]
    written = liberty_figures(BUILT, names)

    second = {}
    for name in names:
        characteriser = CellCharacteriser(kit, corner, header, name, runner)
        truth, _ = characteriser.logic()
        _, loads = kit.index_grid(CORNER, name)
        second.update(SecondSimulation(runner).figures(characteriser, truth, loads[len(loads) // 2]))

    found = compare(written, second)
    failed = [f"{item.figure}: {item.liberty:.4g} against {item.second:.4g} ({item.error_pct:.2f}%)" for item in found if not item.passed]
    assert not failed, f"beyond {LIMIT_PCT}%: " + "; ".join(failed)
