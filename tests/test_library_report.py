import json
from pathlib import Path

import pytest

from otwirereduce.liberty.library_report import (
    ArcError,
    LibraryReportError,
    arc_errors,
    kit_medians,
    library_report,
    read_baseline,
    verdict,
    worst,
)

CORNER = "tt_025C_1v80"
INV, NAND = "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1"
VERDICT = "SIGNOFF PASS library: 6 passed; not applicable: spec, goals, faults"


def item(name, table, ngspice):
    return {"name": name, "status": "pass", "text": "", "gate": True, "table_ps": table, "ngspice_ps": ngspice}


def report(*items, figures=None):
    return {"verdict": "PASS", "figures": figures or {}, "checks": {"arcs": {"items": list(items)}}}


# arc errors

def test_error_is_against_the_slowest_side_state():
    found = arc_errors(report(item(f"{NAND}/{CORNER}/delay/A-Y/fall", 104.0, [80.0, 100.0])))
    (error,) = found[(NAND, CORNER)]
    assert error.ngspice_ps == 100.0
    assert error.pct == pytest.approx(4.0)
    assert not error.between


def test_negative_delay_is_taken_by_its_size():
    error = ArcError("x", -84.94, -84.69, False)
    assert error.pct == pytest.approx(0.25 / 84.69 * 100)


def test_between_and_bend_items_are_told_apart():
    found = arc_errors(report(
        item(f"{INV}/{CORNER}/slew/A-Y/rise/between", 10.0, [10.0, 10.0]),
        item(f"{INV}/{CORNER}/slew/A-Y/rise/bend1", 10.0, [10.0, 10.0]),
        {"name": f"{INV}/{CORNER}/capacitance/A", "status": "pass", "text": ""},
    ))
    assert [error.between for error in found[(INV, CORNER)]] == [True, False]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_of_unequal_errors_in_any_order(order):
    errors = [ArcError("a", 101.0, 100.0, False), ArcError("b", 97.0, 100.0, False), ArcError("c", 50.0, 100.0, True)]
    chosen = [errors[index] for index in order]
    assert worst(chosen, False).name == "b"
    assert worst(chosen, True).name == "c"
    assert worst([errors[0]], True) is None


@pytest.mark.parametrize("broken", [
    {"name": f"{INV}/{CORNER}/delay/A-Y/rise", "ngspice_ps": [1.0]},
    {"name": f"{INV}/{CORNER}/delay/A-Y/rise", "table_ps": 1.0, "ngspice_ps": []},
    {"name": f"{INV}/{CORNER}/delay/A-Y/rise", "table_ps": "x", "ngspice_ps": [1.0]},
    {"name": f"{INV}/{CORNER}/delay/A-Y/rise", "table_ps": 1.0, "ngspice_ps": [0.0]},
])
def test_garbled_item_fails(broken):
    with pytest.raises(LibraryReportError):
        arc_errors(report(broken))


@pytest.mark.parametrize("garbled", [{}, {"checks": {}}, report()])
def test_report_without_delay_items_fails(garbled):
    with pytest.raises(LibraryReportError):
        arc_errors(garbled)


# kit medians

def reference(tmp_path, rows):
    path = tmp_path / "reference.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                    + "".join(f"{cell},A-Y,combinational,cell_rise,0 0,{own},{kit}\n" for cell, own, kit in rows))
    return path


def test_medians_against_a_hand_calculation(tmp_path):
    # inv_2: 10%, 20% and 40% -> 20%; nand2_1: 5% and 15% -> 10%; all five -> 15%
    path = reference(tmp_path, [(INV, 110, 100), (INV, 80, 100), (INV, 140, 100), (NAND, 105, 100), (NAND, -8.5, -10)])
    medians = kit_medians(path)
    assert medians[INV] == pytest.approx(20.0)
    assert medians[NAND] == pytest.approx(10.0)
    assert medians[""] == pytest.approx(15.0)


@pytest.mark.parametrize("row", [(INV, "x", 100), (INV, 10, 0), (INV, 10, "nan")])
def test_garbled_reference_row_fails(tmp_path, row):
    with pytest.raises(LibraryReportError, match=":2:"):
        kit_medians(reference(tmp_path, [row]))


def test_missing_or_empty_reference_fails(tmp_path):
    with pytest.raises(LibraryReportError, match="not found"):
        kit_medians(tmp_path / "none.csv")
    with pytest.raises(LibraryReportError, match="no entry"):
        kit_medians(reference(tmp_path, []))


# verdict

def test_verdict_is_the_last_line(tmp_path):
    log = tmp_path / "signoff.log"
    log.write_text(f"PASS  arcs  1 of 1 items passed\n{VERDICT}\n\n")
    assert verdict(log) == VERDICT


@pytest.mark.parametrize("text", ["", "PASS  arcs\n", f"{VERDICT}\nTraceback (most recent call last):\n"])
def test_missing_verdict_fails(tmp_path, text):
    log = tmp_path / "signoff.log"
    log.write_text(text)
    with pytest.raises(LibraryReportError, match="not signoff's verdict"):
        verdict(log)


# the whole report

