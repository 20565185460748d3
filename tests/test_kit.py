from pathlib import Path

import pytest

from otwirereduce import units
from otwirereduce.kit import DriverWaveform, KitError, Sky130A, get_kit, read_liberty_header

KIT = Path(__file__).parent / "cases" / "kit"
COMPLETE = KIT / "complete.lib"

TT = "tt_025C_1v80"


def variant(tmp_path: Path, old: str, new: str) -> Path:
    text = COMPLETE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path


# Liberty header

def test_header_thresholds():
    header = read_liberty_header(COMPLETE)
    assert header.input_threshold_pct_rise == 50.0
    assert header.input_threshold_pct_fall == 45.0
    assert header.output_threshold_pct_rise == 55.0
    assert header.output_threshold_pct_fall == 40.0
    assert header.slew_lower_threshold_pct_rise == 30.0
    assert header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == 70.0
    assert header.slew_upper_threshold_pct_fall == 80.0
    assert header.slew_derate_from_library == 0.5


def test_header_nominal_conditions():
    header = read_liberty_header(COMPLETE)
    assert (header.nom_process, header.nom_voltage, header.nom_temperature) == (1.0, 1.2, 85.0)


def test_header_units():
    header = read_liberty_header(COMPLETE)
    assert header.time_unit == "1ns"
    assert header.voltage_unit == "1V"
    assert header.current_unit == "1uA"
    assert header.leakage_power_unit == "1pW"
    assert header.pulling_resistance_unit == "1kohm"
    assert header.capacitive_load_unit == (1.0, "ff")


def test_header_voltage_map():
    header = read_liberty_header(COMPLETE)
    assert header.voltage_map == {"VDD": 1.2, "VSS": 0.0, "VDDIO": 3.3}


def test_header_driver_waveform():
    header = read_liberty_header(COMPLETE)
    waveform = header.driver_waveform
    assert waveform.name == "soft_ramp"
    assert waveform.voltages == (0.0, 0.25, 0.5, 0.75, 1.0)
    assert waveform.times == (0.0, 0.375, 0.625, 0.875, 1.25)
    assert waveform.points(0.5) == [(0.0, 0.0), (0.1875, 0.25), (0.3125, 0.5), (0.4375, 0.75), (0.625, 1.0)]

    transitions, voltages, rows = header.driver_waveform_table
    assert transitions == (0.0625, 0.25, 1.0)
    assert voltages == waveform.voltages
    assert rows[1] == (0.0, 0.09375, 0.15625, 0.21875, 0.3125)


def test_ramp_span_of_a_straight_waveform():
    assert DriverWaveform("ramp", (0.0, 0.5, 1.0), (0.1, 0.725, 1.35)).ramp_span() == pytest.approx(1.25, rel=1e-12)


def test_ramp_span_of_a_bent_waveform():
    with pytest.raises(KitError, match="soft_ramp.*not a straight ramp"):
        read_liberty_header(COMPLETE).driver_waveform.ramp_span()


@pytest.mark.parametrize("bend, straight", [(0.5e-6, True), (2e-6, False)])
def test_ramp_span_just_past_its_tolerance(bend, straight):
    waveform = DriverWaveform("ramp", (0.0, 0.5, 1.0), (0.0, 0.625 + bend * 1.25, 1.25))
    if straight:
        assert waveform.ramp_span() == 1.25
    else:
        with pytest.raises(KitError):
            waveform.ramp_span()


def test_header_without_slew_lower_rise():
    with pytest.raises(KitError, match="no_slew_lower_rise.lib: header has no slew_lower_threshold_pct_rise"):
        read_liberty_header(KIT / "no_slew_lower_rise.lib")


def test_header_waveform_not_scaled():
    with pytest.raises(KitError, match="unscaled_waveform.lib: driver waveform does not scale with the transition"):
        read_liberty_header(KIT / "unscaled_waveform.lib")


def test_header_without_cell():
    with pytest.raises(KitError, match="no_cell.lib: no cell group after the header"):
        read_liberty_header(KIT / "no_cell.lib")


def test_header_missing_file(tmp_path):
    with pytest.raises(KitError, match="absent.lib: Liberty file not found"):
        read_liberty_header(tmp_path / "absent.lib")


def test_header_without_load_unit(tmp_path):
    path = variant(tmp_path, '    capacitive_load_unit(1.0000000000, "ff");\n', "")
    with pytest.raises(KitError, match="header has no capacitive_load_unit"):
        read_liberty_header(path)


def test_header_without_driver_waveform(tmp_path):
    path = variant(tmp_path, "normalized_driver_waveform (", "other_waveform (")
    with pytest.raises(KitError, match="header has no normalized_driver_waveform"):
        read_liberty_header(path)


def test_header_waveform_short_row(tmp_path):
    path = variant(tmp_path, '"0.0, 0.375, 0.625, 0.875, 1.25"', '"0.0, 0.375, 0.625, 0.875"')
    with pytest.raises(KitError, match="normalized_driver_waveform"):
        read_liberty_header(path)


