import math
from pathlib import Path

import numpy as np
import pytest

from otwirereduce.moments import MomentError, is_tree, mesh_moments, moments, tree_moments, unreached
from otwirereduce.reduce.methods import LN2, pi_model
from otwirereduce.reduce.network import network
from otwirereduce.spef import read_spef

CASES = Path(__file__).parent / "cases" / "reduce"


def exact(value, rel: float = 1e-12):
    return pytest.approx(value, rel=rel, abs=0)


# hand tree

# 0 -R1- 1 -R2- 2, with 3 hung off node 1 through R3; the root carries C0.
R1, R2, R3 = 100.0, 250.0, 40.0
C0, C1, C2, C3 = 1e-15, 2e-15, 5e-15, 3e-15
HAND_COUNT = 4
HAND_RESISTORS = [(0, 1, R1), (1, 2, R2), (3, 1, R3)]
HAND_CAPS = [C0, C1, C2, C3]

# m1 = path resistance times downstream cap:
#   m1[1] = 100 * 10 fF = 1 ps
#   m1[2] = 1 ps + 250 * 5 fF = 2.25 ps
#   m1[3] = 1 ps + 40 * 3 fF = 1.12 ps
HAND_M1 = [0.0, 1e-12, 2.25e-12, 1.12e-12]

# m2 the same with C * m1 as the charge: 2e-27, 11.25e-27 and 3.36e-27 at nodes 1, 2 and 3
#   m2[1] = 100 * 16.61e-27 = 1.661e-24
#   m2[2] = 1.661e-24 + 250 * 11.25e-27 = 4.4735e-24
#   m2[3] = 1.661e-24 + 40 * 3.36e-27 = 1.7954e-24
HAND_M2 = [0.0, 1.661e-24, 4.4735e-24, 1.7954e-24]

# y1 = total C, y2 = -sum C m1, y3 = sum C m2, the root's cap counting in y1 only:
#   y3 = 2 fF * 1.661e-24 + 5 fF * 4.4735e-24 + 3 fF * 1.7954e-24 = 3.10757e-38
HAND_Y1 = 11e-15
HAND_Y2 = -16.61e-27
HAND_Y3 = 3.10757e-38


@pytest.mark.parametrize("solve", [tree_moments, mesh_moments, moments], ids=["tree", "mesh", "either"])
def test_hand_tree(solve):
    found = solve(HAND_COUNT, HAND_RESISTORS, HAND_CAPS)
    assert found.m1[0] == 0 and found.m2[0] == 0
    assert list(found.m1) == exact(HAND_M1)
    assert list(found.m2) == exact(HAND_M2)
    assert found.y1 == exact(HAND_Y1)
    assert found.y2 == exact(HAND_Y2)
    assert found.y3 == exact(HAND_Y3)


def test_hand_tree_is_a_tree():
    assert is_tree(HAND_COUNT, HAND_RESISTORS)
    assert unreached(HAND_COUNT, HAND_RESISTORS) == []
    assert not is_tree(HAND_COUNT, HAND_RESISTORS + [(2, 3, 10.0)])
    assert unreached(HAND_COUNT, HAND_RESISTORS[:2]) == [3]


# uniform line

LINE_R = 1e3
LINE_C = 100e-15
SECTIONS = 2000


def uniform_line(sections: int = SECTIONS):
    """Node 0 to node N through N equal sections.

    Half a section's cap sits at each end, so that the ladder is the trapezoidal
    rule of the line and its error falls as 1/N^2: under 1e-6 at N = 2000.
    """
    resistors = [(k, k + 1, LINE_R / sections) for k in range(sections)]
    caps = [LINE_C / sections] * (sections + 1)
    caps[0] = caps[-1] = LINE_C / (2 * sections)
    return sections + 1, resistors, caps


@pytest.fixture(scope="module")
def line():
    return tree_moments(*uniform_line())


