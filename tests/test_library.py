"""Checks of the library just built, beyond what signoff judges."""

import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from otwirereduce.liberty.table import Table
from otwirereduce.mapping import map_design
from otwirereduce.pending import read_rows

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
FOLDER = ROOT / "build/lib" / CORNER
BUILT = FOLDER / "otwirereduce.lib"

pytestmark = pytest.mark.flow


def _built():
    assert BUILT.is_file(), f"{BUILT} is missing: run the characterisation first"
    return parse_liberty(BUILT.read_text())


def _numbers(text) -> tuple[float, ...]:
    return tuple(float(v) for v in str(text).strip('"').replace(",", " ").split())


def _table(group) -> Table:
    return Table(
        tuple(group.get_array("index_1").ravel()),
        tuple(group.get_array("index_2").ravel()),
        tuple(tuple(row) for row in group.get_array("values")),
    )


def _cells(library):
    return {str(cell.args[0]).strip('"'): cell for cell in library.get_groups("cell")}


def test_left_out_cells_stand_on_the_pending_list():
    summary = json.loads((FOLDER / "summary.json").read_text())
    keys = {row.key: row for row in read_rows(ROOT / "signoff/pending")}
    for name, cell in summary["cells"].items():
        key = f"otwirereduce:liberty:{name}/{CORNER}/present"
        if cell["written"]:
            assert key not in keys, f"{name} is written but still listed as left out"
        else:
            assert key in keys, f"{name} was left out but is not on signoff/pending"
            assert "%" in keys[key].reason, f"{key} does not give the measured error"


def test_comparator_maps_onto_the_written_cells(tmp_path):
    library = _built()
    result = map_design(BUILT, ROOT / "tests/cases/comparator4.v", "comparator4", tmp_path)
    assert set(result.cells) <= set(_cells(library))
    assert sum(result.cells.values()) > 0


def test_verilog_delays_are_the_tables_at_the_reference_point():
    for name, cell in _cells(_built()).items():
        text = (FOLDER / "verilog" / f"{name}.v").read_text()
        reference = re.search(r"at input transition (\S+) and load (\S+)", text)
        assert reference, f"{name}.v does not state its reference point"
        slew, load = float(reference.group(1)), float(reference.group(2))
        written = {
            (m.group(1), m.group(2)): (float(m.group(3)), float(m.group(4)))
            for m in re.finditer(r"\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);", text)
        }
        expected = {}
        for pin in cell.get_groups("pin"):
            for arc in pin.get_groups("timing"):
                related = str(arc["related_pin"]).strip('"')
                rise = _table(arc.get_groups("cell_rise")[0]).at(slew, load)
                fall = _table(arc.get_groups("cell_fall")[0]).at(slew, load)
                expected[(related, str(pin.args[0]).strip('"'))] = (rise, fall)
        assert set(written) == set(expected), name
        for key, (rise, fall) in expected.items():
            assert written[key] == pytest.approx((rise, fall), abs=6e-5), f"{name} {key}"


def test_rise_energy_excludes_the_load_charge():
    # Hand check: the supply gives C V^2 to charge the load, and the table must
    # not keep it, so rise_power is almost flat against load.
    library = _built()
    vdd = float(library["nom_voltage"])
    for name, cell in _cells(library).items():
        for pin in cell.get_groups("pin"):
            for power in pin.get_groups("internal_power"):
                table = _table(power.get_groups("rise_power")[0])
                span = (table.index_2[-1] - table.index_2[0]) * vdd**2
                for row in table.values:
                    assert abs(row[-1] - row[0]) < 0.05 * span, f"{name} rise_power grows with load"
