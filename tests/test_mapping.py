import os
from pathlib import Path

import pytest

from otwirereduce.mapping import (
    MappingError,
    check_gates,
    foreign_cells,
    has_flip_flop,
    library_cells,
    map_design,
    read_library,
)

CASES = Path(__file__).parent / "cases"
MAPPING = CASES / "mapping"
COMPARATOR = CASES / "comparator4.v"
THREE_CELLS = MAPPING / "inv_buf_nand.lib"
NO_GATE = MAPPING / "inv_buf.lib"
BUF_ONLY = MAPPING / "buf.lib"
WITH_FLOP = MAPPING / "inv_buf_nand_dff.lib"

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"
NAND = "sky130_fd_sc_hd__nand2_1"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
XOR = "sky130_fd_sc_hd__xor2_1"


def cell(name: str, inputs: str, function: str, cell_extra: str = "",
         output_extra: str = "") -> str:
    pins = "".join(f"    pin ({pin}) {{ direction : input; }}\n" for pin in inputs)
    return (f"  cell ({name}) {{\n{cell_extra}{pins}"
            f'    pin (Y) {{ direction : output; function : "{function}";{output_extra} }}\n'
            "  }\n")


def check(tmp_path: Path, *cells: str) -> None:
    liberty = tmp_path / "small.lib"
    text = "library (small) {\n" + "".join(cells) + "}\n"
    liberty.write_text(text)
    check_gates(liberty, read_library(liberty, text))


INVERTER = cell(INV, "A", "!A")
NAND_GATE = cell(NAND, "AB", "!(A&B)")
XOR_GATE = cell(XOR, "AB", "(A&!B) | (!A&B)")
NEEDS = "Yosys's abc needs an inverter and a two-input gate"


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


# library contents

def test_inverter_then_nand_passes(tmp_path):
    check(tmp_path, INVERTER, NAND_GATE)


def test_nand_then_inverter_passes(tmp_path):
    check(tmp_path, NAND_GATE, INVERTER)


def test_xor_then_nand_passes(tmp_path):
    check(tmp_path, INVERTER, XOR_GATE, NAND_GATE)


def test_nand_then_xor_passes(tmp_path):
    check(tmp_path, INVERTER, NAND_GATE, XOR_GATE)


@pytest.mark.parametrize("function", ["A&B", "!(A|B)", "A|B", "A&!B", "!A|B", "A B'", "!(A^B) & B"])
def test_complete_gates_pass(tmp_path, function):
    check(tmp_path, cell(INV, "A", "A'"), cell("gate", "AB", function))


@pytest.mark.parametrize("function", ["A^B", "!(A^B)", "A", "!B", "0", "1"])
def test_linear_gates_fail(tmp_path, function):
    with pytest.raises(MappingError, match="no two-input gate other than XOR or XNOR") as caught:
        check(tmp_path, INVERTER, cell("gate", "AB", function))
    assert NEEDS in str(caught.value)


def test_xor_alone_fails(tmp_path):
    with pytest.raises(MappingError, match=f"only linear ones \\({XOR}\\)"):
        check(tmp_path, INVERTER, XOR_GATE)


def test_inverter_with_two_inputs_is_no_inverter(tmp_path):
    with pytest.raises(MappingError, match="no inverter;"):
        check(tmp_path, cell(INV, "AB", "!A"), NAND_GATE)


def test_three_input_gate_is_no_two_input_gate(tmp_path):
    with pytest.raises(MappingError, match="no two-input gate;"):
        check(tmp_path, INVERTER, cell("nand3", "ABC", "!(A&B&C)"))


def test_function_of_internal_state_is_no_inverter(tmp_path):
    with pytest.raises(MappingError, match="no inverter;"):
        check(tmp_path, cell(INV, "A", "!IQ"), NAND_GATE)


@pytest.mark.parametrize("nand, reason", [
    (cell(NAND, "AB", "!(A&B)", cell_extra="    dont_use : true;\n"), "dont_use"),
    (cell(NAND, "AB", "!(A&B)", output_extra=' three_state : "A";'), "three-state"),
    (NAND_GATE.replace("  }\n", '    pin (Z) { direction : output; function : "A^B"; }\n  }\n'),
     "more than one output"),
])
def test_cells_abc_skips_fail(tmp_path, nand, reason):
    with pytest.raises(MappingError, match=f"no two-input gate; abc skips {NAND} \\({reason}\\)"):
        check(tmp_path, INVERTER, nand)


def test_garbled_cell_function_fails(tmp_path):
    with pytest.raises(MappingError, match=f"cell {NAND}: function '!\\(A&B' does not parse"):
        check(tmp_path, INVERTER, cell(NAND, "AB", "!(A&B"))


def test_inverter_and_gate_both_missing(tmp_path):
    with pytest.raises(MappingError, match="no inverter; no two-input gate; " + NEEDS):
        check(tmp_path, cell(BUF, "A", "A"))


def test_library_must_be_the_top_group(tmp_path):
    liberty = tmp_path / "cell.lib"
    text = "cell (nokit) {\n}\n"
    with pytest.raises(MappingError, match="top group is cell"):
        read_library(liberty, text)


def test_two_libraries_fail(tmp_path):
    liberty = tmp_path / "two.lib"
    with pytest.raises(MappingError, match=f"{liberty}: does not parse"):
        read_library(liberty, "library (a) {\n}\nlibrary (b) {\n}\n")


def test_garbled_line_is_named(tmp_path):
    text = THREE_CELLS.read_text()
    line = text[: text.index("direction : output")].count("\n") + 1
    with pytest.raises(MappingError, match=f"does not parse at line {line}: expected .*'output'"):
        read_library(THREE_CELLS, text.replace("direction : output", "direction output", 1))


def test_end_after_newline_names_last_line(tmp_path):
    with pytest.raises(MappingError, match="at line 2: the text ends before its groups are closed"):
        read_library(tmp_path / "open.lib", "library (open) {\n  cell (a) {\n")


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


# library checks before Yosys

def test_no_two_input_gate_fails(tmp_path):
    with pytest.raises(MappingError, match=f"^{NO_GATE}: no two-input gate; {NEEDS}"):
        map_design(NO_GATE, COMPARATOR, "comparator4", tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_buffer_alone_fails(tmp_path):
    with pytest.raises(MappingError, match=f"^{BUF_ONLY}: no inverter;"):
        map_design(BUF_ONLY, COMPARATOR, "comparator4", tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_truncated_liberty_fails(tmp_path):
    text = THREE_CELLS.read_text()
    cut = text[: len(text) * 2 // 3]
    liberty = tmp_path / "truncated.lib"
    liberty.write_text(cut)
    line = len(cut.splitlines())
    with pytest.raises(MappingError, match=f"^{liberty}: does not parse at line {line}: "
                                           "the text ends before its groups are closed"):
        map_design(liberty, COMPARATOR, "comparator4", tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_library_checked_before_yosys_is_looked_up(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="no inverter"):
        map_design(BUF_ONLY, COMPARATOR, "comparator4", tmp_path / "work")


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
