import re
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


def with_values(tmp_path: Path, **values) -> Path:
    """A copy of the complete header with the given attributes set to new values."""
    text = COMPLETE.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^(\s*{name} : )[^;]*;", rf"\g<1>{value};", text, flags=re.M)
        assert count == 1
    path = tmp_path / "variant.lib"
    path.write_text(text)
    return path


def refused(path: Path, *words: str) -> str:
    """The message of the KitError raised for a header; it must start with the file and hold each word."""
    with pytest.raises(KitError) as caught:
        read_liberty_header(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    for word in words:
        assert word in message
    return message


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


# header limits

PERCENTAGES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)


@pytest.mark.parametrize("value", ["150", "100", "0", "-1", "100.0001", "nan", "inf"])
def test_input_threshold_out_of_range(tmp_path, value):
    path = with_values(tmp_path, input_threshold_pct_rise=value)
    refused(path, f"input_threshold_pct_rise is {float(value):g}", "strictly between 0 and 100")


@pytest.mark.parametrize("value", [99.9, 0.1])
def test_input_threshold_just_inside_range(tmp_path, value):
    assert read_liberty_header(with_values(tmp_path, input_threshold_pct_rise=value)).input_threshold_pct_rise == value


@pytest.mark.parametrize("name", PERCENTAGES)
@pytest.mark.parametrize("value", ["0", "100"])
def test_every_threshold_refused_at_the_rails(tmp_path, name, value):
    refused(with_values(tmp_path, **{name: value}), f"{name} is {value},")


@pytest.mark.parametrize("name", PERCENTAGES[:4])
@pytest.mark.parametrize("value", [99.9, 0.1])
def test_delay_thresholds_just_inside_range(tmp_path, name, value):
    header = read_liberty_header(with_values(tmp_path, **{name: value}))
    assert getattr(header, name) == value


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [(90, 80), (80, 80)])
def test_slew_lower_not_below_upper(tmp_path, edge, lower, upper):
    lower_name, upper_name = f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"
    path = with_values(tmp_path, **{lower_name: lower, upper_name: upper})
    refused(path, f"{lower_name} {lower} is not below {upper_name} {upper}")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slew_lower_just_below_upper(tmp_path, edge):
    lower_name, upper_name = f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"
    header = read_liberty_header(with_values(tmp_path, **{lower_name: 79.9, upper_name: 80}))
    assert (getattr(header, lower_name), getattr(header, upper_name)) == (79.9, 80.0)


@pytest.mark.parametrize("value", ["0.0", "-0.5", "nan", "inf", "-inf"])
def test_slew_derate_not_positive(tmp_path, value):
    path = with_values(tmp_path, slew_derate_from_library=value)
    refused(path, f"slew_derate_from_library is {float(value):g}", "not a positive number")


@pytest.mark.parametrize("value", [0.5, 1e-9])
def test_slew_derate_positive(tmp_path, value):
    assert read_liberty_header(with_values(tmp_path, slew_derate_from_library=value)).slew_derate_from_library == value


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
    assert netlist.devices == 4
    assert sky130.netlist("buf_8").devices == 22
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


# cell names

NOCELL = (
    "kit sky130A has no cell nosuchcell (sky130_fd_sc_hd__nosuchcell) "
    "in sky130_fd_sc_hd.spice, its tt_025C_1v80 Liberty and sky130_fd_sc_hd.lef"
)

# inv_2 with a delay table, buf_8 without one, nand2_1 absent
SMALL_LIBERTY = """\
library ("nokit") {
    cell ("sky130_fd_sc_hd__inv_2") {
        pin ("Y") {
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_8") {
        area : 1;
    }
}
"""


def kit_error(call) -> str:
    with pytest.raises(KitError) as caught:
        call()
    return str(caught.value)


def test_cell_names_unknown_cell(sky130):
    message = kit_error(lambda: sky130.cell_names(TT, ["nosuchcell", "inv_2"]))
    assert message == NOCELL
    assert "inv_2" not in message


