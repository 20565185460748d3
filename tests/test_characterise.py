import io
import math
import re
from dataclasses import replace

import pytest

from otwirereduce.kit import get_kit
from otwirereduce.liberty.characterise import (
    CellCharacteriser,
    CellResult,
    CharacterisationError,
    Limits,
    SimArc,
    _round_note,
)
from otwirereduce.liberty.table import OffGridMiss, midpoints, off_grid_misses
from otwirereduce.spice import Result
from otwirereduce.spice.progress import Progress

CORNER = "tt_025C_1v80"
NAND = "sky130_fd_sc_hd__nand2_1"

NAND_TABLE = {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}
NAND_ARCS = [
    SimArc("a0", "A", "Y", (("B", 1),), "rise", "fall"),
    SimArc("a1", "A", "Y", (("B", 1),), "fall", "rise"),
    SimArc("a2", "B", "Y", (("A", 1),), "rise", "fall"),
    SimArc("a3", "B", "Y", (("A", 1),), "fall", "rise"),
]

# nand2_1 static states s0..s3 for A B = 00, 01, 10, 11: output level, idd, output ohms
NAND_STATES = {0: (1.8, 1e-9, 2500.0), 1: (1.8, 2e-9, 2600.0), 2: (1.8, 3e-9, 2700.0), 3: (0.0, 4e-9, 1200.0)}

POINT_LINE = re.compile(r"^\* point (a\d+)/(\d+) slew (\S+) load (\S+)$", re.M)


@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130A")


@pytest.fixture(scope="module")
def corner(kit):
    return kit.corner(CORNER)


@pytest.fixture(scope="module")
def header(kit):
    return kit.header(CORNER)


def make(kit, corner, header, cell="nand2_1", runner=None, limits=Limits()):
    return CellCharacteriser(kit, corner, header, cell, runner, limits)


# fake ngspice

def logic_values(states, output="Y", probe=CellCharacteriser.probe):
    values = {}
    for number, (level, idd, ohms) in states.items():
        values[f"s{number}/{output}"] = level
        values[f"s{number}/idd"] = idd
        values[f"s{number}/{output}/pulled"] = level - probe * ohms
        values[f"s{number}/{output}/pushed"] = level + probe * ohms
    return values


def final_vector(arc, inputs=("A", "B")):
    final = dict(arc.side)
    final[arc.pin] = 1 if arc.in_edge == "rise" else 0
    return tuple(final[name] for name in inputs)


def point_values(arc, figures, load_farads, leakage_watts, vdd=1.8):
    """Measurements at one sweep point that give the figures back (kit units, derate 1)."""
    rising = arc.out_edge == "rise"
    tin = 1e-9
    tout = tin + figures["delay"] * 1e-9
    half = figures["transition"] * 1e-9 / 2
    tlow, thigh = (tout - half, tout + half) if rising else (tout + half, tout - half)
    tstop = 4e-9
    charged = load_farads * vdd**2 if rising else 0.0
    return {
        "tin": tin,
        "tout": tout,
        "tlow": tlow,
        "thigh": thigh,
        "qdd": -(figures["energy"] * 1e-12 + leakage_watts * tstop + charged) / vdd,
        "qin": -figures["capacitance"] * 1e-12 * vdd,
        "vend": vdd if rising else 0.0,
        "tstop": tstop,
    }


def points(text):
    """(arc, number, slew, load) of each transient of an arcs deck, in library units."""
    return [(arc, int(number), float(slew), float(load)) for arc, number, slew, load in POINT_LINE.findall(text)]


class FakeRunner:
    """Answers the logic deck from fixed states and arcs decks from a surface."""

    def __init__(self, states, surface=None, vectors=tuple(NAND_TABLE), arcs=NAND_ARCS, vdd=1.8):
        self.logic = logic_values(states)
        self.supply = {vector: states[number][1] * vdd for number, vector in enumerate(vectors)}
        self.surface = surface
        self.arcs = arcs
        self.vdd = vdd
        self.decks = []

    def arcs_values(self, text):
        arcs = {arc.name: arc for arc in self.arcs}
        values = {}
        for name, number, slew, load in points(text):
            arc = arcs[name]
            figures = self.surface(arc, slew, load)
            point = point_values(arc, figures, load * 1e-12, self.supply[final_vector(arc)], self.vdd)
            for quantity, value in point.items():
                values[f"{name}/{number}/{quantity}"] = value
        return values

    def run(self, deck, fresh=False):
        self.decks.append(deck)
        values = self.logic if deck.name.startswith("logic ") else self.arcs_values(deck.text)
        assert set(values) == set(deck.required)
        return Result(deck.name, f"fake{len(self.decks)}", dict(values), [], 0.5, cached=False)


