import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from helpers import hand_network, kit_init
from otwirereduce.liberty.table import Table
from otwirereduce.reduce.cells import CellError, CellLibrary
from otwirereduce.reduce.classes import Shielding
from otwirereduce.reduce.network import Load, Network
from otwirereduce.reduce.playback import (Error, PlaybackError, allowed, chain_order, fastest_edge, network_lines,
                                          relaid_lines, share, time_groups, worst)
from otwirereduce.reduce.replay import NetPlay, reference_circuit
from otwirereduce.spice import Deck, Runner

CASES = Path(__file__).parent / "cases" / "playback"
INV = "sky130_fd_sc_hd__inv_2"
PS = 1e-12


def error(model: float, reference: float, place: str = "load l1:A") -> Error:
    return Error("net n1, 27 C, 100 ps", place, "delay", "rise", model, reference)


def chain(pieces, caps, loads, net: str = "w1") -> Network:
    """drv:X through pieces[k] ohm to node k + 1 in turn; loads map a node to its pin capacitance."""
    count = len(pieces) + 1
    return Network(
        net=net,
        driver="drv:X",
        driver_cell="sky130_fd_sc_hd__buf_8",
        nodes=("drv:X", *(f"{net}:{k}" for k in range(1, count))),
        wire_caps=np.array(caps, dtype=float),
        resistors=tuple((k, k + 1, value) for k, value in enumerate(pieces)),
        loads=tuple(Load(f"l{k}:A", node, farads, "*L", INV) for k, (node, farads) in enumerate(loads.items(), 1)),
        coupling_count=0,
        coupling_capacitance=0.0,
    )


def values(lines: list[str], kind: str) -> list[float]:
    return [float(line.split()[3]) for line in lines if line.startswith(kind)]


# share of the bound

@pytest.mark.parametrize("reference, model, passes", [
    (100 * PS, 105.1 * PS, False),
    (100 * PS, 104.9 * PS, True),
    (100 * PS, 94.9 * PS, False),
    (100 * PS, 95.1 * PS, True),
    (20 * PS, 22.01 * PS, False),
    (20 * PS, 21.99 * PS, True),
    (20 * PS, 17.99 * PS, False),
    (20 * PS, 18.01 * PS, True),
], ids=["5pct_over", "5pct_under", "5pct_over_below", "5pct_under_below", "2ps_over", "2ps_under",
        "2ps_over_below", "2ps_under_below"])
def test_share_around_the_bound(reference, model, passes):
    found = share(model, reference)
    assert (found <= 1.0) is passes
    assert found == pytest.approx(abs(model - reference) / max(0.05 * reference, 2 * PS), rel=1e-12)
    assert error(model, reference).share == found


def test_bound_is_5_pct_above_40_ps_and_2_ps_below():
    assert allowed(100 * PS) == pytest.approx(5 * PS, rel=1e-12)
    assert allowed(40 * PS) == pytest.approx(2 * PS, rel=1e-12)
    assert allowed(20 * PS) == 2 * PS
    assert allowed(0.0) == 2 * PS


def test_share_of_exactly_the_floor_is_one():
    assert share(2 * PS, 0.0) == 1.0


@pytest.mark.parametrize("model, reference", [
    (math.nan, 20 * PS), (20 * PS, math.nan), (math.inf, 20 * PS), (20 * PS, -math.inf),
], ids=["nan_model", "nan_reference", "inf_model", "inf_reference"])
def test_share_of_a_bad_time_fails(model, reference):
    with pytest.raises(PlaybackError):
        share(model, reference)
    with pytest.raises(PlaybackError):
        worst([error(20 * PS, 20 * PS), error(model, reference)])


def test_worst_in_both_orders():
    small, large = error(101 * PS, 100 * PS, "pin driver"), error(108 * PS, 100 * PS, "load l2:A")
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(PlaybackError, match="no figure"):
        worst([])


# chains and trees