def test_cell_names_short_and_full_are_one(sky130):
    assert sky130.cell_names(TT, ["inv_2", "sky130_fd_sc_hd__inv_2"]) == ("sky130_fd_sc_hd__inv_2",)


def test_cell_names_keep_first_order(sky130):
    assert sky130.cell_names(TT, ["buf_8", "inv_2", "buf_8"]) == ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2")
    assert sky130.cell_names(TT, ["inv_2", "buf_8", "inv_2"]) == ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8")


def test_cell_names_read_each_file_once(sky130, monkeypatch):
    reads = []
    read_text = Path.read_text

    def counted(path, *args, **kwargs):
        reads.append(path)
        return read_text(path, *args, **kwargs)

    monkeypatch.setattr(Path, "read_text", counted)
    sky130.cell_names(TT, ["inv_2", "buf_8", "nand2_1"])
    assert reads.count(sky130.cell_netlists) == 1
    assert reads.count(sky130.liberty(TT)) == 1


def test_cell_names_upper_case(sky130):
    message = kit_error(lambda: sky130.cell_names(TT, ["INV_2"]))
    assert message.endswith("its cell names are lower case, so try inv_2")


def test_cell_names_upper_case_of_no_cell(sky130):
    message = kit_error(lambda: sky130.cell_names(TT, ["NOSUCHCELL"]))
    assert message.endswith("its cell names are lower case")
    assert "try" not in message


def test_cell_names_none_given(sky130):
    with pytest.raises(KitError, match="^no cells given$"):
        sky130.cell_names(TT, [])


def test_cell_names_empty_name(sky130):
    assert kit_error(lambda: sky130.cell_names(TT, ["inv_2", ""])) == "kit sky130A cannot look up an empty cell name"


def test_cell_names_one_string(sky130):
    with pytest.raises(TypeError):
        sky130.cell_names(TT, "inv_2")


def test_cell_names_unknown_corner(sky130):
    with pytest.raises(KitError, match="no corner tt_027C_1v80"):
        sky130.cell_names("tt_027C_1v80", ["inv_2"])


def test_cell_names_netlist_without_liberty(sky130):
    message = kit_error(lambda: sky130.cell_names(TT, ["inv_2", "fill_1"]))
    assert message == "kit sky130A has no cell fill_1 (sky130_fd_sc_hd__fill_1) in its tt_025C_1v80 Liberty"


def test_cell_names_without_delay_table(sky130):
    message = kit_error(lambda: sky130.cell_names(TT, ["decap_3"]))
    assert message == (
        "kit sky130A has no delay table for cell decap_3 (sky130_fd_sc_hd__decap_3) in its tt_025C_1v80 Liberty"
    )


def test_cell_names_every_bad_name_in_one_error(sky130):
    message = kit_error(lambda: sky130.cell_names(TT, ["fill_1", "inv_2", "nosuchcell", "decap_3"]))
    assert message.startswith("kit sky130A has no cell fill_1 ")
    assert "; it has no cell nosuchcell (" in message
    assert "; it has no delay table for cell decap_3 (" in message
    assert "inv_2" not in message


def test_cell_names_small_liberty(sky130, tmp_path, monkeypatch):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBERTY)
    monkeypatch.setattr(sky130, "liberty", lambda corner: path)
    assert sky130.cell_names(TT, ["inv_2"]) == ("sky130_fd_sc_hd__inv_2",)
    message = kit_error(lambda: sky130.cell_names(TT, ["nand2_1", "inv_2", "buf_8"]))
    assert message == (
        "kit sky130A has no cell nand2_1 (sky130_fd_sc_hd__nand2_1) in its tt_025C_1v80 Liberty; "
        "it has no delay table for cell buf_8 (sky130_fd_sc_hd__buf_8) in its tt_025C_1v80 Liberty"
    )


