import json
import os
import shutil
from pathlib import Path

import jinja2
import pytest

from helpers import kit_init
from otwirereduce.spice import runner as runner_module
from otwirereduce.spice.deck import Deck, render
from otwirereduce.spice.init import Init, InitError
from otwirereduce.spice.runner import Runner, SimulationError, cache_key, ngspice_version, parse_output

RUNNER = Path(__file__).parent / "cases" / "runner"
RAMP = RUNNER / "ramp.sp"

# an init that sets the kit's modes, for the tests that start no simulator
HSA = Init(Path("spinit"), "set ngbehavior=hsa\n")

# crossing times of the divider output on the input ramp (0 V at 1 ns, 1 V at 3 ns, gain 0.75)
RAMP_START, RAMP_LENGTH, GAIN = 1e-9, 2e-9, 0.75


def crossing(level: float) -> float:
    return RAMP_START + RAMP_LENGTH * level / GAIN


def ramp_deck(required: list[str], optional: list[str] = ()) -> Deck:
    return Deck("ramp", RAMP.read_text(), required=list(required), optional=list(optional))


@pytest.fixture
def fixed_version(monkeypatch):
    # The key tests need no simulator, so the version line is pinned
    monkeypatch.setattr(runner_module, "ngspice_version", lambda executable: "ngspice-45 (test)")


# sessions

@pytest.mark.flow
def test_required_measure_out_of_interval_fails(tmp_path):
    deck = ramp_deck(["t_low", "t_beyond"])
    key = cache_key(deck, Path.cwd(), kit_init())
    with pytest.raises(SimulationError) as caught:
        Runner(tmp_path, jobs=1, init=kit_init()).run(deck)

    message = str(caught.value)
    assert str(tmp_path / "run" / key / "deck.sp") in message
    assert "required value t_beyond missing" in message
    assert not list(tmp_path.rglob("*.json"))


@pytest.mark.flow
def test_optional_measure_out_of_interval_is_absent(tmp_path):
    result = Runner(tmp_path, jobs=1, init=kit_init()).run(ramp_deck(["t_low", "t_high"], ["t_beyond"]))

    assert result.absent == ["t_beyond"]
    assert set(result.values) == {"t_low", "t_high"}
    assert result.values["t_low"] == pytest.approx(crossing(0.15), rel=1e-3)
    assert result.values["t_high"] == pytest.approx(crossing(0.45), rel=1e-3)
    assert not result.cached


@pytest.mark.flow
def test_cache_hit_repeats_the_fresh_run(tmp_path):
    runner = Runner(tmp_path, jobs=1, init=kit_init())
    deck = ramp_deck(["t_low", "t_high"], ["t_beyond"])

    first = runner.run(deck)
    assert not first.cached
    assert (tmp_path / "cache" / f"{first.key}.json").is_file()
    folder = tmp_path / "run" / first.key
    assert (folder / "deck.sp").read_text() == deck.text
    assert (folder / ".spiceinit").read_text() == kit_init().text

    second = runner.run(deck)
    assert second.cached
    assert second.key == first.key
    assert second.values == first.values
    assert all(type(value) is float for value in second.values.values())
    assert second.absent == first.absent
    assert second.cpu_seconds == first.cpu_seconds

    (folder / "stdout.txt").unlink()
    third = runner.run(deck, fresh=True)
    assert not third.cached
    assert (folder / "stdout.txt").is_file()
    assert third.values == first.values


@pytest.mark.flow
def test_cache_entry_holds_the_values(tmp_path):
    result = Runner(tmp_path, jobs=1, init=kit_init()).run(ramp_deck(["t_low"], ["t_beyond"]))
    stored = json.loads((tmp_path / "cache" / f"{result.key}.json").read_text())
    assert stored["values"] == result.values
    assert stored["absent"] == ["t_beyond"]


def test_missing_include_fails_before_the_run(tmp_path, fixed_version):
    deck = Deck("missing", f"* missing include\n.include {tmp_path / 'absent.sp'}\n.end\n", required=["t"])
    with pytest.raises(FileNotFoundError, match="absent.sp"):
        Runner(tmp_path / "out", jobs=1, init=HSA).run(deck)
    assert not (tmp_path / "out" / "run").exists()


