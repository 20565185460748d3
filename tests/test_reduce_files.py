import csv
import math
import re
from pathlib import Path

import pytest

from helpers import hand_network, run
from otwirereduce.reduce.bound import spef_loads
from otwirereduce.reduce.classes import WRITTEN
from otwirereduce.reduce.command import CSV_COLUMNS
from otwirereduce.reduce.files import STAGE_OHMS, subckt_names, subckt_text
from otwirereduce.reduce.methods import METHODS, reduce_network
from otwirereduce.reduce.network import network
from otwirereduce.spef import ReducedNet, SpefError, read_spef, write_reduced_spef

CASES = Path(__file__).parent / "cases" / "reduce"
BALANCED = CASES / "balanced.spef"

BUF = "sky130_fd_sc_hd__buf_8"

NOT_PLAYED_BACK = "not played back: --no-playback"
BUF = "sky130_fd_sc_hd__buf_8"


@pytest.fixture
def class_a(monkeypatch):
    # balanced.spef is class A; the table the study decided is not what these tests are about
    monkeypatch.setitem(WRITTEN, "pi", {BUF: ("A",)})
    monkeypatch.setitem(WRITTEN, "d2m", {BUF: ("A",)})


def exact(value, rel: float = 1e-12):
    return pytest.approx(value, rel=rel, abs=0)


# R_NET

def reduced_net(**changes) -> ReducedNet:
    values = dict(
        name="n1",
        driver="drv:X",
        cell=BUF,
        near=1.5e-15,
        resistance=120.5,
        far=8.25e-15,
        loads=(("l1:A", 2.5e-12), ("l2:A", 0.75e-12)),
    )
    values.update(changes)
    return ReducedNet(**values)


def test_r_net_text(tmp_path):
    path = tmp_path / "top.spef"
    write_reduced_spef(path, "top", [reduced_net()], comments=["made for the test"])
    lines = path.read_text().splitlines()
    assert lines[0] == '*SPEF "IEEE 1481-1998"'
    for unit in ("*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM"):
        assert unit in lines
    assert "// made for the test" in lines
    start = lines.index("*R_NET n1 9.75")
    assert lines[start:] == [
        "*R_NET n1 9.75",
        "*DRIVER drv:X",
        f"*CELL {BUF}",
        "*C2_R1_C1 1.5 120.5 8.25",
        "*LOADS",
        "*RC l1:A 2.5",
        "*RC l2:A 0.75",
        "*END",
    ]
    assert lines[start - 1] == ""


def test_r_net_two_nets(tmp_path):
    path = tmp_path / "top.spef"
    nets = [reduced_net(), reduced_net(name="n2", driver="drv2:X", loads=(("l3:A", 0.0),))]
    write_reduced_spef(path, "top", nets)
    lines = path.read_text().splitlines()
    assert lines.count("*END") == 2
    assert [line for line in lines if line.startswith("*R_NET")] == ["*R_NET n1 9.75", "*R_NET n2 9.75"]
    second = lines.index("*R_NET n2 9.75")
    assert lines[second - 2:second] == ["*END", ""]
    assert "*RC l3:A 0" in lines


def test_r_net_zero_values(tmp_path):
    path = tmp_path / "top.spef"
    write_reduced_spef(path, "top", [reduced_net(near=0.0, resistance=0.0, far=0.0, loads=(("l1:A", 0.0),))])
    assert "*C2_R1_C1 0 0 0" in path.read_text().splitlines()