def test_chain_is_relaid_as_100_sections():
    # loads at 5%, 50% and 100% of R, and one on the driver's node
    network = chain([5.0, 45.0, 50.0], [1e-15, 4e-15, 3e-15, 2e-15], {1: 1e-15, 2: 2e-15, 3: 3e-15, 0: 1e-15})
    order = chain_order(network)
    assert order == [0, 1, 2, 3]
    lines, loads = relaid_lines("a", network, order)

    resistors, capacitors = values(lines, "r_a_"), values(lines, "c_a_")
    assert len(resistors) == 100 and len(capacitors) == 101
    assert math.fsum(resistors) == pytest.approx(100.0, rel=1e-9)
    assert math.fsum(capacitors) == pytest.approx(10e-15, rel=1e-9)
    assert resistors == pytest.approx([1.0] * 100, rel=1e-9)
    assert lines[0].split()[1:3] == ["pin_a", "n_a_1"]
    assert lines[99].split()[1:3] == ["n_a_99", "n_a_100"]
    assert loads == ["n_a_5", "n_a_50", "n_a_100", "pin_a"]


@pytest.mark.parametrize("at, section", [(4.6, 5), (5.4, 5), (0.4, 0), (99.6, 100)])
def test_load_lands_on_the_nearest_section(at, section):
    network = chain([at, 100.0 - at], [2e-15, 3e-15, 5e-15], {1: 1e-15})
    _, loads = relaid_lines("a", network, chain_order(network))
    assert loads == ["pin_a" if section == 0 else f"n_a_{section}"]


def test_chain_order_follows_the_resistors_not_the_numbering():
    # drv:X -10- node 3 -20- node 1 -30- node 2, listed out of order and each turned round
    network = Network(
        net="w1", driver="drv:X", driver_cell=None, nodes=("drv:X", "b", "c", "a"),
        wire_caps=np.array([0.0, 1e-15, 1e-15, 1e-15]),
        resistors=((2, 1, 30.0), (3, 0, 10.0), (1, 3, 20.0)),
        loads=(Load("l1:A", 2, 1e-15, "*L", INV), Load("l2:A", 3, 1e-15, "*L", INV)),
        coupling_count=0, coupling_capacitance=0.0,
    )
    order = chain_order(network)
    assert order == [0, 3, 1, 2]
    _, loads = relaid_lines("a", network, order)
    assert loads == ["n_a_100", "n_a_17"]


def test_tree_is_kept_as_read():
    network = hand_network()
    assert chain_order(network) is None
    lines, loads = network_lines("t", network)
    assert lines == [
        "r_t_1 pin_t n_t_1 100",
        "r_t_2 n_t_1 n_t_2 250",
        "r_t_3 n_t_1 n_t_3 40",
        "c_t_0 pin_t 0 5e-16",
        "c_t_1 n_t_1 0 2e-15",
        "c_t_2 n_t_2 0 3e-15",
        "c_t_3 n_t_3 0 1e-15",
    ]
    assert loads == ["n_t_2", "pin_t", "n_t_3"]


def test_driver_inside_a_chain_is_no_chain():
    network = chain([10.0, 20.0], [1e-15, 1e-15, 1e-15], {2: 1e-15})
    middle = replace(network, resistors=((1, 0, 10.0), (0, 2, 20.0)))
    assert chain_order(middle) is None


def made_up_arc():
    """madeup_buf with its cell tables standing in for transitions."""
    arc = CellLibrary([CASES / "made_up.lib"]).drive_arc("madeup_buf")
    return replace(arc, transitions=dict(arc.tables))


def test_reference_is_relaid_for_a_chain_only():
    arc = made_up_arc()
    shielding = Shielding(100.0, {"rise": 1000.0, "fall": 1000.0})
    line = chain([5.0, 95.0], [1e-15, 2e-15, 3e-15], {2: 1e-15})
    tree = hand_network()
    relaid = reference_circuit("r0", NetPlay(line, arc, shielding, 50 * PS))
    kept = reference_circuit("r1", NetPlay(tree, arc, shielding, 50 * PS))
    assert list(relaid.lines) == relaid_lines("r0", line, [0, 1, 2])[0]
    assert relaid.loads == ("n_r0_100",)
    assert list(kept.lines) == network_lines("r1", tree)[0]
    assert kept.loads == ("n_r1_2", "pin_r1", "n_r1_3")


def test_reference_receivers_are_the_pin_capacitance():
    arc = made_up_arc()
    shielding = Shielding(100.0, {"rise": 1000.0, "fall": 1000.0})
    tree = hand_network()
    circuit = reference_circuit("r1", NetPlay(tree, arc, shielding, 50 * PS))
    assert circuit.receivers == tuple(load.capacitance for load in tree.loads)
    assert len(set(circuit.receivers)) > 1


# the line against Sakurai's closed form