def test_missing_absolute_include_fails(tmp_path, fixed_version):
    deck = Deck("missing", "* missing include\n.include /nonexistent/file.sp\n.end\n", required=["t"])
    with pytest.raises(FileNotFoundError, match="/nonexistent/file.sp"):
        Runner(tmp_path, jobs=1, init=HSA).run(deck)
    assert not (tmp_path / "run").exists()


def test_ngspice_missing_from_path(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    ngspice_version.cache_clear()
    try:
        with pytest.raises(SimulationError, match="not found on PATH"):
            Runner(tmp_path / "out", jobs=1, init=HSA).run(ramp_deck(["t_low"]))
    finally:
        ngspice_version.cache_clear()
    assert not (tmp_path / "out" / "run").exists()


# output parsing

DECK_PATH = Path("/tmp/session/deck.sp")
PARSED = Deck("parsed", "* parsed\n.end\n", required=["t1", "t2"], optional=["t3"])

GOOD_STDOUT = """
Note: Compatibility modes selected: hs a

Circuit: * parsed
No. of Data Rows : 314
t1                  =  1.200000e-09
t1 = 1.2E-09
t2 = 3.4E-09
t3 = 5.6E-09
other = 7
Note: Simulation executed from .control section
"""


def parse(stdout: str, stderr: str = "", returncode: int = 0, init: Init = HSA):
    return parse_output(PARSED, stdout, stderr, DECK_PATH, returncode, init)


def test_parse_good_output():
    values, absent = parse(GOOD_STDOUT)
    assert values == {"t1": 1.2e-9, "t2": 3.4e-9, "t3": 5.6e-9}
    assert absent == []


def test_parse_optional_failed_measure():
    stdout = GOOD_STDOUT.replace("t3 = 5.6E-09", " meas tran t3 when v(out)=0.9 rise=1 failed!\nt3 = ")
    stderr = "Error: measure  t3  when(WHEN) : out of interval\nError: &t3: no such variable.\n"
    values, absent = parse(stdout, stderr)
    assert values == {"t1": 1.2e-9, "t2": 3.4e-9}
    assert absent == ["t3"]


def test_parse_required_failed_measure():
    stdout = GOOD_STDOUT.replace("t2 = 3.4E-09", "t2 = ")
    stderr = "Error: measure  t2  when(WHEN) : out of interval\n"
    with pytest.raises(SimulationError, match=r"/tmp/session/deck.sp: required value t2 missing: Error: measure"):
        parse(stdout, stderr)


def test_parse_required_never_printed():
    with pytest.raises(SimulationError, match="required value t2 missing"):
        parse(GOOD_STDOUT.replace("t2 = 3.4E-09\n", ""))


@pytest.mark.parametrize("text", ["1.2e-9x", "1.2E-09s", "abc", "1.2e-9 3.4e-9"])
def test_parse_value_not_a_number(text):
    with pytest.raises(SimulationError, match=f"t1 is not a number: t1 = {text}"):
        parse(GOOD_STDOUT.replace("t1 = 1.2E-09", f"t1 = {text}"))


@pytest.mark.parametrize("text", ["inf", "-inf", "nan", "NaN"])
def test_parse_value_not_finite(text):
    with pytest.raises(SimulationError, match="t2 is not finite"):
        parse(GOOD_STDOUT.replace("t2 = 3.4E-09", f"t2 = {text}"))


@pytest.mark.parametrize("repeat", ["t1 = 1.2E-09", "t1 = 9.9E-09", "t1 = ", "t3 = "])
def test_parse_value_printed_twice(repeat):
    name = repeat.split()[0]
    with pytest.raises(SimulationError, match=f"{name} printed twice"):
        parse(GOOD_STDOUT + repeat + "\n")


def test_parse_nonzero_exit():
    with pytest.raises(SimulationError, match="ngspice exited with 1: Error: Could not find include file"):
        parse(GOOD_STDOUT, "Error: Could not find include file sub/inc.sp\n", returncode=1)


def test_parse_nonzero_exit_quotes_the_fatal_line_not_a_warning():
    stderr = ("Warning: Pbs is clamped at 0.1\n"
              "Fatal: Vsat at current temperature = -4226.33 is not positive.\n")
    with pytest.raises(SimulationError, match="exited with 1: Fatal: Vsat at current temperature"):
        parse(GOOD_STDOUT, stderr, returncode=1)


def test_parse_nonzero_exit_with_only_a_warning_quotes_it():
    with pytest.raises(SimulationError, match="exited with 1: Warning: Pbs is clamped"):
        parse(GOOD_STDOUT, "Warning: Pbs is clamped at 0.1\n", returncode=1)


def test_parse_nonzero_exit_with_clean_output():
    with pytest.raises(SimulationError, match="exited with -9"):
        parse(GOOD_STDOUT, "", returncode=-9)


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector v(nout)",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"out\"",
        "Warning: singular matrix:  check node out",
        "Error: measure  t2  : no such vector",
        "Warning: redefinition of .subckt pi_w0, ignored",
    ],
)
@pytest.mark.parametrize("stream", ["stderr", "stdout"])
def test_parse_error_line_fails(line, stream):
    stdout, stderr = (GOOD_STDOUT, line + "\n") if stream == "stderr" else (line + "\n" + GOOD_STDOUT, "")
    with pytest.raises(SimulationError, match="ngspice error"):
        parse(stdout, stderr)


