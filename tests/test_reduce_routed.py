"""The routed bench's list, its Elmore check against OpenSTA's reading and its verdict."""

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from helpers import hand_network
from otwirereduce.reduce import routed
from otwirereduce.reduce.classes import Shielding
from otwirereduce.reduce.playback import Error, allowed
from otwirereduce.reduce.replay import NetPlay
from otwirereduce.reduce.routed import (ElmoreDiff, RoutedError, RoutedResult, edge_network, elmore_diffs,
                                        parse_elmore, read_list, report, widest)

ROOT = Path(__file__).resolve().parent.parent
LISTED = ROOT / routed.LIST


def rows(kind: int = 12, shielding: int = 12) -> list[str]:
    return ([f"k{n}  sky130_fd_sc_hd__buf_4  kind  0.01" for n in range(kind)]
            + [f"s{n}  sky130_fd_sc_hd__buf_12  shielding  0.1" for n in range(shielding)])


def written(tmp_path, lines: list[str]) -> Path:
    path = tmp_path / "nets.txt"
    path.write_text("# a comment\n\n" + "\n".join(lines) + "\n")
    return path


def test_committed_list():
    found = read_list(LISTED)
    assert len(found) == 24
    assert [entry.rule for entry in found].count("kind") == 12


def test_list_with_comments(tmp_path):
    found = read_list(written(tmp_path, rows()))
    assert [entry.net for entry in found[:2]] == ["k0", "k1"]
    assert found[0].line == 3


def test_missing_list_fails(tmp_path):
    with pytest.raises(RoutedError, match="nets.txt"):
        read_list(tmp_path / "nets.txt")


@pytest.mark.parametrize("line, message", [
    ("k0  sky130_fd_sc_hd__buf_4  kind", "give net, driver cell, rule and ratio"),
    ("k0  sky130_fd_sc_hd__buf_4  kind  0.01  more", "give net, driver cell, rule and ratio"),
    ("k0  sky130_fd_sc_hd__buf_4  longest  0.01", "rule 'longest'"),
    ("k0  sky130_fd_sc_hd__buf_4  kind  x", "ratio 'x'"),
    ("k0  sky130_fd_sc_hd__buf_4  kind  -0.1", "ratio '-0.1'"),
    ("k0  sky130_fd_sc_hd__buf_4  kind  nan", "ratio 'nan'"),
])
def test_garbled_line_fails(tmp_path, line, message):
    lines = rows()
    lines[0] = line
    with pytest.raises(RoutedError, match=message):
        read_list(written(tmp_path, lines))


def test_net_listed_twice_fails(tmp_path):
    lines = rows()
    lines[1] = lines[0]
    with pytest.raises(RoutedError, match="net k0 is listed twice"):
        read_list(written(tmp_path, lines))


@pytest.mark.parametrize("kind, shielding", [(11, 12), (12, 13), (12, 0)])
def test_count_by_rule_must_hold(tmp_path, kind, shielding):
    with pytest.raises(RoutedError, match="nets by rule"):
        read_list(written(tmp_path, rows(kind, shielding)))


