import csv
from dataclasses import replace

import pytest

from otwirereduce.device.table import (
    COLUMNS,
    DriverTables,
    Row,
    TableError,
    read_rows,
    table_from_rows,
    write_rows,
)

PS = 1e-12
FF = 1e-15

MODEL = "sky130_fd_pr__nfet_01v8_lvt"

BASE = Row(
    model=MODEL,
    corner="tt_025C_1v80",
    vdd=1.8,
    temp=27.0,
    extrapolated=False,
    slew=10 * PS,
    load=4 * FF,
    rth=9000.0,
    t0=-5 * PS,
    dt=8 * PS,
    residual20=0.0,
    residual80=0.0,
    flag="",
    reff_iv=7200.0,
)

# not bilinear overall; the four corners of every cell differ
SLEWS = (10, 30, 100)
LOADS = (4, 16, 64)
RTH = ((9000, 7000, 6500), (9800, 7600, 6900), (12000, 8800, 7700))
T0 = ((-5, 2, 30), (3, 11, 42), (20, 35, 80))
DT = ((8, 12, 40), (20, 25, 55), (70, 78, 110))


def grid_rows(slews=SLEWS, loads=LOADS, rth=RTH, t0=T0, dt=DT, **changes):
    return [
        replace(
            BASE,
            slew=slew * PS,
            load=load * FF,
            rth=float(rth[i][j]),
            t0=t0[i][j] * PS,
            dt=dt[i][j] * PS,
            **changes,
        )
        for i, slew in enumerate(slews)
        for j, load in enumerate(loads)
    ]


@pytest.fixture(scope="module")
def table():
    return table_from_rows(grid_rows())


def check(table, slew_ps, load_ff, rth, t0_ps, dt_ps):
    found = table.at(slew_ps * PS, load_ff * FF)
    assert found == pytest.approx((rth, t0_ps * PS, dt_ps * PS), rel=1e-12, abs=1e-24)


# interpolation

def test_on_grid(table):
    check(table, 30, 16, 7600, 11, 25)
    check(table, 100, 64, 7700, 80, 110)


def test_inside_first_cell(table):
    # weights 9/16, 3/16, 3/16, 1/16
    check(table, 15, 7, 8687.5, -1.1875, 12.0625)


def test_inside_last_interval_of_both_axes(table):
    # t = 0.2 along slew, u = 0.25 along load
    check(table, 44, 28, 7645, 24.25, 43.2)


def test_first_slew_interval_last_load_interval(table):
    check(table, 20, 40, 7000, 21.25, 33)


def test_past_grid_in_both_axes(table):
    # t = 1.2, u = 1.25: weights 0.05, -0.25, -0.3, 1.5
    check(table, 114, 76, 7565, 99.55, 129.1)


def test_before_grid_in_both_axes(table):
    # t = u = -0.25: weights 1.5625, -0.3125, -0.3125, 0.0625
    check(table, 5, 1, 9287.5, -8.6875, 4.0625)


def test_case_r2_load_axis_is_linear():
    # dt = 0.5 ps/fF times load at both slews
    rows = grid_rows(
        slews=(10, 30),
        loads=(64, 256),
        rth=((3000, 2500), (3200, 2600)),
        t0=((5, 9), (7, 12)),
        dt=((32, 128), (32, 128)),
    )
    _, _, dt = table_from_rows(rows).at(17.3 * PS, 128 * FF)
    # u = (128 - 64)/(256 - 64) = 1/3, so 32 + 96/3 = 64 ps; a log axis would give 80 ps
    assert dt == pytest.approx(64 * PS, rel=1e-12)


def test_table_keeps_axes_and_device(table):
    assert table.slews == (10 * PS, 30 * PS, 100 * PS)
    assert table.loads == (4 * FF, 16 * FF, 64 * FF)
    assert (table.model, table.corner, table.vdd, table.temp) == (MODEL, "tt_025C_1v80", 1.8, 27.0)


def test_rows_in_any_order_give_the_same_table(table):
    assert table_from_rows(reversed(grid_rows())) == table


# grid faults

def test_hole_in_grid_raises():
    rows = grid_rows()
    del rows[4]
    with pytest.raises(TableError, match="no row at 30 ps, 16 fF"):
        table_from_rows(rows)


def test_duplicated_point_raises():
    rows = grid_rows()
    with pytest.raises(TableError, match="appear twice"):
        table_from_rows(rows + [replace(rows[4], rth=1.0)])


def test_two_temperatures_raise():
    rows = grid_rows() + grid_rows(temp=85.0)
    with pytest.raises(TableError, match="more than one"):
        table_from_rows(rows)


def test_two_corners_raise():
    rows = grid_rows() + grid_rows(corner="ss_100C_1v60")
    with pytest.raises(TableError, match="more than one"):
        table_from_rows(rows)


def test_single_slew_raises():
    rows = grid_rows(slews=(10,), rth=RTH[:1], t0=T0[:1], dt=DT[:1])
    with pytest.raises(TableError, match="index_1"):
        table_from_rows(rows)


def test_no_rows_raise():
    with pytest.raises(TableError, match="no rows"):
        table_from_rows([])


# CSV

def test_csv_round_trip_of_grid_values(tmp_path):
    rows = grid_rows(extrapolated=True, residual20=1.5 * PS, residual80=-2.5 * PS)
    rows[4] = replace(rows[4], flag="rth_lowered", rth=37416.77678380219, dt=0.0)
    path = write_rows(tmp_path / "a.driver.csv", rows)
    assert read_rows(path) == rows


