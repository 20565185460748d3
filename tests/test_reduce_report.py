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
    readings = iter([1.0, 3.5])
    monkeypatch.setattr(report, "_children_cpu", lambda: next(readings))
    assert report._sta_seconds(tmp_path / "dcalc_time.tcl") == pytest.approx((0.648, 2.5))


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


# Written with playback, by corner

def played(net: str, cell: str | None, **shares):
    from types import SimpleNamespace

    from helpers import hand_network
    from otwirereduce.reduce.classes import Shielding
    from otwirereduce.reduce.command import NetClass
    from otwirereduce.reduce.playback import Error, allowed
    from otwirereduce.reduce.replay import NetPlay

    entry = NetClass(hand_network(net))
    if cell is None:
        entry.reason = "it is driven by a port or an unnamed cell; give --driver to class it"
        return entry
    entry.driver = SimpleNamespace(cell=cell, unplayable=None if shares else "a clocked driver is not played back yet")
    entry.shielding = Shielding(10.0, {"rise": 1e3, "fall": 1e3})
    if shares:
        entry.play = NetPlay(entry.network, entry.driver, entry.shielding, 100e-12)
        for method, share in shares.items():
            entry.play.errors[method] = [Error(f"net {net}, 100 ps", "pin driver", "delay", "rise",
                                               100e-12 + share * allowed(100e-12), 100e-12)]
    return entry


@pytest.mark.parametrize("order", [1, -1])
def test_playback_section(order):
    classes = [
        played("n1", "sky130_fd_sc_hd__buf_4", pi=0.2, d2m=0.9),
        played("n2", "sky130_fd_sc_hd__buf_4", pi=0.7, d2m=1.4),
        played("n3", "sky130_fd_sc_hd__edfxtp_1"),
        played("n4", None),
    ][::order]
    lines = report.playback_section([report.CornerPlay("tt_025C_1v80", classes, 40.0, 3, 9.5)], "gcd.spef", 0.5)
    row = next(line for line in lines if line.startswith("| tt_025C_1v80 | 4 |"))
    assert row == "| tt_025C_1v80 | 4 | 2 | 2 | 1 | 0.7 | 0.9 | 40 | 20 | 80 | 3 | 28 |"
    assert "| tt_025C_1v80 | d2m | own playback missed | 1 | buf_4 1 |" in lines
    assert "| tt_025C_1v80 | pi | clocked driver, not played back | 1 | edfxtp_1 1 |" in lines
    assert "| tt_025C_1v80 | pi | driven by a port | 1 | buf_8 1 |" in lines
    assert any(line.startswith("- tt_025C_1v80, d2m: net n2, 100 ps, pin driver 50% time") for line in lines)


def test_unknown_reason_is_kept_whole():
    entry = played("n1", None)
    entry.reason = "something new"
    assert report.refusal_kind(entry, "pi") == "something new"


@pytest.mark.flow
def test_load_seconds_against_a_second_run(tmp_path):
    # the model load alone, timed twice
    from otwirereduce.kit import Sky130A

    kit = Sky130A()
    first = report.load_seconds(kit, "tt_025C_1v80", tmp_path / "a")
    second = report.load_seconds(kit, "tt_025C_1v80", tmp_path / "b")
    assert 1.0 < first < 60.0
    assert second == pytest.approx(first, rel=0.5)