def test_line_admittance(line):
    assert line.y1 == exact(LINE_C)
    assert line.y2 == exact(-LINE_R * LINE_C**2 / 3, 1e-5)
    assert line.y3 == exact(2 * LINE_R**2 * LINE_C**3 / 15, 1e-5)


def test_line_pi(line):
    pi = pi_model(line.y1, line.y2, line.y3)
    assert pi.near == exact(LINE_C / 6, 1e-5)
    assert pi.resistance == exact(12 * LINE_R / 25, 1e-5)
    assert pi.far == exact(5 * LINE_C / 6, 1e-5)
    assert pi.total == exact(LINE_C)


def test_line_d2m(line):
    rc = LINE_R * LINE_C
    m1, m2 = line.m1[-1], line.m2[-1]
    assert m1 == exact(rc / 2, 1e-5)
    assert m2 == exact(5 * rc**2 / 24, 1e-5)

    # (RC/2)^2 / sqrt(5/24) RC = RC sqrt(24/5) / 4 = RC sqrt(6/5) / 2, about 0.5477 RC
    tau = m1 * m1 / math.sqrt(m2)
    assert tau == exact(rc * math.sqrt(6 / 5) / 2, 1e-5)
    assert LN2 * tau == exact(0.37965 * rc, 1e-4)


def test_line_midpoint(line):
    # the open line at x: m1 = RC (x - x^2/2), with x the share of the length
    middle = SECTIONS // 2
    assert line.m1[middle] == exact(LINE_R * LINE_C * 3 / 8, 1e-5)


# tree and mesh agree

def random_tree(seed: int, count: int):
    rng = np.random.default_rng(seed)
    resistors = []
    for node in range(1, count):
        parent = int(rng.integers(0, node))
        ends = (parent, node) if rng.random() < 0.5 else (node, parent)
        resistors.append((*ends, float(rng.uniform(5.0, 500.0))))
    order = rng.permutation(len(resistors))
    resistors = [resistors[k] for k in order]
    caps = rng.uniform(0.1e-15, 20e-15, count)
    caps[rng.integers(1, count)] = 0.0
    return count, resistors, list(caps)


@pytest.mark.parametrize("seed", [3, 17])
def test_random_tree(seed):
    count, resistors, caps = random_tree(seed, 60)
    assert is_tree(count, resistors)
    tree = tree_moments(count, resistors, caps)
    mesh = mesh_moments(count, resistors, caps)
    assert list(mesh.m1) == exact(list(tree.m1), 1e-9)
    assert list(mesh.m2) == exact(list(tree.m2), 1e-9)
    assert (mesh.y1, mesh.y2, mesh.y3) == exact((tree.y1, tree.y2, tree.y3), 1e-9)


def test_balanced_tree():
    net = read_spef(CASES / "balanced.spef").nets["n1"]
    # the wire alone, without the file's *L loads
    found = network(net, lambda conn: (0.0, "none"))
    count, resistors, caps = len(found.nodes), found.resistors, found.caps
    assert is_tree(count, resistors)
    tree = tree_moments(count, resistors, caps)
    mesh = mesh_moments(count, resistors, caps)
    assert list(mesh.m1) == exact(list(tree.m1), 1e-9)
    assert list(mesh.m2) == exact(list(tree.m2), 1e-9)
    assert (mesh.y1, mesh.y2, mesh.y3) == exact((tree.y1, tree.y2, tree.y3), 1e-9)

    # 40 ohm into 77.5 fF, then 40 ohm into 37.5 fF on the way to every leaf, and so on
    leaf = found.nodes.index("l1:A")
    assert tree.m1[leaf] == exact(40 * (77.5 + 37.5 + 17.5 + 7.5 + 2.5) * 1e-15)


# mesh