SAKURAI_DECK = """\
sakurai {name}
vstep in 0 pwl(0 0 {rise} 1)
rd in pin_{name} {rd}
{lines}
cl {load} 0 {cl}

.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran t50 when v({load})=0.5 rise=1
echo "t50 = $&t50"
.endc
.end
"""
STEP_RISE = 1e-15


def sakurai(r: float, c: float, rd: float, cl: float) -> float:
    # The fit itself is 2 to 3% off where the terms are of a size, so each set has one term dominate
    return 0.377 * r * c + 0.693 * (rd * c + rd * cl + r * cl)


@pytest.mark.flow
@pytest.mark.parametrize("r, c, rd, cl", [
    (2000.0, 200e-15, 20.0, 2e-15),
    (20.0, 20e-15, 2000.0, 10e-15),
    (1000.0, 20e-15, 10.0, 100e-15),
], ids=["wire", "driver", "load"])
def test_relaid_line_against_sakurai(tmp_path, r, c, rd, cl):
    pieces = [r * share for share in (0.1, 0.3, 0.4, 0.2)]
    caps = [c * share for share in (0.05, 0.2, 0.3, 0.25, 0.2)]
    network = chain(pieces, caps, {4: cl}, net="s")
    lines, loads = relaid_lines("s", network, chain_order(network))
    expected = sakurai(r, c, rd, cl)
    stop = 5 * expected
    text = SAKURAI_DECK.format(name="s", rise=STEP_RISE, rd=rd, lines="\n".join(lines), load=loads[0], cl=cl,
                               step=stop / 5000, stop=stop)
    result = Runner(tmp_path, jobs=1, use_cache=False, init=kit_init()).run(Deck("sakurai", text, required=["t50"]))
    measured = result.values["t50"] - STEP_RISE / 2
    assert measured == pytest.approx(expected, rel=0.03)


# model nodes that never cross

def bounded_deck(reference: bool):
    from otwirereduce.kit import Sky130A
    from otwirereduce.reduce.cells import DriveArc
    from otwirereduce.reduce.playback import Circuit, PlaybackDeck

    arc = DriveArc("sky130_fd_sc_hd__buf_8", "A", "X", (), "positive_unate", {}, Path("none"))
    circuit = Circuit("m0", "model", arc, (), "pin_m0", ("ld_m0_1",), (None,), 1e-9, 20 * PS, reference=reference)
    kit = Sky130A()
    return PlaybackDeck(kit, kit.header("tt_025C_1v80"), "", 1.8, 25.0, [circuit], (100 * PS,), "bounded")


def run_values(deck, far: dict) -> dict:
    values = {}
    for run in deck.runs():
        rising = run.edge == "rise"
        values[f"{run.key}/tin"] = 100 * PS
        for k in (0, 1):
            key = f"{run.key}/m0/{k}"
            values.update({f"{key}/first": 0.0 if rising else 1.8, f"{key}/last": 1.8 if rising else 0.0,
                           f"{key}/mid": 200 * PS, f"{key}/low": 180 * PS, f"{key}/high": 230 * PS})
            if k == 1:
                for name, value in far.items():
                    if value is None:
                        values.pop(f"{key}/{name}")
                    else:
                        values[f"{key}/{name}"] = value
    return values


def test_model_that_never_crosses_is_bounded():
    deck = bounded_deck(reference=False)
    stop = deck._run_values(deck.runs()[0])["stop"]
    found = deck.read(run_values(deck, {"mid": None, "high": None, "last": 0.5}))
    far = found[("m0", 100 * PS, "rise", 1)]
    assert far.bounded and far.delay == pytest.approx(stop - 100 * PS, rel=1e-12)
    assert far.slew == pytest.approx(stop - 180 * PS, rel=1e-12)
    pin = found[("m0", 100 * PS, "rise", 0)]
    assert not pin.bounded and pin.delay == pytest.approx(100 * PS) and pin.slew == pytest.approx(50 * PS)


def test_model_below_the_lower_threshold_has_no_slew():
    deck = bounded_deck(reference=False)
    found = deck.read(run_values(deck, {"mid": None, "low": None, "high": None, "last": 0.1}))
    far = found[("m0", 100 * PS, "rise", 1)]
    assert far.bounded and far.slew is None


def test_reference_that_never_settles_fails():
    deck = bounded_deck(reference=True)
    with pytest.raises(PlaybackError, match="not settled"):
        deck.read(run_values(deck, {"last": 1.2}))


