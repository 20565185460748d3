import re
from dataclasses import replace
from pathlib import Path
from statistics import fmean

import pytest
from liberty.parser import parse_liberty

from helpers import complaints, tool_output
from otwirereduce.kit import PgPin, read_liberty_header
from otwirereduce.liberty.model import Cell, InternalPower, Leakage, Library, Pin, TimingArc
from otwirereduce.liberty.table import Table
from otwirereduce.liberty.writer import liberty_text, specify_delays, verilog_text

HEADER = Path(__file__).parent / "cases" / "writer" / "header.lib"

INV = "sky130_fd_sc_hd__inv_2"
NAND = "sky130_fd_sc_hd__nand2_1"


def grid(index_1, index_2, base, slope_1, slope_2, bend):
    # The square-root term keeps the surface off the bilinear form, so a
    # lookup in the wrong grid cell gives a wrong answer.
    return tuple(
        tuple(round(base + slope_1 * s + slope_2 * c + bend * (s * c) ** 0.5, 9) for c in index_2)
        for s in index_1
    )


# inverter tables, 3 by 4

INV_SLEW = (0.01, 0.1, 0.6)
INV_LOAD = (0.001, 0.01, 0.05, 0.2)
INV_CELL_RISE = grid(INV_SLEW, INV_LOAD, 0.021, 0.31, 4.7, 0.53)
INV_CELL_FALL = grid(INV_SLEW, INV_LOAD, 0.017, 0.23, 3.1, 0.41)
INV_RISE_TRANSITION = grid(INV_SLEW, INV_LOAD, 0.013, 0.12, 9.3, 0.29)
INV_FALL_TRANSITION = grid(INV_SLEW, INV_LOAD, 0.011, 0.09, 6.2, 0.37)
INV_RISE_POWER = grid(INV_SLEW, INV_LOAD, 0.0041, 0.0072, -0.0013, 0.0021)
INV_FALL_POWER = grid(INV_SLEW, INV_LOAD, -0.0023, 0.0057, -0.0031, 0.0017)
INV_REFERENCE = (0.037, 0.023)

# nand2 tables, 2 by 3

NAND_SLEW = (0.02, 0.5)
NAND_LOAD = (0.002, 0.03, 0.15)
NAND_A_CELL_RISE = grid(NAND_SLEW, NAND_LOAD, 0.031, 0.27, 5.9, 0.61)
NAND_A_CELL_FALL = grid(NAND_SLEW, NAND_LOAD, 0.043, 0.19, 7.7, 0.47)
NAND_A_RISE_TRANSITION = grid(NAND_SLEW, NAND_LOAD, 0.019, 0.11, 11.3, 0.33)
NAND_A_FALL_TRANSITION = grid(NAND_SLEW, NAND_LOAD, 0.023, 0.07, 13.1, 0.43)
NAND_B_CELL_RISE = grid(NAND_SLEW, NAND_LOAD, 0.037, 0.29, 6.1, 0.59)
NAND_B_CELL_FALL = grid(NAND_SLEW, NAND_LOAD, 0.047, 0.21, 8.3, 0.51)
NAND_B_RISE_TRANSITION = grid(NAND_SLEW, NAND_LOAD, 0.027, 0.13, 12.7, 0.31)
NAND_B_FALL_TRANSITION = grid(NAND_SLEW, NAND_LOAD, 0.029, 0.08, 14.9, 0.39)
NAND_REFERENCE = (0.21, 0.1)

INV_LEAKAGE = (("!A", 0.4499892), ("A", 0.3127741))
NAND_LEAKAGE = (("!A&!B", 0.0731), ("!A&B", 0.1529), ("A&!B", 0.2113), ("A&B", 0.8477))

PG_PINS = (
    PgPin("VPWR", "primary_power", "VPWR"),
    PgPin("VGND", "primary_ground", "VGND"),
    PgPin("VPB", "nwell", "VPB"),
    PgPin("VNB", "pwell", "VNB"),
)


def table(index_1, index_2, values):
    return Table(index_1, index_2, values)


