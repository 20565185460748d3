"""Which nets reduce writes: by each net's own playback, or by the class table under --no-playback."""

from pathlib import Path
from types import SimpleNamespace

import pytest

from helpers import hand_network, run
from otwirereduce.reduce.classes import WRITTEN, Shielding
from otwirereduce.reduce.command import NetClass, Receivers, _refusal, claim, write_method
from otwirereduce.reduce.methods import reduce_network
from otwirereduce.reduce.playback import Error, allowed
from otwirereduce.reduce.replay import NetPlay

BUF = "sky130_fd_sc_hd__buf_8"
REFERENCE = 100e-12


def error(share: float, place: str = "pin driver", quantity: str = "delay") -> Error:
    return Error("net n1, 100 ps", place, quantity, "rise", REFERENCE + share * allowed(REFERENCE), REFERENCE)


def entry(net: str = "n1", **shares: list[float]) -> NetClass:
    """A class A net played back, with these shares of the bound by method."""
    # the driver arc stands in by its name alone
    found = NetClass(hand_network(net), driver=SimpleNamespace(cell=BUF, unplayable=None),
                     shielding=Shielding(10.0, {"rise": 1000.0, "fall": 500.0}))
    found.play = NetPlay(found.network, found.driver, found.shielding, REFERENCE)
    for method, values in shares.items():
        found.play.errors[method] = [error(value, "load l1:A", "slew") for value in values]
    return found


@pytest.mark.parametrize("share, written", [(0.999999, True), (1.000001, False)])
def test_own_playback_at_the_bound(share, written):
    assert entry(pi=[0.1, share]).written("pi", True) is written


@pytest.mark.parametrize("shares", [[0.4, 1.2], [1.2, 0.4]])
def test_the_worst_figure_decides_in_either_order(shares):
    assert not entry(pi=shares).written("pi", True)


def test_refused_by_one_method_and_written_by_another():
    found = entry(pi=[0.4], d2m=[1.3])
    assert found.written("pi", True)
    assert not found.written("d2m", True)
    assert found.written("elmore", True)


def test_refusal_gives_the_measured_error():
    note = _refusal(entry(d2m=[1.3]), "d2m", True)
    assert note.startswith("d2m: net n1 not written: its own playback, net n1, 100 ps, load l1:A slew, input rise: ")
    assert note.endswith("1.3 of the bound")


def test_a_net_not_played_is_not_written_with_playback(monkeypatch):
    found = entry()
    found.play = None
    monkeypatch.setitem(WRITTEN, "pi", {BUF: ("A",)})
    found.driver = SimpleNamespace(cell=BUF, unplayable="a clocked driver is not played back yet")
    assert not found.written("pi", True)
    assert found.written("pi", False)
    assert _refusal(found, "pi", True).endswith("not played back: a clocked driver is not played back yet")


def test_no_playback_writes_by_the_class_table(monkeypatch):
    found = entry(pi=[5.0])
    monkeypatch.setitem(WRITTEN, "pi", {BUF: ("A",)})
    assert found.written("pi", False)
    monkeypatch.setitem(WRITTEN, "pi", {BUF: ("B",)})
    assert not found.written("pi", False)


def test_claims_say_how_the_nets_were_chosen():
    assert claim("pi", True)[0].startswith("pi is written only for the nets whose own playback at 100 ps held")
    assert claim("d2m", False)[0].startswith("--no-playback: d2m is written by the class table, not played back")


def test_headers_name_each_refused_net(tmp_path):
    kept, refused = entry("n1", pi=[0.4]), entry("n2", pi=[2.5])
    classes = {found.network.net: found for found in (kept, refused)}
    paths = write_method([reduce_network(kept.network, "pi")], Receivers(Path("none.lib"), None), "top",
                         Path("top.spef"), tmp_path, classes, REFERENCE, True, refused=[refused])
    for path in (paths.spef, paths.subckts, paths.sdf, paths.table, paths.tcl):
        lines = path.read_text().splitlines()
        assert any("net n1: class A" in line and "worst 0.4 of the bound" in line for line in lines)
        assert any("not written: pi: net n2 not written: its own playback" in line and "2.5 of the bound" in line
                   for line in lines), path


# the command, its playback stood in for by given shares

BALANCED = Path(__file__).parent / "cases" / "reduce" / "balanced.spef"


def played_at(monkeypatch, shares: dict[str, float]):
    from otwirereduce.reduce import command

    def play(kit, header, models, vdd, temp, items, reduced, folder, runner, progress):
        for item in items:
            for method in reduced:
                item.errors[method] = [error(0.1), error(shares[method], "load l1:A", "slew")]
        return 1

    monkeypatch.setattr(command, "play_nets", play)


def test_command_writes_the_method_that_held(monkeypatch, capsys, tmp_path):
    played_at(monkeypatch, {"pi": 0.5, "d2m": 1.5})
    code, printed, err = run(capsys, ["reduce", str(BALANCED), "--method", "pi,d2m", "--out", str(tmp_path)])
    assert code == 0, err
    assert printed.splitlines()[1:] == [str(tmp_path / f"balanced.pi.{suffix}")
                                        for suffix in ("spef", "sp", "sdf", "csv", "tcl")] + [
        str(tmp_path / "balanced.nets.csv")]
    assert "note: d2m: net n1 not written: its own playback, net n1, 100 ps, load l1:A slew, input rise" in err
    assert not (tmp_path / "balanced.d2m.spef").exists()


def test_command_with_nothing_held_fails(monkeypatch, capsys, tmp_path):
    played_at(monkeypatch, {"pi": 1.01})
    code, printed, err = run(capsys, ["reduce", str(BALANCED), "--method", "pi", "--out", str(tmp_path)])
    assert (code, printed) == (1, f"{tmp_path / 'balanced.nets.csv'}\n")
    assert err.strip().splitlines()[-1] == (f"otwirereduce: nothing written: no net of {BALANCED} held its own "
                                            f"playback for pi; each net's figures and reason are in "
                                            f"{tmp_path / 'balanced.nets.csv'}")
