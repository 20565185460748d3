import math
import re

import pytest

from otwirereduce.wire.accuracy import LADDER_LIMIT_PCT, DelayError, delay_error, within, worst
from otwirereduce.wire.geometry import WireError
from otwirereduce.wire.ladder import Ladder
from otwirereduce.wire.line import Delays

OHMS = 1234.5
FARADS = 56.7e-15
COUNTS = (1, 3, 7)


def ladder(section: str, segments: int) -> Ladder:
    return Ladder("wire_test", section, segments, OHMS, FARADS)


# totals

@pytest.mark.parametrize("section", ["pi", "t", "l"])
@pytest.mark.parametrize("segments", COUNTS)
def test_sections_sum_to_the_line(section, segments):
    line = ladder(section, segments)
    assert sum(ohms for _, _, ohms in line.resistors()) == pytest.approx(OHMS, rel=1e-12)
    assert sum(farads for _, farads in line.capacitors()) == pytest.approx(FARADS, rel=1e-12)


@pytest.mark.parametrize("section", ["pi", "t", "l"])
@pytest.mark.parametrize("segments", COUNTS)
def test_resistors_chain_near_to_far(section, segments):
    line = ladder(section, segments)
    nodes = line.nodes()
    assert nodes[0] == "near" and nodes[-1] == "far"
    assert [(a, b) for a, b, _ in line.resistors()] == list(zip(nodes, nodes[1:]))


# where the capacitors sit

@pytest.mark.parametrize("segments", COUNTS)
def test_pi_has_half_sections_at_both_ends(segments):
    line = ladder("pi", segments)
    step = FARADS / segments
    assert len(line.nodes()) == segments + 1
    caps = line.capacitors()
    assert [node for node, _ in caps] == line.nodes()
    assert caps[0][1] == pytest.approx(step / 2, rel=1e-12)
    assert caps[-1][1] == pytest.approx(step / 2, rel=1e-12)
    assert all(farads == pytest.approx(step, rel=1e-12) for _, farads in caps[1:-1])
    assert all(ohms == pytest.approx(OHMS / segments, rel=1e-12) for _, _, ohms in line.resistors())


@pytest.mark.parametrize("segments", COUNTS)
def test_t_has_no_capacitor_at_near_or_far(segments):
    line = ladder("t", segments)
    step = OHMS / segments
    assert len(line.nodes()) == segments + 2
    caps = line.capacitors()
    assert [node for node, _ in caps] == list(range(1, segments + 1))
    assert all(farads == pytest.approx(FARADS / segments, rel=1e-12) for _, farads in caps)
    ohms = [value for _, _, value in line.resistors()]
    assert ohms[0] == pytest.approx(step / 2, rel=1e-12)
    assert ohms[-1] == pytest.approx(step / 2, rel=1e-12)
    assert all(value == pytest.approx(step, rel=1e-12) for value in ohms[1:-1])


@pytest.mark.parametrize("segments", COUNTS)
def test_l_has_capacitor_at_far_and_none_at_near(segments):
    line = ladder("l", segments)
    assert len(line.nodes()) == segments + 1
    caps = line.capacitors()
    assert [node for node, _ in caps] == line.nodes()[1:]
    assert caps[-1] == ("far", pytest.approx(FARADS / segments, rel=1e-12))
    assert all(farads == pytest.approx(FARADS / segments, rel=1e-12) for _, farads in caps)


# subckt text

@pytest.mark.parametrize("section", ["pi", "t", "l"])
@pytest.mark.parametrize("segments", COUNTS)
def test_subckt_text(section, segments):
    line = ladder(section, segments)
    lines = line.subckt("test ladder").splitlines()
    assert ".subckt wire_test near far" in lines
    assert lines[-1].split()[0] == ".ends"
    body = lines[lines.index(".subckt wire_test near far") + 1:-1]
    resistors = [row.split() for row in body if row.startswith("r")]
    capacitors = [row.split() for row in body if row.startswith("c")]
    assert len(resistors) == len(line.resistors())
    assert len(capacitors) == len(line.capacitors())
    assert all(len(row) == 4 and row[2] == "0" for row in capacitors)
    assert sum(float(row[3]) for row in resistors) == pytest.approx(OHMS, rel=1e-9)
    assert sum(float(row[3]) for row in capacitors) == pytest.approx(FARADS, rel=1e-9)
    names = [row[0] for row in resistors + capacitors]
    assert len(set(names)) == len(names)
    assert all(re.fullmatch(r"near|far|n\d+", node) for row in resistors for node in row[1:3])


# bad ladders

@pytest.mark.parametrize(
    "section, segments, ohms, farads, named",
    [
        ("q", 3, OHMS, FARADS, "'q'"),
        ("PI", 3, OHMS, FARADS, "'PI'"),
        ("pi", 0, OHMS, FARADS, "0 sections"),
        ("pi", -1, OHMS, FARADS, "-1 sections"),
        ("pi", 3, 0.0, FARADS, "positive"),
        ("pi", 3, -OHMS, FARADS, "positive"),
        ("pi", 3, math.nan, FARADS, "positive"),
        ("pi", 3, OHMS, 0.0, "positive"),
        ("pi", 3, OHMS, -FARADS, "positive"),
        ("pi", 3, OHMS, math.nan, "positive"),
    ],
)
def test_bad_ladder_raises(section, segments, ohms, farads, named):
    with pytest.raises(WireError, match=re.escape(named)):
        Ladder("wire_test", section, segments, ohms, farads)


# delay error against the reference line

REFERENCE = Delays(rise=100e-12, fall=120e-12)


def test_delay_error_picks_rise_when_rise_is_worse():
    found = delay_error("case", Delays(rise=103e-12, fall=121.2e-12), REFERENCE)
    assert found.pct == pytest.approx(3.0, rel=1e-9)
    assert "rise" in found.where


def test_delay_error_picks_fall_when_fall_is_worse():
    found = delay_error("case", Delays(rise=101e-12, fall=116.4e-12), REFERENCE)
    assert found.pct == pytest.approx(3.0, rel=1e-9)
    assert "fall" in found.where


@pytest.mark.parametrize(
    "reference",
    [Delays(0.0, 120e-12), Delays(100e-12, 0.0), Delays(math.nan, 120e-12), Delays(100e-12, math.nan),
     Delays(-100e-12, 120e-12)],
)
def test_delay_error_with_bad_reference_raises(reference):
    with pytest.raises(WireError, match="case"):
        delay_error("case", Delays(100e-12, 120e-12), reference)


@pytest.mark.parametrize("model", [Delays(math.nan, 120e-12), Delays(100e-12, math.inf)])
def test_delay_error_with_bad_model_raises(model):
    with pytest.raises(WireError, match="case"):
        delay_error("case", model, REFERENCE)


def test_worst_picks_largest_in_either_order():
    small, large = DelayError("small", 0.2), DelayError("large", 0.3)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    assert worst(iter([small, large, small])) is large


def test_worst_of_nothing_raises():
    with pytest.raises(WireError):
        worst([])


@pytest.mark.parametrize("first", [True, False])
def test_worst_with_nan_raises(first):
    errors = [DelayError("bad", math.nan), DelayError("good", 0.3)]
    with pytest.raises(WireError, match="bad"):
        worst(errors if first else errors[::-1])


def test_ladder_limit():
    assert LADDER_LIMIT_PCT == 0.5
    assert within(DelayError("on the limit", 0.5))
    assert not within(DelayError("just past", 0.5001))