def inverter() -> Cell:
    arc = TimingArc(
        related_pin="A",
        timing_sense="negative_unate",
        cell_rise=table(INV_SLEW, INV_LOAD, INV_CELL_RISE),
        cell_fall=table(INV_SLEW, INV_LOAD, INV_CELL_FALL),
        rise_transition=table(INV_SLEW, INV_LOAD, INV_RISE_TRANSITION),
        fall_transition=table(INV_SLEW, INV_LOAD, INV_FALL_TRANSITION),
    )
    power = InternalPower(
        related_pin="A",
        rise_power=table(INV_SLEW, INV_LOAD, INV_RISE_POWER),
        fall_power=table(INV_SLEW, INV_LOAD, INV_FALL_POWER),
    )
    return Cell(
        name=INV,
        area=3.7536,
        pg_pins=PG_PINS,
        pins=[
            Pin(
                "A", "input", capacitance=0.004337, rise_capacitance=0.004521,
                fall_capacitance=0.004153, max_transition=1.5,
            ),
            Pin("Y", "output", function="(!A)", max_capacitance=0.331431, timing=[arc], internal_power=[power]),
        ],
        leakage=[Leakage(when, value) for when, value in INV_LEAKAGE],
        reference=INV_REFERENCE,
    )


def nand2() -> Cell:
    arcs = [
        TimingArc(
            related_pin="A",
            timing_sense="negative_unate",
            cell_rise=table(NAND_SLEW, NAND_LOAD, NAND_A_CELL_RISE),
            cell_fall=table(NAND_SLEW, NAND_LOAD, NAND_A_CELL_FALL),
            rise_transition=table(NAND_SLEW, NAND_LOAD, NAND_A_RISE_TRANSITION),
            fall_transition=table(NAND_SLEW, NAND_LOAD, NAND_A_FALL_TRANSITION),
            when="B",
        ),
        TimingArc(
            related_pin="B",
            timing_sense="negative_unate",
            cell_rise=table(NAND_SLEW, NAND_LOAD, NAND_B_CELL_RISE),
            cell_fall=table(NAND_SLEW, NAND_LOAD, NAND_B_CELL_FALL),
            rise_transition=table(NAND_SLEW, NAND_LOAD, NAND_B_RISE_TRANSITION),
            fall_transition=table(NAND_SLEW, NAND_LOAD, NAND_B_FALL_TRANSITION),
            when="A",
        ),
    ]
    return Cell(
        name=NAND,
        area=3.7536,
        pg_pins=PG_PINS,
        pins=[
            Pin(
                "A", "input", capacitance=0.002381, rise_capacitance=0.002467,
                fall_capacitance=0.002295, max_transition=1.25,
            ),
            Pin(
                "B", "input", capacitance=0.002409, rise_capacitance=0.002533,
                fall_capacitance=0.002285, max_transition=1.75,
            ),
            Pin("Y", "output", function="(!A) | (!B)", max_capacitance=0.0812, timing=arcs),
        ],
        leakage=[Leakage(when, value) for when, value in NAND_LEAKAGE],
        reference=NAND_REFERENCE,
    )


def library(cells=None) -> Library:
    return Library(
        name="otwirereduce_tt_025C_1v80",
        corner="tt_025C_1v80",
        header=read_liberty_header(HEADER),
        vdd=1.8,
        temp=25.0,
        cells=cells if cells is not None else [inverter(), nand2()],
        comment="test library",
    )


# What the written text must hold, spelled out apart from the model

EXPECTED_UNITS = {
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "current_unit": "1mA",
    "leakage_power_unit": "1nW",
    "pulling_resistance_unit": "1kohm",
}

EXPECTED_NUMBERS = {
    "input_threshold_pct_rise": 52.0,
    "input_threshold_pct_fall": 48.0,
    "output_threshold_pct_rise": 53.0,
    "output_threshold_pct_fall": 47.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 15.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 85.0,
    "slew_derate_from_library": 0.8,
    "nom_process": 1.0,
    "nom_voltage": 1.8,
    "nom_temperature": 25.0,
    "default_max_transition": 1.75,
}

EXPECTED_VOLTAGES = {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.75, "VNB": 0.05}

