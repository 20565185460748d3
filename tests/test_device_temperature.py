import pytest

from otwirereduce.device.temperature import parse_temperatures


def test_celsius():
    assert parse_temperatures("-40,27,125") == [-40.0, 27.0, 125.0]


def test_kelvin():
    assert parse_temperatures("250K,450K") == pytest.approx([-23.15, 176.85], abs=1e-9)


def test_mixed_units():
    assert parse_temperatures("300K,27") == pytest.approx([26.85, 27.0], abs=1e-9)


def test_lowercase_kelvin_and_celsius():
    assert parse_temperatures("300k, 27c") == pytest.approx([26.85, 27.0], abs=1e-9)


def test_order_kept():
    assert parse_temperatures("125,-40") == [125.0, -40.0]


def test_same_temperature_in_two_units_raises():
    with pytest.raises(ValueError, match="'26.85' is given twice"):
        parse_temperatures("300K,26.85")


def test_near_temperatures_in_two_units_pass():
    assert parse_temperatures("300K,26.86") == pytest.approx([26.85, 26.86], abs=1e-9)


# absolute zero

def test_just_above_absolute_zero_passes():
    assert parse_temperatures("-273.14") == pytest.approx([-273.14])
    assert parse_temperatures("0.01K") == pytest.approx([-273.14])


@pytest.mark.parametrize("text, word", [("-273.15", "-273.15"), ("0K", "0K"), ("-300", "-300"), ("-5K", "-5K")])
def test_absolute_zero_or_below_raises(text, word):
    with pytest.raises(ValueError, match=f"'{word}' is not above absolute zero"):
        parse_temperatures(text)


# garbled

@pytest.mark.parametrize("text", ["", " ", ",", "27,,125", "27,"])
def test_empty_word_raises(text):
    with pytest.raises(ValueError, match=f"temperatures {text!r}"):
        parse_temperatures(text)


@pytest.mark.parametrize("text, word", [("abc", "abc"), ("27C5", "27C5"), ("27,1e999", "1e999"), ("nan", "nan"), ("27F", "27F")])
def test_not_a_temperature_raises(text, word):
    with pytest.raises(ValueError, match=f"'{word}'"):
        parse_temperatures(text)


@pytest.mark.parametrize("text, word", [("27,27", "27"), ("-40,27,-40", "-40"), ("27,27.0", "27.0")])
def test_repeated_value_raises(text, word):
    with pytest.raises(ValueError, match=f"'{word}' is given twice"):
        parse_temperatures(text)
