import os

import pytest

import helpers
from helpers import PDK_ROOT, STARTED, TECH, Refused, accepted, fake_root, refused_run
from otwirereduce.spice import Runner

CORNER = "tt_025C_1v80"
GOOD = ["--layer", "met2", "--width", "1", "--length", "800u"]


@pytest.fixture(autouse=True)
def no_simulation(monkeypatch, tmp_path):
    # A fake ngspice first on PATH leaves a mark if anything gets past the Runner guard.
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\ntouch {tmp_path / 'ngspice-started'}\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ.get('PATH', '')}")
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    monkeypatch.setattr("otwirereduce.wire.command.Runner", Refused)
    monkeypatch.setattr(Runner, "run", refused_run)
    yield
    assert not (tmp_path / "ngspice-started").exists(), STARTED


def refused(capsys, words, named, *folders):
    """As helpers.refused, and no folder made."""
    return helpers.refused(capsys, words, named, *folders, unmade=True)


def test_good_wire_is_accepted(folders):
    accepted(["wire", *GOOD, *folders])


# layer and width

def test_layer_the_kit_lacks_fails(capsys, folders, out, run_folder):
    words = ["wire", "--layer", "met9", "--width", "1", "--length", "800u", *folders]
    refused(capsys, words, "'met9'", out, run_folder)


@pytest.mark.parametrize("width", ["0.2", "0.2999"])
def test_width_below_layer_minimum_fails(capsys, folders, out, run_folder, width):
    words = ["wire", "--layer", "met3", "--width", width, "--length", "800u", *folders]
    line = refused(capsys, words, f"width {width} um", out, run_folder)
    assert "met3" in line and "minimum 0.3 um" in line


@pytest.mark.parametrize("width", ["0.3", "300n"])
def test_width_at_layer_minimum_is_accepted(folders, width):
    accepted(["wire", "--layer", "met3", "--width", width, "--length", "800u", *folders])


@pytest.mark.parametrize("width", ["0", "1x", "abc"])
def test_bad_width_fails(capsys, folders, out, run_folder, width):
    words = ["wire", "--layer", "met2", "--width", width, "--length", "800u", *folders]
    refused(capsys, words, f"--width {width!r}", out, run_folder)


@pytest.mark.parametrize("width", ["1e6", "7.0001", "7.1u"])
def test_width_past_fifty_times_the_minimum_fails(capsys, folders, out, run_folder, width):
    words = ["wire", "--layer", "met2", "--width", width, "--length", "800u", *folders]
    line = refused(capsys, words, "lies outside 0.14 to 7 um", out, run_folder)
    assert "met2" in line


def test_width_at_fifty_times_the_minimum_is_accepted(folders):
    accepted(["wire", "--layer", "met2", "--width", "7", "--length", "800u", *folders])


# length

@pytest.mark.parametrize("length", ["1e9", "100.001mm", "100000.2"])
def test_length_past_100_mm_fails(capsys, folders, out, run_folder, length):
    words = ["wire", "--layer", "met2", "--width", "0.14", "--length", length, *folders]
    refused(capsys, words, "lies outside 0.4829 to 100000 um", out, run_folder)


@pytest.mark.parametrize("length", ["0.48", "480n"])
def test_length_below_the_minimum_area_fails(capsys, folders, out, run_folder, length):
    # met2's minimum area 0.0676 um2 over 0.14 um is 0.482857 um
    words = ["wire", "--layer", "met2", "--width", "0.14", "--length", length, *folders]
    line = refused(capsys, words, "length 0.48 um lies outside 0.4829 to 100000 um", out, run_folder)
    assert "minimum area of 0.0676 um2" in line


@pytest.mark.parametrize("length", ["0.483", "100mm"])
def test_length_at_the_range_ends_is_accepted(folders, length):
    accepted(["wire", "--layer", "met2", "--width", "0.14", "--length", length, *folders])


# spacing

@pytest.mark.parametrize("spacing", ["0.139", "100.001mm", "1e9"])
def test_spacing_outside_the_range_fails(capsys, folders, out, run_folder, spacing):
    refused(capsys, ["wire", *GOOD, "--spacing", spacing, *folders], "lies outside 0.14 to 100000 um", out, run_folder)


@pytest.mark.parametrize("spacing", ["0.14", "100mm"])
def test_spacing_at_the_range_ends_is_accepted(folders, spacing):
    accepted(["wire", *GOOD, "--spacing", spacing, *folders])


