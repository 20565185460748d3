from pathlib import Path

import pytest

from helpers import STARTED, Refused, accepted, files_below, refused, refused_run
from otwirereduce.cli import main
from otwirereduce.device.temperature import parse_temperatures
from otwirereduce.spice import Runner

ROOT = Path(__file__).resolve().parent.parent
MODEL = "sky130_fd_pr__nfet_01v8_lvt"
CORNER = "tt_025C_1v80"


@pytest.fixture(autouse=True)
def no_simulation(monkeypatch):
    # a wrong argument must stop the command before any ngspice session starts
    monkeypatch.setattr("otwirereduce.device.command.Runner", Refused)
    monkeypatch.setattr("otwirereduce.device.build.Runner", Refused)
    monkeypatch.setattr(Runner, "run", refused_run)


# kit and model

def test_unknown_kit_fails(capsys, folders, out, run_folder):
    refused(capsys, ["--kit", "nokit", "device", "--model", MODEL, *folders], "nokit", out, run_folder)


def test_model_missing_from_kit_fails(capsys, folders, out, run_folder):
    line = refused(capsys, ["device", "--model", "sky130_fd_pr__nokit_01v8", *folders], "sky130_fd_pr__nokit_01v8", out, run_folder)
    assert "no device model" in line


def test_kit_model_is_accepted(folders):
    accepted(["device", "--model", MODEL, *folders])


def test_neither_model_nor_all_fails(capsys, folders, out, run_folder):
    refused(capsys, ["device", *folders], "--model", out, run_folder)


def test_model_and_all_together_fail(capsys, folders, out, run_folder):
    line = refused(capsys, ["device", "--model", MODEL, "--all", *folders], "--all", out, run_folder)
    assert "--model" in line


def test_all_alone_is_accepted(folders):
    accepted(["device", "--all", *folders])


# size against the model bins

@pytest.mark.parametrize(
    "size, named",
    [
        (["--l", "0.1"], "L = 0.1 um"),
        (["--l", "0.149"], "L = 0.149 um"),
        (["--l", "20.3"], "L = 20.3 um"),
        (["--w", "0.41"], "W = 0.41 um"),
        (["--w", "1011"], "W = 1011 um"),
        (["--w", "1000000"], "W = 1e+06 um"),
        (["--w", "nan"], "W = nan um"),
    ],
)
def test_size_outside_bins_fails(capsys, folders, out, run_folder, size, named):
    line = refused(capsys, ["device", "--model", MODEL, *size, *folders], named, out, run_folder)
    assert MODEL in line


def test_width_below_every_bin_names_their_widths(capsys, folders, out, run_folder):
    line = refused(capsys, ["device", "--model", MODEL, "--w", "0.3", *folders], "W = 0.3 um", out, run_folder)
    assert "bins hold W 0.42 to 1010 um" in line


@pytest.mark.parametrize("size", [["--l", "0.15"], ["--l", "20.2"], ["--w", "0.42"], ["--w", "1010"]])
def test_size_on_bin_edge_is_accepted(folders, size):
    accepted(["device", "--model", MODEL, *size, *folders])


# temperatures

@pytest.mark.parametrize(
    "text, named",
    [
        ("", "--temps is empty"),
        ("27,,125", "'27,,125'"),
        ("27,", "'27,'"),
        ("abc", "'abc'"),
        ("0K", "'0K'"),
        ("-273.15", "'-273.15'"),
        ("27,300.15K", "'300.15K'"),
        ("1e6", "'1e6' lies outside 200 K to 500 K"),
        ("27,500.01K", "'500.01K' lies outside 200 K to 500 K"),
        ("-73.16", "'-73.16' lies outside 200 K to 500 K"),
    ],
)
def test_bad_temperatures_fail(capsys, folders, out, run_folder, text, named):
    refused(capsys, ["device", "--model", MODEL, "--temps", text, *folders], named, out, run_folder)


def test_extrapolated_temperatures_are_named_on_stderr(capsys, folders):
    accepted(["device", "--model", MODEL, "--temps", "27,500K,-50", *folders])
    lines = capsys.readouterr().err.splitlines()
    assert lines == [
        "note: 226.85 C lies outside the kit's -40 to 125 C; its results are marked extrapolated",
        "note: -50 C lies outside the kit's -40 to 125 C; its results are marked extrapolated",
    ]


def test_kit_temperatures_print_no_note(capsys, folders):
    accepted(["device", "--model", MODEL, "--temps", "-40,125", *folders])
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize(
    "words, expected",
    [
        (["--temps", "-40,27,125"], [-40.0, 27.0, 125.0]),
        (["--temps=-40,27,125"], [-40.0, 27.0, 125.0]),
        (["--temps", "200K,-73.1"], [-73.15, -73.1]),
    ],
)
def test_negative_temperatures_are_parsed(monkeypatch, words, expected):
    found = []

    def capture(args):
        found.append(args)
        return 0

    monkeypatch.setattr("otwirereduce.device.command.run_device", capture)
    assert main(["device", "--model", MODEL, *words]) == 0
    assert parse_temperatures(found[0].temps) == pytest.approx(expected, abs=1e-6)
    assert found[0].model == MODEL


