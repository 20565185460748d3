"""Points between the grid lines of the committed library, on a cell's edge or inside it, simulated afresh with the
characteriser's own deck and, at the review's two points, with a second deck of a finer time step."""

import re
from collections import defaultdict
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from helpers import kit_init, second_run
from otwirereduce.kit import get_kit
from otwirereduce.liberty.characterise import CellCharacteriser
from otwirereduce.liberty.table import Table
from otwirereduce.spice import Runner

pytestmark = pytest.mark.flow

ROOT = Path(__file__).resolve().parents[1]
BUF = "sky130_fd_sc_hd__buf_8"
O21AI = "sky130_fd_sc_hd__o21ai_2"
CLKBUF = "sky130_fd_sc_hd__clkbuf_4"
FF, SS = "ff_n40C_1v95", "ss_100C_1v60"
LIMIT_PCT, LIMIT_NS = 5.0, 0.002

# corner, cell, related pin, output, table, input slew (ns), load (pF)
POINTS = {
    # the review's draws between grid lines at ff, which it found 1.74 and 1.25 of the bound off
    "review buf_8": (FF, BUF, "A", "X", "cell_rise", 4.15624, 0.269557),
    "review o21ai_2": (FF, O21AI, "B1", "Y", "rise_transition", 0.0362677, 0.00740126),
    # a quarter point of a cell whose midpoint passed in the ss library of 5b44589, 1.018 of the bound off
    "quarter buf_8": (SS, BUF, "A", "X", "rise_transition", 4.59685, 0.0955198),
    # points past the bound in the ff library of aed5b48, which was made without the kit's init
    "init buf_8 rise, two thirds": (FF, BUF, "A", "X", "cell_rise", 4.7312, 0.20173),
    "init buf_8 rise, midpoint": (FF, BUF, "A", "X", "cell_rise", 4.5968, 0.20932),
    "init buf_8 fall": (FF, BUF, "A", "X", "fall_transition", 2.85, 0.514),
    "init clkbuf_4": (FF, CLKBUF, "A", "X", "rise_transition", 0.528, 0.0326),
    "init clkbuf_4, midpoint": (FF, CLKBUF, "A", "X", "rise_transition", 0.863, 0.0397),
    # the ss library of 1f84adf past the bound on a cell's least-load edge, a third of the way along, and just inside
    "edge o21ai_2": (SS, O21AI, "A2", "Y", "rise_transition", 0.135, 0.0005),
    "edge o21ai_2, inside": (SS, O21AI, "A2", "Y", "rise_transition", 0.12745, 0.000594),
}

# points on a grid line of the load, between slew lines
ON_A_LOAD_LINE = {"edge o21ai_2"}

# the review's ngspice values and how near our decks come to them; its o21ai_2 deck is not known here
REVIEW_NS = {"review buf_8": (0.076606, 0.0001), "review o21ai_2": (0.051467, 0.002)}


def committed_table(corner: str, cell: str, pin: str, output: str, kind: str) -> Table:
    library = parse_liberty((ROOT / "lib/library" / corner / "otwirereduce.lib").read_text())
    cell_group = next(found for found in library.get_groups("cell") if str(found.args[0]).strip('"') == cell)
    out = next(found for found in cell_group.get_groups("pin") if str(found.args[0]).strip('"') == output)
    timing = next(found for found in out.get_groups("timing") if str(found["related_pin"]).strip('"') == pin)
    (table,) = timing.get_groups(kind)

    def numbers(value) -> tuple[float, ...]:
        return tuple(float(x) for x in str(value).strip('"').split(","))

    return Table(numbers(table["index_1"][0]), numbers(table["index_2"][0]),
                 tuple(numbers(row) for row in table["values"]))


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Each point's value in the characteriser's deck: each table's largest over the side states."""
    kit = get_kit("sky130A")
    wanted = defaultdict(list)
    for name, (corner, cell, *_rest, slew, load) in POINTS.items():
        wanted[(corner, cell)].append((slew, load))
    found = {}
    for (corner_name, cell), points in wanted.items():
        corner = kit.corner(corner_name)
        runner = Runner(tmp_path_factory.mktemp("points"), jobs=1, use_cache=False, init=kit_init())
        characteriser = CellCharacteriser(kit, corner, kit.header(corner_name), cell, runner)
        truth, supply = characteriser.logic()
        arcs = characteriser.sim_arcs(truth)
        characteriser.simulate(arcs, points, 1)
        found[(corner_name, cell)] = characteriser._values_at(arcs, points, supply)
    return found