def plane(arc, slew, load):
    k = int(arc.name[1:])
    return {
        "delay": 0.02 + 0.01 * k + 0.3 * slew + 4.0 * load,
        "transition": 0.03 + 0.002 * k + 0.5 * slew + 6.0 * load,
        "energy": 0.002 + 0.001 * k + 0.004 * slew + 0.05 * load,
        "capacitance": 0.0021 + 0.0001 * k,
    }


def bent(arc, slew, load):
    # a square in the load bends far more than 5% between the kit's load steps
    figures = plane(arc, slew, load)
    if arc.name == "a0":
        figures["delay"] = 0.05 + 0.3 * slew + 20.0 * load**2
    return figures


# static states

def inverter_logic(kit, corner, header, states):
    runner = FakeRunner(states, vectors=((0,), (1,)))
    characteriser = make(kit, corner, header, "inv_2", runner)
    return characteriser, characteriser.logic()


def test_logic_levels_and_leakage(kit, corner, header):
    _, (tables, supply) = inverter_logic(kit, corner, header, {0: (1.79, 3e-9, 2000.0), 1: (0.01, 5e-9, 1000.0)})
    assert tables == {"Y": {(0,): 1, (1,): 0}}
    assert supply[(0,)] == pytest.approx(3e-9 * 1.8)
    assert supply[(1,)] == pytest.approx(5e-9 * 1.8)


@pytest.mark.parametrize(
    "fraction, level",
    [(0.1 * (1 - 1e-6), 0), (0.9 * (1 + 1e-6), 1), (0.0, 0), (1.0, 1)],
)
def test_logic_level_just_inside(kit, corner, header, fraction, level):
    _, (tables, _) = inverter_logic(kit, corner, header, {0: (fraction * 1.8, 1e-9, 2000.0), 1: (0.0, 1e-9, 1000.0)})
    assert tables["Y"][(0,)] == level


@pytest.mark.parametrize("fraction", [0.1 * (1 + 1e-6), 0.5, 0.9 * (1 - 1e-6), math.nan])
def test_logic_level_between_rails_fails(kit, corner, header, fraction):
    with pytest.raises(CharacterisationError, match="output Y sits at"):
        inverter_logic(kit, corner, header, {0: (fraction * 1.8, 1e-9, 2000.0), 1: (0.0, 1e-9, 1000.0)})


@pytest.mark.parametrize("first, second", [(2000.0, 5000.0), (5000.0, 2000.0)])
def test_logic_keeps_largest_output_resistance(kit, corner, header, first, second):
    characteriser, _ = inverter_logic(kit, corner, header, {0: (1.8, 1e-9, first), 1: (0.0, 1e-9, second)})
    assert characteriser.output_ohms == pytest.approx(5000.0)


def test_logic_resistance_from_probe(kit, corner, header):
    runner = FakeRunner({0: (1.8, 1e-9, 1.0), 1: (0.0, 1e-9, 1.0)}, vectors=((0,), (1,)))
    runner.logic = {
        "s0/Y": 1.8, "s0/idd": 1e-9, "s0/Y/pulled": 1.77, "s0/Y/pushed": 1.81,
        "s1/Y": 0.0, "s1/idd": 1e-9, "s1/Y/pulled": -0.01, "s1/Y/pushed": 0.01,
    }
    characteriser = make(kit, corner, header, "inv_2", runner)
    characteriser.logic()
    # (1.81 - 1.77) / (2 * 10 uA)
    assert characteriser.output_ohms == pytest.approx(2000.0)


@pytest.mark.parametrize("ohms", [0.0, -100.0])
def test_logic_non_positive_resistance_fails(kit, corner, header, ohms):
    with pytest.raises(CharacterisationError, match="no positive resistance"):
        inverter_logic(kit, corner, header, {0: (1.8, 1e-9, 2000.0), 1: (0.0, 1e-9, ohms)})


def test_logic_smallest_positive_resistance_passes(kit, corner, header):
    characteriser, _ = inverter_logic(kit, corner, header, {0: (1.8, 1e-9, 1.0), 1: (0.0, 1e-9, 1.0)})
    assert characteriser.output_ohms == pytest.approx(1.0)


# simulated arcs

def test_nand_arcs_switch_against_input(kit, corner, header):
    arcs = make(kit, corner, header).sim_arcs({"Y": NAND_TABLE})
    assert arcs == NAND_ARCS
    assert [arc.key for arc in arcs[:2]] == [("A", "Y", "fall"), ("A", "Y", "rise")]


def test_buffer_arcs_keep_direction(kit, corner, header):
    arcs = make(kit, corner, header, "inv_2").sim_arcs({"Y": {(0,): 0, (1,): 1}})
    assert arcs == [SimArc("a0", "A", "Y", (), "rise", "rise"), SimArc("a1", "A", "Y", (), "fall", "fall")]


def test_constant_output_has_no_arcs(kit, corner, header):
    with pytest.raises(CharacterisationError, match="no input switches"):
        make(kit, corner, header, "inv_2").sim_arcs({"Y": {(0,): 1, (1,): 1}})