def test_csv_round_trip_of_fitted_values(tmp_path):
    rows = [replace(BASE, load=2.5 * FF, dt=1.4504069664218933e-10)]
    assert read_rows(write_rows(tmp_path / "a.driver.csv", rows)) == rows


def test_csv_columns_in_order(tmp_path):
    row = replace(BASE, extrapolated=True, flag="rth_lowered", residual20=1.5 * PS, residual80=-0.5 * PS)
    path = write_rows(tmp_path / "a.driver.csv", [row])
    with open(path, newline="") as stream:
        header, fields = list(csv.reader(stream))
    assert tuple(header) == COLUMNS
    assert dict(zip(header, fields)) == {
        "model": MODEL,
        "corner": "tt_025C_1v80",
        "vdd_v": "1.8",
        "temp_c": "27.0",
        "extrapolated": "yes",
        "slew_ps": "10",
        "load_ff": "4",
        "rth_ohm": "9000.0",
        "t0_ps": "-5",
        "dt_ps": "8",
        "residual20_ps": "1.5",
        "residual80_ps": "-0.5",
        "flag": "rth_lowered",
        "reff_iv_ohm": "7200.0",
    }


def garble(tmp_path, column, text):
    """Two good rows with one field of the second replaced."""
    path = write_rows(tmp_path / "a.driver.csv", grid_rows()[:2])
    lines = path.read_text().splitlines()
    fields = lines[2].split(",")
    if text is None:
        del fields[COLUMNS.index(column)]
    else:
        fields[COLUMNS.index(column)] = text
    lines[2] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize(
    "column, text, words",
    [
        ("reff_iv_ohm", None, "13 fields, 14 expected"),
        ("rth_ohm", "9k", "rth_ohm '9k' is not a number"),
        ("t0_ps", "", "t0_ps '' is not a number"),
        ("dt_ps", "nan", "dt_ps is nan"),
        ("load_ff", "inf", "load_ff is inf"),
        ("flag", "rth_raised", "flag 'rth_raised'"),
        ("extrapolated", "maybe", "extrapolated 'maybe' is not yes or no"),
        ("extrapolated", "Yes", "extrapolated 'Yes' is not yes or no"),
        ("model", "", "model is empty"),
    ],
)
def test_garbled_field_names_its_line(tmp_path, column, text, words):
    path = garble(tmp_path, column, text)
    with pytest.raises(TableError) as error:
        read_rows(path)
    assert f"a.driver.csv:3: {words}" in str(error.value)


def test_good_line_before_garbled_one_passes(tmp_path):
    path = garble(tmp_path, "rth_ohm", "9000")
    assert read_rows(path)[1].rth == 9000.0


def test_wrong_header_raises(tmp_path):
    path = write_rows(tmp_path / "a.driver.csv", grid_rows()[:1])
    path.write_text(path.read_text().replace("t0_ps,dt_ps", "dt_ps,t0_ps"))
    with pytest.raises(TableError, match=r"a\.driver\.csv:1: columns are not"):
        read_rows(path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "a.driver.csv"
    path.write_text("")
    with pytest.raises(TableError, match=r"a\.driver\.csv:1: columns are not"):
        read_rows(path)


def test_header_only_raises(tmp_path):
    path = write_rows(tmp_path / "a.driver.csv", [])
    with pytest.raises(TableError, match=r"a\.driver\.csv: no rows"):
        read_rows(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(TableError, match=r"absent\.driver\.csv: cannot read"):
        read_rows(tmp_path / "absent.driver.csv")


# lookup

@pytest.fixture(scope="module")
def tables():
    other = "sky130_fd_pr__pfet_01v8_hvt"
    return DriverTables(
        grid_rows()
        + grid_rows(temp=-40.0, rth=((1, 2, 3), (4, 5, 6), (7, 8, 9)))
        + grid_rows(model=other, rth=((11, 12, 13), (14, 15, 16), (17, 18, 19)))
    )


def test_lookup_by_model_and_temperature(tables):
    assert tables.lookup(MODEL, 27.0).rth.values[0][0] == 9000.0
    assert tables.lookup(MODEL, -40.0).rth.values[0][0] == 1.0
    assert tables.lookup("sky130_fd_pr__pfet_01v8_hvt", 27.0).rth.values[0][0] == 11.0


def test_lookup_missing_temperature_raises(tables):
    with pytest.raises(TableError, match=f"no driver table for {MODEL} at 28 C"):
        tables.lookup(MODEL, 28.0)


def test_lookup_missing_model_raises(tables):
    with pytest.raises(TableError, match="no driver table for sky130_fd_pr__nokit_01v8 at 27 C"):
        tables.lookup("sky130_fd_pr__nokit_01v8", 27.0)


def test_lookup_from_files(tmp_path):
    first = write_rows(tmp_path / "a.driver.csv", grid_rows())
    second = write_rows(tmp_path / "b.driver.csv", grid_rows(temp=125.0))
    tables = DriverTables.read([first, second])
    assert sorted(tables.tables) == [(MODEL, 27.0), (MODEL, 125.0)]
    assert tables.lookup(MODEL, 125.0).at(15 * PS, 7 * FF)[0] == pytest.approx(8687.5, rel=1e-12)


def test_lookup_from_a_garbled_file_raises(tmp_path):
    good = write_rows(tmp_path / "a.driver.csv", grid_rows())
    with pytest.raises(TableError, match="b.driver.csv: cannot read"):
        DriverTables.read([good, tmp_path / "b.driver.csv"])