EXPECTED_WAVEFORM = (
    (0.02, 0.1, 0.8),
    (0.0, 0.3, 0.5, 0.7, 1.0),
    (
        (0.0, 0.005, 0.00875, 0.0125, 0.025),
        (0.0, 0.025, 0.04375, 0.0625, 0.125),
        (0.0, 0.2, 0.35, 0.5, 1.0),
    ),
)

EXPECTED_PG = {"VPWR": ("primary_power", "VPWR"), "VGND": ("primary_ground", "VGND"), "VPB": ("nwell", "VPB"), "VNB": ("pwell", "VNB")}


def inv_expected():
    return {
        "area": 3.7536,
        "cell_leakage_power": (0.4499892 + 0.3127741) / 2,
        "leakage": {"!A": 0.4499892, "A": 0.3127741},
        "pins": {
            "A": {
                "direction": "input",
                "capacitance": 0.004337,
                "rise_capacitance": 0.004521,
                "fall_capacitance": 0.004153,
                "max_transition": 1.5,
            },
            "Y": {
                "direction": "output",
                "function": "(!A)",
                "max_capacitance": 0.331431,
                "timing": {
                    "A": {
                        "timing_sense": "negative_unate",
                        "when": None,
                        "cell_rise": (INV_SLEW, INV_LOAD, INV_CELL_RISE),
                        "cell_fall": (INV_SLEW, INV_LOAD, INV_CELL_FALL),
                        "rise_transition": (INV_SLEW, INV_LOAD, INV_RISE_TRANSITION),
                        "fall_transition": (INV_SLEW, INV_LOAD, INV_FALL_TRANSITION),
                    }
                },
                "internal_power": {
                    "A": {
                        "rise_power": (INV_SLEW, INV_LOAD, INV_RISE_POWER),
                        "fall_power": (INV_SLEW, INV_LOAD, INV_FALL_POWER),
                    }
                },
            },
        },
    }


def nand_expected():
    return {
        "area": 3.7536,
        "cell_leakage_power": (0.0731 + 0.1529 + 0.2113 + 0.8477) / 4,
        "leakage": {"!A&!B": 0.0731, "!A&B": 0.1529, "A&!B": 0.2113, "A&B": 0.8477},
        "pins": {
            "A": {
                "direction": "input",
                "capacitance": 0.002381,
                "rise_capacitance": 0.002467,
                "fall_capacitance": 0.002295,
                "max_transition": 1.25,
            },
            "B": {
                "direction": "input",
                "capacitance": 0.002409,
                "rise_capacitance": 0.002533,
                "fall_capacitance": 0.002285,
                "max_transition": 1.75,
            },
            "Y": {
                "direction": "output",
                "function": "(!A) | (!B)",
                "max_capacitance": 0.0812,
                "timing": {
                    "A": {
                        "timing_sense": "negative_unate",
                        "when": "B",
                        "cell_rise": (NAND_SLEW, NAND_LOAD, NAND_A_CELL_RISE),
                        "cell_fall": (NAND_SLEW, NAND_LOAD, NAND_A_CELL_FALL),
                        "rise_transition": (NAND_SLEW, NAND_LOAD, NAND_A_RISE_TRANSITION),
                        "fall_transition": (NAND_SLEW, NAND_LOAD, NAND_A_FALL_TRANSITION),
                    },
                    "B": {
                        "timing_sense": "negative_unate",
                        "when": "A",
                        "cell_rise": (NAND_SLEW, NAND_LOAD, NAND_B_CELL_RISE),
                        "cell_fall": (NAND_SLEW, NAND_LOAD, NAND_B_CELL_FALL),
                        "rise_transition": (NAND_SLEW, NAND_LOAD, NAND_B_RISE_TRANSITION),
                        "fall_transition": (NAND_SLEW, NAND_LOAD, NAND_B_FALL_TRANSITION),
                    },
                },
                "internal_power": {},
            },
        },
    }


# Comparison of the parsed text against the expectation

def flat(values) -> list:
    if isinstance(values, (list, tuple)):
        return [item for value in values for item in flat(value)]
    return [values]


