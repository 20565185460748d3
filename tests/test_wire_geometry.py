import os
import re
from pathlib import Path

import pytest

from otwirereduce.kit import Sky130A
from otwirereduce.wire.geometry import WireError, capacitance_per_um, parse_size

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
VACUUM = 8.8541878128e-12


@pytest.fixture(scope="module")
def met2():
    return Sky130A(PDK_ROOT).metal("met2")


# sizes

@pytest.mark.parametrize(
    "text, um",
    [
        ("800u", 800.0),
        ("800um", 800.0),
        ("0.8mm", 800.0),
        ("3.2m", 3200.0),
        ("140n", 0.14),
        ("800", 800.0),
        ("1.5", 1.5),
    ],
)
def test_size_is_read_in_um(text, um):
    assert parse_size(text, "--length") == pytest.approx(um, rel=1e-12)


@pytest.mark.parametrize("text", ["0", "0u", "-5u", "-800", "800x", "800uu", "", " ", "abc", "nan", "inf", "-inf", "u"])
def test_bad_size_raises(text):
    with pytest.raises(WireError, match=re.escape(f"--length {text!r}")):
        parse_size(text, "--length")


# wire over a plane, formula (3.2)

def plane_formula(w: float, h: float, t: float, eps_r: float, s: float | None = None) -> float:
    """C per um of a line over a plane, written out term by term."""
    if s is None:
        near = 1.0
        far = 1.0
    else:
        near = (s / (s + 0.70 * h)) ** 3.19
        far = (s / (s + 1.51 * h)) ** 0.76
    plate = w / h
    fringe_near = 2.22 * near
    fringe_far = 1.17 * far * (t / (t + 4.53 * h)) ** 0.12
    return eps_r * VACUUM * 1e-6 * (plate + fringe_near + fringe_far)


@pytest.mark.parametrize("spacing", [None, 0.14])
def test_capacitance_matches_hand_calculation(met2, spacing):
    h, t, eps_r = met2.height, met2.thickness, met2.eps_r
    hand = plane_formula(1.0, h, t, eps_r, spacing)
    assert capacitance_per_um(met2, 1.0, spacing) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("spacing", [None, 0.14])
def test_hand_calculation_tells_wrong_formulas_apart(met2, spacing):
    h, t, eps_r = met2.height, met2.thickness, met2.eps_r
    hand = plane_formula(1.0, h, t, eps_r, spacing)
    half_eps = plane_formula(1.0, h, t, eps_r / 2.0, spacing)
    swapped = plane_formula(t, h, 1.0, eps_r, spacing)
    for wrong in (half_eps, swapped):
        assert abs(wrong - hand) / hand > 1e-3


def test_neighbours_lower_ground_capacitance(met2):
    alone = capacitance_per_um(met2, 1.0)
    assert capacitance_per_um(met2, 1.0, 0.14) < capacitance_per_um(met2, 1.0, 1.4) < alone


def test_met1_eps_r_from_tech_file_numbers():
    # defaultareacap 25.78 aF/um^2 at height 1.3761 um
    hand = 25.78e-18 * 1.3761 / (VACUUM * 1e-6)
    assert hand == pytest.approx(4.0067, rel=1e-4)
    assert Sky130A(PDK_ROOT).metal("met1").eps_r == pytest.approx(hand, rel=1e-12)
