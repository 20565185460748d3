import os
from pathlib import Path

import pytest

from otwirereduce.mapping import (
    MappingError,
    foreign_cells,
    has_flip_flop,
    library_cells,
    map_design,
)

CASES = Path(__file__).parent / "cases"
MAPPING = CASES / "mapping"
COMPARATOR = CASES / "comparator4.v"
THREE_CELLS = MAPPING / "inv_buf_nand.lib"
NO_GATE = MAPPING / "inv_buf.lib"
WITH_FLOP = MAPPING / "inv_buf_nand_dff.lib"

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"
NAND = "sky130_fd_sc_hd__nand2_1"
FLOP = "sky130_fd_sc_hd__dfxtp_1"


# cell list checks

def test_foreign_cells_good_then_bad():
    cells = {NAND: 22, "$_NAND_": 3}
    assert foreign_cells(cells, {INV, NAND}) == ["$_NAND_"]


def test_foreign_cells_bad_then_good():
    cells = {"$lut": 1, INV: 21}
    assert foreign_cells(cells, {INV, NAND}) == ["$lut"]


def test_foreign_cells_all_in_library():
    assert foreign_cells({INV: 2, NAND: 5}, {INV, BUF, NAND}) == []


def test_library_cells_skip_comments_and_tables():
    text = THREE_CELLS.read_text() + "/* cell (sky130_fd_sc_hd__xor2_1) */\n"
    assert library_cells(text) == {INV, BUF, NAND}


def test_flip_flop_detection():
    assert has_flip_flop(WITH_FLOP.read_text())
    assert not has_flip_flop(THREE_CELLS.read_text())
    assert not has_flip_flop("/* ff (IQ, IQ_N) */ library (x) { }")


# missing inputs

def test_missing_liberty(tmp_path):
    with pytest.raises(MappingError, match="nokit.lib"):
        map_design(tmp_path / "nokit.lib", COMPARATOR, "comparator4", tmp_path)


def test_missing_design(tmp_path):
    with pytest.raises(MappingError, match="absent.v"):
        map_design(THREE_CELLS, tmp_path / "absent.v", "comparator4", tmp_path)


def test_liberty_without_cells(tmp_path):
    liberty = tmp_path / "empty.lib"
    liberty.write_text("/* cell (sky130_fd_sc_hd__inv_2) */\nlibrary (empty) {\n}\n")
    with pytest.raises(MappingError, match="no cell groups"):
        map_design(liberty, COMPARATOR, "comparator4", tmp_path)


def test_yosys_not_on_path(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(MappingError, match="yosys not found"):
        map_design(THREE_CELLS, COMPARATOR, "comparator4", tmp_path / "work")


# Yosys runs

@pytest.mark.flow
def test_comparator_maps_to_three_cells(tmp_path):
    result = map_design(THREE_CELLS, COMPARATOR, "comparator4", tmp_path / "work")
    assert set(result.cells) <= {INV, BUF, NAND}
    assert result.cells[NAND] > 0
    assert result.netlist.is_file()
    assert result.log.is_file()
    text = result.netlist.read_text()
    assert "module comparator4" in text
    assert "$_" not in text


@pytest.mark.flow
def test_no_two_input_gate_fails(tmp_path):
    with pytest.raises(MappingError, match="ERROR"):
        map_design(NO_GATE, COMPARATOR, "comparator4", tmp_path)


@pytest.mark.flow
def test_truncated_liberty_fails(tmp_path):
    text = THREE_CELLS.read_text()
    liberty = tmp_path / "truncated.lib"
    liberty.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(MappingError, match="ERROR"):
        map_design(liberty, COMPARATOR, "comparator4", tmp_path)


@pytest.mark.flow
def test_constant_output_fails(tmp_path):
    with pytest.raises(MappingError, match="constant driver") as caught:
        map_design(THREE_CELLS, MAPPING / "constant_out.v", "constant_out", tmp_path)
    assert "port high[0] = 1" in str(caught.value)
    assert "port low[0] = 0" in str(caught.value)


@pytest.mark.flow
def test_design_without_cells_fails(tmp_path):
    with pytest.raises(MappingError, match="no cells"):
        map_design(THREE_CELLS, MAPPING / "feedthrough.v", "feedthrough", tmp_path)


@pytest.mark.flow
def test_unknown_top_fails(tmp_path):
    with pytest.raises(MappingError, match="ERROR"):
        map_design(THREE_CELLS, COMPARATOR, "comparator8", tmp_path)


@pytest.mark.flow
def test_register_maps_to_flop(tmp_path):
    result = map_design(WITH_FLOP, MAPPING / "nand_register.v", "nand_register", tmp_path)
    assert result.cells[FLOP] == 4
    assert result.cells[NAND] == 4
    assert set(result.cells) <= {INV, BUF, NAND, FLOP}


@pytest.mark.flow
def test_register_without_flop_fails(tmp_path):
    with pytest.raises(MappingError, match=r"\$_DFF_P_"):
        map_design(THREE_CELLS, MAPPING / "nand_register.v", "nand_register", tmp_path)


@pytest.mark.flow
def test_hierarchy_is_flattened(tmp_path):
    result = map_design(THREE_CELLS, MAPPING / "nand_pair.v", "nand_pair", tmp_path)
    assert result.cells == {NAND: 2}


@pytest.mark.flow
def test_library_rewritten_in_place_is_read_again(tmp_path):
    liberty = tmp_path / "rewritten.lib"
    liberty.write_text(THREE_CELLS.read_text())
    design = MAPPING / "nor_gate.v"
    first = map_design(liberty, design, "nor_gate", tmp_path / "first")
    assert first.cells == {INV: 3, NAND: 1}

    # same path and same mtime, but the two-input cell now computes a NOR
    stamp = liberty.stat()
    liberty.write_text(THREE_CELLS.read_text().replace('"!(A&B)"', '"!(A|B)"'))
    os.utime(liberty, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    second = map_design(liberty, design, "nor_gate", tmp_path / "second")
    assert second.cells == {NAND: 1}