def test_cell_names_garbled_liberty(sky130, tmp_path, monkeypatch):
    path = tmp_path / "garbled.lib"
    path.write_text(SMALL_LIBERTY.replace("cell (", "cel ("))
    monkeypatch.setattr(sky130, "liberty", lambda corner: path)
    message = kit_error(lambda: sky130.cell_names(TT, ["inv_2"]))
    assert message == "kit sky130A has no cell inv_2 (sky130_fd_sc_hd__inv_2) in its tt_025C_1v80 Liberty"


def test_cell_names_missing_liberty(sky130, tmp_path, monkeypatch):
    monkeypatch.setattr(sky130, "liberty", lambda corner: tmp_path / "absent.lib")
    with pytest.raises(KitError, match="absent.lib: Liberty file not found"):
        sky130.cell_names(TT, ["inv_2"])


def test_cell_names_missing_netlists(sky130, tmp_path, monkeypatch):
    monkeypatch.setattr(Sky130A, "cell_netlists", property(lambda self: tmp_path / "absent.spice"))
    with pytest.raises(KitError, match="absent.spice: cell netlists not found"):
        sky130.cell_names(TT, ["inv_2"])


def test_subckt_keyword_in_either_case_name_exact(sky130, tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(
        ".SUBCKT sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n"
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
        "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
        ".ENDS\n"
        ".subckt sky130_fd_sc_hd__Buf_8 A VGND VNB VPB VPWR X\n"
        ".ends\n"
    )
    monkeypatch.setattr(Sky130A, "cell_netlists", property(lambda self: path))
    assert sky130.netlist("inv_2").outputs == ("Y",)
    assert sky130.cell_names(TT, ["inv_2"]) == ("sky130_fd_sc_hd__inv_2",)
    message = kit_error(lambda: sky130.cell_names(TT, ["buf_8"]))
    assert message == "kit sky130A has no cell buf_8 (sky130_fd_sc_hd__buf_8) in cells.spice"


def test_netlist_name_is_exact(sky130):
    with pytest.raises(KitError, match="no subckt sky130_fd_sc_hd__INV_2"):
        sky130.netlist("INV_2")


def test_device_name_is_exact(sky130):
    assert sky130.device("sky130_fd_pr__nfet_01v8").polarity == "n"
    with pytest.raises(KitError, match="no device model SKY130_FD_PR__NFET_01V8"):
        sky130.device("SKY130_FD_PR__NFET_01V8")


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


def test_cell_names_need_a_lef_macro(sky130, tmp_path, monkeypatch):
    lef = tmp_path / "cells.lef"
    lef.write_text(sky130.cell_lef.read_text().replace("MACRO sky130_fd_sc_hd__inv_2\n", "MACRO sky130_fd_sc_hd__inv_2x\n"))
    monkeypatch.setattr(Sky130A, "cell_lef", property(lambda self: lef))
    assert sky130.cell_names(TT, ["buf_8"]) == ("sky130_fd_sc_hd__buf_8",)
    message = kit_error(lambda: sky130.cell_names(TT, ["inv_2"]))
    assert message == "kit sky130A has no cell inv_2 (sky130_fd_sc_hd__inv_2) in cells.lef"


def test_cell_names_missing_lef(sky130, tmp_path, monkeypatch):
    monkeypatch.setattr(Sky130A, "cell_lef", property(lambda self: tmp_path / "absent.lef"))
    with pytest.raises(KitError, match="absent.lef: cell LEF not found"):
        sky130.cell_names(TT, ["inv_2"])


# ngspice init

def test_ngspice_init_is_the_kit_file(sky130):
    init = sky130.ngspice_init
    assert init.source == sky130.root / "libs.tech/ngspice/spinit"
    assert init.text.startswith(init.source.read_text().rstrip("\n") + "\n")
    assert init.modes == ("hs", "a")


def test_ngspice_init_missing(tmp_path):
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(KitError, match="libs.tech/ngspice/spinit: the kit's ngspice start-up file is missing"):
        Sky130A(tmp_path).ngspice_init
