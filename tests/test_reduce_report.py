import subprocess
from pathlib import Path

import pytest

from otwirereduce.reduce import report
from otwirereduce.reduce.bound import NodeDelay
from otwirereduce.reduce.opensta import StaError


def delay(file: str, margin_pct: float) -> NodeDelay:
    return NodeDelay(file, "n1", "n1:1", 1e-12 * (1 + margin_pct / 100), 1e-12)


# margin bands

def test_histogram_bands_and_edges():
    files = [Path("a.spef"), Path("b.spef")]
    found = [delay("a.spef", 29.9), delay("a.spef", 30.0), delay("b.spef", 500.0), delay("b.spef", 45.0)]
    rows = report._histogram(found, files)
    assert rows[0] == "| margin (%) | a.spef | b.spef |"
    assert rows[2] == "| 0 to 30 | 1 | 0 |"
    assert rows[3] == "| 30 to 40 | 1 | 0 |"
    assert rows[4] == "| 40 to 60 | 0 | 1 |"
    assert rows[-1] == "| 500 and above | 0 | 1 |"


# OpenSTA's own time

def fake_run(monkeypatch, stdout: str, code: int = 0):
    def run(command, **_):
        return subprocess.CompletedProcess(command, code, stdout, "")
    monkeypatch.setattr(report.subprocess, "run", run)


def test_sta_seconds(monkeypatch, tmp_path):
    fake_run(monkeypatch, "Startup\nelapsed_us = 648000\n")
    assert report._sta_seconds(tmp_path / "dcalc_time.tcl") == pytest.approx(0.648)


@pytest.mark.parametrize(
    "stdout, code",
    [
        ("no time here\n", 0),
        ("elapsed_us = 10\nelapsed_us = 20\n", 0),
        ("elapsed_us = 1.5e3\n", 0),
        ("Warning: 1650 net n1 not found.\nelapsed_us = 10\n", 0),
        ("elapsed_us = 10\n", 1),
    ],
    ids=["missing", "twice", "garbled", "warning", "exit"],
)
def test_sta_seconds_refused(monkeypatch, tmp_path, stdout, code):
    fake_run(monkeypatch, stdout, code)
    with pytest.raises(StaError, match="dcalc_time.tcl"):
        report._sta_seconds(tmp_path / "dcalc_time.tcl")