@pytest.mark.parametrize("length", ["0", "0u", "800x", "nan"])
def test_bad_length_fails(capsys, folders, out, run_folder, length):
    words = ["wire", "--layer", "met2", "--width", "1", "--length", length, *folders]
    refused(capsys, words, f"--length {length!r}", out, run_folder)


def test_negative_length_joined_to_flag_fails(capsys, folders, out, run_folder):
    words = ["wire", "--layer", "met2", "--width", "1", "--length=-5u", *folders]
    refused(capsys, words, "--length '-5u'", out, run_folder)


def test_negative_length_fails(capsys, folders, out, run_folder):
    words = ["wire", "--layer", "met2", "--width", "1", "--length", "-5u", *folders]
    refused(capsys, words, "--length '-5u'", out, run_folder)


# temperature

def test_garbled_temperature_fails(capsys, folders, out, run_folder):
    refused(capsys, ["wire", *GOOD, "--temp", "12x5", *folders], "'12x5'", out, run_folder)


@pytest.mark.parametrize("temp", ["1e6", "500.01K", "-73.16"])
def test_temperature_outside_the_range_fails(capsys, folders, out, run_folder, temp):
    refused(capsys, ["wire", *GOOD, "--temp", temp, *folders], f"'{temp}' lies outside 200 K to 500 K", out, run_folder)


def test_extrapolated_temperature_is_named_on_stderr(capsys, folders):
    accepted(["wire", *GOOD, "--temp", "500K", *folders])
    assert capsys.readouterr().err.splitlines() == [
        "note: 226.85 C lies outside the kit's -40 to 125 C; its results are marked extrapolated"]


@pytest.mark.parametrize("temp", ["-40", "-40C"])
def test_negative_temperature_is_a_value(capsys, folders, out, run_folder, temp):
    # the bad layer stops the command, so only the parse of the temperature is tried
    words = ["wire", "--layer", "met9", "--width", "1", "--length", "800u", "--temp", temp, *folders]
    refused(capsys, words, "'met9'", out, run_folder)


@pytest.mark.parametrize("temp", ["-40", "-40C"])
def test_negative_temperature_is_accepted(folders, temp):
    accepted(["wire", *GOOD, "--temp", temp, *folders])


# ladder options

@pytest.mark.parametrize("segments", ["0", "-2"])
def test_segments_below_one_fail(capsys, folders, out, run_folder, segments):
    refused(capsys, ["wire", *GOOD, "--segments", segments, *folders], f"--segments {segments}", out, run_folder)


def test_one_segment_is_accepted(folders):
    accepted(["wire", *GOOD, "--segments", "1", *folders])


def test_unknown_section_fails(capsys, folders, out, run_folder):
    refused(capsys, ["wire", *GOOD, "--section", "q", *folders], "--section 'q'", out, run_folder)


# kit

def test_tech_file_without_height_line_fails(capsys, monkeypatch, tmp_path, folders, out, run_folder):
    root, matched = fake_root(tmp_path, r"\s*height\s+allm2\s")
    assert matched == 1
    monkeypatch.setenv("PDK_ROOT", str(root))
    line = refused(capsys, ["wire", *GOOD, *folders], "allm2", out, run_folder)
    prefix = f"otwirereduce: {root / 'sky130A' / TECH}: "
    assert line.startswith(prefix)
    message = line.removeprefix(prefix)
    assert "height" in message and "allm2" in message


def test_tech_file_without_height_line_keeps_met1(monkeypatch, tmp_path, folders):
    root, _ = fake_root(tmp_path, r"\s*height\s+allm2\s")
    monkeypatch.setenv("PDK_ROOT", str(root))
    accepted(["wire", "--layer", "met1", "--width", "1", "--length", "800u", *folders])


# signoff bench

@pytest.fixture
def no_signoff(monkeypatch):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)


def test_bench_without_signoff_settings_fails(capsys, no_signoff, run_folder):
    refused(capsys, ["wire", "--bench", "--run-folder", str(run_folder)], "SIGNOFF_CORNER", run_folder)


def test_bench_with_layer_is_refused(capsys, monkeypatch, tmp_path, run_folder):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    signoff = tmp_path / "signoff"
    for name, value in {
        "SIGNOFF_CORNER": CORNER,
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_DIR": str(signoff),
    }.items():
        monkeypatch.setenv(name, value)
    words = ["wire", "--bench", "--layer", "met2", "--run-folder", str(run_folder)]
    refused(capsys, words, "--bench", run_folder, signoff)
