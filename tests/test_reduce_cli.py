from pathlib import Path

import pytest

from helpers import PDK_ROOT, Refused, refused, refused_run, run
from otwirereduce.kit import Sky130A
from otwirereduce.reduce.command import _methods
from otwirereduce.reduce.methods import ReduceError
from otwirereduce.spice import Runner
from otwirereduce.spice.runner import Interrupted

WIRE = Path(__file__).parent / "cases" / "playback" / "wire.spef"
KIT_LIBERTY = Sky130A(PDK_ROOT).liberty("tt_025C_1v80")
SUFFIXES = ("spef", "sp", "sdf", "csv", "tcl")


@pytest.fixture(autouse=True)
def no_simulation(monkeypatch):
    # only --no-playback runs get as far as writing
    monkeypatch.setattr("otwirereduce.reduce.command.Runner", Refused)
    monkeypatch.setattr(Runner, "run", refused_run)


def words(out: Path, *more: str, method: str = "pi") -> list[str]:
    return ["reduce", str(WIRE), "--method", method, "--lib", str(KIT_LIBERTY), "--out", str(out), *more]


def listed(out: Path, *methods: str) -> list[str]:
    return [str(out / f"wire.{method}.{suffix}") for method in methods for suffix in SUFFIXES]


# methods

@pytest.mark.parametrize("method", ["", " "])
def test_empty_method_fails(capsys, out, method):
    refused(capsys, words(out, method=method), "give --method", out)


@pytest.mark.parametrize("method", [",", " , ,"])
def test_method_of_commas_fails(capsys, out, method):
    line = refused(capsys, words(out, method=method), "names no method", out)
    assert "give --method elmore" in line


@pytest.mark.parametrize("text, expected", [
    ("pi,pi", ["pi"]), ("pi,elmore,pi", ["pi", "elmore"]), ("d2m, pi ,d2m,elmore", ["d2m", "pi", "elmore"]),
])
def test_methods_named_once_in_order(text, expected):
    assert _methods(text) == expected


def test_unknown_method_after_a_repeat_fails():
    with pytest.raises(ReduceError, match="--method 'pj'"):
        _methods("pi,pi,pj")


def test_repeated_method_writes_and_lists_each_file_once(capsys, out):
    code, stdout, stderr = run(capsys, words(out, "--no-playback", method="pi,elmore,pi"))
    assert code == 0, stderr
    lines = stdout.splitlines()
    assert lines[0].startswith("pi n1: class A")
    assert lines[1:] == listed(out, "pi", "elmore") + [str(out / "wire.nets.csv")]
    assert sorted(path.name for path in out.iterdir()) == sorted(Path(name).name for name in lines[1:])


# input files

@pytest.mark.parametrize("option", ["--verilog", "--nets"])
def test_missing_input_file_fails(capsys, tmp_path, out, option):
    missing = tmp_path / "missing.txt"
    refused(capsys, words(out, option, str(missing)), f"{option} {missing}: no such file", out)


def test_missing_verilog_fails_though_the_spef_names_every_cell(capsys, tmp_path, out):
    assert "*D sky130_fd_sc_hd__inv_2" in WIRE.read_text()
    missing = tmp_path / "missing.v"
    refused(capsys, words(out, "--no-playback", "--verilog", str(missing)), f"--verilog {missing}", out)


def test_missing_second_liberty_fails(capsys, tmp_path, out):
    missing = tmp_path / "missing.lib"
    refused(capsys, words(out, "--lib", str(missing)), f"--lib {missing}: no such file", out)


# written files

def test_second_run_names_the_files_it_replaced(capsys, out):
    assert run(capsys, words(out, "--no-playback", method="elmore"))[0] == 0
    code, stdout, stderr = run(capsys, words(out, "--no-playback", method="pi,elmore"))
    assert code == 0, stderr
    assert stderr.splitlines() == [f"replaced {name}" for name in listed(out, "elmore") + [str(out / "wire.nets.csv")]]


def test_interrupted_writing_leaves_no_file(capsys, monkeypatch, out):
    written = []

    def interrupted(path, *args, **kwargs):
        written.append(path)
        if len(written) == 2:
            raise Interrupted(2)
        Path(path).write_text("")

    monkeypatch.setattr("otwirereduce.reduce.command.write_sdf", interrupted)
    code, stdout, stderr = run(capsys, words(out, "--no-playback", method="pi,elmore"))
    assert code == 130, stderr
    assert len(written) == 2
    assert stdout.splitlines()[1:] == []
    assert [path for path in out.rglob("*") if path.is_file()] == []
