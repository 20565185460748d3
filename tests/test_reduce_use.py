"""reduce as a new user meets it: defaults, file headers, --driver, stale files, bad paths and exit status."""

import csv
import os
import re
import shlex
from pathlib import Path

import pytest

from helpers import PDK_ROOT, Refused, accepted, refused, refused_run, run
from otwirereduce.cli import _join_negative, parser
from otwirereduce.kit import Sky130A
from otwirereduce.reduce import command
from otwirereduce.reduce.playback import Error, allowed
from otwirereduce.spice import Runner

ROOT = Path(__file__).resolve().parent.parent
WIRE = ROOT / "tests" / "cases" / "playback" / "wire.spef"
MADE_UP = ROOT / "tests" / "cases" / "playback" / "made_up.lib"
README = ROOT / "README.md"
KIT_LIBERTY = Sky130A(PDK_ROOT).liberty("tt_025C_1v80")
OUR_LIBERTY = ROOT / "lib" / "library" / "tt_025C_1v80" / "otwirereduce.lib"
SUFFIXES = ("spef", "sp", "sdf", "csv", "tcl")
BUF = "sky130_fd_sc_hd__buf_8"
INV = "sky130_fd_sc_hd__inv_2"
REFERENCE = 100e-12


@pytest.fixture(autouse=True)
def no_simulation(monkeypatch):
    monkeypatch.setattr("otwirereduce.reduce.command.Runner", Refused)
    monkeypatch.setattr(Runner, "run", refused_run)


def played(monkeypatch, share):
    """Playback stood in for: share(net, method) is the worst share of the bound, at a load's slew."""
    def play(kit, header, models, vdd, temp, items, reduced, folder, runner, progress):
        for item in items:
            for method in reduced:
                found = share(item.network.net, method)
                item.errors[method] = [
                    Error(f"net {item.network.net}, 100 ps", "pin driver", "delay", "rise",
                          REFERENCE + 0.1 * allowed(REFERENCE), REFERENCE),
                    Error(f"net {item.network.net}, 100 ps", "load l1:A", "slew", "fall",
                          REFERENCE + found * allowed(REFERENCE), REFERENCE),
                ]
        return 1

    monkeypatch.setattr(command, "Runner", lambda *args, **kwargs: None)
    monkeypatch.setattr(command, "play_nets", play)


def rows(path: Path) -> list[dict]:
    with open(path, newline="") as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def header(path: Path) -> list[str]:
    marks = {".spef": "//", ".sp": "*", ".sdf": "//", ".csv": "#", ".tcl": "#"}
    mark = marks[path.suffix]
    return [line[len(mark):].strip() for line in path.read_text().splitlines() if line.startswith(mark)]


def edited(tmp_path: Path, *changes: tuple[str, str], name: str = "wire.spef") -> Path:
    text = WIRE.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def two_nets(tmp_path: Path) -> Path:
    """The playback wire and a copy of it as net n2, from drv2 to l3 and l4."""
    text = WIRE.read_text()
    start = text.index("*D_NET n1")
    block = text[start:]
    for old, new in (("n1", "n2"), ("drv:", "drv2:"), ("l1:", "l3:"), ("l2:", "l4:")):
        block = block.replace(old, new)
    path = tmp_path / "two.spef"
    path.write_text(text.rstrip("\n") + "\n\n" + block)
    return path


# defaults

def test_default_liberty_is_the_clones_from_any_folder(capsys, monkeypatch, tmp_path):
    found = {}
    for where in (ROOT, tmp_path):
        monkeypatch.chdir(where)
        out = tmp_path / f"out_{len(found)}"
        code, printed, err = run(capsys, ["reduce", str(WIRE), "--method", "pi", "--no-playback", "--out", str(out)])
        assert code == 0, err
        found[where] = [(row["rd_rise_ohm"], row["rd_fall_ohm"]) for row in rows(out / "wire.pi.csv")]
    assert found[ROOT] == found[tmp_path]
    assert command.liberties(Sky130A(PDK_ROOT), "tt_025C_1v80", None)[0] == OUR_LIBERTY


# what each file says