def shape(values) -> tuple:
    if isinstance(values, (list, tuple)):
        return (len(values),) + (shape(values[0]) if values else ())
    return ()


def close(found, expected) -> bool:
    if shape(found) != shape(expected):
        return False
    return flat(found) == pytest.approx(flat(expected), rel=1e-9, abs=1e-15)


def plain(value) -> str:
    return str(getattr(value, "value", value))


def single(group, kind: str):
    groups = group.get_groups(kind)
    assert len(groups) == 1, f"{kind}: {len(groups)} groups"
    return groups[0]


def array(group, name: str) -> list:
    return group.get_array(name).tolist()


def table_differences(where: str, group, expected) -> list[str]:
    index_1, index_2, values = expected
    found = (array(group, "index_1")[0], array(group, "index_2")[0], array(group, "values"))
    wanted = (list(index_1), list(index_2), [list(row) for row in values])
    differences = []
    for name, have, want in zip(("index_1", "index_2", "values"), found, wanted):
        if not close(have, want):
            differences.append(f"{where} {name}: {have} against {want}")
    return differences


def pin_differences(where: str, pin, expected) -> list[str]:
    differences = []
    for name, want in expected.items():
        if name in ("timing", "internal_power"):
            continue
        have = pin[name]
        if isinstance(want, str):
            if plain(have) != want:
                differences.append(f"{where} {name}: {have} against {want}")
        elif have is None or not close(float(have), want):
            differences.append(f"{where} {name}: {have} against {want}")

    arcs = {plain(arc["related_pin"]): arc for arc in pin.get_groups("timing")}
    if set(arcs) != set(expected.get("timing", {})):
        differences.append(f"{where} timing arcs from {sorted(arcs)}")
    for related, want in expected.get("timing", {}).items():
        arc = arcs.get(related)
        if arc is None:
            continue
        if plain(arc["timing_sense"]) != want["timing_sense"]:
            differences.append(f"{where} {related} timing_sense: {arc['timing_sense']}")
        when = arc["when"]
        if (None if when is None else plain(when)) != want["when"]:
            differences.append(f"{where} {related} when: {when}")
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            differences += table_differences(f"{where} {related} {kind}", single(arc, kind), want[kind])

    powers = {plain(power["related_pin"]): power for power in pin.get_groups("internal_power")}
    if set(powers) != set(expected.get("internal_power", {})):
        differences.append(f"{where} internal_power from {sorted(powers)}")
    for related, want in expected.get("internal_power", {}).items():
        power = powers.get(related)
        if power is None:
            continue
        for kind in ("rise_power", "fall_power"):
            differences += table_differences(f"{where} {related} {kind}", single(power, kind), want[kind])
    return differences


def cell_differences(cell, expected) -> list[str]:
    name = plain(cell.args[0])
    differences = []
    for attribute in ("area", "cell_leakage_power"):
        if not close(float(cell[attribute]), expected[attribute]):
            differences.append(f"{name} {attribute}: {cell[attribute]} against {expected[attribute]}")

    leakage = {plain(state["when"]): float(state["value"]) for state in cell.get_groups("leakage_power")}
    if set(leakage) != set(expected["leakage"]):
        differences.append(f"{name} leakage states {sorted(leakage)}")
    for when, value in expected["leakage"].items():
        if when in leakage and not close(leakage[when], value):
            differences.append(f"{name} leakage when {when}: {leakage[when]} against {value}")

    pg_pins = {plain(pg.args[0]): (plain(pg["pg_type"]), plain(pg["voltage_name"])) for pg in cell.get_groups("pg_pin")}
    if pg_pins != EXPECTED_PG:
        differences.append(f"{name} pg_pins {pg_pins}")

    pins = {plain(pin.args[0]): pin for pin in cell.get_groups("pin")}
    if set(pins) != set(expected["pins"]):
        differences.append(f"{name} pins {sorted(pins)}")
    for pin_name, want in expected["pins"].items():
        if pin_name in pins:
            differences += pin_differences(f"{name}/{pin_name}", pins[pin_name], want)
    return differences


