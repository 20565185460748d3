import re

import pytest

from helpers import PDK_ROOT
from otwirereduce.kit import KitError, Sky130A

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
CELLS = ("inv_2", "buf_8", "nand2_1", "nand3_1", "o21ai_2", "clkbuf_4")

HEADER = """\
library ("nokit") {
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
"""

CELL = """\
    cell ("sky130_fd_sc_hd__inv_2") {
        pin ("Y") {
            timing () {
                cell_fall ("del_1_3_2") {
                    index_1("0.01, 0.1, 1.5");
                    index_2("0.0005, 0.02");
                    values("1, 2", "3, 4", "5, 6");
                }
            }
        }
    }
}
"""


@pytest.fixture
def fake_liberty(tmp_path, monkeypatch):
    """A kit whose shipped Liberty is written by the test."""
    path = tmp_path / "nokit.lib"
    monkeypatch.setattr(Sky130A, "liberty", lambda self, corner: path)

    def make(header=HEADER, cell=CELL):
        path.write_text(header + cell)
        return Sky130A(PDK_ROOT)

    return make


def test_grid_follows_the_template(fake_liberty):
    assert fake_liberty().index_grid("tt_025C_1v80", "inv_2") == ((0.01, 0.1, 1.5), (0.0005, 0.02))


def test_template_with_loads_first_swaps_the_indexes(fake_liberty):
    header = HEADER.replace('variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";\n'
                            '        index_1("1, 2, 3");\n        index_2("1, 2");',
                            'variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";\n'
                            '        index_1("1, 2, 3");\n        index_2("1, 2");')
    cell = CELL.replace('index_1("0.01, 0.1, 1.5");\n                    index_2("0.0005, 0.02");',
                        'index_1("0.0005, 0.02, 0.1");\n                    index_2("0.01, 1.5");')
    assert header != HEADER and cell != CELL
    assert fake_liberty(header, cell).index_grid("tt_025C_1v80", "inv_2") == ((0.01, 1.5), (0.0005, 0.02, 0.1))


def test_missing_template_fails(fake_liberty):
    kit = fake_liberty(HEADER.replace('"del_1_3_2"', '"del_other"'))
    with pytest.raises(KitError, match="names template del_1_3_2, which the header does not define"):
        kit.index_grid("tt_025C_1v80", "inv_2")


@pytest.mark.parametrize("old, new", [
    ('variable_2 : "total_output_net_capacitance";', 'variable_2 : "output_net_length";'),
    ('variable_2 : "total_output_net_capacitance";\n', ""),
    ('variable_1 : "input_net_transition";', 'variable_1 : "total_output_net_capacitance";'),
])
def test_garbled_template_fails(fake_liberty, old, new):
    header = HEADER.replace(old, new, 1)
    assert header != HEADER
    with pytest.raises(KitError, match="template del_1_3_2 gives"):
        fake_liberty(header).index_grid("tt_025C_1v80", "inv_2")


def test_indexes_unlike_their_template_fail(fake_liberty):
    cell = CELL.replace('index_2("0.0005, 0.02");', 'index_2("0.0005, 0.02, 0.1");')
    with pytest.raises(KitError, match=re.escape("gives 3 by 3 indexes to template del_1_3_2 of 3 by 2")):
        fake_liberty(cell=cell).index_grid("tt_025C_1v80", "inv_2")


@pytest.mark.parametrize("index", ['"0.01, 0.01, 1.5"', '"0, 0.1, 1.5"', '"0.01, 1.5, 0.1"'])
def test_indexes_not_increasing_fail(fake_liberty, index):
    cell = CELL.replace('"0.01, 0.1, 1.5"', index)
    with pytest.raises(KitError, match="input transitions .* are not positive and increasing"):
        fake_liberty(cell=cell).index_grid("tt_025C_1v80", "inv_2")


# the kit's own files

@pytest.mark.parametrize("corner", CORNERS)
def test_each_corner_gives_a_seven_by_seven_grid(corner):
    kit = Sky130A(PDK_ROOT)
    for cell in CELLS:
        slews, loads = kit.index_grid(corner, cell)
        assert (len(slews), len(loads)) == (7, 7), cell
        assert slews[0] == 0.01 and loads[0] == 0.0005, cell


def test_corners_give_their_own_grids():
    kit = Sky130A(PDK_ROOT)
    grids = {corner: kit.index_grid(corner, "nand3_1") for corner in CORNERS}
    assert grids["tt_025C_1v80"][0][-1] == 1.5 and grids["ss_100C_1v60"][0][-1] == 5.0
    assert len({grid[1] for grid in grids.values()}) == 3