def test_committed_files_are_the_generators():
    spec = importlib.util.spec_from_file_location("make_routed", ROOT / "tests/cases/routed/make_routed.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    chosen = module.choose()
    assert [(entry.net, entry.cell, entry.rule) for entry in read_list(LISTED)] == [row[:3] for row in chosen]
    text = module.subset(module.SOURCE.read_text(), {net for net, *_ in chosen})
    assert (ROOT / routed.SPEF).read_text().split("\n", 1)[1] == text


# Elmore against OpenSTA

def test_parse_elmore():
    assert parse_elmore("x\nelmore 1 2 rise 1.5e-13\nelmore 1 2 fall 0\n") == {(1, 2, "rise"): 1.5e-13,
                                                                             (1, 2, "fall"): 0.0}


@pytest.mark.parametrize("line", ["elmore 1 x rise 1e-13", "elmore 1 1 up 1e-13", "elmore 1 1 rise abc",
                                  "elmore 1 1 rise", "elmore 1 1 rise 1e-13 s"])
def test_garbled_elmore_line_fails(line):
    with pytest.raises(RoutedError, match="cannot read"):
        parse_elmore(line)


def test_repeated_elmore_line_fails():
    with pytest.raises(RoutedError, match="repeats"):
        parse_elmore("elmore 1 1 rise 1e-13\nelmore 1 1 rise 1e-13")


class Edges:
    """Each pin's capacitance on each edge."""

    def edges(self, cell, pin):
        return {"rise": 1e-15, "fall": 3e-15}


def liberty_network():
    from dataclasses import replace

    net = hand_network()
    return replace(net, loads=tuple(replace(load, source="liberty") for load in net.loads))


def test_edge_network_takes_each_edges_capacitance():
    net = liberty_network()
    assert [load.capacitance for load in edge_network(net, "rise", Edges()).loads] == [1e-15] * 3
    assert [load.capacitance for load in edge_network(net, "fall", Edges()).loads] == [3e-15] * 3


def opensta_values(net, scale: float = 1.0) -> dict:
    from otwirereduce.reduce.methods import reduce_network

    return {(1, j, edge): stage.m1 * scale for edge in routed.EDGES
            for j, stage in enumerate(reduce_network(edge_network(net, edge, Edges()), "elmore").stages, 1)}


def test_elmore_diffs_equal_reading():
    net = liberty_network()
    diffs = elmore_diffs([net], Edges(), opensta_values(net))
    assert len(diffs) == 6
    assert widest(diffs).relative < 1e-15
    # the fall edge's larger pins give larger delays
    assert diffs[3].ours > diffs[0].ours


def test_missing_opensta_load_fails():
    net = liberty_network()
    values = opensta_values(net)
    del values[(1, 2, "fall")]
    with pytest.raises(RoutedError, match="no Elmore delay for net n1, load l0:A, fall"):
        elmore_diffs([net], Edges(), values)


def test_extra_opensta_line_fails():
    net = liberty_network()
    values = opensta_values(net)
    values[(2, 1, "rise")] = 1e-13
    with pytest.raises(RoutedError, match="7 Elmore delays for 6"):
        elmore_diffs([net], Edges(), values)


@pytest.mark.parametrize("first, second", [(1.0, 1.5), (1.5, 1.0)])
def test_widest_in_either_order(first, second):
    diffs = [ElmoreDiff("n", "a", "rise", 1e-12, value * 1e-12) for value in (first, second)]
    assert widest(diffs).theirs == 1.5e-12


def test_both_zero_agree():
    assert ElmoreDiff("n", "a", "rise", 0.0, 0.0).relative == 0.0


# Verdict

def error(share: float, slew: str) -> Error:
    reference = 100e-12
    return Error(f"net n1, {slew}", "load l1:A", "slew", "fall", reference + share * allowed(reference), reference)


def result(mismatch: float = 0.0, written_share: float = 0.3, judged_share: float = 0.6) -> RoutedResult:
    item = NetPlay(hand_network(), SimpleNamespace(cell="sky130_fd_sc_hd__buf_4"), Shielding(10.0, {"rise": 1e3}),
                   100e-12, routed.JUDGED_SLEWS)
    for method in routed.METHODS:
        item.errors[method] = [error(written_share, "100 ps")]
        item.judged_errors[method] = [error(judged_share, "500 ps")]
    return RoutedResult([ElmoreDiff("n1", "l1:A", "rise", 1e-12, 1e-12 * (1 + mismatch))], [item])


def figures(text: str) -> dict[str, float]:
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_report_of_a_passing_run(capsys):
    assert report(result()) == 0
    found = figures(capsys.readouterr().out)
    assert found["worst_ratio"] == pytest.approx(0.6)
    assert (found["nets"], found["pi_written"], found["d2m_written"]) == (1, 1, 1)


@pytest.mark.parametrize("mismatch, share", [(0.99e-4, 0.99), (1.01e-4, 1.01)])
def test_elmore_share_in_the_ratio(capsys, mismatch, share):
    # a difference past 1e-4 reads above 1
    assert report(result(mismatch, judged_share=0.3)) == 0
    captured = capsys.readouterr()
    assert figures(captured.out)["worst_ratio"] == pytest.approx(share, rel=2e-4)
    assert ("differs from OpenSTA's" in captured.err) == (share > 1)


@pytest.mark.parametrize("elmore, judged", [(0.5e-4, 0.8), (0.8e-4, 0.5)])
def test_the_larger_share_in_either_order(capsys, elmore, judged):
    report(result(elmore, judged_share=judged))
    assert figures(capsys.readouterr().out)["worst_ratio"] == pytest.approx(0.8, rel=2e-4)


def test_listed_net_not_written_reads_above_one(capsys):
    assert report(result(written_share=1.2)) == 0
    captured = capsys.readouterr()
    assert "not written as one Pi at 100 ps: net n1, 100 ps, load l1:A slew, input fall: " in captured.err
    found = figures(captured.out)
    assert found["pi_written"] == 0
    assert found["worst_ratio"] == pytest.approx(1.2)


def test_net_not_played_fails(capsys):
    found = result()
    found.played[0].errors.clear()
    assert report(found) == 1
    assert "net n1 was not played" in capsys.readouterr().err
