import argparse
import os
import re
from pathlib import Path

import pytest

from helpers import refused_run
from otwirereduce.cli import main, parser
from otwirereduce.kit import Sky130A, get_kit
from otwirereduce.liberty.build import NothingWritten
from otwirereduce.mapping import MappingError
from otwirereduce.spice import Runner

CASES = Path(__file__).parent / "cases"


@pytest.fixture(autouse=True)
def no_simulation(monkeypatch):
    # a wrong argument must stop the command before any ngspice session starts
    class Refused:
        def __init__(self, *args, **kwargs):
            raise AssertionError("the command started a characterisation")

    monkeypatch.setattr("otwirereduce.liberty.build.Runner", Refused)
    monkeypatch.setattr(Runner, "run", refused_run)


def test_unknown_kit_fails(capsys, tmp_path):
    code = main(["--kit", "nokit", "liberty", "--out", str(tmp_path / "lib"), "--run-folder", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 2
    assert "nokit" in captured.err
    assert captured.out == ""
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("command", ["liberty", "wire", "map"])
@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_fail(capsys, tmp_path, command, jobs):
    code = main(["--jobs", jobs, command, "--out", str(tmp_path / "out"), "--run-folder", str(tmp_path / "run")]
                if command != "map" else ["--jobs", jobs, "map", "--lib", "x.lib", "--design", "x.v", "--top", "x"])
    captured = capsys.readouterr()
    assert code == 2
    assert captured.err.splitlines() == [f"otwirereduce: --jobs {jobs}: give a positive count"]
    assert not any(tmp_path.iterdir())


def test_unknown_corner_fails(capsys, tmp_path):
    code = main(["liberty", "--corner", "xx_000C_0v00", "--out", str(tmp_path / "lib"), "--run-folder", str(tmp_path / "run")])
    captured = capsys.readouterr()
    assert code == 2
    assert "no corner xx_000C_0v00" in captured.err
    assert "tt_025C_1v80" in captured.err
    assert captured.out == ""
    assert not any(tmp_path.iterdir())


def test_map_with_missing_library_fails(capsys, tmp_path):
    library = tmp_path / "missing.lib"
    workdir = tmp_path / "map"
    arguments = ["map", "--lib", str(library), "--design", str(CASES / "comparator4.v"), "--top", "comparator4", "--workdir", str(workdir)]
    try:
        code = main(arguments)
    except MappingError as error:
        message = str(error)
    else:
        assert code != 0
        message = capsys.readouterr().err
    assert f"{library}: file not found" in message
    assert not workdir.exists()


# cells

def test_unknown_cell_fails_before_any_session(capsys, tmp_path, folders):
    code = main(["liberty", "--cells", "nosuchcell,inv_2", *folders])
    captured = capsys.readouterr()
    assert code == 2
    assert "nosuchcell" in captured.err and "sky130_fd_sc_hd__inv_2" not in captured.err
    assert captured.out == ""
    assert not any(tmp_path.iterdir())


@pytest.fixture
def built(monkeypatch):
    # stands in for the characterisation and keeps what it was given
    given = {}

    def build_library(kit, corner, cells, **options):
        given.update(cells=cells, corner=corner, **options)
        raise NothingWritten("stopped by the test")

    monkeypatch.setattr("otwirereduce.liberty.build.build_library", build_library)
    return given


@pytest.mark.parametrize("cells", ["inv_2,sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_2,inv_2", "inv_2, inv_2"])
def test_cell_names_normalised_and_deduplicated(capsys, built, folders, cells):
    assert main(["liberty", "--cells", cells, *folders]) == 2
    assert built["cells"] == ["sky130_fd_sc_hd__inv_2"]
    assert built["command"] == "otwirereduce liberty --cells inv_2 --corner tt_025C_1v80"


def test_cell_order_kept(built, folders):
    main(["liberty", "--cells", "nand2_1,inv_2,nand2_1", *folders])
    assert built["cells"] == ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_2"]


def test_upper_case_cell_fails_up_front(capsys, tmp_path, folders):
    code = main(["liberty", "--cells", "INV_2", *folders])
    captured = capsys.readouterr()
    assert code == 2
    assert "INV_2" in captured.err and "lower case" in captured.err and "inv_2" in captured.err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("cells", [",", " , "])
def test_no_cells_given(capsys, tmp_path, folders, cells):
    code = main(["liberty", "--cells", cells, *folders])
    assert code == 2
    assert capsys.readouterr().err.splitlines() == ["otwirereduce: no cells given"]
    assert not any(tmp_path.iterdir())


# output paths

@pytest.fixture
def plain_file(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text("not a folder\n")
    return path


@pytest.mark.parametrize("option", ["--out", "--run-folder", "--report"])
def test_output_under_a_file_fails_before_any_session(capsys, tmp_path, plain_file, option):
    given = {"--out": str(tmp_path / "out"), "--run-folder": str(tmp_path / "run")}
    bad = plain_file / "below" / ("report.md" if option == "--report" else "folder")
    given[option] = str(bad)
    code = main(["liberty", "--cells", "inv_2", *[word for pair in given.items() for word in pair]])
    captured = capsys.readouterr()
    assert code == 2
    assert captured.err.startswith(f"otwirereduce: {option} ")
    assert str(plain_file) in captured.err


@pytest.mark.parametrize("option", ["--out", "--run-folder"])
def test_output_folder_in_proc_fails(capsys, tmp_path, option):
    given = {"--out": str(tmp_path / "out"), "--run-folder": str(tmp_path / "run"), option: "/proc/otwirereduce-x"}
    code = main(["liberty", "--cells", "inv_2", *[word for pair in given.items() for word in pair]])
    assert code == 2
    assert f"{option} /proc/otwirereduce-x" in capsys.readouterr().err


def test_run_folder_that_is_a_file_fails(capsys, tmp_path, plain_file):
    code = main(["liberty", "--cells", "inv_2", "--out", str(tmp_path / "out"), "--run-folder", str(plain_file)])
    assert code == 2
    assert capsys.readouterr().err.splitlines() == [f"otwirereduce: --run-folder {plain_file}: not a folder"]


def test_report_that_is_a_folder_fails(capsys, tmp_path, folders):
    code = main(["liberty", "--cells", "inv_2", *folders, "--report", str(tmp_path)])
    assert code == 2
    assert capsys.readouterr().err.splitlines() == [f"otwirereduce: --report {tmp_path}: is a folder"]


def test_report_folder_created_up_front(built, tmp_path, folders):
    report = tmp_path / "new" / "deeper" / "report.md"
    assert main(["liberty", "--cells", "inv_2", *folders, "--report", str(report)]) == 2
    assert report.parent.is_dir() and not report.exists()
    assert "cells" in built


def test_map_workdir_in_proc_fails(capsys):
    code = main(["map", "--lib", str(CASES / "mapping" / "inv_buf_nand.lib"), "--design", str(CASES / "comparator4.v"),
                 "--top", "comparator4", "--workdir", "/proc/otwirereduce-x"])
    captured = capsys.readouterr()
    assert code == 2
    assert "/proc/otwirereduce-x" in captured.err and "Traceback" not in captured.err


@pytest.mark.parametrize("library, says", [("buf", "no inverter"), ("truncated", "does not parse at line")])
def test_map_names_the_library(capsys, tmp_path, library, says):
    path = CASES / "mapping" / "buf.lib"
    if library == "truncated":
        text = (CASES / "mapping" / "inv_buf_nand.lib").read_text()
        path = tmp_path / "truncated.lib"
        path.write_text(text[: len(text) * 2 // 3])
    code = main(["map", "--lib", str(path), "--design", str(CASES / "comparator4.v"), "--top", "comparator4",
                 "--workdir", str(tmp_path / "map")])
    captured = capsys.readouterr()
    assert code == 2
    assert captured.err.startswith(f"otwirereduce: {path.resolve()}: ") and says in captured.err
    assert not (tmp_path / "map").exists()


# Liberty header of the kit

def header_copy(tmp_path, attribute, value):
    """The kit's tt header with one attribute changed, and one empty cell after it."""
    kit = get_kit("sky130A")
    lines = []
    with open(kit.liberty("tt_025C_1v80")) as stream:
        for line in stream:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    text = "".join(lines)
    text, count = re.subn(rf"(?m)^(\s*{attribute}\s*:\s*)[^;]+;", rf"\g<1>{value};", text)
    assert count == 1
    path = tmp_path / "header.lib"
    path.write_text(text + 'cell ("x") {\n}\n}\n')
    return path


@pytest.mark.parametrize(
    "attribute, value",
    [("slew_lower_threshold_pct_rise", "90.0"), ("slew_derate_from_library", "0.0"), ("input_threshold_pct_rise", "150.0")],
)
def test_bad_header_fails_before_any_session(capsys, monkeypatch, tmp_path, folders, attribute, value):
    path = header_copy(tmp_path, attribute, value)
    monkeypatch.setattr(Sky130A, "liberty", lambda self, corner: path)
    code = main(["liberty", "--cells", "inv_2", *folders])
    captured = capsys.readouterr()
    assert code == 2
    assert captured.err.startswith(f"otwirereduce: {path}: {attribute}")
    assert "Traceback" not in captured.err


def test_unchanged_header_passes(monkeypatch, tmp_path):
    path = header_copy(tmp_path, "slew_lower_threshold_pct_rise", "20.0")
    monkeypatch.setattr(Sky130A, "liberty", lambda self, corner: path)
    assert Sky130A().header("tt_025C_1v80").slew_lower_threshold_pct_rise == 20.0


# shared options after the subcommand

def test_kit_after_the_subcommand(capsys, tmp_path, folders):
    code = main(["liberty", "--kit", "nokit", *folders])
    captured = capsys.readouterr()
    assert code == 2
    assert "unknown kit 'nokit'" in captured.err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("words, jobs", [(["--jobs", "3", "liberty"], 3), (["liberty", "--jobs", "3"], 3),
                                         (["--jobs", "5", "liberty", "--jobs", "3"], 3), (["liberty"], None)])
def test_jobs_either_side_of_the_subcommand(built, folders, words, jobs):
    main([*words, "--cells", "inv_2", *folders])
    assert built["jobs"] == (jobs or len(os.sched_getaffinity(0)))


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_after_the_subcommand(capsys, folders, jobs):
    assert main(["liberty", "--jobs", jobs, *folders]) == 2
    assert capsys.readouterr().err.splitlines() == [f"otwirereduce: --jobs {jobs}: give a positive count"]


def test_corner_after_the_subcommand(built, folders):
    main(["liberty", "--corner", "ss_100C_1v60", "--cells", "inv_2", *folders])
    assert built["corner"] == "ss_100C_1v60"


# help

def test_every_option_has_help_and_default():
    top = parser()
    subcommands = next(action for action in top._actions if isinstance(action, argparse._SubParsersAction))
    missing = []
    for name, command in [("otwirereduce", top), *subcommands.choices.items()]:
        for action in command._actions:
            if isinstance(action, (argparse._HelpAction, argparse._SubParsersAction)):
                continue
            text = action.help or ""
            flag = isinstance(action, argparse._StoreTrueAction)
            if not text or not (flag or action.required or "(default: " in text or "(required)" in text):
                missing.append(f"{name} {'/'.join(action.option_strings) or action.dest}")
    assert missing == []


@pytest.mark.parametrize("command", [[], ["liberty"], ["device"], ["wire"], ["reduce"], ["map"]])
def test_help_prints_every_default(capsys, command):
    with pytest.raises(SystemExit) as caught:
        main([*command, "--help"])
    assert caught.value.code == 0
    text = capsys.readouterr().out
    assert "--kit" in text and "--jobs" in text
    assert "(default: sky130A)" in text


@pytest.mark.parametrize("content", [None, "{"])
def test_bad_baseline_fails_before_any_session(capsys, tmp_path, folders, content):
    baseline = tmp_path / "summary.json"
    if content is not None:
        baseline.write_text(content)
    code = main(["liberty", "--cells", "inv_2", *folders, "--baseline", str(baseline)])
    captured = capsys.readouterr()
    assert code == 2
    assert captured.err.startswith(f"otwirereduce: {baseline}: ")
    assert not (tmp_path / "out").exists()


# empty values

def value_options():
    top = parser()
    subcommands = next(action for action in top._actions if isinstance(action, argparse._SubParsersAction))
    found = [([], flag) for action in top._actions if action.nargs != 0 for flag in action.option_strings]
    for name, command in subcommands.choices.items():
        found += [([name], flag) for action in command._actions if action.nargs != 0 for flag in action.option_strings]
    return found


def test_every_subcommand_has_value_options():
    named = {tuple(command) for command, _ in value_options()}
    assert named == {(), ("liberty",), ("device",), ("wire",), ("reduce",), ("map",)}


@pytest.mark.parametrize("command, flag", value_options())
@pytest.mark.parametrize("form", ["apart", "joined", "blank"])
def test_empty_value_of_any_option_fails(capsys, tmp_path, command, flag, form):
    given = {"apart": [flag, ""], "joined": [f"{flag}="], "blank": [flag, "  "]}[form]
    words = [*given, *command] if not command else [*command, *given]
    code = main(words)
    captured = capsys.readouterr()
    assert code == 2
    assert captured.out == ""
    assert captured.err.splitlines() == [f"otwirereduce: {flag} is empty: give {flag} a value"]
    assert not any(tmp_path.iterdir())


def test_empty_positional_argument_fails(capsys, tmp_path):
    code = main(["reduce", "", "--method", "pi", "--out", str(tmp_path / "out")])
    assert code == 2
    assert capsys.readouterr().err.splitlines() == ["otwirereduce: an argument is empty: give each a value"]
    assert not any(tmp_path.iterdir())


def test_flag_before_an_empty_argument_is_not_named(capsys):
    # --all takes no value, so the empty word is an argument of its own
    assert main(["device", "--all", ""]) == 2
    assert capsys.readouterr().err.splitlines() == ["otwirereduce: an argument is empty: give each a value"]