def test_header_waveform_voltages_short_of_one(tmp_path):
    path = variant(tmp_path, 'index_2("0.0, 0.25, 0.5, 0.75, 1.0")', 'index_2("0.0, 0.25, 0.5, 0.75, 0.9")')
    with pytest.raises(KitError, match="voltages must rise from 0 to 1"):
        read_liberty_header(path)


def test_header_garbled_threshold(tmp_path):
    path = variant(tmp_path, "slew_upper_threshold_pct_fall : 80.000000000", "slew_upper_threshold_pct_fall : 80.0x")
    with pytest.raises(KitError, match="slew_upper_threshold_pct_fall is not a number"):
        read_liberty_header(path)


def test_header_waveform_zero_transition(tmp_path):
    path = variant(tmp_path, 'index_1("0.0625, 0.25, 1.0")', 'index_1("0.0, 0.25, 1.0")')
    with pytest.raises(KitError, match="normalized_driver_waveform"):
        read_liberty_header(path)


def test_header_repeated_attribute(tmp_path):
    path = variant(tmp_path, "    nom_voltage : 1.2000000000;\n", "    nom_voltage : 1.2000000000;\n    nom_voltage : 1.3;\n")
    with pytest.raises(KitError, match="nom_voltage"):
        read_liberty_header(path)


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        get_kit("nokit")


def test_kit_root_missing(tmp_path):
    with pytest.raises(KitError, match="kit not found"):
        Sky130A(tmp_path)


# installed sky130A

@pytest.fixture(scope="module")
def sky130():
    return get_kit("sky130A")


@pytest.mark.flow
def test_sky130_tt_header(sky130):
    header = sky130.header(TT)
    assert header.nom_voltage == 1.8
    assert header.nom_temperature == 25.0
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise) == (20.0, 80.0)
    assert (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall) == (20.0, 80.0)
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")


@pytest.mark.flow
def test_sky130_corners(sky130):
    corners = sky130.corners()
    assert sorted(corners) == sorted(["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
    found = {(corner.section, corner.vdd, corner.temp) for corner in corners.values()}
    assert found == {("tt", 1.8, 25.0), ("ss", 1.6, 100.0), ("ff", 1.95, -40.0)}
    assert corners["ff_n40C_1v95"].temp == -40.0
    assert corners["ss_100C_1v60"].vdd == 1.6


@pytest.mark.flow
def test_sky130_unknown_corner(sky130):
    with pytest.raises(KitError, match="no corner tt_027C_1v80"):
        sky130.corner("tt_027C_1v80")


@pytest.mark.flow
def test_sky130_nand2_netlist(sky130):
    netlist = sky130.netlist("nand2_1")
    assert netlist.name == "sky130_fd_sc_hd__nand2_1"
    assert netlist.inputs == ("A", "B")
    assert netlist.outputs == ("Y",)
    assert {pin.name: pin.pg_type for pin in netlist.pg_pins} == {
        "VPWR": "primary_power",
        "VGND": "primary_ground",
        "VPB": "nwell",
        "VNB": "pwell",
    }


@pytest.mark.flow
def test_sky130_unknown_netlist(sky130):
    with pytest.raises(KitError, match="no subckt sky130_fd_sc_hd__nand7_1"):
        sky130.netlist("nand7_1")


@pytest.mark.flow
def test_sky130_area(sky130):
    area = sky130.area("inv_2")
    assert isinstance(area, float)
    assert area > 0.0
    assert sky130.area("inv_4") > area


@pytest.mark.flow
def test_sky130_index_grid(sky130):
    transitions, loads = sky130.index_grid(TT, "inv_2")
    for index in (transitions, loads):
        assert isinstance(index, tuple)
        assert len(index) == 7
        assert all(low < high for low, high in zip(index, index[1:]))
    assert transitions[0] == 0.01
    assert transitions[-1] == 1.5


@pytest.mark.flow
def test_sky130_index_grid_without_delay_table(sky130):
    with pytest.raises(KitError, match="has no delay table"):
        sky130.index_grid(TT, "decap_3")


# units

@pytest.mark.parametrize(
    "text, base, expected",
    [
        ("1ns", "s", 1e-9),
        ("1V", "V", 1.0),
        ("1nW", "W", 1e-9),
        ("1mA", "A", 1e-3),
        ("1kohm", "ohm", 1e3),
        ('"1ps"', "s", 1e-12),
        ("10uA", "A", 1e-5),
    ],
)
def test_scale(text, base, expected):
    assert units.scale(text, base) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize(
    "text, base",
    [("1xs", "s"), ("ns", "s"), ("1ns", "V"), ("1 ns extra", "s"), ("", "s"), ("1.2.3ns", "s")],
)
def test_scale_garbled(text, base):
    with pytest.raises(ValueError):
        units.scale(text, base)


def test_scale_mega_is_not_milli():
    with pytest.raises(ValueError):
        units.scale("1Mohm", "ohm")


def test_load_scale():
    assert units.load_scale((1, "pf")) == 1e-12
    assert units.load_scale((1, "ff")) == 1e-15
    assert units.load_scale((1.0, "pf")) == 1e-12


@pytest.mark.parametrize("unit", [(1, "pv"), (1, "xf"), (1, ""), (1, "pff")])
def test_load_scale_garbled(unit):
    with pytest.raises(ValueError):
        units.load_scale(unit)