def test_reference_measures_are_required():
    deck = bounded_deck(reference=True).deck()
    assert "S100/rise/m0/1/mid" in deck.required and not deck.optional


# time step and sessions of like time scale

def scaled(name: str, fastest: float, span: float, receivers=(None,)):
    from otwirereduce.reduce.cells import DriveArc
    from otwirereduce.reduce.playback import Circuit

    arc = DriveArc("sky130_fd_sc_hd__buf_8", "A", "X", (), "positive_unate", {}, Path("none"))
    loads = tuple(f"ld_{name}_{k}" for k in range(1, len(receivers) + 1))
    return Circuit(name, name, arc, (), f"pin_{name}", loads, receivers, span, fastest)


def test_fastest_edge_is_the_least_over_edges_and_slews():
    arc = made_up_arc()
    # the stand-in transitions: cell_fall is 10 ps below cell_rise at 10 ps and 1 fF
    assert fastest_edge(arc, (10 * PS, 50 * PS), 1e-15) == pytest.approx(10 * PS)
    assert fastest_edge(arc, (50 * PS, 10 * PS), 1e-15) == pytest.approx(10 * PS)
    swapped = replace(arc, transitions={"rise": arc.tables["fall"], "fall": arc.tables["rise"]})
    assert fastest_edge(swapped, (10 * PS,), 1e-15) == pytest.approx(10 * PS)
    assert fastest_edge(arc, (200 * PS,), 20e-15) == pytest.approx(44 * PS)


def test_fastest_edge_without_a_transition_table_fails():
    arc = CellLibrary([CASES / "made_up.lib"]).drive_arc("madeup_buf")
    with pytest.raises(CellError, match="rise_transition: no such table"):
        fastest_edge(arc, (10 * PS,), 1e-15)


def test_transition_that_is_not_positive_fails():
    arc = made_up_arc()
    flat = Table((10 * PS, 50 * PS), (1e-15, 5e-15), ((0.0, 0.0), (0.0, 0.0)))
    with pytest.raises(CellError, match="fall_transition"):
        fastest_edge(replace(arc, transitions={"rise": arc.tables["rise"], "fall": flat}), (10 * PS,), 1e-15)


@pytest.mark.parametrize("first, second, together", [
    ((31.9, 500), (16.1, 500), True),
    ((32.1, 500), (15.9, 500), False),
    ((20, 511), (20, 257), True),
    ((20, 513), (20, 255), False),
], ids=["edges_within", "edges_past", "windows_within", "windows_past"])
def test_time_scale_bins_are_factors_of_two(first, second, together):
    a = scaled("a", first[0] * PS, first[1] * PS)
    b = scaled("b", second[0] * PS, second[1] * PS)
    groups = time_groups([(a, "a"), (b, "b")], 10)
    assert (groups == [["a", "b"]]) == together
    assert sorted(item for group in groups for item in group) == ["a", "b"]


def test_joining_unit_never_moves_another():
    short = [(scaled(f"s{k}", 20 * PS, 300 * PS), f"s{k}") for k in range(3)]
    long = (scaled("l", 400 * PS, 20000 * PS), "l")
    alone = time_groups(short, 10)
    assert alone == [["s0", "s1", "s2"]]
    for joined in (short + [long], [long] + short, short[:1] + [long] + short[1:]):
        found = time_groups(joined, 10)
        assert ["s0", "s1", "s2"] in found and ["l"] in found


def test_group_is_cut_at_its_limit():
    units = [(scaled(f"s{k}", 20 * PS, 300 * PS), k) for k in range(5)]
    assert time_groups(units, 2) == [[0, 1], [2, 3], [4]]
    with pytest.raises(PlaybackError):
        time_groups(units, 0)


@pytest.mark.parametrize("fastest, span, receivers", [
    (0.0, 1e-9, (None,)), (math.nan, 1e-9, (None,)), (20 * PS, -1e-9, (None,)), (20 * PS, 1e-9, (-1e-15,)),
    (20 * PS, 1e-9, (math.inf,)), (20 * PS, 1e-9, (None, None)),
], ids=["no_edge", "nan_edge", "negative_window", "negative_capacitance", "infinite_capacitance", "two_receivers"])
def test_bad_circuit_fails(fastest, span, receivers):
    from otwirereduce.reduce.cells import DriveArc
    from otwirereduce.reduce.playback import Circuit

    arc = DriveArc("sky130_fd_sc_hd__buf_8", "A", "X", (), "positive_unate", {}, Path("none"))
    with pytest.raises(PlaybackError):
        Circuit("c", "c", arc, (), "pin_c", ("ld_c_1",), receivers, span, fastest)