def label(pin: str, output: str, kind: str) -> str:
    quantity = "delay" if kind.startswith("cell_") else "transition"
    edge = kind.removeprefix("cell_").removesuffix("_transition")
    return f"{pin}/{output}/{edge}/{quantity}"


@pytest.mark.parametrize("name", list(POINTS))
def test_committed_table_between_grid_lines(simulated, name):
    corner, cell, pin, output, kind, slew, load = POINTS[name]
    table = committed_table(corner, cell, pin, output, kind)
    assert table.index_1[0] < slew < table.index_1[-1] and slew not in table.index_1
    if name in ON_A_LOAD_LINE:
        assert load in table.index_2
    else:
        assert table.index_2[0] < load < table.index_2[-1] and load not in table.index_2
    value = simulated[(corner, cell)][label(pin, output, kind)][(slew, load)]
    looked_up = table.at(slew, load)
    allowed = max(LIMIT_PCT / 100 * abs(value), LIMIT_NS)
    share = abs(looked_up - value) / allowed
    assert share <= 1.0, (f"{cell} {pin} to {output} {kind} at ({slew} ns, {load} pF), {corner}: table {looked_up:.6f} ns, "
                          f"ngspice {value:.6f} ns, {share:.3f} of the bound")


# second deck: piecewise-linear inputs and a time step capped at 1 ps

SECOND = """second simulation of the review's two points at ff_n40C_1v95
.lib "{models}" ff
.include "{netlists}"
.temp -40
.option reltol=1e-4
vvdd vdd 0 1.95
* buf_8, A rising over {buf_full} ns from 0 to full swing
va a 0 pwl(0 0 100p 0 {buf_end}n 1.95)
xbuf a 0 0 vdd vdd x sky130_fd_sc_hd__buf_8
cx x 0 0.269557p
* o21ai_2, B1 falling under the three side states that sensitise it
{o21ai}
.control
set num_threads=1
tran 1p 12n 0 1p
meas tran tin_a when v(a)=0.975 rise=1
meas tran tout_x when v(x)=0.975 rise=last
{measures}
print tin_a tout_x {printed}
.endc
.end
"""


def second_deck() -> str:
    kit = get_kit("sky130A")
    full = 0.0362677 / 0.6
    lines, measures, printed = [], [], []
    for k, (a1, a2) in enumerate([(1.95, 0), (0, 1.95), (1.95, 1.95)]):
        lines += [f"va1_{k} a1_{k} 0 {a1}", f"va2_{k} a2_{k} 0 {a2}",
                  f"vb1_{k} b1_{k} 0 pwl(0 1.95 100p 1.95 {0.1 + full:.9g}n 0)",
                  f"xo_{k} a1_{k} a2_{k} b1_{k} 0 0 vdd vdd y_{k} sky130_fd_sc_hd__o21ai_2", f"cy_{k} y_{k} 0 7.40126f"]
        measures += [f"meas tran tlow_{k} when v(y_{k})=0.39 rise=last", f"meas tran thigh_{k} when v(y_{k})=1.56 rise=last"]
        printed += [f"tlow_{k}", f"thigh_{k}"]
    buf_full = 4.15624 / 0.6
    return SECOND.format(models=kit.model_library, netlists=kit.cell_netlists, buf_full=f"{buf_full:.9g}",
                         buf_end=f"{0.1 + buf_full:.9g}", o21ai="\n".join(lines), measures="\n".join(measures),
                         printed=" ".join(printed))


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    stdout = second_run(tmp_path_factory.mktemp("second"), second_deck())
    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)$", stdout, flags=re.M))
    names = ["tin_a", "tout_x"] + [f"{edge}_{k}" for k in range(3) for edge in ("tlow", "thigh")]
    missing = [name for name in names if name not in values]
    assert not missing, f"no {missing} in ngspice's output"
    found = {name: float(values[name]) for name in names}
    return {
        "review buf_8": (found["tout_x"] - found["tin_a"]) * 1e9,
        "review o21ai_2": max(found[f"thigh_{k}"] - found[f"tlow_{k}"] for k in range(3)) * 1e9,
    }


@pytest.mark.parametrize("name", list(REVIEW_NS))
def test_second_deck_agrees_with_the_characterisers(simulated, second, name):
    corner, cell, pin, output, kind, slew, load = POINTS[name]
    own = simulated[(corner, cell)][label(pin, output, kind)][(slew, load)]
    assert second[name] == pytest.approx(own, abs=0.0005)
    review, near = REVIEW_NS[name]
    assert abs(review - own) <= near