# figures at one sweep point

SUPPLY = {(0, 0): 1e-4, (0, 1): 2e-4, (1, 0): 3e-4, (1, 1): 4e-4}


def test_figures_rising_output(kit, corner, header):
    characteriser = make(kit, corner, replace(header, slew_derate_from_library=0.5))
    arc = SimArc("a1", "A", "Y", (("B", 1),), "fall", "rise")
    values = {
        "tin": 1.0e-9, "tout": 1.035e-9, "tlow": 1.02e-9, "thigh": 1.06e-9,
        "qdd": -2.0e-12, "qin": -3.6e-15, "vend": 1.8, "tstop": 5e-9,
    }
    figures = characteriser._figures(arc, values, "a1 at (0.5, 0.1)", 0.1, SUPPLY)
    assert figures["delay"] == pytest.approx(0.035)
    # 0.04 ns between the slew thresholds, derated by 0.5
    assert figures["transition"] == pytest.approx(0.08)
    # 3.6 pJ supplied, 0.2 mW leakage in A B = 01 for 5 ns is 1 pJ, 0.1 pF charged to 1.8 V holds 0.324 pJ
    assert figures["energy"] == pytest.approx(2.276)
    assert figures["energy"] != pytest.approx(3.6 - 1.0)
    assert figures["capacitance"] == pytest.approx(0.002)


def test_figures_falling_output(kit, corner, header):
    characteriser = make(kit, corner, replace(header, slew_derate_from_library=0.5))
    arc = SimArc("a0", "A", "Y", (("B", 1),), "rise", "fall")
    values = {
        "tin": 1.0e-9, "tout": 1.05e-9, "tlow": 1.09e-9, "thigh": 1.03e-9,
        "qdd": -1.0e-12, "qin": 5.4e-15, "vend": 0.0, "tstop": 2e-9,
    }
    figures = characteriser._figures(arc, values, "a0 at (0.5, 0.1)", 0.1, SUPPLY)
    assert figures["delay"] == pytest.approx(0.05)
    assert figures["transition"] == pytest.approx(0.12)
    # 1.8 pJ supplied, 0.4 mW leakage in A B = 11 for 2 ns is 0.8 pJ, nothing left charged
    assert figures["energy"] == pytest.approx(1.0)
    assert figures["energy"] != pytest.approx(1.0 - 0.324)
    assert figures["capacitance"] == pytest.approx(0.003)


@pytest.mark.parametrize(
    "out_edge, vend, settled",
    [
        ("rise", 1.8 - 0.018 * 0.99, True),
        ("rise", 1.8 - 0.018 * 1.01, False),
        ("rise", 1.8 + 0.018 * 1.01, False),
        ("fall", 0.018 * 0.99, True),
        ("fall", 0.018 * 1.01, False),
        ("fall", -0.018 * 1.01, False),
    ],
)
def test_figures_unsettled_output_fails(kit, corner, header, out_edge, vend, settled):
    characteriser = make(kit, corner, header)
    in_edge = "fall" if out_edge == "rise" else "rise"
    arc = SimArc("a0", "A", "Y", (("B", 1),), in_edge, out_edge)
    figures = {"delay": 0.05, "transition": 0.06, "energy": 0.004, "capacitance": 0.002}
    values = point_values(arc, figures, 0.01e-12, 1e-9) | {"vend": vend}
    if settled:
        assert characteriser._figures(arc, values, "a0 at (0.1, 0.01)", 0.01, SUPPLY)["delay"] == pytest.approx(0.05)
    else:
        with pytest.raises(CharacterisationError, match=r"has not settled at the end of a0 at \(0.1, 0.01\)"):
            characteriser._figures(arc, values, "a0 at (0.1, 0.01)", 0.01, SUPPLY)


# side states of one table

def measure(characteriser, arcs, slews, loads, surface):
    """Every grid point and the first midpoint of each arc, as ngspice would give the surface."""
    for arc in arcs:
        for slew, load in [(slew, load) for slew in slews for load in loads] + [(midpoints(slews)[0], midpoints(loads)[0])]:
            characteriser.measured[(arc.name, slew, load)] = point_values(arc, surface(arc, slew, load), load * 1e-12, 1e-9)


XOR_TABLE = {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}


