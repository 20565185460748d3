import math

import pytest

from otwirereduce.wire.build import PROPORTIONAL_LIMIT
from otwirereduce.wire.geometry import WireError
from otwirereduce.wire.resistance import ResistanceFit, ResistorPoint, fit_resistance, proportional_error

# met2-like law: Rs at 27 C, width bias, temperature coefficients about 27 C
SHEET = 0.124
BIAS = 0.039
TC1 = 3.161e-3
TC2 = -7.272e-7

WIDTHS = (0.14, 0.28, 0.98)
TEMPS = (-40.0, 27.0, 125.0)
LENGTH = 100.0


def law(width: float, length: float, temp: float) -> float:
    delta = temp - 27.0
    return SHEET * (1.0 + TC1 * delta + TC2 * delta * delta) * length / (width - BIAS)


def points(widths=WIDTHS, temps=TEMPS) -> list[ResistorPoint]:
    return [ResistorPoint(width, LENGTH, temp, law(width, LENGTH, temp)) for width in widths for temp in temps]


# fit of the law

def test_fit_returns_the_law():
    fit = fit_resistance("met2", points())
    assert fit.sheet == pytest.approx(SHEET, rel=1e-9)
    assert fit.bias == pytest.approx(BIAS, rel=1e-9)
    assert fit.tc1 == pytest.approx(TC1, rel=1e-9)
    assert fit.tc2 == pytest.approx(TC2, rel=1e-6)
    assert fit.tref == 27.0


def test_fit_holds_at_unseen_width_length_and_temperature():
    fit = fit_resistance("met2", points())
    expected = law(0.5, 800.0, 85.0)
    found = fit.resistance(0.5, 800.0, 85.0)
    assert abs(found - expected) / expected < 0.01
    assert found == pytest.approx(expected, rel=1e-9)


# one width cannot tell bias from sheet

def test_bias_and_sheet_agree_at_one_width_only():
    biased = ResistanceFit("met2", sheet=0.1252, bias=0.039, tc1=0.0, tc2=0.0)
    plain = ResistanceFit("met2", sheet=0.1735, bias=0.0, tc1=0.0, tc2=0.0)

    narrow = biased.resistance(0.14, LENGTH, 27.0), plain.resistance(0.14, LENGTH, 27.0)
    assert narrow[1] == pytest.approx(narrow[0], rel=1e-3)

    wide = biased.resistance(1.0, LENGTH, 27.0), plain.resistance(1.0, LENGTH, 27.0)
    assert wide[1] / wide[0] - 1.0 == pytest.approx(0.33, abs=0.01)


@pytest.mark.parametrize("widths", [(0.14,), (0.14, 0.98)])
def test_fit_with_fewer_than_three_widths_raises(widths):
    with pytest.raises(WireError, match="three widths"):
        fit_resistance("met2", points(widths=widths))


@pytest.mark.parametrize("temps", [(27.0,), (-40.0, 125.0)])
def test_fit_with_fewer_than_three_temperatures_raises(temps):
    with pytest.raises(WireError, match="three temperatures"):
        fit_resistance("met2", points(temps=temps))


@pytest.mark.parametrize("ohms", [0.0, -12.0, math.nan, math.inf])
def test_fit_with_bad_resistance_raises(ohms):
    given = points()
    given[4] = ResistorPoint(given[4].width, LENGTH, given[4].temp, ohms)
    with pytest.raises(WireError, match="not positive"):
        fit_resistance("met2", given)


# proportionality to length

def pair(long_ohms: float) -> tuple[ResistorPoint, ResistorPoint]:
    return ResistorPoint(0.14, 100.0, 27.0, 124.0), ResistorPoint(0.14, 1000.0, 27.0, long_ohms)


def test_exact_proportion_gives_zero():
    assert proportional_error(*pair(1240.0)) == 0.0


def test_small_departure_is_measured():
    assert proportional_error(*pair(1240.0 * (1.0 + 1e-6))) == pytest.approx(1e-6, rel=1e-6)
    assert proportional_error(*pair(1240.0 * (1.0 - 1e-6))) == pytest.approx(1e-6, rel=1e-6)


def test_departure_just_past_the_build_limit():
    assert proportional_error(*pair(1240.0 * (1.0 + 0.99 * PROPORTIONAL_LIMIT))) <= PROPORTIONAL_LIMIT
    assert proportional_error(*pair(1240.0 * (1.0 + 1.01 * PROPORTIONAL_LIMIT))) > PROPORTIONAL_LIMIT
    assert proportional_error(*pair(1240.0 * (1.0 - 1.01 * PROPORTIONAL_LIMIT))) > PROPORTIONAL_LIMIT


@pytest.mark.parametrize(
    "long",
    [
        ResistorPoint(0.28, 1000.0, 27.0, 620.0),
        ResistorPoint(0.14, 1000.0, 125.0, 1240.0),
        ResistorPoint(0.14, 100.0, 27.0, 124.0),
    ],
)
def test_proportion_of_unlike_points_raises(long):
    with pytest.raises(WireError, match="two lengths"):
        proportional_error(ResistorPoint(0.14, 100.0, 27.0, 124.0), long)
