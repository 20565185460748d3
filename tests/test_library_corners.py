"""The committed library of every corner, lib/library/CORNER, which make libraries builds."""

import re
import tomllib
from pathlib import Path

import pytest

from helpers import complaints, kit_init, tool_output
from otwirereduce.kit import get_kit
from otwirereduce.liberty.characterise import CellCharacteriser
from otwirereduce.liberty.second import LIMIT_PCT, SecondSimulation, compare, liberty_figures
from otwirereduce.mapping import library_cells, map_design
from otwirereduce.pending import read_rows
from otwirereduce.spice import Runner

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff/library.toml").read_text())
CORNERS = [corner["name"] for corner in CONFIG["corner"]]
CELLS = CONFIG["library"]["cells"]

pytestmark = pytest.mark.flow


def committed(corner: str) -> Path:
    path = ROOT / "lib/library" / corner / "otwirereduce.lib"
    assert path.is_file(), f"{path} is missing: run make libraries and make libraries-sample"
    return path


def test_configuration_names_three_corners_and_six_cells():
    assert CORNERS == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]
    assert len(CELLS) == 6
    rebuilt = [(entry["committed"], entry["built"]) for entry in CONFIG["rebuilt"]]
    assert rebuilt == [(f"lib/library/{corner}/otwirereduce.lib", f"build/library/{corner}/otwirereduce.lib")
                       for corner in CORNERS]


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_library_names_its_commit(corner):
    first = committed(corner).read_text().splitlines()[0]
    assert re.search(r"at commit [0-9a-f]{7,}(?!-dirty)\b", first), first
    assert f"--corner {corner}" in first


@pytest.mark.parametrize("corner", CORNERS)
def test_left_out_cells_stand_on_the_pending_list(corner):
    held = set(library_cells(committed(corner).read_text()))
    keys = {row.key: row for row in read_rows(ROOT / "signoff/pending")}
    for cell in CELLS:
        key = f"library:liberty:{cell}/{corner}/present"
        if cell in held:
            assert key not in keys, f"{cell} is in the {corner} library but still listed as left out"
        else:
            assert key in keys, f"{cell} is left out at {corner} but not on signoff/pending"
            assert "%" in keys[key].reason, f"{key} does not give the measured error"


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_each_corner(tmp_path, corner):
    output = tool_output(["yosys", "-Q", "-T", "-p", f"read_liberty -lib {committed(corner)}"], tmp_path)
    assert complaints(output) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_each_corner(tmp_path, corner):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {committed(corner)}\n"
                      f"puts \"cells [llength [get_lib_cells otwirereduce_{corner}/*]]\"\n")
    output = tool_output(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert complaints(output) == []
    assert f"cells {len(library_cells(committed(corner).read_text()))}" in output.splitlines()


@pytest.mark.parametrize("corner", CORNERS)
def test_comparator_maps_with_each_corner(tmp_path, corner):
    path = committed(corner)
    result = map_design(path, ROOT / "tests/cases/comparator4.v", "comparator4", tmp_path)
    assert set(result.cells) <= set(library_cells(path.read_text()))
    assert sum(result.cells.values()) > 0


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("name, pins", [("sky130_fd_sc_hd__nand3_1", 3), ("sky130_fd_sc_hd__o21ai_2", 3)])
def test_pin_capacitance_and_leakage_against_the_second_simulation(tmp_path, corner_name, name, pins):
    """Figures that signoff compares only within a factor of 1.35, held here to 2%."""
    path = committed(corner_name)
    assert name in library_cells(path.read_text()), f"{name} is left out at {corner_name}"
    kit = get_kit("sky130A")
    corner = kit.corner(corner_name)
    runner = Runner(tmp_path, jobs=1, init=kit_init())
    characteriser = CellCharacteriser(kit, corner, kit.header(corner_name), name, runner)
    truth, _ = characteriser.logic()
    _, loads = kit.index_grid(corner_name, name)
    second = SecondSimulation(runner).figures(characteriser, truth, loads[len(loads) // 2])

    found = compare(liberty_figures(path, [name]), second)
    # each input's rise and fall capacitance, and the leakage of all eight input states
    assert len(found) == 2 * pins + 2**pins
    failed = [f"{item.figure}: {item.liberty:.4g} against {item.second:.4g} ({item.error_pct:.2f}%)"
              for item in found if not item.passed]
    assert not failed, f"beyond {LIMIT_PCT}%: " + "; ".join(failed)