# the init that a run read

@pytest.mark.parametrize("line, why", [
    ("Note: No compatibility mode selected!", "no compatibility mode"),
    ("Note: Compatibility modes selected: hs", "modes hs,"),
    ("Note: Compatibility modes selected: a", "modes a,"),
    ("Note: Compatibility modes selected: ps a", "modes ps a,"),
    ("Note: Compatibility modes selected: hs spe a", "modes hs spe a,"),
    ("", "no compatibility mode line"),
    ("Note: Compatibility modes: hs a", "no compatibility mode line"),
])
def test_parse_run_without_the_kit_modes_fails(line, why):
    stdout = GOOD_STDOUT.replace("Note: Compatibility modes selected: hs a", line)
    with pytest.raises(SimulationError, match=f"deck.sp: ngspice ran in {why}|deck.sp: ngspice printed {why}"):
        parse(stdout)


def test_parse_modes_in_ngspice_order():
    values, _ = parse(GOOD_STDOUT)
    assert values["t2"] == 3.4e-9
    with pytest.raises(SimulationError, match="modes a hs"):
        parse(GOOD_STDOUT.replace("selected: hs a", "selected: a hs"))


def test_parse_init_without_modes_takes_none():
    plain = Init(Path("spinit"), "set ng_nomodcheck\n")
    stdout = GOOD_STDOUT.replace("Note: Compatibility modes selected: hs a", "Note: No compatibility mode selected!")
    assert parse(stdout, init=plain)[0]["t1"] == 1.2e-9
    with pytest.raises(SimulationError, match="modes hs a, and spinit sets none"):
        parse(GOOD_STDOUT, init=plain)


@pytest.mark.parametrize("text, modes", [
    ("set ngbehavior=hsa\n", ("hs", "a")),
    ("* ngspice initialization\nset ngbehavior=hsa\nset ng_nomodcheck\n", ("hs", "a")),
    ("*set ngbehavior=hsa\nosdi 'psp103.osdi'\n", ()),
    ("set ngbehavior=hs\nset ngbehavior=ltpsa\n", ("ps", "lt", "a")),
    ("  SET NGBEHAVIOR = \"hsa\"\n", ("hs", "a")),
    ("", ()),
])
def test_init_modes(text, modes):
    assert Init(Path("spinit"), text).modes == modes


def test_init_read_appends_the_runner_lines(tmp_path):
    source = tmp_path / "spinit"
    source.write_text("set ngbehavior=hsa\nset ng_nomodcheck")
    init = Init.read(source)
    assert init.text == "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"
    assert init.modes == ("hs", "a")


def test_init_read_missing_file_fails(tmp_path):
    with pytest.raises(InitError, match="start-up file is missing"):
        Init.read(tmp_path / "spinit")


