from pathlib import Path

import pytest

from helpers import kit_init
from otwirereduce.kit import Sky130A
from otwirereduce.reduce.cells import CellLibrary
from otwirereduce.reduce.drives import LOADS, measured_arc
from otwirereduce.spice import Runner

pytestmark = pytest.mark.flow

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
OURS = ROOT / "lib" / CORNER / "otwirereduce.lib"
PS, FF = 1e-12, 1e-15


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    kit = Sky130A()
    arc = CellLibrary([OURS]).drive_arc("sky130_fd_sc_hd__buf_8")
    runner = Runner(tmp_path_factory.mktemp("drives"), jobs=2, init=kit_init())
    return arc, measured_arc(kit, CORNER, arc, (100 * PS,), runner)


def test_tables_keep_the_arc(measured):
    arc, found = measured
    assert (found.cell, found.pin, found.output, found.side, found.sense) == (arc.cell, arc.pin, arc.output, arc.side,
                                                                               arc.sense)
    for table in found.tables.values():
        assert table.index_1 == (100 * PS, 200 * PS)
        assert table.index_2 == LOADS


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("load", [20 * FF, 150 * FF])
def test_rd_against_our_library(measured, edge, load):
    # a second characterisation of the same netlist: the committed library's table, on its own grid
    arc, found = measured
    assert found.resistance(edge, 100 * PS, load) == pytest.approx(arc.resistance(edge, 100 * PS, load), rel=0.1)


def test_delay_against_our_library(measured):
    arc, found = measured
    for edge in ("rise", "fall"):
        for load in LOADS[4:12]:
            ours, theirs = found.tables[edge].at(100 * PS, load), arc.tables[edge].at(100 * PS, load)
            assert ours == pytest.approx(theirs, rel=0.05, abs=2 * PS)
