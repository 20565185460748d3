import math
import re
from pathlib import Path

import pytest

from helpers import PDK_ROOT, STARTED, Refused, accepted, refused, refused_run
from otwirereduce.cli import main
from otwirereduce.kit import Sky130A
from otwirereduce.liberty.table import Table
from otwirereduce.reduce.cells import CellError, CellLibrary, LoadRangeError, drive_resistance
from otwirereduce.spice import Runner

CASES = Path(__file__).parent / "cases" / "playback"
MADE_UP = CASES / "made_up.lib"
WIRE = CASES / "wire.spef"
KIT_LIBERTY = Sky130A(PDK_ROOT).liberty("tt_025C_1v80")
PS, FF = 1e-12, 1e-15

# the cell_rise table of made_up.lib: slews 10, 50, 200 ps by loads 1, 5, 20 fF
SLEWS = (10 * PS, 50 * PS, 200 * PS)
LOADS = (1 * FF, 5 * FF, 20 * FF)
RISE = Table(SLEWS, LOADS, (
    (20 * PS, 30 * PS, 60 * PS),
    (28 * PS, 40 * PS, 75 * PS),
    (50 * PS, 66 * PS, 110 * PS),
))
# cell_fall grows by 1 ps a fF everywhere: 1000 ohm
FALL = Table(SLEWS, LOADS, (
    (10 * PS, 14 * PS, 29 * PS),
    (15 * PS, 19 * PS, 34 * PS),
    (25 * PS, 29 * PS, 44 * PS),
))


@pytest.fixture(autouse=True)
def no_simulation(monkeypatch):
    # a wrong argument must stop the command before any ngspice session starts
    monkeypatch.setattr("otwirereduce.reduce.command.Runner", Refused)
    monkeypatch.setattr(Runner, "run", refused_run)


# Rd from a table

def test_rd_of_a_straight_table():
    # 1 ps a fF is 1000 ohm of slope, so Rd is 1000 / ln 2
    expected = 1442.6950408889634
    assert 1000.0 / math.log(2) == pytest.approx(expected, rel=1e-15)
    for slew, load in [(10 * PS, 1 * FF), (30 * PS, 3 * FF), (125 * PS, 12.5 * FF), (200 * PS, 20 * FF)]:
        assert drive_resistance(FALL, slew, load) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("slew, load, ohms", [
    # halfway between 10 and 50 ps: 24 ps at 1 fF and 35 ps at 5 fF, so 11 ps over 4 fF
    (30 * PS, 3 * FF, 2750.0),
    # a quarter of the way from 10 to 50 ps: 22 ps and 32.5 ps, 10.5 ps over 4 fF
    (20 * PS, 1.5 * FF, 2625.0),
    # halfway between 50 and 200 ps: 53 ps at 5 fF and 92.5 ps at 20 fF, 39.5 ps over 15 fF
    (125 * PS, 12.5 * FF, 2633.3333333333335),
    # on the 5 fF grid load the interval above it: 30 ps to 60 ps over 15 fF
    (10 * PS, 5 * FF, 2000.0),
    # at the last load the last interval: 66 ps to 110 ps over 15 fF
    (200 * PS, 20 * FF, 2933.3333333333335),
], ids=["first_interval", "near_corner", "last_interval", "grid_load", "last_load"])
def test_rd_off_the_grid(slew, load, ohms):
    assert drive_resistance(RISE, slew, load) == pytest.approx(ohms / math.log(2), rel=1e-9)


@pytest.mark.parametrize("slew", [9.99 * PS, 200.01 * PS, math.nan], ids=["below", "above", "nan"])
def test_slew_outside_the_index_fails(slew):
    with pytest.raises(CellError) as caught:
        drive_resistance(RISE, slew, 3 * FF)
    assert not isinstance(caught.value, LoadRangeError)


@pytest.mark.parametrize("load", [0.999 * FF, 20.01 * FF], ids=["below", "above"])
def test_load_outside_the_index_fails(load):
    with pytest.raises(LoadRangeError, match="outside the index"):
        drive_resistance(RISE, 30 * PS, load)


@pytest.mark.parametrize("slew", [10 * PS, 200 * PS], ids=["first", "last"])
def test_slew_on_the_index_ends_is_taken(slew):
    assert drive_resistance(RISE, slew, 3 * FF) > 0
    CellLibrary([MADE_UP]).drive_arc("madeup_buf").check_slew(slew)


def test_rd_through_the_liberty_units():
    arc = CellLibrary([MADE_UP]).drive_arc("madeup_buf")
    assert (arc.pin, arc.output, arc.sense) == ("A", "X", "positive_unate")
    assert arc.resistance("rise", 30 * PS, 3 * FF) == pytest.approx(2750.0 / math.log(2), rel=1e-9)
    assert arc.resistance("fall", 30 * PS, 3 * FF) == pytest.approx(1000.0 / math.log(2), rel=1e-9)
    with pytest.raises(CellError, match=re.escape(str(MADE_UP))):
        arc.check_slew(201 * PS)


# Liberty files

def variant(tmp_path: Path, old: str, new: str) -> Path:
    text = MADE_UP.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path