@pytest.mark.flow
def test_run_reads_its_own_init_under_another_init_folder(tmp_path, monkeypatch):
    # signoff points SPICE_USERINIT_DIR at its own init for the benches it starts
    other = tmp_path / "other"
    other.mkdir()
    (other / ".spiceinit").write_text("set ngbehavior=ps\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(other))
    result = Runner(tmp_path / "out", jobs=1, use_cache=False, init=kit_init()).run(ramp_deck(["t_low"]))
    assert result.values["t_low"] == pytest.approx(crossing(0.15), rel=1e-3)
    output = (tmp_path / "out" / "run" / result.key / "stdout.txt").read_text()
    assert "Compatibility modes selected: hs a" in output


@pytest.mark.flow
def test_run_that_skips_the_init_fails(tmp_path):
    # ngspice -n reads no init file at all
    skipping = tmp_path / "ngspice"
    skipping.write_text(f"#!/bin/sh\nexec {shutil.which('ngspice')} -n \"$@\"\n")
    skipping.chmod(0o755)
    with pytest.raises(SimulationError, match="ngspice ran in no compatibility mode, and .*spinit sets hs a"):
        Runner(tmp_path / "out", jobs=1, executable=str(skipping), init=kit_init()).run(ramp_deck(["t_low"]))
    assert not (tmp_path / "out" / "cache").exists()


# cache key

def include_deck(path: Path) -> Deck:
    return Deck("with_include", f"* include\n.include {path}\n.end\n", required=["t"])


def test_key_follows_included_content(tmp_path, fixed_version):
    included = tmp_path / "models.sp"
    included.write_text("r1 a 0 1k\n")
    deck = include_deck(included)
    first = cache_key(deck, tmp_path, HSA)

    included.write_text("r1 a 0 1k\n")
    assert cache_key(deck, tmp_path, HSA) == first

    included.write_text("r1 a 0 10k\n")
    assert cache_key(deck, tmp_path, HSA) != first


def test_key_ignores_folder_of_equal_include(tmp_path, fixed_version):
    # signoff writes its model header into a new folder for every run and for every fault copy
    first, second = tmp_path / "run1" / "header.spice", tmp_path / "run2" / "header.spice"
    for path in (first, second):
        path.parent.mkdir()
        path.write_text("r1 a 0 1k\n")
    assert cache_key(include_deck(first), tmp_path, HSA) == cache_key(include_deck(second), tmp_path, HSA)

    second.write_text("r1 a 0 2k\n")
    assert cache_key(include_deck(first), tmp_path, HSA) != cache_key(include_deck(second), tmp_path, HSA)


def test_key_follows_same_size_edit(tmp_path, fixed_version):
    included = tmp_path / "models.sp"
    included.write_text("r1 a 0 1k\n")
    deck = include_deck(included)
    first = cache_key(deck, tmp_path, HSA)
    stamp = included.stat()

    included.write_text("r1 a 0 2k\n")
    os.utime(included, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    assert cache_key(deck, tmp_path, HSA) != first


def test_key_follows_nested_include(tmp_path, fixed_version):
    outer, inner = tmp_path / "outer.sp", tmp_path / "inner.sp"
    outer.write_text(".include inner.sp\nr1 a b 1k\n")
    inner.write_text("r2 b 0 1k\n")
    deck = include_deck(outer)
    first = cache_key(deck, tmp_path, HSA)
    assert cache_key(deck, tmp_path, HSA) == first

    inner.write_text("r2 b 0 4.7k\n")
    assert cache_key(deck, tmp_path, HSA) != first


def test_key_follows_init(tmp_path, fixed_version):
    deck = ramp_deck(["t_low"])
    first = cache_key(deck, tmp_path, HSA)
    assert cache_key(deck, tmp_path, Init(Path("elsewhere"), HSA.text)) == first
    assert cache_key(deck, tmp_path, Init(Path("spinit"), "set ngbehavior=ps\n")) != first


def test_key_follows_names(tmp_path, fixed_version):
    text = RAMP.read_text()
    required = cache_key(Deck("ramp", text, required=["t_low", "t_beyond"]), tmp_path, HSA)
    optional = cache_key(Deck("ramp", text, required=["t_low"], optional=["t_beyond"]), tmp_path, HSA)
    assert required != optional


# decks

@pytest.mark.parametrize("text", ["\n* title\n.end\n", "   \n* title\n.end\n", " * title\n.end\n", ""])
def test_deck_needs_a_title_line(text):
    with pytest.raises(ValueError, match="title"):
        Deck("untitled", text, required=["t"])


def test_deck_name_both_required_and_optional():
    with pytest.raises(ValueError, match="t_high"):
        Deck("overlap", RAMP.read_text(), required=["t_low", "t_high"], optional=["t_high"])


def test_render_undefined_variable():
    with pytest.raises(jinja2.UndefinedError, match="section"):
        render("logic.sp", title="* static states", model_library="/tmp/models.lib")