# corners

@pytest.mark.parametrize("corner", ["xx_000C_0v00", f"{CORNER},xx_000C_0v00", f"xx_000C_0v00,{CORNER}"])
def test_unknown_corner_fails(capsys, folders, out, run_folder, corner):
    line = refused(capsys, ["device", "--model", MODEL, "--corner", corner, *folders], "no corner xx_000C_0v00", out, run_folder)
    assert CORNER in line


def test_corner_list_is_accepted(folders):
    accepted(["device", "--model", MODEL, "--corner", f"{CORNER},ss_100C_1v60", *folders])


# jobs

@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_fail(capsys, folders, out, run_folder, jobs):
    refused(capsys, ["--jobs", jobs, "device", "--model", MODEL, *folders], f"--jobs {jobs}", out, run_folder)


def test_one_job_is_accepted(folders):
    accepted(["--jobs", "1", "device", "--model", MODEL, *folders])


# folders

def test_unwritable_out_fails(capsys, run_folder):
    refused(capsys, ["device", "--model", MODEL, "--out", "/proc/x", "--run-folder", str(run_folder)], "--out /proc/x", run_folder)


def test_unwritable_run_folder_fails(capsys, out):
    refused(capsys, ["device", "--model", MODEL, "--out", str(out), "--run-folder", "/proc/y"], "--run-folder /proc/y", out)


def test_unwritable_report_fails(capsys, monkeypatch, folders, out, run_folder):
    # the runner is made before the report folder is checked; only its sessions stay refused
    monkeypatch.setattr("otwirereduce.device.command.Runner", Runner)
    words = ["device", "--model", MODEL, *folders, "--report", "/proc/z/device.md"]
    refused(capsys, words, "/proc/z", out, run_folder)


# signoff bench

@pytest.fixture
def signoff(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    folder = tmp_path / "signoff"
    for name, value in {
        "SIGNOFF_CORNER": CORNER,
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "25",
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_DIR": str(folder),
    }.items():
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(ROOT)
    return folder


@pytest.fixture
def bench(run_folder):
    return ["device", "--bench", "--run-folder", str(run_folder)]


def test_bench_with_signoff_settings_is_accepted(signoff, bench):
    accepted(bench)


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                  "SIGNOFF_DIR"])
def test_bench_without_setting_fails(capsys, monkeypatch, signoff, bench, run_folder, name):
    monkeypatch.delenv(name)
    refused(capsys, bench, name, signoff, run_folder)


def test_bench_with_empty_corner_fails(capsys, monkeypatch, signoff, bench, run_folder):
    monkeypatch.setenv("SIGNOFF_CORNER", "")
    refused(capsys, bench, "SIGNOFF_CORNER", signoff, run_folder)


def test_bench_with_unknown_corner_fails(capsys, monkeypatch, signoff, bench, run_folder):
    monkeypatch.setenv("SIGNOFF_CORNER", "xx_000C_0v00")
    refused(capsys, bench, "no corner xx_000C_0v00", signoff, run_folder)


@pytest.mark.parametrize("corner, process", [(CORNER, "ss"), ("ss_100C_1v60", "tt")])
def test_bench_process_differing_from_corner_fails(capsys, monkeypatch, signoff, bench, run_folder, corner, process):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    line = refused(capsys, bench, f"signoff process {process}", signoff, run_folder)
    assert corner in line


@pytest.mark.parametrize("vdd", ["abc", "1,8", "1.8V"])
def test_bench_vdd_not_a_number_fails(capsys, monkeypatch, signoff, bench, run_folder, vdd):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    refused(capsys, bench, f"SIGNOFF_VDD {vdd!r}", signoff, run_folder)


def test_bench_vdd_nan_fails(capsys, monkeypatch, signoff, bench, run_folder):
    monkeypatch.setenv("SIGNOFF_VDD", "nan")
    refused(capsys, bench, "nan", signoff, run_folder)


@pytest.mark.parametrize("vdd", ["1.799", "1.801", "1.6"])
def test_bench_vdd_differing_from_corner_fails(capsys, monkeypatch, signoff, bench, run_folder, vdd):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    refused(capsys, bench, f"supply {vdd} V differs", signoff, run_folder)


def test_bench_vdd_written_otherwise_is_accepted(monkeypatch, signoff, bench):
    monkeypatch.setenv("SIGNOFF_VDD", "1.80")
    accepted(bench)


@pytest.mark.parametrize("temp", ["abc", "25C", "nan"])
def test_bench_temperature_not_a_number_fails(capsys, monkeypatch, signoff, bench, run_folder, temp):
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    refused(capsys, bench, f"SIGNOFF_TEMP {temp!r}", signoff, run_folder)


