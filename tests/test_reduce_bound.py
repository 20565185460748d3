import math
from pathlib import Path

import pytest

from otwirereduce.reduce.bound import RESOLVED, BoundDeck, BoundError, NodeDelay, least, margin_pct, read_trees

CASES = Path(__file__).parent / "cases" / "reduce"
TREE_FILES = sorted(CASES.glob("*.spef"))


def exact(value, rel: float = 1e-12):
    return pytest.approx(value, rel=rel, abs=0)


# margin

def test_margin():
    assert margin_pct(1.0, 0.9) == exact(100 / 9)
    assert margin_pct(1e-12, 0.9e-12) == exact(100 / 9)
    assert margin_pct(1.0, 1.0) == 0.0


def test_margin_sense():
    # m1 below t50 is a broken bound, and must read negative
    assert margin_pct(0.9, 1.0) == exact(-10.0)


def test_bound_broken_by_a_hair():
    m1 = 3.2e-12
    assert margin_pct(m1, m1 * (1 + 1e-9)) < 0
    assert margin_pct(m1, m1 * (1 - 1e-9)) > 0


@pytest.mark.parametrize(
    "m1, t50",
    [
        (1.0, 0.0),
        (1.0, -0.5),
        (1.0, math.nan),
        (1.0, math.inf),
        (0.0, 0.9),
        (-1.0, 0.9),
        (math.nan, 0.9),
    ],
    ids=["zero_t50", "negative_t50", "nan_t50", "infinite_t50", "zero_m1", "negative_m1", "nan_m1"],
)
def test_no_margin(m1, t50):
    with pytest.raises(BoundError, match="give no margin"):
        margin_pct(m1, t50)


def node(name: str, m1: float, t50: float) -> NodeDelay:
    return NodeDelay("trees.spef", "n1", name, m1, t50)


def test_least_either_order():
    wide = node("n1:1", 1.0, 0.5)
    narrow = node("n1:2", 1.0, 0.95)
    assert least([wide, narrow]) is narrow
    assert least([narrow, wide]) is narrow


def test_least_takes_the_broken_bound():
    kept = node("n1:1", 2.0, 1.9)
    broken = node("n1:2", 1.0, 1.0 + 1e-9)
    assert least([kept, broken]) is broken
    assert least([broken, kept]) is broken


def test_least_of_nothing():
    with pytest.raises(BoundError, match="no node was measured"):
        least([])


# trees

@pytest.mark.parametrize("path", TREE_FILES, ids=[path.stem for path in TREE_FILES])
def test_one_tree_each(path):
    found = read_trees(path)
    assert found.path == path
    assert [tree.net for tree in found.trees] == ["n1"]
    assert found.meshes == ()


def test_tree_files():
    assert [path.stem for path in TREE_FILES] == ["balanced", "side_branches", "small_large", "uneven"]


def test_mesh_set_aside(tmp_path):
    text = (CASES / "balanced.spef").read_text()
    assert text.count("31 n1:15 l16:A 40\n") == 1
    path = tmp_path / "looped.spef"
    path.write_text(text.replace("31 n1:15 l16:A 40\n", "31 n1:15 l16:A 40\n32 l1:A l16:A 40\n"))
    found = read_trees(path)
    assert found.trees == ()
    assert found.meshes == ("n1",)


# deck values

@pytest.fixture
def deck():
    return BoundDeck(read_trees(CASES / "uneven.spef"), "* no models", "Elmore bound on uneven.spef")


def values_for(deck: BoundDeck, t50: dict[str, float]) -> dict[str, float]:
    return {f"t_{name}": value + deck.rise / 2 for name, value in t50.items()}


def measured(deck: BoundDeck) -> dict[str, float]:
    """Deck node name to m1."""
    return {name: float(m1[index]) for _, names, m1 in deck.entries for name, index in names.items()}


def test_deck_delays(deck):
    m1 = measured(deck)
    assert deck.deck.required == [f"t_{name}" for name in m1]
    assert deck.stop == exact(8 * max(m1.values()))
    found = deck.delays(values_for(deck, {name: 0.9 * value for name, value in m1.items()}))
    assert len(found) == len(m1)
    for item in found:
        assert item.net == "n1"
        assert item.margin_pct == exact(100 / 9, 1e-9)


def test_deck_names_the_tree_node(deck):
    m1 = measured(deck)
    tree = deck.trees.trees[0]
    found = deck.delays(values_for(deck, {name: 0.9 * value for name, value in m1.items()}))
    for (name, value), item in zip(m1.items(), found):
        assert item.node == tree.nodes[deck.entries[0][1][name]]
        assert item.m1 == value


def test_deck_unresolved_node(deck):
    m1 = measured(deck)
    fastest = min(m1, key=m1.get)
    limit = RESOLVED * deck.rise
    t50 = {name: 0.9 * value for name, value in m1.items()}

    t50[fastest] = limit * (1 + 1e-6)
    assert len(deck.delays(values_for(deck, t50))) == len(m1)

    t50[fastest] = limit * (1 - 1e-6)
    with pytest.raises(BoundError, match=r"uneven\.spef: node \S+ of net n1 crosses 50% .* within 100 times"):
        deck.delays(values_for(deck, t50))


def test_deck_missing_value(deck):
    m1 = measured(deck)
    values = values_for(deck, {name: 0.9 * value for name, value in m1.items()})
    missing = next(iter(m1))
    del values[f"t_{missing}"]
    node_name = deck.trees.trees[0].nodes[deck.entries[0][1][missing]]
    with pytest.raises(BoundError, match=rf"t_{missing}|node {node_name}"):
        deck.delays(values)


def test_deck_nan_value(deck):
    m1 = measured(deck)
    values = values_for(deck, {name: 0.9 * value for name, value in m1.items()})
    values[f"t_{next(iter(m1))}"] = math.nan
    with pytest.raises(BoundError):
        least(deck.delays(values))
