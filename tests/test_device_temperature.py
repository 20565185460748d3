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


# served range

def test_range_ends_pass():
    assert parse_temperatures("200K,500K") == pytest.approx([-73.15, 226.85], abs=1e-9)
    assert parse_temperatures("-73.15,226.85") == pytest.approx([-73.15, 226.85], abs=1e-9)


@pytest.mark.parametrize("text", ["199.99K", "500.01K", "-73.16", "226.86", "1e6", "-273.15", "0K", "-5K"])
def test_outside_range_raises(text):
    with pytest.raises(ValueError, match=rf"'{text}' lies outside 200 K to 500 K \(-73.15 to 226.85 C\)"):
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