def differences(text: str) -> list[str]:
    parsed = parse_liberty(text)
    found = []
    for name, want in EXPECTED_UNITS.items():
        if plain(parsed[name]) != want:
            found.append(f"{name}: {parsed[name]}")
    for name, want in EXPECTED_NUMBERS.items():
        if parsed[name] is None or not close(float(parsed[name]), want):
            found.append(f"{name}: {parsed[name]} against {want}")
    scale, unit = parsed["capacitive_load_unit"]
    if not close(float(scale), 1.0) or plain(unit) != "pf":
        found.append(f"capacitive_load_unit: {scale}, {unit}")

    voltages = {
        plain(attribute.value[0]): float(attribute.value[1])
        for attribute in parsed.attributes
        if attribute.name == "voltage_map"
    }
    if set(voltages) != set(EXPECTED_VOLTAGES) or not all(
        close(voltages[name], volts) for name, volts in EXPECTED_VOLTAGES.items()
    ):
        found.append(f"voltage_map: {voltages}")

    waveform = single(parsed, "normalized_driver_waveform")
    if plain(waveform["driver_waveform_name"]) != "kit_ramp":
        found.append(f"driver_waveform_name: {waveform['driver_waveform_name']}")
    found += table_differences("normalized_driver_waveform", waveform, EXPECTED_WAVEFORM)

    cells = {plain(cell.args[0]): cell for cell in parsed.get_groups("cell")}
    expected = {INV: inv_expected(), NAND: nand_expected()}
    if set(cells) != set(expected):
        found.append(f"cells {sorted(cells)}")
    for name, want in expected.items():
        if name in cells:
            found += cell_differences(cells[name], want)
    return found


# round trip

def test_round_trip():
    assert differences(liberty_text(library())) == []


def test_leakage_mean_is_not_a_state():
    # The mean must differ from every state, so a single state written as the
    # cell's leakage is caught.
    for states in (INV_LEAKAGE, NAND_LEAKAGE):
        mean = fmean(value for _, value in states)
        assert all(abs(mean - value) > 1e-3 for _, value in states)


def test_tables_all_differ():
    tables = [
        INV_CELL_RISE, INV_CELL_FALL, INV_RISE_TRANSITION, INV_FALL_TRANSITION, INV_RISE_POWER, INV_FALL_POWER,
        NAND_A_CELL_RISE, NAND_A_CELL_FALL, NAND_A_RISE_TRANSITION, NAND_A_FALL_TRANSITION,
        NAND_B_CELL_RISE, NAND_B_CELL_FALL, NAND_B_RISE_TRANSITION, NAND_B_FALL_TRANSITION,
    ]
    values = [value for values in tables for row in values for value in row]
    assert len(set(values)) == len(values)
    assert any(value < 0 for row in INV_FALL_POWER for value in row)


def swap(text: str, first: str, second: str) -> str:
    assert first in text and second in text
    marker = "\0"
    return text.replace(first, marker).replace(second, first).replace(marker, second)


@pytest.mark.parametrize(
    "first, second",
    [
        ("cell_rise (", "cell_fall ("),
        ("rise_transition (", "fall_transition ("),
        ("rise_power (", "fall_power ("),
        ("rise_capacitance", "fall_capacitance"),
        ("input_threshold_pct_rise", "input_threshold_pct_fall"),
        ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
        ('related_pin : "A"', 'related_pin : "B"'),
        ("voltage_map (VPB", "voltage_map (VPWR"),
    ],
)
def test_swap_is_caught(first, second):
    assert differences(swap(liberty_text(library()), first, second))


def test_changed_index_is_caught():
    text = liberty_text(library())
    written = '"0.01, 0.1, 0.6"'
    assert written in text
    assert differences(text.replace(written, '"0.01, 0.1, 0.61"', 1))


def test_comment_before_library():
    text = liberty_text(library())
    assert text.startswith("/* test library */\nlibrary (otwirereduce_tt_025C_1v80) {\n")


# Verilog

def bilinear(index_1, index_2, values, x1, x2):
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x1)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= x2)
    t = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
    u = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])
    return (
        (1 - t) * (1 - u) * values[i][j]
        + (1 - t) * u * values[i][j + 1]
        + t * (1 - u) * values[i + 1][j]
        + t * u * values[i + 1][j + 1]
    )