@pytest.mark.parametrize("slow", ["a0", "a3"])
def test_collect_keeps_slowest_side_state(kit, corner, header, slow):
    characteriser = make(kit, corner, header)
    arcs = characteriser.sim_arcs({"Y": XOR_TABLE})[:4]
    # A rise -> Y rise under B = 0 and A fall -> Y rise under B = 1 fill the same table
    assert [(arc.key, arc.in_edge) for arc in (arcs[0], arcs[3])] == [(("A", "Y", "rise"), "rise"), (("A", "Y", "rise"), "fall")]
    slews, loads = (0.1, 0.2), (0.01, 0.02)
    supply = {vector: 1e-9 for vector in XOR_TABLE}
    # the larger input charge goes with the slow arc's input edge
    wide = "a0" if slow == "a0" else "a2"

    def surface(arc, slew, load):
        figures = plane(arc, slew, load)
        figures["delay"] = 0.5 if arc.name == slow else 0.1
        figures["capacitance"] = 0.003 if arc.name == wide else 0.001
        return figures

    measure(characteriser, arcs, slews, loads, surface)
    tables, mid, capacitance = characteriser._collect(arcs, slews, loads, supply, (0.2, 0.02))
    assert [value for row in tables["A/Y/rise/delay"].values for value in row] == pytest.approx([0.5] * 4)
    assert mid["A/Y/rise/delay"] == {(0, 0): pytest.approx(0.5)}
    assert capacitance[("A", "rise")] == pytest.approx(0.003)


# side states of o21ai_2, Y = !((A1 | A2) & B1)

def o21ai_table():
    return {(a1, a2, b1): int(not ((a1 or a2) and b1)) for a1 in (0, 1) for a2 in (0, 1) for b1 in (0, 1)}