def deck_of(circuits):
    from otwirereduce.kit import Sky130A
    from otwirereduce.reduce.playback import PlaybackDeck

    kit = Sky130A()
    return PlaybackDeck(kit, kit.header("tt_025C_1v80"), "", 1.8, 25.0, circuits, (100 * PS,), "scaled")


@pytest.mark.parametrize("order", [1, -1], ids=["fast_first", "fast_last"])
def test_step_is_a_fiftieth_of_the_fastest_edge(order):
    deck = deck_of([scaled("a", 30 * PS, 400 * PS), scaled("b", 20 * PS, 300 * PS)][::order])
    found = deck._run_values(deck.runs()[0])
    assert found["step"] == pytest.approx(20 * PS / 50)
    assert found["stop"] == pytest.approx(50 * PS + 100 * PS * deck.full_swing + 400 * PS)


def test_capacitance_receivers_in_the_deck():
    deck = deck_of([scaled("a", 20 * PS, 300 * PS, receivers=(2.5e-15, 0.0, None))])
    text = deck.deck().text
    assert re.findall(r"^cr_a_\d+ .*$", text, flags=re.M) == ["cr_a_1 ld_a_1 0 2.5e-15"]
    assert "xr_a_" not in text


@pytest.mark.flow
def test_short_wire_holds_when_a_long_wire_joins(tmp_path):
    from otwirereduce.kit import Sky130A
    from otwirereduce.reduce.methods import pi_model, reduce_network
    from otwirereduce.reduce.replay import play_nets

    kit = Sky130A()
    corner = kit.corner("tt_025C_1v80")
    library = Path(__file__).resolve().parents[1] / "lib" / "library" / corner.name / "otwirereduce.lib"
    arc = CellLibrary([library]).drive_arc("sky130_fd_sc_hd__buf_8")

    def item(net: str, ohms: float, farads: float) -> NetPlay:
        found = chain([ohms / 4] * 4, [farads / 5] * 5, {4: 2e-15}, net=net)
        moments = found.moments()
        pi = pi_model(moments.y1, moments.y2, moments.y3)
        rd = {edge: arc.resistance(edge, 100 * PS, found.total_capacitance) for edge in ("rise", "fall")}
        return NetPlay(found, arc, Shielding(pi.resistance, rd), 100 * PS)

    def play(items: list[NetPlay], folder: str) -> dict:
        reduced = {"pi": [reduce_network(entry.network, "pi") for entry in items]}
        runner = Runner(tmp_path / folder, jobs=2, use_cache=False, init=kit_init())
        play_nets(kit, kit.header(corner.name), kit.model_line(corner), corner.vdd, corner.temp, items, reduced,
                  tmp_path / folder / "files", runner, lambda line: None)
        return {(error.place, error.quantity, error.edge): (error.model, error.reference)
                for error in items[0].errors["pi"]}

    alone = play([item("short", 100.0, 20e-15)], "alone")
    joined = play([item("short", 100.0, 20e-15), item("long", 4000.0, 500e-15)], "joined")
    assert alone.keys() == joined.keys() and len(alone) == 8
    for key, (model, reference) in alone.items():
        assert joined[key][0] == pytest.approx(model, abs=0.1 * PS)
        assert joined[key][1] == pytest.approx(reference, abs=0.1 * PS)