@pytest.mark.parametrize(
    "changes, message",
    [
        (dict(near=math.nan), "C2 is nan"),
        (dict(far=-1e-30), "C1 is -1e-30"),
        (dict(resistance=-1e-9), "R1 is -1e-09"),
        (dict(resistance=math.inf), "R1 is inf"),
        (dict(loads=(("l1:A", -1e-18),)), r"\*RC of l1:A is -1e-18"),
        (dict(loads=(("l1:A", math.nan),)), r"\*RC of l1:A is nan"),
        (dict(loads=(("l1:A", 1e-12), ("l1:A", 2e-12))), "a pin is listed twice"),
        (dict(loads=(("drv:X", 1e-12),)), "a pin is listed twice"),
        (dict(loads=()), "no load"),
        (dict(loads=(("l 1:A", 1e-12),)), "name 'l 1:A' cannot be written"),
        (dict(name="n 1"), "name 'n 1' cannot be written"),
        (dict(cell="buf 8"), "name 'buf 8' cannot be written"),
    ],
    ids=["nan_c2", "negative_c1", "negative_r1", "infinite_r1", "negative_rc", "nan_rc", "duplicate_load",
         "driver_as_load", "no_load", "load_space", "net_space", "cell_space"],
)
def test_r_net_refused(tmp_path, changes, message):
    path = tmp_path / "top.spef"
    net = reduced_net(**changes)
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}: net {re.escape(net.name)}: .*{message}"):
        write_reduced_spef(path, "top", [net])
    assert not path.exists()


def test_r_net_given_twice(tmp_path):
    with pytest.raises(SpefError, match="a net is given twice"):
        write_reduced_spef(tmp_path / "top.spef", "top", [reduced_net(), reduced_net()])


# subcircuits

def elements(lines: list[str]) -> dict[str, list[str]]:
    """Element name to its words, lowercased, for every line that is not a comment or a dot command."""
    found = {}
    for line in lines:
        if line.startswith(("*", ".")):
            continue
        words = line.split()
        name = words[0].lower()
        assert name not in found, f"{name} given twice"
        found[name] = words
    return found


def value(word: str) -> float:
    return float(word.split("=", 1)[-1])


@pytest.mark.parametrize("method", METHODS)
def test_subckt_frame(method):
    item = reduce_network(hand_network(), method)
    lines = subckt_text("net_n1", item)
    assert lines[0] == "* net n1, driver drv:X"
    assert lines[1:4] == ["*   l1 l1:A", "*   l2 l0:A", "*   l3 l2:A"]
    assert lines[4] == ".subckt net_n1 pin l1 l2 l3"
    assert lines[-1] == ".ends"
    assert sum(line.startswith(".") for line in lines) == 2
    found = elements(lines)
    assert found["cnear"][1:] == ["pin", "0", found["cnear"][3]]
    assert value(found["cnear"][3]) == exact(item.pi.near, 1e-9)


def test_subckt_pi_model():
    item = reduce_network(hand_network(), "pi")
    found = elements(subckt_text("net_n1", item))
    assert found["rpi"][1:3] == ["pin", "far"]
    assert found["cfar"][1:3] == ["far", "0"]
    assert value(found["rpi"][3]) == exact(item.pi.resistance, 1e-9)
    assert value(found["cfar"][3]) == exact(item.pi.far, 1e-9)


def test_subckt_elmore_lumped():
    item = reduce_network(hand_network(), "elmore")
    found = elements(subckt_text("net_n1", item))
    assert "rpi" not in found and "cfar" not in found
    assert value(found["cnear"][3]) == exact(11e-15, 1e-9)


@pytest.mark.parametrize("method", ["pi", "d2m"])
def test_pole_stage(method):
    item = reduce_network(hand_network(), method)
    found = elements(subckt_text("net_n1", item))
    for k, stage in enumerate(item.stages, 1):
        if stage.tau == 0:
            continue
        resistor, capacitor = found[f"rpole{k}"], found[f"cpole{k}"]
        assert found[f"ein{k}"][1:] == [f"s{k}", "0", "pin", "0", "1"]
        assert resistor[1:3] == [f"s{k}", f"p{k}"]
        assert capacitor[1:3] == [f"p{k}", "0"]
        assert value(resistor[3]) == STAGE_OHMS
        assert value(resistor[3]) * value(capacitor[3]) == exact(stage.tau, 1e-9)
        assert found[f"eout{k}"][1:] == [f"l{k}", "0", f"p{k}", "0", "1"]