# A1 moves Y only while A2 is low and B1 high, A2 only while A1 is low and B1 high,
# and B1 while either A is high; every arc inverts
O21AI_SIDES = {
    "A1": [(("A2", 0), ("B1", 1))],
    "A2": [(("A1", 0), ("B1", 1))],
    "B1": [(("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)), (("A1", 1), ("A2", 1))],
}


def test_o21ai_2_arcs_take_every_side_state(kit, corner, header):
    arcs = make(kit, corner, header, "o21ai_2").sim_arcs({"Y": o21ai_table()})
    found = sorted((arc.pin, arc.side, arc.in_edge, arc.out_edge) for arc in arcs)
    expected = sorted((pin, side, edge, "fall" if edge == "rise" else "rise")
                      for pin, sides in O21AI_SIDES.items() for side in sides for edge in ("rise", "fall"))
    assert found == expected
    assert len(arcs) == 10


@pytest.mark.parametrize("order", [(0.3, 0.5, 0.4), (0.5, 0.3, 0.4), (0.4, 0.3, 0.5)])
def test_o21ai_2_b1_tables_keep_their_own_largest_side_state(kit, corner, header, order):
    characteriser = make(kit, corner, header, "o21ai_2")
    arcs = [arc for arc in characteriser.sim_arcs({"Y": o21ai_table()}) if arc.pin == "B1" and arc.in_edge == "rise"]
    assert [arc.side for arc in arcs] == O21AI_SIDES["B1"]
    names = [arc.name for arc in arcs]
    # each quantity largest in another side state
    delays = dict(zip(names, order))
    transitions = dict(zip(names, order[1:] + order[:1]))
    energies = dict(zip(names, order[2:] + order[:2]))
    slews, loads = (0.1, 0.2), (0.01, 0.02)
    supply = {vector: 1e-9 for vector in o21ai_table()}

    def surface(arc, slew, load):
        figures = plane(arc, slew, load)
        figures["delay"] = delays[arc.name]
        figures["transition"] = transitions[arc.name]
        figures["energy"] = energies[arc.name] / 100
        return figures

    measure(characteriser, arcs, slews, loads, surface)
    tables, mid, _ = characteriser._collect(arcs, slews, loads, supply, (0.2, 0.02))
    for quantity, largest in (("delay", 0.5), ("transition", 0.5), ("energy", 0.005)):
        assert [value for row in tables[f"B1/Y/fall/{quantity}"].values for value in row] == pytest.approx([largest] * 4)
        assert mid[f"B1/Y/fall/{quantity}"] == {(0, 0): pytest.approx(largest)}


# whole cell

def test_characterise_plane_in_one_round(kit, corner, header):
    runner = FakeRunner(NAND_STATES, plane)
    result = make(kit, corner, header, runner=runner).characterise()
    slews, loads = kit.index_grid(CORNER, "nand2_1")

    assert result.rounds == 1 and result.misses == {} and result.worst is None
    # the grid, the cell midpoints and the midpoints of 42 edges along each axis
    assert result.history == ["round 1: 7 x 7, 676 runs, every point within its limit"]
    assert result.grid == (slews, loads)
    assert result.sessions == 2 and len(runner.decks) == 2
    assert result.runs == 4 + 4 * (49 + 36 + 84)
    assert result.cpu_seconds == pytest.approx(1.0)

    cell = result.cell
    assert cell.name == NAND
    assert cell.area == pytest.approx(3.7536)
    assert cell.reference == (slews[3], loads[3])
    pins = {pin.name: pin for pin in cell.pins}
    assert [pin.name for pin in cell.pins] == ["A", "B", "Y"]
    assert pins["A"].direction == "input" and pins["Y"].direction == "output"
    assert pins["Y"].function == "(!A) | (!B)"
    assert pins["Y"].max_capacitance == loads[-1]
    assert pins["A"].max_transition == slews[-1]
    assert pins["A"].rise_capacitance == pytest.approx(0.0021)
    assert pins["A"].fall_capacitance == pytest.approx(0.0022)
    assert pins["B"].capacitance == pytest.approx((0.0023 + 0.0024) / 2)
    # 1 to 4 nA at 1.8 V, in nW
    assert [(state.when, state.value) for state in cell.leakage] == [
        ("!A&!B", pytest.approx(1.8)),
        ("!A&B", pytest.approx(3.6)),
        ("A&!B", pytest.approx(5.4)),
        ("A&B", pytest.approx(7.2)),
    ]

    timing = {arc.related_pin: arc for arc in pins["Y"].timing}
    power = {entry.related_pin: entry for entry in pins["Y"].internal_power}
    assert timing["A"].timing_sense == "negative_unate"
    checks = [
        (timing["A"].cell_fall, "delay", NAND_ARCS[0]),
        (timing["A"].cell_rise, "delay", NAND_ARCS[1]),
        (timing["B"].fall_transition, "transition", NAND_ARCS[2]),
        (timing["B"].rise_transition, "transition", NAND_ARCS[3]),
        (power["A"].fall_power, "energy", NAND_ARCS[0]),
        (power["B"].rise_power, "energy", NAND_ARCS[3]),
    ]
    for table, quantity, arc in checks:
        assert (table.index_1, table.index_2) == (slews, loads)
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                assert table.values[i][j] == pytest.approx(plane(arc, slew, load)[quantity], rel=1e-9, abs=1e-12)


def test_characterise_refines_a_bent_surface(kit, corner, header):
    runner = FakeRunner(NAND_STATES, bent)
    result = make(kit, corner, header, runner=runner).characterise()
    slews, loads = result.grid

    assert result.rounds > 1 and result.misses == {} and result.cell is not None
    assert len(slews) > 7 and len(loads) > 7
    # the square in the load bends every cell alike, so a screened cell's quarter points show what its midpoint did
    assert result.history[0].startswith("round 1: 7 x 7, ")
    assert "points miss, worst A/Y/fall/delay" in result.history[0]
    assert result.history[-1].startswith(f"round {result.rounds}: {len(slews)} x {len(loads)}, ")
    assert result.history[-1].endswith(" within its limit")

    # each round, its quarter points included, simulates only the points that no earlier session did
    rounds = [deck_round(deck) for deck in runner.decks[1:]]
    assert sorted(set(rounds)) == list(range(1, result.rounds + 1))
    simulated = [{(arc, slew, load) for arc, _, slew, load in points(deck.text)} for deck in runner.decks[1:]]
    assert all(not (earlier & later) for k, earlier in enumerate(simulated) for later in simulated[k + 1:])
    assert result.runs == 4 + sum(len(found) for found in simulated)
    second = sum(len(found) for found, number in zip(simulated, rounds) if number == 2)
    assert f"{second} runs and " in result.history[1]

    # the deck prints ten digits, so a split point runs up to 5e-11 off its index
    timing = next(pin for pin in result.cell.pins if pin.name == "Y").timing[0]
    assert timing.related_pin == "A"
    table = timing.cell_fall
    assert (table.index_1, table.index_2) == (slews, loads)
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            assert table.values[i][j] == pytest.approx(bent(NAND_ARCS[0], slew, load)["delay"], rel=1e-5)


def bend_in_slew(kit, interval=2):
    """A surface whose A-to-Y falling delay bends near the end of one slew interval, with a flat load, and the bend's
    size: the midpoint error is 0.8 of the 2 ps floor, the three-quarter point's 1.2 and the peak's, at 0.905 of the
    interval, 1.44 of it."""
    slews, _ = kit.index_grid(CORNER, "nand2_1")
    start, end = slews[interval], slews[interval + 1]
    width = end - start
    knee = start + 0.9 * width
    # f(end) is scale (width / 10)^2; bilinear reads half of it at the midpoint and three quarters at 0.75
    scale = 1.6 * 0.002 / (0.1 * width) ** 2

    def bend(slew):
        if slew <= end:
            return scale * max(0.0, slew - knee) ** 2
        return scale * (0.1 * width) ** 2 + 2 * scale * 0.1 * width * (slew - end)

    def surface(arc, slew, load):
        figures = plane(arc, slew, load)
        if arc.name == "a0":
            # small enough everywhere that the 2 ps floor is the limit
            figures["delay"] = 0.001 + 0.0001 * slew + 0.0005 * load + bend(slew)
        return figures

    return surface, (start, end)


def fall_delay(result):
    timing = next(pin for pin in result.cell.pins if pin.name == "Y").timing[0]
    assert timing.related_pin == "A"
    return timing.cell_fall


def test_characterise_splits_a_bend_that_its_midpoint_passes(kit, corner, header):
    surface, (start, end) = bend_in_slew(kit)
    runner = FakeRunner(NAND_STATES, surface)
    result = make(kit, corner, header, runner=runner).characterise()
    slews, loads = result.grid

    assert result.misses == {} and result.cell is not None
    assert "cells screened" in result.history[0] and "points miss, worst A/Y/fall/delay" in result.history[0]
    assert any(deck.name.endswith("round 1 quarter points") for deck in runner.decks)
    # the bent interval is halved toward its knee until the peak past the knee is within the floor (1.30 and then
    # 1.02 of it in the halves); the others stay whole
    first, _ = kit.index_grid(CORNER, "nand2_1")
    halves = [(start + end) / 2]
    halves += [(halves[-1] + end) / 2, ((halves[-1] + end) / 2 + end) / 2]
    assert sorted(set(slews) - set(first)) == pytest.approx(halves)
    table = fall_delay(result)
    for k in range(1, 200):
        slew = start + k / 200 * (end - start)
        for load in loads:
            assert abs(table.at(slew, load) - surface(NAND_ARCS[0], slew, load)["delay"]) <= 0.002


def knee_on_least_load(kit, interval=2):
    """A surface whose A-to-Y falling delay kinks at 0.4 of one slew interval on the least load only, fading to
    none at the next load: along that edge the error is 0.69, 0.92 and 0.46 of the 2 ps floor at a quarter, a
    half and three quarters, and 1.1 of it at the knee, where the cell's centre reads half the midpoint's."""
    slews, loads = kit.index_grid(CORNER, "nand2_1")
    start, end = slews[interval], slews[interval + 1]
    knee = start + 0.4 * (end - start)
    # the chord over the interval reads 0.6 of the rise past the knee at 0.4: 0.24 of slope x width
    slope = 1.1 * 0.002 / (0.24 * (end - start))

    def surface(arc, slew, load):
        figures = plane(arc, slew, load)
        if arc.name == "a0":
            fade = max(0.0, 1.0 - (load - loads[0]) / (loads[1] - loads[0]))
            figures["delay"] = 0.001 + 0.0001 * slew + 0.0005 * load + fade * slope * max(0.0, slew - knee)
        return figures

    return surface, (start, end), knee


def test_characterise_splits_an_edge_whose_peak_its_midpoints_pass(kit, corner, header):
    surface, (start, end), knee = knee_on_least_load(kit)
    runner = FakeRunner(NAND_STATES, surface)
    result = make(kit, corner, header, runner=runner).characterise()
    slews, loads = result.grid

    assert result.misses == {} and result.cell is not None
    assert result.rounds == 2
    # found by the edge's second step, at the knee, where the envelope through its quarter points peaks
    assert re.search(r"round 1: .*, 1 edges searched, 1 points miss, worst A/Y/fall/delay [\d.]+% at "
                     rf"\({knee:g}, {loads[0]:g}\)$", result.history[0]), result.history[0]
    assert any(deck.name.endswith("round 1 edge step 2") for deck in runner.decks)
    # the slew interval alone is split; the loads stay the kit's
    first_slews, first_loads = kit.index_grid(CORNER, "nand2_1")
    assert sorted(set(slews) - set(first_slews)) == [pytest.approx((start + end) / 2)]
    assert loads == first_loads
    table = fall_delay(result)
    assert abs(table.at(knee, loads[0]) - surface(NAND_ARCS[0], knee, loads[0])["delay"]) <= 0.002


def test_characterise_midpoints_alone_pass_the_bend(kit, corner, header):
    # the check before quarter points: every midpoint of the same bend within its limit
    surface, _ = bend_in_slew(kit)
    characteriser = make(kit, corner, header, runner=FakeRunner(NAND_STATES, surface))
    slews, loads = kit.index_grid(CORNER, "nand2_1")
    arcs = [arc for arc in characteriser.sim_arcs({"Y": NAND_TABLE}) if arc.name == "a0"]
    every = [(slew, load) for slew in slews for load in loads]
    every += [(slew, load) for slew in midpoints(slews) for load in midpoints(loads)]
    for slew, load in every:
        characteriser.measured[("a0", slew, load)] = point_values(arcs[0], surface(arcs[0], slew, load), load * 1e-12, 1e-9)
    supply = {vector: 1e-9 for vector in NAND_TABLE}
    tables, mid, _ = characteriser._collect(arcs, slews, loads, supply, (slews[3], loads[3]))
    assert off_grid_misses(tables["A/Y/fall/delay"], mid["A/Y/fall/delay"], 5.0, 0.002) == []


def deck_round(deck) -> int:
    return int(re.search(r" round (\d+)", deck.name).group(1))


def test_characterise_leaves_out_a_miss_after_last_round(kit, corner, header):
    runner = FakeRunner(NAND_STATES, bent)
    result = make(kit, corner, header, runner=runner, limits=Limits(rounds=1)).characterise()
    slews, loads = kit.index_grid(CORNER, "nand2_1")

    assert result.cell is None and result.rounds == 1
    assert result.grid == (slews, loads)
    assert list(result.misses) == ["A/Y/fall/delay"]

    # worst on the edge of the smallest slew, where the delay is shortest, in the widest load step
    worst = result.worst
    x1 = slews[0]
    x2 = (loads[5] + loads[6]) / 2
    simulated = 0.05 + 0.3 * x1 + 20.0 * x2**2
    interpolated = 0.05 + 0.3 * x1 + 20.0 * (loads[5] ** 2 + loads[6] ** 2) / 2
    assert (worst.i, worst.j, worst.axis) == (0, 5, 2)
    assert (worst.x1, worst.x2) == pytest.approx((x1, x2))
    assert worst.simulated == pytest.approx(simulated, rel=1e-5)
    assert worst.error_pct == pytest.approx(100 * (interpolated - simulated) / simulated, rel=1e-4)
    assert worst.error_pct > 15
    quarters = sum(len(points(deck.text)) for deck in runner.decks if deck.name.endswith("round 1 quarter points"))
    assert result.history == [_round_note(1, slews, loads, result.misses, 340 + 336 + quarters, 0, 1)]


def test_characterise_fails_on_unsettled_arc(kit, corner, header):
    runner = FakeRunner(NAND_STATES, plane)
    answer = runner.arcs_values

    def unsettled(text):
        _, number, slew, load = next(point for point in points(text) if point[0] == "a2")
        unsettled.at = (slew, load)
        return answer(text) | {f"a2/{number}/vend": 0.9}

    runner.arcs_values = unsettled
    with pytest.raises(CharacterisationError, match="has not settled") as caught:
        make(kit, corner, header, runner=runner).characterise()
    slew, load = unsettled.at
    assert f"a2 at ({slew:g}, {load:g})" in str(caught.value)


def test_second_round_reuses_every_point_it_can(kit, corner, header):
    runner = FakeRunner(NAND_STATES, bent)
    result = make(kit, corner, header, runner=runner, limits=Limits(rounds=2)).characterise()
    first_slews, first_loads = kit.index_grid(CORNER, "nand2_1")
    slews, loads = result.grid

    # round 2 holds the old grid, the old midpoints where both axes split, and the old midpoints of unsplit cells
    # and edges
    def wanted(index_1, index_2):
        mids_1, mids_2 = midpoints(index_1), midpoints(index_2)
        return ({(s, c) for s in index_1 for c in index_2} | {(s, c) for s in mids_1 for c in mids_2}
                | {(s, c) for s in mids_1 for c in index_2} | {(s, c) for s in index_1 for c in mids_2})

    def printed(found):
        return {(float(f"{s:.10g}"), float(f"{c:.10g}")) for s, c in found}

    old, new = printed(wanted(first_slews, first_loads)), printed(wanted(slews, loads))
    # a split cell's or edge's quarter points are its halves' midpoints, so round 2 takes them from round 1's
    (deck,) = [deck for deck in runner.decks if deck.name.endswith(" round 2")]
    quarters = {(slew, load) for deck in runner.decks if deck.name.endswith(" round 1 quarter points")
                for arc, _, slew, load in points(deck.text) if arc == "a0"}
    assert quarters & new
    second = {(slew, load) for arc, _, slew, load in points(deck.text) if arc == "a0"}
    assert second == new - old - quarters
    assert len(new & old) > 49
    assert result.history[1].startswith(f"round 2: {len(slews)} x {len(loads)}, ")


@pytest.mark.parametrize("given, message", [({"rounds": 0}, "round"), ({"edge_steps": 0}, "edge step")])
def test_limits_refuse_no_rounds_or_edge_steps(given, message):
    with pytest.raises(ValueError, match=f"at least one {message}"):
        Limits(**given)


# round notes

def miss(error, i=0, j=0):
    return OffGridMiss(i, j, 0.1 * (i + 1), 0.01 * (j + 1), 1.0, 1.0 + error, 100 * error, 0.05)


def test_round_note_without_misses():
    assert _round_note(1, (0.1, 0.2, 0.4), (0.01, 0.02), {}) == "round 1: 3 x 2, every point within its limit"


@pytest.mark.parametrize("order", [("A/Y/rise/delay", "B/Y/fall/energy"), ("B/Y/fall/energy", "A/Y/rise/delay")])
def test_round_note_names_worst_miss(order):
    found = {
        "A/Y/rise/delay": [miss(0.08, 1, 0)],
        "B/Y/fall/energy": [miss(0.125, 0, 1), miss(0.06)],
    }
    misses = {label: found[label] for label in order}
    assert _round_note(2, (0.1, 0.2), (0.01, 0.02, 0.04), misses) == (
        "round 2: 2 x 3, 3 points miss, worst B/Y/fall/energy 12.5% at (0.1, 0.02)"
    )


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_result_worst_in_either_order(order):
    found = [[miss(0.07, 1, 1)], [miss(0.09, 0, 1)]]
    result = CellResult(None, {f"t{k}": found[k] for k in order}, 1, ((0.1, 0.2), (0.01, 0.02)), 2, 10, 1.0, 4)
    assert result.worst == miss(0.09, 0, 1)


# sessions of a round

@pytest.mark.parametrize("work, pieces", [(2399, 1), (2400, 1), (4799, 1), (4800, 2), (7200, 3)])
def test_sessions_split_by_work(kit, corner, header, work, pieces):
    characteriser = make(kit, corner, header)
    characteriser.netlist = replace(characteriser.netlist, devices=4)
    found = characteriser.sessions_of(list(range(work // 4)))
    assert len(found) == pieces
    assert [item for piece in found for item in piece] == list(range(work // 4))
    assert max(map(len, found)) - min(map(len, found)) <= 1


def test_sessions_never_empty(kit, corner, header):
    characteriser = make(kit, corner, header)
    characteriser.netlist = replace(characteriser.netlist, devices=100000)
    assert characteriser.sessions_of([1, 2, 3]) == [[1], [2], [3]]


def test_round_split_into_sessions_measures_each_point_once(kit, corner, header):
    runner = FakeRunner(NAND_STATES, plane)
    characteriser = make(kit, corner, header, runner=runner)
    characteriser.session_work = 400
    result = characteriser.characterise()

    # the parts run side by side, so they come back in any order
    arcs_decks = sorted(runner.decks[1:], key=lambda deck: deck.name)
    assert len(arcs_decks) == 4 * 169 * 4 // 400
    assert [deck.name for deck in arcs_decks] == [f"arcs {NAND} {CORNER} round 1, part {k} of {len(arcs_decks)}" for k in range(1, len(arcs_decks) + 1)]
    found = [(arc, slew, load) for deck in arcs_decks for arc, _, slew, load in points(deck.text)]
    assert len(found) == len(set(found)) == 4 * 169
    assert result.sessions == 1 + len(arcs_decks) and result.runs == 4 + 4 * 169
    assert result.cell is not None


# arcs deck

def test_arcs_deck_point_by_point(kit, corner, header):
    characteriser = make(kit, corner, header)
    characteriser.output_ohms = 2000.0
    arcs = NAND_ARCS[:2]
    deck = characteriser.arcs_deck([(arcs[0], 0.1, 0.01), (arcs[0], 0.3, 0.02), (arcs[1], 0.1, 0.01)], "round 1")

    assert deck.text.startswith(f"arcs {NAND} {CORNER} round 1\n")
    assert [point[:2] for point in points(deck.text)] == [("a0", 0), ("a0", 1), ("a1", 2)]
    assert deck.required[:8] == [f"a0/0/{quantity}" for quantity in ("tin", "tout", "tlow", "thigh", "qdd", "qin", "vend", "tstop")]
    assert len(deck.required) == 24
    # every transient's vectors are freed before the next
    assert deck.text.count("destroy all") == 3
    assert deck.text.count("\ntran ") == 3
    # 20 ps, twice the 0.1 ns full-swing ramp, 0.5 ns, and 15 x 2 kOhm x 0.01 pF
    full = 0.1e-9 * header.driver_waveform.ramp_span()
    tstop = 20e-12 + 2 * full + 0.5e-9 + 15 * 2000.0 * 0.01e-12
    assert f"tran {tstop / 2000:.10g} {tstop:.10g}\n" in deck.text
    assert f'echo "a0/0/tstop = {tstop:.10g}"' in deck.text
    assert "alter cl_Y = 2e-14" in deck.text


def test_progress_line_per_session(kit, corner, header):
    stream = io.StringIO()
    runner = FakeRunner(NAND_STATES, plane)
    CellCharacteriser(kit, corner, header, "nand2_1", runner, Limits(), Progress(stream)).characterise()
    assert stream.getvalue().splitlines() == [
        f"{NAND} logic: 4 runs, 0.5 CPU s; session 1 of 1 planned",
        f"{NAND} arcs round 1: 676 runs, 0.5 CPU s; session 2 of 2 planned",
    ]


@pytest.mark.parametrize("reused, text", [(0, "170 runs"), (142, "170 runs and 142 reused")])
def test_round_note_counts_runs(reused, text):
    assert _round_note(2, (0.1, 0.2), (0.01, 0.02, 0.04), {}, 170, reused) == (
        f"round 2: 2 x 3, {text}, every point within its limit"
    )
