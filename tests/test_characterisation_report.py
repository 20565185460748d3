import json
from types import SimpleNamespace

import pytest

from otwirereduce.liberty.build import Build, SummaryError, read_summary
from otwirereduce.liberty.characterise import CellResult
from otwirereduce.report import characterisation_report, per_table_point

INV = "sky130_fd_sc_hd__inv_2"
BUF = "sky130_fd_sc_hd__buf_8"


def result(cpu_seconds, runs, sessions, grid=(12, 13), arcs=1):
    cell = SimpleNamespace(pins=[SimpleNamespace(timing=[object()] * arcs)])
    index = (tuple(range(grid[0])), tuple(range(grid[1])))
    return CellResult(cell, {}, 3, index, sessions, runs, cpu_seconds, grid[0] * grid[1], ["round 1: 12 x 13"])


def build(results):
    return Build("tt_025C_1v80", "lib.lib", results, "otwirereduce liberty --cells inv_2", ("ns", "pF"))


def summary(cells):
    return {"corner": "tt_025C_1v80", "command": "otwirereduce liberty --cells inv_2,buf_8", "commit": "4244cda",
            "cells": cells}


def test_per_table_point_against_a_hand_calculation():
    # 103 CPU s over the four 12 x 13 tables of one arc
    assert per_table_point(103.0, 1, (12, 13)) == pytest.approx(103.0 / 624)
    assert per_table_point(100.0, 2, (10, 10)) == pytest.approx(0.125)


def test_report_against_an_earlier_run():
    earlier = summary({INV: {"runs": 1232, "sessions": 4, "arcs": 1, "grid": [12, 13], "cpu_seconds": 145.3}})
    text = characterisation_report(build({INV: result(103.0, 644, 4), BUF: result(200.0, 772, 8, (11, 16))}),
                                   earlier, "reports/before.json")
    assert "| sky130_fd_sc_hd__inv_2 | yes | 1 | 12 x 13 | 3 | 4 | 644 | 103 | 0.165 |" in text
    assert "## Against an earlier run" in text
    assert "`otwirereduce liberty --cells inv_2,buf_8` at commit 4244cda, read from `reports/before.json`" in text
    assert "| sky130_fd_sc_hd__inv_2 | 1232 | 644 | 4 | 4 | 145 | 103 | 0.233 | 0.165 |" in text
    assert "| sky130_fd_sc_hd__buf_8 | none | 772 | none | 8 | none | 200 | none | 0.284 |" in text


def test_report_without_baseline_has_no_comparison():
    assert "Against an earlier run" not in characterisation_report(build({INV: result(103.0, 644, 4)}))


def write(tmp_path, content):
    path = tmp_path / "summary.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_read_summary(tmp_path):
    cells = {INV: {"runs": 1232, "sessions": 4, "arcs": 1, "grid": [12, 13], "cpu_seconds": 145.3}}
    assert read_summary(write(tmp_path, summary(cells)))["cells"][INV]["runs"] == 1232


@pytest.mark.parametrize(
    "change, says",
    [
        ({"runs": 12.5}, "not a whole number"),
        ({"grid": [12]}, "not a whole number"),
        ({"cpu_seconds": -1.0}, "cpu_seconds -1.0"),
        ({"cpu_seconds": "fast"}, "lacks runs"),
        ({"arcs": None}, "not a whole number"),
    ],
)
def test_read_summary_refuses_a_bad_cell(tmp_path, change, says):
    cell = {"runs": 1232, "sessions": 4, "arcs": 1, "grid": [12, 13], "cpu_seconds": 145.3} | change
    with pytest.raises(SummaryError, match=says):
        read_summary(write(tmp_path, summary({INV: cell})))


@pytest.mark.parametrize("content, says", [("{", "not a summary"), ({"cells": {}}, "no command or cells"), ("[]", "no command")])
def test_read_summary_refuses_a_garbled_file(tmp_path, content, says):
    with pytest.raises(SummaryError, match=says):
        read_summary(write(tmp_path, content))


def test_read_summary_missing_file(tmp_path):
    with pytest.raises(SummaryError, match="file not found"):
        read_summary(tmp_path / "none.json")