def expected_delays():
    slew, load = INV_REFERENCE
    inv = [("A", "Y", bilinear(INV_SLEW, INV_LOAD, INV_CELL_RISE, slew, load),
            bilinear(INV_SLEW, INV_LOAD, INV_CELL_FALL, slew, load))]
    slew, load = NAND_REFERENCE
    nand = [
        ("A", "Y", bilinear(NAND_SLEW, NAND_LOAD, NAND_A_CELL_RISE, slew, load),
         bilinear(NAND_SLEW, NAND_LOAD, NAND_A_CELL_FALL, slew, load)),
        ("B", "Y", bilinear(NAND_SLEW, NAND_LOAD, NAND_B_CELL_RISE, slew, load),
         bilinear(NAND_SLEW, NAND_LOAD, NAND_B_CELL_FALL, slew, load)),
    ]
    return {INV: inv, NAND: nand}


def test_reference_points_are_off_the_grid():
    assert INV_REFERENCE[0] not in INV_SLEW and INV_REFERENCE[1] not in INV_LOAD
    assert NAND_REFERENCE[0] not in NAND_SLEW and NAND_REFERENCE[1] not in NAND_LOAD


@pytest.mark.parametrize("cell", [inverter(), nand2()], ids=["inv_2", "nand2_1"])
def test_specify_delays(cell):
    found = specify_delays(cell)
    want = expected_delays()[cell.name]
    assert [(related, output) for related, output, _, _ in found] == [(related, output) for related, output, _, _ in want]
    for (_, _, rise, fall), (_, _, rise_wanted, fall_wanted) in zip(found, want):
        assert rise == pytest.approx(rise_wanted, rel=1e-12)
        assert fall == pytest.approx(fall_wanted, rel=1e-12)
        assert f"{rise:.4f}" != f"{fall:.4f}"


@pytest.mark.parametrize(
    "cell, assign",
    [(inverter(), "assign Y = (~A);"), (nand2(), "assign Y = (~A) | (~B);")],
    ids=["inv_2", "nand2_1"],
)
def test_verilog_text(cell, assign):
    text = verilog_text(cell, "test model")
    lines = [line.strip() for line in text.splitlines()]
    assert lines[0] == "// test model"
    assert f"module {cell.name} ({', '.join(pin.name for pin in cell.pins)});" in lines
    assert [line for line in lines if line.startswith("assign ")] == [assign]
    specify = [line for line in lines if re.match(r"\(\w+ => \w+\)", line)]
    assert specify == [
        f"({related} => {output}) = ({rise:.4f}, {fall:.4f});"
        for related, output, rise, fall in expected_delays()[cell.name]
    ]


# refused input

def test_specify_without_reference():
    with pytest.raises(ValueError, match="no reference"):
        specify_delays(replace(inverter(), reference=None))


def test_verilog_without_reference():
    with pytest.raises(ValueError, match="no reference"):
        verilog_text(replace(inverter(), reference=None), "test model")


def test_supply_missing_from_voltage_map():
    cell = replace(inverter(), pg_pins=PG_PINS[:3] + (PgPin("VNB", "pwell", "VSUB"),))
    with pytest.raises(ValueError, match="VSUB"):
        liberty_text(library([cell, nand2()]))


# tools





@pytest.mark.flow
def test_yosys_reads_the_library(tmp_path):
    path = tmp_path / "written.lib"
    path.write_text(liberty_text(library()))
    output = tool_output(["yosys", "-Q", "-T", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert complaints(output) == []
    assert "Imported 2 cell types from liberty file." in output.splitlines()


@pytest.mark.flow
def test_opensta_reads_the_library(tmp_path):
    path = tmp_path / "written.lib"
    path.write_text(liberty_text(library()))
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {path}\n"
        f"puts \"cells [llength [get_lib_cells otwirereduce_tt_025C_1v80/*]]\"\n"
        "exit\n"
    )
    output = tool_output(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert complaints(output) == []
    assert "cells 2" in output.splitlines()