def test_parallel_resistors():
    # 300 and 600 ohm in parallel are 200 ohm
    found = moments(2, [(0, 1, 300.0), (1, 0, 600.0)], [0.0, 5e-15])
    assert found.m1[1] == exact(200 * 5e-15)
    assert found.m2[1] == exact((200 * 5e-15) ** 2)


def test_loop_differs_from_tree():
    count, resistors, caps = random_tree(3, 60)
    tree = tree_moments(count, resistors, caps)
    leaves = [node for node in range(1, count) if sum(node in r[:2] for r in resistors) == 1]
    deepest = max(leaves, key=lambda node: tree.m1[node])
    looped = resistors + [(0, deepest, 50.0)]
    assert not is_tree(count, looped)
    with pytest.raises(MomentError, match="not a tree"):
        tree_moments(count, looped, caps)

    mesh = moments(count, looped, caps)
    assert list(mesh.m1) == exact(list(mesh_moments(count, looped, caps).m1))
    assert mesh.m1[deepest] < 0.5 * tree.m1[deepest]
    assert np.all(mesh.m1 <= tree.m1 * (1 + 1e-12))
    assert mesh.y1 == exact(tree.y1)
    assert -mesh.y2 < -tree.y2


# refused networks

BOTH = pytest.mark.parametrize("solve", [tree_moments, mesh_moments], ids=["tree", "mesh"])


@BOTH
@pytest.mark.parametrize("value", [-1e-30, math.nan, math.inf], ids=["negative", "nan", "infinite"])
def test_bad_capacitance(solve, value):
    caps = list(HAND_CAPS)
    caps[2] = value
    with pytest.raises(MomentError, match="capacitance"):
        solve(HAND_COUNT, HAND_RESISTORS, caps)


@BOTH
def test_zero_capacitance(solve):
    caps = list(HAND_CAPS)
    caps[2] = 0.0
    assert solve(HAND_COUNT, HAND_RESISTORS, caps).m1[2] == exact(100 * 5e-15)


@BOTH
@pytest.mark.parametrize("value", [0.0, -1e-30, math.inf, math.nan], ids=["zero", "negative", "infinite", "nan"])
def test_bad_resistor(solve, value):
    resistors = list(HAND_RESISTORS)
    resistors[1] = (1, 2, value)
    with pytest.raises(MomentError, match="nodes 1 and 2"):
        solve(HAND_COUNT, resistors, HAND_CAPS)


@BOTH
def test_resistor_to_itself(solve):
    with pytest.raises(MomentError, match="nodes 2 and 2"):
        solve(HAND_COUNT, HAND_RESISTORS + [(2, 2, 10.0)], HAND_CAPS)


@BOTH
def test_resistor_off_the_network(solve):
    with pytest.raises(MomentError, match="nodes 3 and 4 of 4"):
        solve(HAND_COUNT, HAND_RESISTORS[:2] + [(3, 4, 10.0)], HAND_CAPS)


@BOTH
def test_wrong_cap_count(solve):
    with pytest.raises(MomentError, match="3 capacitances for 4 nodes"):
        solve(HAND_COUNT, HAND_RESISTORS, HAND_CAPS[:3])


def test_unreached_tree():
    with pytest.raises(MomentError, match="not a tree"):
        tree_moments(HAND_COUNT, HAND_RESISTORS[:2], HAND_CAPS)


def test_unreached_mesh():
    # a loop among 1, 2 and 3 that nothing joins to the root
    resistors = [(1, 2, 10.0), (2, 3, 10.0), (3, 1, 10.0)]
    with pytest.raises(MomentError, match=r"nodes \[1, 2, 3\] have no resistive path"):
        mesh_moments(HAND_COUNT, resistors, HAND_CAPS)
    with pytest.raises(MomentError, match=r"nodes \[3\] have no resistive path"):
        mesh_moments(HAND_COUNT, HAND_RESISTORS[:2], HAND_CAPS)
    with pytest.raises(MomentError, match="no resistive path"):
        moments(HAND_COUNT, resistors, HAND_CAPS)