def test_elmore_stage():
    item = reduce_network(hand_network(), "elmore")
    found = elements(subckt_text("net_n1", item))
    for k, stage in enumerate(item.stages, 1):
        if stage.tau == 0:
            continue
        line = found[f"tdelay{k}"]
        assert line[1:5] == [f"s{k}", "0", f"d{k}", "0"]
        words = dict(word.split("=", 1) for word in line[5:])
        assert float(words["td"]) == exact(stage.m1, 1e-9)
        assert float(words["z0"]) == float(found[f"rmatch{k}"][3])
        assert found[f"rmatch{k}"][1:3] == [f"d{k}", "0"]
        assert found[f"eout{k}"][1:] == [f"l{k}", "0", f"d{k}", "0", "1"]


@pytest.mark.parametrize("method", METHODS)
def test_root_load_is_a_buffer(method):
    item = reduce_network(hand_network(), method)
    k = next(k for k, stage in enumerate(item.stages, 1) if stage.pin == "l0:A")
    found = elements(subckt_text("net_n1", item))
    assert found[f"eout{k}"][1:] == [f"l{k}", "0", "pin", "0", "1"]
    assert not [name for name in found if re.fullmatch(rf"[a-z]+{k}", name) and name != f"eout{k}"]


def test_subckt_names():
    reduced = [reduce_network(hand_network(name), "pi") for name in ("n1", "a[3]", "a(3)", "N1", "a/3")]
    assert subckt_names(reduced) == ["pi_n1", "pi_a_3_", "pi_a_3__2", "pi_N1_2", "pi_a_3"]
    assert subckt_names(reduced[:1], "pi_edge_rise") == ["pi_edge_rise_n1"]


# command line

def error_line(code: int, out: str, err: str) -> str:
    assert code == 2, err
    assert out == ""
    assert "Traceback" not in err
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    assert lines[0].startswith("otwirereduce: ")
    return lines[0]


def test_cli_pi(capsys, tmp_path, class_a):
    out = tmp_path / "out"
    code, printed, err = run(capsys, ["reduce", str(BALANCED), "--method", "pi", "--out", str(out), "--no-playback"])
    assert code == 0, err
    paths = [out / f"balanced.pi.{suffix}" for suffix in ("spef", "sp", "sdf", "csv", "tcl")]
    lines = printed.splitlines()
    assert lines[1:] == [str(path) for path in paths] + [str(out / "balanced.nets.csv")]
    assert lines[0].startswith("pi n1: class A: R1 ") and lines[0].endswith(NOT_PLAYED_BACK)

    spef, subckts, sdf, table, tcl = (path.read_text() for path in paths)
    net = "net n1: class A: R1 "
    assert any(line.startswith(f"// {net}") and NOT_PLAYED_BACK in line for line in spef.splitlines())
    assert any(line.startswith(f"* {net}") and NOT_PLAYED_BACK in line for line in subckts.splitlines())
    assert any(line.startswith(f"// {net}") and NOT_PLAYED_BACK in line for line in sdf.splitlines())
    assert any(line.startswith(f"# {net}") and NOT_PLAYED_BACK in line for line in table.splitlines())
    assert [line for line in tcl.splitlines() if line.startswith("# ")][:-2] == [
        line for line in table.splitlines() if line.startswith("# ")]
    assert any(line.startswith("// otwirereduce") and "--method pi" in line for line in spef.splitlines())
    assert any(line.startswith("// --no-playback: pi is written by the class table, not played back, only for the "
                               "drivers and classes") for line in spef.splitlines())

    rows = list(csv.DictReader(line for line in table.splitlines() if not line.startswith("#")))
    assert list(rows[0]) == list(CSV_COLUMNS)
    assert {(row["shield_class"], row["driver_cell"], row["slew_ps"], row["playback"]) for row in rows} == {
        ("A", "sky130_fd_sc_hd__buf_8", "100", NOT_PLAYED_BACK)}
    assert [row["load"] for row in rows] == [f"l{k}:A" for k in range(1, 17)]
    assert {row["source"] for row in rows} == {"*L"}
    assert {row["tree"] for row in rows} == {"1"}
    assert {row["total_ff"] for row in rows} == {"151.772"}

    # 16 equal leaves: one R_NET with the same *RC at each
    lines = spef.splitlines()
    assert lines.count("*R_NET n1 151.772") == 1
    assert sum(line.startswith("*RC ") for line in lines) == 16
    assert lines.count("*END") == 1
    assert len(set(line.split()[2] for line in lines if line.startswith("*RC "))) == 1
    assert sdf.count("(INTERCONNECT drv/X ") == 16