@pytest.mark.parametrize("temp", ["25", "100", "-40"])
def test_bench_runs_the_corner_temperature_only(monkeypatch, signoff, bench, temp):
    found = []

    def build(prepared, temps, *args, **kwargs):
        found.append(tuple(temps))
        raise AssertionError(STARTED)

    monkeypatch.setattr("otwirereduce.device.command.Runner", lambda *args, **kwargs: None)
    monkeypatch.setattr("otwirereduce.device.command.build", build)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    accepted(bench)
    assert found == [(float(temp),)]


def test_bench_missing_header_fails(capsys, monkeypatch, signoff, bench, run_folder, tmp_path):
    missing = tmp_path / "missing.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(missing))
    refused(capsys, bench, f"SIGNOFF_HEADER {missing}", signoff, run_folder)


def test_bench_header_folder_fails(capsys, monkeypatch, signoff, bench, run_folder, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path))
    refused(capsys, bench, f"SIGNOFF_HEADER {tmp_path}", signoff, run_folder)


def test_bench_unwritable_signoff_folder_fails(capsys, monkeypatch, signoff, bench, run_folder):
    monkeypatch.setenv("SIGNOFF_DIR", "/proc/s")
    refused(capsys, bench, "/proc/s/device", run_folder)


def test_bench_unwritable_run_folder_fails(capsys, signoff):
    refused(capsys, ["device", "--bench", "--run-folder", "/proc/y"], "--run-folder /proc/y", signoff)


def test_bench_without_pending_list_fails(capsys, monkeypatch, signoff, bench, run_folder, tmp_path):
    monkeypatch.chdir(tmp_path)
    refused(capsys, bench, "signoff/pending", signoff, run_folder)


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_bench_jobs_below_one_fail(capsys, signoff, run_folder, jobs):
    words = ["--jobs", jobs, "device", "--bench", "--run-folder", str(run_folder)]
    refused(capsys, words, f"--jobs {jobs}", signoff, run_folder)


# files of an interrupted or repeated run

class Pool:
    def executor(self):
        from concurrent.futures import ThreadPoolExecutor

        return ThreadPoolExecutor(max_workers=1)


def characterised(temp):
    from otwirereduce.device.accuracy import PointError
    from otwirereduce.device.characterise import DeviceResult, TemperatureResult
    from otwirereduce.device.ramp import Fit

    slews, loads = (10e-12, 30e-12), (1e-15, 4e-15)
    fits = {(slew, load): Fit(1000.0, 1e-12, 2e-12, False, 0.0, 0.0) for slew in slews for load in loads}
    errors = [PointError("midpoint", 20e-12, 2e-15, 10e-12, 10e-12, 12e-12, 12e-12)]
    result = TemperatureResult(temp, False, slews, loads, 1, fits, errors=errors, reff_iv=1000.0)
    return DeviceResult(MODEL, CORNER, 1.0, 0.15, 1.8, [result])


def build_once(monkeypatch, out, temp, play):
    from otwirereduce.device import build
    from otwirereduce.kit import get_kit

    class Characteriser:
        def __init__(self, setup, temps, *args, **kwargs):
            pass

        def characterise(self):
            return characterised(temp)

    monkeypatch.setattr(build, "DriverCharacteriser", Characteriser)
    monkeypatch.setattr(build, "playback", play)
    setups = build.driver_setups(get_kit("sky130A"), CORNER, [build.DeviceSpec(MODEL, 1.0, 0.15)])
    lines = []
    build.build(setups, [temp], out, Pool(), "test", progress=lines.append)
    return lines


def played(setup, tables, temps, runner, progress):
    return characterised(temps[0])


def test_interrupted_playback_leaves_no_file(monkeypatch, tmp_path):
    from otwirereduce.spice.runner import Interrupted

    def interrupted(*args):
        raise Interrupted(2)

    with pytest.raises(Interrupted):
        build_once(monkeypatch, tmp_path, 27.0, interrupted)
    assert files_below(tmp_path) == []


def test_finished_run_writes_tables_and_summary(monkeypatch, tmp_path):
    assert build_once(monkeypatch, tmp_path, 27.0, played) == []
    assert sorted(path.name for path in files_below(tmp_path)) == [
        f"{MODEL}.driver.csv", f"{MODEL}.iv.csv", "summary.json"]


def test_second_run_names_the_files_it_replaced(monkeypatch, tmp_path):
    build_once(monkeypatch, tmp_path, 27.0, played)
    lines = build_once(monkeypatch, tmp_path, 26.85, played)
    folder = tmp_path / CORNER
    assert lines == [f"replaced {folder / name}" for name in (f"{MODEL}.iv.csv", f"{MODEL}.driver.csv", "summary.json")]
    assert "26.85" in (folder / f"{MODEL}.driver.csv").read_text()