def test_missing_liberty_fails(tmp_path):
    missing = tmp_path / "missing.lib"
    with pytest.raises(CellError, match=re.escape(str(missing))):
        CellLibrary([missing]).drive_arc("madeup_buf")


def test_garbled_cell_group_fails(tmp_path):
    path = variant(tmp_path, 'function : "(A)";', 'function : "(A)" ] ;')
    with pytest.raises(CellError, match=re.escape(str(path))):
        CellLibrary([path]).drive_arc("madeup_buf")


def test_unclosed_cell_group_fails(tmp_path):
    path = variant(tmp_path, "        }\n    }\n}\n", "        }\n")
    with pytest.raises(CellError, match=re.escape(str(path))) as caught:
        CellLibrary([path]).drive_arc("madeup_buf")
    assert "never closed" in str(caught.value)


def test_cell_without_cell_rise_fails(tmp_path):
    path = variant(tmp_path, 'cell_rise ("delay_3_3")', 'rise_transition ("delay_3_3")')
    with pytest.raises(CellError, match=re.escape(str(path))) as caught:
        CellLibrary([path]).drive_arc("madeup_buf")
    assert "cell_rise" in str(caught.value)


# reduce refusals

def spef(tmp_path: Path, *changes: tuple[str, str]) -> Path:
    text = WIRE.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "wire.spef"
    path.write_text(text)
    return path


def words(path: Path, out: Path, *more: str) -> list[str]:
    return ["reduce", str(path), "--method", "pi", "--lib", str(KIT_LIBERTY), "--out", str(out), *more]


def test_unknown_driver_fails(capsys, tmp_path, out):
    # --driver stands in only where the SPEF names no driver cell
    path = spef(tmp_path, ("*I drv:X O *D sky130_fd_sc_hd__buf_8", "*I drv:X O"))
    line = refused(capsys, words(path, out, "--driver", "sky130_fd_sc_hd__nocell_1"), "sky130_fd_sc_hd__nocell_1", out)
    assert str(KIT_LIBERTY) in line


def test_unknown_driver_in_spef_fails(capsys, tmp_path, out):
    path = spef(tmp_path, ("*I drv:X O *D sky130_fd_sc_hd__buf_8", "*I drv:X O *D sky130_fd_sc_hd__nocell_1"))
    refused(capsys, words(path, out), "sky130_fd_sc_hd__nocell_1", out)


def test_unknown_receiver_fails(capsys, tmp_path, out):
    path = spef(tmp_path, ("*I l1:A I *D sky130_fd_sc_hd__inv_2", "*I l1:A I *D sky130_fd_sc_hd__nocell_1"))
    refused(capsys, words(path, out), "sky130_fd_sc_hd__nocell_1", out)


# playback takes each receiver as its pin capacitance, so a receiver needs no Liberty where *L gives it,
# and no kit netlist

def test_unknown_receiver_with_given_load_is_accepted(tmp_path, out):
    path = spef(tmp_path, ("*I l1:A I *D sky130_fd_sc_hd__inv_2", "*I l1:A I *L 4.642 *D sky130_fd_sc_hd__nocell_1"))
    accepted(words(path, out))


def test_receiver_without_kit_netlist_is_accepted(tmp_path, out):
    path = spef(tmp_path, ("*D sky130_fd_sc_hd__nand3_1", "*D madeup_buf"))
    accepted(words(path, out, "--lib", str(MADE_UP)))


def test_driver_without_transition_tables_fails(capsys, tmp_path, out):
    # the transitions set the playback's time step
    liberty = tmp_path / "no_transitions.lib"
    text = MADE_UP.read_text().replace('cell ("madeup_buf")', 'cell ("sky130_fd_sc_hd__buf_2")')
    # loads to 200 fF, so that the wire has a class and is played
    liberty.write_text(text.replace('index_2("1.0000000000, 5.0000000000, 20.000000000")', 'index_2("1, 5, 200")'))
    path = spef(tmp_path, ("*D sky130_fd_sc_hd__buf_8", "*D sky130_fd_sc_hd__buf_2"))
    given = ["reduce", str(path), "--method", "pi", "--lib", str(liberty), "--out", str(out)]
    line = refused(capsys, given, "rise_transition", out)
    assert "sky130_fd_sc_hd__buf_2" in line


@pytest.mark.parametrize("slew, named", [
    ("5001", "5001 ps"), ("9", "9 ps"), ("0", "--slew '0'"), ("-5", "--slew '-5'"), ("abc", "--slew 'abc'"),
    ("nan", "--slew 'nan'"),
])
def test_bad_slew_fails(capsys, out, slew, named):
    refused(capsys, words(WIRE, out, "--slew", slew), named, out)


@pytest.mark.parametrize("slew", ["10", "5000"])
def test_slew_on_the_kit_index_ends_is_accepted(out, slew):
    with pytest.raises(AssertionError, match=STARTED):
        main(words(WIRE, out, "--slew", slew))


def test_wire_is_accepted(out):
    with pytest.raises(AssertionError, match=STARTED):
        main(words(WIRE, out))