def test_every_file_names_corner_liberty_commit_and_command(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "out"
    words = ["reduce", str(WIRE), "--method", "pi,elmore", "--no-playback", "--out", str(out)]
    code, printed, err = run(capsys, words)
    assert code == 0, err
    searched = [str(path) for path in command.liberties(Sky130A(PDK_ROOT), "tt_025C_1v80", None)]
    for method in ("pi", "elmore"):
        for suffix in SUFFIXES:
            lines = header(out / f"wire.{method}.{suffix}")
            assert "corner tt_025C_1v80: 1.8 V, 25 C" in lines, (method, suffix)
            liberty = [line for line in lines if line.startswith("Liberty searched in order: ")]
            assert len(liberty) == 1, (method, suffix)
            assert [part.split(" (")[0] for part in liberty[0].split(": ", 1)[1].split("; ")] == searched
            assert any(re.fullmatch(r"commit \S+", line) for line in lines), (method, suffix)
            assert f"command: otwirereduce {' '.join(words)}" in lines, (method, suffix)


# --driver

def test_driver_named_by_spef_wins_over_driver_and_says_so(capsys, tmp_path):
    out = tmp_path / "out"
    code, printed, err = run(capsys, ["reduce", str(WIRE), "--method", "pi", "--no-playback", "--driver", INV,
                                      "--out", str(out)])
    assert code == 0, err
    assert {row["driver_cell"] for row in rows(out / "wire.pi.csv")} == {BUF}
    notes = [line for line in err.splitlines() if "--driver" in line]
    assert len(notes) == 1, err
    assert INV in notes[0] and BUF in notes[0] and "net n1" in notes[0] and "*D" in notes[0]


def test_unknown_driver_refused_where_spef_names_the_driver(capsys, out):
    refused(capsys, ["reduce", str(WIRE), "--method", "pi", "--no-playback", "--driver", "sky130_fd_sc_hd__nocell_1",
                     "--out", str(out)], "--driver sky130_fd_sc_hd__nocell_1", out)


def test_short_driver_name_taken_as_the_kits(capsys, tmp_path):
    path = edited(tmp_path, ("*I drv:X O *D sky130_fd_sc_hd__buf_8", "*I drv:X O"))
    out = tmp_path / "out"
    code, printed, err = run(capsys, ["reduce", str(path), "--method", "pi", "--no-playback", "--driver", "buf_8",
                                      "--out", str(out)])
    assert code == 0, err
    assert {row["driver_cell"] for row in rows(out / "wire.pi.csv")} == {BUF}


# stale files

def test_run_that_writes_nothing_moves_the_earlier_files_aside(capsys, monkeypatch, tmp_path):
    out = tmp_path / "out"
    assert run(capsys, ["reduce", str(WIRE), "--method", "pi", "--no-playback", "--out", str(out)])[0] == 0
    played(monkeypatch, lambda net, method: 1.5)
    code, printed, err = run(capsys, ["reduce", str(WIRE), "--method", "pi", "--out", str(out)])
    assert code == 1, err
    for suffix in SUFFIXES:
        earlier = out / f"wire.pi.{suffix}"
        assert not earlier.exists()
        assert (out / f"wire.pi.{suffix}.stale").is_file()
        assert f"moved aside {earlier}" in err


def test_method_not_written_now_moves_its_earlier_files_aside(capsys, monkeypatch, tmp_path):
    out = tmp_path / "out"
    assert run(capsys, ["reduce", str(WIRE), "--method", "pi,d2m", "--no-playback", "--out", str(out)])[0] == 0
    played(monkeypatch, lambda net, method: 0.5 if method == "pi" else 1.5)
    code, printed, err = run(capsys, ["reduce", str(WIRE), "--method", "pi,d2m", "--out", str(out)])
    assert code == 0, err
    assert all((out / f"wire.pi.{suffix}").is_file() for suffix in SUFFIXES)
    assert not any((out / f"wire.d2m.{suffix}").exists() for suffix in SUFFIXES)
    assert all((out / f"wire.d2m.{suffix}.stale").is_file() for suffix in SUFFIXES)


# bad paths, refused before any session

def test_playback_report_folder_refused(capsys, tmp_path, out):
    refused(capsys, ["reduce", "--playback-report", str(tmp_path), "--out", str(out)],
            f"--playback-report {tmp_path}: is a folder", out)


def test_report_folder_refused(capsys, tmp_path, out):
    refused(capsys, ["reduce", str(WIRE), "--report", str(tmp_path), "--lib", str(KIT_LIBERTY), "--verilog",
                     str(ROOT / "tests" / "cases" / "reduce" / "balanced.v"), "--out", str(out)],
            f"--report {tmp_path}: is a folder", out)


def test_net_with_no_load_refused_before_any_session(capsys, tmp_path, out):
    text = "\n".join([
        *WIRE.read_text().split("*D_NET")[0].splitlines(),
        "*D_NET lonely 11", "", "*CONN", "*I drv:X O *D sky130_fd_sc_hd__buf_8", "",
        "*CAP", "1 drv:X 1", "2 lonely:1 10", "", "*RES", "1 drv:X lonely:1 20", "*END", "",
    ])
    path = tmp_path / "lonely.spef"
    path.write_text(text)
    refused(capsys, ["reduce", str(path), "--method", "pi,elmore", "--out", str(out)], "net lonely has no load", out)


def test_nets_folder_refused(capsys, tmp_path, out):
    refused(capsys, ["reduce", str(WIRE), "--method", "pi", "--nets", str(tmp_path), "--out", str(out)],
            f"--nets {tmp_path}: is a folder", out)


def test_text_file_as_liberty_refused(capsys, tmp_path, out):
    text = tmp_path / "notes.txt"
    text.write_text("hello\n")
    line = refused(capsys, ["reduce", str(WIRE), "--method", "pi", "--lib", str(text), "--out", str(out)],
                   f"--lib {text}", out)
    assert "Liberty" in line


def test_text_file_as_verilog_refused(capsys, tmp_path, out):
    text = tmp_path / "notes.txt"
    text.write_text("hello\n")
    refused(capsys, ["reduce", str(WIRE), "--method", "pi", "--no-playback", "--verilog", str(text),
                     "--out", str(out)], f"--verilog {text}", out)


def test_liberty_of_another_corner_refused(capsys, out):
    line = refused(capsys, ["reduce", str(WIRE), "--method", "pi", "--lib", str(KIT_LIBERTY), "--corner",
                            "ss_100C_1v60", "--out", str(out)], f"--lib {KIT_LIBERTY}", out)
    assert "ss_100C_1v60" in line and "1.8 V" in line and "25 C" in line


def test_net_with_no_load_beside_others_gets_elmore_only(capsys, monkeypatch, tmp_path):
    path = two_nets(tmp_path)
    text = path.read_text()
    for line in ("*I l3:A I *D sky130_fd_sc_hd__inv_2\n", "*I l4:A I *D sky130_fd_sc_hd__nand3_1\n"):
        assert text.count(line) == 1, line
        text = text.replace(line, "")
    path.write_text(text.replace("l3:A", "n2:4").replace("l4:A", "n2:5"))
    out = tmp_path / "out"
    # were n2 played, it alone would hold, and pi would be written with no load to give an SDF delay
    played(monkeypatch, lambda net, method: 1.5 if net == "n1" else 0.5)
    code, printed, err = run(capsys, ["reduce", str(path), "--method", "pi,elmore", "--out", str(out)])
    assert code == 0, err
    assert printed.splitlines() == [str(out / f"two.elmore.{suffix}") for suffix in SUFFIXES] + [
        str(out / "two.nets.csv")]
    found = {(row["net"], row["method"]): row for row in rows(out / "two.nets.csv")}
    assert found[("n2", "pi")]["written"] == "no" and "no load" in found[("n2", "pi")]["reason"]
    assert found[("n2", "elmore")]["written"] == "yes"


# what is kept of nets not written

def test_every_net_kept_with_class_figures_and_reason(capsys, monkeypatch, tmp_path):
    path = two_nets(tmp_path)
    out = tmp_path / "out"
    played(monkeypatch, lambda net, method: 0.5 if net == "n1" else 1.5)
    code, printed, err = run(capsys, ["reduce", str(path), "--method", "pi", "--out", str(out)])
    assert code == 0, err
    found = {row["net"]: row for row in rows(out / "two.nets.csv")}
    assert sorted(found) == ["n1", "n2"]
    assert (found["n1"]["method"], found["n1"]["written"]) == ("pi", "yes")
    assert (found["n2"]["method"], found["n2"]["written"]) == ("pi", "no")
    assert found["n2"]["shield_class"] == "A"
    assert float(found["n2"]["worst_share"]) == pytest.approx(1.5, rel=1e-3)
    assert found["n2"]["worst_place"] == "load l1:A" and found["n2"]["worst_quantity"] == "slew"
    assert "its own playback" in found["n2"]["reason"]
    assert str(out / "two.nets.csv") in printed.splitlines()


def test_nets_table_written_when_nothing_else_is(capsys, monkeypatch, tmp_path):
    out = tmp_path / "out"
    played(monkeypatch, lambda net, method: 2.0)
    code, printed, err = run(capsys, ["reduce", str(WIRE), "--method", "pi", "--out", str(out)])
    assert code == 1, err
    (row,) = rows(out / "wire.nets.csv")
    assert (row["net"], row["written"]) == ("n1", "no")
    assert float(row["worst_share"]) == pytest.approx(2.0, rel=1e-3)


# exit status

def test_bad_input_and_nothing_held_exit_apart(capsys, monkeypatch, tmp_path, out):
    refused(capsys, ["reduce", str(WIRE), "--method", "pj", "--out", str(out)], "--method", out)
    played(monkeypatch, lambda net, method: 1.01)
    code, printed, err = run(capsys, ["reduce", str(WIRE), "--method", "pi", "--out", str(out)])
    assert code == 1, err
    assert err.splitlines()[-1].startswith("otwirereduce: nothing written")


def test_help_states_the_exit_status(capsys):
    code, printed, err = run(capsys, ["reduce", "--help"])
    assert code == 0
    text = " ".join(printed.split())
    assert "exit status: 0" in text and "1 if nothing is written" in text and "2 for bad input" in text


# README

def commands_in(text: str) -> list[str]:
    return [found.group(1) for found in re.finditer(r"`otwirereduce ([^`]+)`", text)]


def test_readme_commands_parse():
    found = commands_in(README.read_text())
    assert {words.split()[0] for words in found} >= {"liberty", "device", "wire", "reduce", "map"}
    for words in found:
        parser().parse_args(_join_negative(shlex.split(words)))


def test_readme_gcd_example_is_the_timed_command():
    text = README.read_text()
    (timed,) = re.findall(r"`otwirereduce --jobs 3 (reduce tests/fixtures/gcd/6_final\.spef --method [^`]*)`",
                          (ROOT / "reports" / "reduce.md").read_text())
    examples = [words for words in commands_in(text) if words.startswith("reduce tests/fixtures/gcd/6_final.spef")]
    assert examples and all(words == timed for words in examples), examples


def test_lib_help_names_the_search_order(capsys):
    code, printed, err = run(capsys, ["reduce", "--help"])
    text = " ".join(printed.split())
    assert "lib/library/CORNER/otwirereduce.lib" in text and "lib/CORNER/otwirereduce.lib" in text
    assert "of the clone" in text
    assert os.fspath(OUR_LIBERTY.relative_to(ROOT)).replace("tt_025C_1v80", "CORNER") in text


# the checks behind them

def liberty(tmp_path: Path, *lines: str) -> Path:
    path = tmp_path / "corner.lib"
    path.write_text("\n".join(["library (corner) {", *lines, "  cell (c) {", "  }", "}", ""]))
    return path


@pytest.mark.parametrize("voltage, temperature, holds", [
    ("1.8000005", "25", True), ("1.800002", "25", False), ("1.8", "25.0000005", True), ("1.8", "24.999998", False),
])
def test_liberty_corner_just_inside_and_past(capsys, tmp_path, out, voltage, temperature, holds):
    text = MADE_UP.read_text()
    for old, new in (("nom_voltage : 1.8000000000;", f"nom_voltage : {voltage};"),
                     ("nom_temperature : 25.000000000;", f"nom_temperature : {temperature};")):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "made_up.lib"
    path.write_text(text)
    words = ["reduce", str(WIRE), "--method", "pi", "--lib", str(path), "--out", str(out)]
    if holds:
        accepted(words)
    else:
        refused(capsys, words, f"--lib {path}: its nom_voltage and nom_temperature are", out)


@pytest.mark.parametrize("lines, message", [
    (("  nom_temperature : 25;",), "0 nom_voltage attributes"),
    (("  nom_voltage : 1.8;", "  nom_voltage : 1.8;", "  nom_temperature : 25;"), "2 nom_voltage attributes"),
    (("  nom_voltage : high;", "  nom_temperature : 25;"), "nom_voltage 'high' is not a number"),
])
def test_liberty_corner_garbled(tmp_path, lines, message):
    from otwirereduce.reduce.cells import CellError, liberty_corner

    with pytest.raises(CellError, match=message):
        liberty_corner(liberty(tmp_path, *lines))


@pytest.mark.parametrize("shares", [(0.3, 1.2), (1.2, 0.3)])
def test_nets_table_takes_the_worst_load_in_either_order(shares):
    errors = [Error("n1", f"load l{k}:A", "slew", "rise", REFERENCE + share * allowed(REFERENCE), REFERENCE)
              for k, share in enumerate(shares)]
    errors.append(Error("n1", "pin driver", "slew", "rise", REFERENCE + 2.0 * allowed(REFERENCE), REFERENCE))
    assert float(command._load_share(errors, "slew")) == pytest.approx(1.2, rel=1e-3)
    assert command._load_share(errors, "delay") == ""


def test_only_the_methods_not_written_are_moved_aside(tmp_path):
    for name in ("wire.pi.spef", "wire.pi.tcl", "wire.d2m.spef", "other.pi.spef", "wire.nets.csv"):
        (tmp_path / name).write_text(name)
    moved = command.move_stale(tmp_path, "wire", ["pi"])
    assert moved == [(tmp_path / "wire.pi.spef", tmp_path / "wire.pi.spef.stale"),
                     (tmp_path / "wire.pi.tcl", tmp_path / "wire.pi.tcl.stale")]
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "other.pi.spef", "wire.d2m.spef", "wire.nets.csv", "wire.pi.spef.stale", "wire.pi.tcl.stale"]