def test_cli_refused_class(capsys, tmp_path, monkeypatch):
    monkeypatch.setitem(WRITTEN, "pi", {BUF: ("B",)})
    out = tmp_path / "out"
    code, printed, err = run(capsys, ["reduce", str(BALANCED), "--method", "pi", "--out", str(out), "--no-playback"])
    assert (code, printed) == (1, f"{out / 'balanced.nets.csv'}\n")
    note, error = err.strip().splitlines()
    assert note.startswith(f"note: pi: net n1 not written: class A is refused for pi with {BUF} by the playback study")
    assert note.endswith("not played back (--no-playback)")
    assert error.startswith("otwirereduce: nothing written: no net of ")
    assert not (out / "balanced.pi.spef").exists()


def test_cli_refused_class_beside_elmore(capsys, tmp_path, monkeypatch):
    monkeypatch.setitem(WRITTEN, "pi", {BUF: ()})
    out = tmp_path / "out"
    code, printed, err = run(capsys, ["reduce", str(BALANCED), "--method", "pi,elmore", "--out", str(out),
                                      "--no-playback"])
    assert code == 0, err
    assert f"note: pi: net n1 not written: class A is refused for pi with {BUF}" in err
    assert printed.splitlines() == [str(out / f"balanced.elmore.{suffix}")
                                    for suffix in ("spef", "sp", "sdf", "csv", "tcl")] + [str(out / "balanced.nets.csv")]


def test_cli_values_match_the_model(capsys, tmp_path, class_a):
    out = tmp_path / "out"
    code, _, err = run(capsys, ["reduce", str(BALANCED), "--method", "elmore,d2m", "--out", str(out), "--no-playback"])
    assert code == 0, err
    found = network(read_spef(BALANCED).nets["n1"], spef_loads)
    for method in ("elmore", "d2m"):
        item = reduce_network(found, method)
        lines = (out / f"balanced.{method}.spef").read_text().splitlines()
        pi = next(line for line in lines if line.startswith("*C2_R1_C1 ")).split()[1:]
        assert [float(word) for word in pi] == exact(
            [item.pi.near * 1e15, item.pi.resistance, item.pi.far * 1e15], 1e-11
        )
        taus = [float(line.split()[2]) for line in lines if line.startswith("*RC ")]
        assert taus == exact([stage.tau * 1e12 for stage in item.stages], 1e-11)
    assert not (out / "balanced.pi.spef").exists()


def test_cli_unknown_method(capsys, tmp_path):
    out = tmp_path / "out"
    line = error_line(*run(capsys, ["reduce", str(BALANCED), "--method", "bogus", "--out", str(out)]))
    assert "--method 'bogus'" in line
    assert not out.exists()


def test_cli_no_method(capsys, tmp_path):
    out = tmp_path / "out"
    line = error_line(*run(capsys, ["reduce", str(BALANCED), "--out", str(out)]))
    assert "give --method" in line
    assert not out.exists()


def test_cli_missing_spef(capsys, tmp_path):
    missing = tmp_path / "missing.spef"
    line = error_line(*run(capsys, ["reduce", str(missing), "--method", "pi", "--out", str(tmp_path / "out")]))
    assert str(missing) in line and "cannot be read" in line


def test_cli_unknown_net(capsys, tmp_path):
    out = tmp_path / "out"
    line = error_line(*run(capsys, ["reduce", str(BALANCED), "--method", "pi", "--net", "n9", "--out", str(out)]))
    assert line == f"otwirereduce: net n9 is not in {BALANCED}"
    assert not out.exists()


def test_cli_bench_with_spef(capsys):
    line = error_line(*run(capsys, ["reduce", str(BALANCED), "--bench"]))
    assert "--bench takes its trees from" in line and "the SPEF file" in line


def test_cli_unknown_kit(capsys, tmp_path):
    line = error_line(*run(capsys, ["--kit", "nokit", "reduce", str(BALANCED), "--method", "pi", "--out", str(tmp_path)]))
    assert "nokit" in line
