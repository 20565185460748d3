import re

import pytest

from helpers import PDK_ROOT, fake_root
from otwirereduce.kit import KitError, Sky130A


HEIGHT_M2 = r"\s*height\s+allm2\s"
AREA_CAP_M2 = r"\s*defaultareacap\s+allm2\s+metal2\s"






@pytest.fixture(scope="module")
def sky130():
    return Sky130A(PDK_ROOT)


# routing metals

@pytest.mark.parametrize(
    "name, height, min_width",
    [
        ("met1", 1.3761, 0.14),
        ("met2", 2.0061, 0.14),
        ("met3", 2.7861, 0.3),
        ("met4", 4.0211, 0.3),
        ("met5", 5.3711, 1.6),
    ],
)
def test_metal_from_tech_file(sky130, name, height, min_width):
    metal = sky130.metal(name)
    assert metal.name == name
    assert metal.height == pytest.approx(height, rel=1e-12)
    assert metal.min_width == pytest.approx(min_width, rel=1e-12)
    assert metal.thickness > 0.0
    assert metal.area_cap > 0.0
    assert metal.magic_sheet > 0.0
    assert metal.eps_r > 1.0


@pytest.mark.parametrize(
    "name, spacing, area",
    [("met1", 0.14, 0.083), ("met2", 0.14, 0.0676), ("met3", 0.3, 0.24), ("met4", 0.3, 0.24), ("met5", 1.6, 4.0)],
)
def test_spacing_and_area_rules_from_tech_file(sky130, name, spacing, area):
    metal = sky130.metal(name)
    assert metal.min_spacing == pytest.approx(spacing, rel=1e-12)
    assert metal.min_area == pytest.approx(area, rel=1e-12)


def test_metals_stack_upwards(sky130):
    heights = [sky130.metal(name).height for name in Sky130A.metals]
    assert heights == sorted(heights)
    assert len(set(heights)) == len(heights)


@pytest.mark.parametrize("name", ["met6", "poly", "nokit", "MET1", "met"])
def test_metal_the_kit_lacks_raises(sky130, name):
    with pytest.raises(KitError, match=re.escape(repr(name))):
        sky130.metal(name)


# tech file with a line taken out

def test_tech_without_height_line(tmp_path):
    root, matched = fake_root(tmp_path, HEIGHT_M2)
    assert matched == 1
    kit = Sky130A(pdk_root=root)
    with pytest.raises(KitError) as caught:
        kit.metal("met2")
    assert str(caught.value).startswith(f"{kit.magic_tech}: ")
    message = str(caught.value).removeprefix(f"{kit.magic_tech}: ")
    assert "height" in message and "allm2" in message
    assert kit.metal("met1").height == pytest.approx(1.3761, rel=1e-12)


def test_tech_without_area_cap_line(tmp_path):
    # The other two lines belong to other extract variants; they must not stand in for the default's.
    root, matched = fake_root(tmp_path, AREA_CAP_M2)
    assert matched == 3
    kit = Sky130A(pdk_root=root)
    with pytest.raises(KitError) as caught:
        kit.metal("met2")
    assert str(caught.value).startswith(f"{kit.magic_tech}: ")
    message = str(caught.value).removeprefix(f"{kit.magic_tech}: ")
    assert "defaultareacap" in message and "allm2" in message
    assert kit.metal("met1").area_cap == pytest.approx(25.78e-18, rel=1e-12)


@pytest.mark.parametrize("rule, pattern", [("spacing", r"\s*spacing\s+allm2\s"), ("area", r"\s*area\s+allm2,")])
def test_tech_without_spacing_or_area_rule(tmp_path, rule, pattern):
    root, matched = fake_root(tmp_path, pattern)
    assert matched == 1
    kit = Sky130A(pdk_root=root)
    with pytest.raises(KitError, match=re.escape(f"{kit.magic_tech}: no {rule} rule for allm2 (met2)")):
        kit.metal("met2")
    assert kit.metal("met1").min_spacing == pytest.approx(0.14, rel=1e-12)


def test_fake_root_keeps_the_rest_of_the_kit(tmp_path):
    root, _ = fake_root(tmp_path, HEIGHT_M2)
    kit = Sky130A(pdk_root=root)
    assert kit.magic_tech.is_file() and not kit.magic_tech.is_symlink()
    assert kit.model_library.is_file()
    assert kit.corner("tt_025C_1v80").section == "tt"