@pytest.fixture
def run(tmp_path):
    out, folder = tmp_path / "library", tmp_path / "signoff"
    (out / CORNER).mkdir(parents=True)
    (folder / "models").mkdir(parents=True)
    cell = {"written": True, "grid": [9, 12], "rounds": 2, "sessions": 3, "cpu_seconds": 103.6, "arcs": 2}
    (out / CORNER / "summary.json").write_text(json.dumps(
        {"command": "otwirereduce liberty", "commit": "abc1234", "cells": {NAND: cell, INV: dict(cell, written=False)}}))
    (out / "signoff.log").write_text(VERDICT + "\n")
    (folder / "models" / f"reference.{CORNER}.csv").write_text(
        reference(tmp_path, [(NAND, 105, 100), (NAND, 115, 100)]).read_text())

    def write(figure, baseline=None):
        (folder / "report.json").write_text(json.dumps(report(
            item(f"{NAND}/{CORNER}/delay/A-Y/fall", 102.0, [100.0]),
            item(f"{NAND}/{CORNER}/delay/A-Y/fall/between", 93.0, [90.0, 100.0]),
            figures={f"kit_median_error_{CORNER}_plain_pct": figure})))
        return library_report([CORNER], out, folder, out / "signoff.log", "abc1234", baseline)

    return write


def test_report_rows(run):
    text = run(10.0)
    assert VERDICT in text
    # 103.6 CPU s over 2 arcs of four 9 x 12 tables: 0.1199 s a point
    assert f"| {NAND} | yes | 2 | 10.00 | 2.00 | 7.00 | 9 x 12 | 2 | 3 | 104 | 0.1199 |" in text
    assert f"| {INV} | no | 0 |  |  |  | 9 x 12 | 2 | 3 | 104 | 0.1199 |" in text


@pytest.mark.parametrize("figure", [10.011, 9.989])
def test_corner_median_unlike_signoff_fails(run, figure):
    with pytest.raises(LibraryReportError, match="signoff's figure"):
        run(figure)


def test_written_cell_with_no_judged_arc_fails(run, tmp_path):
    (tmp_path / "library" / CORNER / "summary.json").write_text(json.dumps({"command": "c", "commit": "a", "cells": {
        INV: {"written": True, "grid": [1, 1], "rounds": 1, "sessions": 1, "cpu_seconds": 1.0}}}))
    with pytest.raises(LibraryReportError, match=f"signoff judged no arc of {INV}"):
        run(10.0)


@pytest.mark.parametrize("figure", [10.009, 9.991])
def test_corner_median_just_inside_passes(run, figure):
    assert "taken here again: 10.00%" in run(figure)


# the earlier run's CPU seconds per table point

EARLIER = f"""# The combinational library at three corners

Made by `make libraries` at commit 5b44589: `otwirereduce liberty` at each corner.

## {CORNER}

| cell | written | arcs judged | kit median (%) | worst on grid (%) | worst between (%) | grid | rounds | sessions | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| {NAND} | yes | 16 | 6.99 | 0.63 | 3.39 | 6 x 8 | 2 | 3 | 51 |
| {INV} | yes | 8 | 6.31 | 0.46 | 1.56 | 12 x 13 | 3 | 4 | 86 |
"""


def test_baseline_read_from_an_earlier_report(tmp_path):
    path = tmp_path / "earlier.md"
    path.write_text(EARLIER)
    found = read_baseline(path)
    assert found.commit == "5b44589"
    assert found.cells == {CORNER: {NAND: (51.0, (6, 8)), INV: (86.0, (12, 13))}}


def test_report_against_the_baseline(run, tmp_path):
    path = tmp_path / "earlier.md"
    path.write_text(EARLIER)
    text = run(10.0, read_baseline(path))
    # then 51 s over 2 arcs of four 6 x 8 tables, 0.1328 s a point; the corner adds INV, 86 s on 12 x 13
    assert f"| {NAND} | yes | 2 | 10.00 | 2.00 | 7.00 | 9 x 12 | 2 | 3 | 104 | 0.1199 | 0.1328 |" in text
    now = 2 * 103.6 / (2 * 2 * 4 * 9 * 12)
    then = (51 + 86) / (2 * 4 * 6 * 8 + 2 * 4 * 12 * 13)
    assert f"over the corner: {now:.4f}, against {then:.4f} at 5b44589 ({now / then:.2f} times)" in text


@pytest.mark.parametrize("change, message", [
    (("Made by `make libraries` at commit 5b44589", "Made at 5b44589"), "no line"),
    ((f"| {NAND} | yes | 16 | 6.99 | 0.63 | 3.39 | 6 x 8 |", f"| {NAND} | yes | 16 | 6.99 | 0.63 | 3.39 | 6 by 8 |"),
     ":9: not a cell row"),
    ((f"| {NAND} | yes | 16 |", "| nothing | yes | 16 |"), None),
])
def test_garbled_baseline_fails(tmp_path, run, change, message):
    path = tmp_path / "earlier.md"
    path.write_text(EARLIER.replace(*change))
    if message is None:
        # a cell of this run that the earlier report lacks
        with pytest.raises(LibraryReportError, match=f"has no {NAND} at {CORNER}"):
            run(10.0, read_baseline(path))
    else:
        with pytest.raises(LibraryReportError, match=message):
            read_baseline(path)


def test_missing_baseline_fails(tmp_path):
    with pytest.raises(LibraryReportError, match="cannot read"):
        read_baseline(tmp_path / "missing.md")