@pytest.mark.flow
def test_model_following_an_equal_pi_plays_as_if_driven(tmp_path):
    # d2m's Pi is pi's, so in one session d2m's pin follows pi's; played alone it has its own driver
    from otwirereduce.kit import Sky130A
    from otwirereduce.reduce.methods import pi_model, reduce_network
    from otwirereduce.reduce.replay import play_nets

    kit = Sky130A()
    corner = kit.corner("tt_025C_1v80")
    library = Path(__file__).resolve().parents[1] / "lib" / "library" / corner.name / "otwirereduce.lib"
    arc = CellLibrary([library]).drive_arc("sky130_fd_sc_hd__buf_8")
    found = chain([300.0] * 4, [40e-15] * 5, {2: 2e-15, 4: 2e-15}, net="mid")
    moments = found.moments()
    rd = {edge: arc.resistance(edge, 100 * PS, found.total_capacitance) for edge in ("rise", "fall")}
    shielding = Shielding(pi_model(moments.y1, moments.y2, moments.y3).resistance, rd)

    def play(methods: tuple[str, ...], folder: str) -> dict:
        item = NetPlay(found, arc, shielding, 100 * PS)
        play_nets(kit, kit.header(corner.name), kit.model_line(corner), corner.vdd, corner.temp, [item],
                  {method: [reduce_network(found, method)] for method in methods}, tmp_path / folder / "files",
                  Runner(tmp_path / folder, jobs=1, use_cache=False, init=kit_init()), lambda line: None)
        decks = list((tmp_path / folder).rglob("deck.sp"))
        assert len(decks) == 1
        assert decks[0].read_text().count("ef_") == (1 if len(methods) == 2 else 0)
        return {(error.place, error.quantity, error.edge): error.model for error in item.errors["d2m"]}

    shared, alone = play(("pi", "d2m"), "shared"), play(("d2m",), "alone")
    assert shared.keys() == alone.keys() and len(shared) == 12
    for key, value in alone.items():
        assert shared[key] == pytest.approx(value, abs=0.01 * PS)


def test_follower_has_no_driver_cell():
    first = scaled("a", 20 * PS, 300 * PS)
    second = replace(scaled("b", 20 * PS, 300 * PS), follows="pin_a")
    text = deck_of([first, second]).deck().text
    assert re.findall(r"^ef_b .*$", text, flags=re.M) == ["ef_b pin_b 0 pin_a 0 1"]
    assert re.findall(r"^xd_\w+", text, flags=re.M) == ["xd_a"]


def shifted(table: Table, by: float) -> Table:
    return Table(table.index_1, table.index_2, tuple(tuple(value + by for value in row) for row in table.values))


@pytest.mark.parametrize("edge, grows", [("rise", 400 * PS), ("fall", 390 * PS)])
def test_window_holds_the_cells_own_delay(edge, grows):
    from otwirereduce.reduce.playback import SETTLE, WINDOW_TAUS, window

    arc = made_up_arc()
    # at 10 ps and 1 fF the cell rises in 20 ps and falls in 10 ps; a delay cell adds 400 ps to one edge
    slow = replace(arc, tables={**arc.tables, edge: shifted(arc.tables[edge], 400 * PS)})
    rd = max(arc.resistance(which, 10 * PS, 1e-15) for which in ("rise", "fall"))
    assert window(arc, (10 * PS,), 1e-15, 0.0) == pytest.approx(20 * PS + WINDOW_TAUS * rd * 1e-15 + SETTLE)
    assert window(slow, (10 * PS,), 1e-15, 0.0) - window(arc, (10 * PS,), 1e-15, 0.0) == pytest.approx(grows)


@pytest.mark.flow
def test_delay_cell_into_a_short_net_is_played(tmp_path):
    # clkdlybuf4s50_1 takes longer to switch than a few time constants of a short net
    from otwirereduce.kit import Sky130A
    from otwirereduce.reduce.methods import pi_model, reduce_network
    from otwirereduce.reduce.replay import play_nets

    kit = Sky130A()
    corner = kit.corner("tt_025C_1v80")
    arc = CellLibrary([kit.liberty(corner.name)]).drive_arc("sky130_fd_sc_hd__clkdlybuf4s50_1")
    found = chain([5.0] * 4, [0.5e-15] * 5, {4: 2e-15}, net="short")
    moments = found.moments()
    rd = {edge: arc.resistance(edge, 100 * PS, found.total_capacitance) for edge in ("rise", "fall")}
    item = NetPlay(found, arc, Shielding(pi_model(moments.y1, moments.y2, moments.y3).resistance, rd), 100 * PS)
    assert arc.tables["rise"].at(100 * PS, found.total_capacitance) > 300 * PS
    play_nets(kit, kit.header(corner.name), kit.model_line(corner), corner.vdd, corner.temp, [item],
              {"pi": [reduce_network(found, "pi")]}, tmp_path / "files",
              Runner(tmp_path, jobs=1, use_cache=False, init=kit_init()),
              lambda line: None)
    assert len(item.errors["pi"]) == 8
