from pathlib import Path

import pytest

from otwirereduce.cli import main
from otwirereduce.mapping import MappingError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(autouse=True)
def no_simulation(monkeypatch):
    # a wrong argument must stop the command before any ngspice session starts
    class Refused:
        def __init__(self, *args, **kwargs):
            raise AssertionError("the command started a characterisation")

    monkeypatch.setattr("otwirereduce.liberty.build.Runner", Refused)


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
