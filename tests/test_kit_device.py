import os
import re
from pathlib import Path

import pytest

from otwirereduce.kit import Bin, DeviceModel, KitError, Sky130A

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

NOKIT = "sky130_fd_pr__nokit_01v8"

SHORT_BIN = """\
.model nokit_model.1 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1.0e-6 wmin = 4.2e-7
+ wmax = 1.0e-6 version = 4.5
"""

LONG_BIN = """\
.model nokit_model.2 nmos
+ level = 54 lmin = 5.0E-7 lmax = 2.0E-5
+ wmin = 4.2E-7 wmax = 1.0E-3
"""

# a longer name that starts with the wanted one, of the other polarity
PREFIXED = """\
.subckt sky130_fd_pr__nokit_01v8_lvt d g s b mult=1
.model nokit_lvt_model.1 pmos
+ lmin = 3.5e-7 lmax = 1.0e-6 wmin = 4.2e-7 wmax = 1.0e-6
.ends
"""


def subckt(*bins, name=NOKIT):
    return f".subckt {name} d g s b mult=1\n.param l = 1 w = 1\nMnokit d g s b nokit_model l = {{l}} w = {{w}}\n" + "".join(bins) + f".ends {name}\n"


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A kit whose model file is written by the test."""
    (tmp_path / "sky130A").mkdir()
    models = tmp_path / "models_fet.spice"
    monkeypatch.setattr(Sky130A, "device_models", property(lambda self: models))

    def make(text):
        models.write_text("* nokit test models\n" + text)
        return Sky130A(tmp_path)

    return make


@pytest.fixture(scope="module")
def sky130():
    return Sky130A(PDK_ROOT)


@pytest.fixture(scope="module")
def drivers(sky130):
    return {name: sky130.device(name) for name in Sky130A.drivers}


# installed sky130A

DRIVERS = {
    "sky130_fd_pr__nfet_01v8_lvt": ("n", 0.15),
    "sky130_fd_pr__nfet_01v8": ("n", 0.15),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", 0.15),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", 0.35),
    "sky130_fd_pr__nfet_g5v0d10v5": ("n", 0.5),
}


def test_drivers_listed_in_order():
    assert Sky130A.drivers == tuple(DRIVERS)


@pytest.mark.parametrize("name", DRIVERS)
def test_driver_polarity_and_least_length(drivers, name):
    polarity, least = DRIVERS[name]
    device = drivers[name]
    assert device.name == name
    assert device.polarity == polarity
    assert device.least_length(1.0) == least


@pytest.mark.parametrize("name", DRIVERS)
def test_driver_size_limits(drivers, name):
    device = drivers[name]
    least = DRIVERS[name][1]
    device.check_size(1.0, least)
    for w, l in ((1.0, least * 0.999), (1.0, 0.1), (1000000.0, least)):
        words = f"{name}: W = {w:g} um, L = {l:g} um lies in no model bin"
        with pytest.raises(KitError, match="^" + re.escape(words)):
            device.check_size(w, l)


def test_driver_width_limits(drivers):
    device = drivers["sky130_fd_pr__nfet_01v8"]
    device.check_size(0.42, 0.15)
    with pytest.raises(KitError, match="W = 0.419 um"):
        device.check_size(0.419, 0.15)


def test_device_missing_from_kit_raises(sky130):
    with pytest.raises(KitError, match=f"no device model {NOKIT}"):
        sky130.device(NOKIT)


@pytest.mark.parametrize("section, volts", [("tt", 5.0), ("ss", 4.5), ("ff", 5.5)])
def test_5v_device_supply(sky130, section, volts):
    corner = next(corner for corner in sky130.corners().values() if corner.section == section)
    assert sky130.device_supply("sky130_fd_pr__nfet_g5v0d10v5", corner) == volts


@pytest.mark.parametrize("name", list(DRIVERS)[:4])
def test_core_device_supply_is_corner_vdd(sky130, name):
    for corner in sky130.corners().values():
        assert sky130.device_supply(name, corner) == corner.vdd


# model file parsing

@pytest.mark.parametrize("bins", [(SHORT_BIN, LONG_BIN), (LONG_BIN, SHORT_BIN)])
def test_bins_in_micrometres(fake_kit, bins):
    device = fake_kit(PREFIXED + subckt(*bins)).device(NOKIT)
    assert device.polarity == "n"
    assert sorted(device.bins, key=lambda box: box.lmin) == [Bin(0.15, 1.0, 0.42, 1.0), Bin(0.5, 20.0, 0.42, 1000.0)]
    assert device.least_length(1.0) == 0.15
    assert device.least_length(1.001) == 0.5


def test_size_between_bins_raises(fake_kit):
    device = fake_kit(subckt(SHORT_BIN, LONG_BIN)).device(NOKIT)
    device.check_size(5.0, 0.5)
    with pytest.raises(KitError, match=f"{NOKIT}: W = 5 um, L = 0.3 um lies in no model bin"):
        device.check_size(5.0, 0.3)


def test_no_bin_for_width_raises(fake_kit):
    device = fake_kit(subckt(SHORT_BIN, LONG_BIN)).device(NOKIT)
    with pytest.raises(KitError, match=f"{NOKIT}: no model bin holds W = 2000 um"):
        device.least_length(2000.0)


WIDE_BIN = """\
.model nokit_model.3 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1.0e-6 wmin = 3.0e-6
+ wmax = 5.0e-6 version = 4.5
"""


@pytest.mark.parametrize("bins", [(SHORT_BIN, WIDE_BIN), (WIDE_BIN, SHORT_BIN)])
def test_no_bin_for_width_names_the_bins_widths(fake_kit, bins):
    device = fake_kit(subckt(*bins)).device(NOKIT)
    with pytest.raises(KitError, match=r"W = 2 um \(bins hold W 0.42 to 1 um, 3 to 5 um\)"):
        device.least_length(2.0)


def test_touching_bins_name_one_width_range(fake_kit):
    device = fake_kit(subckt(SHORT_BIN, LONG_BIN)).device(NOKIT)
    assert device.width_ranges() == "0.42 to 1000 um"


def test_prefixed_name_found_alone(fake_kit):
    device = fake_kit(subckt(SHORT_BIN) + PREFIXED).device(NOKIT + "_lvt")
    assert device.polarity == "p"
    assert device.bins == (Bin(0.35, 1.0, 0.42, 1.0),)


def test_bin_without_wmax_raises(fake_kit):
    kit = fake_kit(subckt(SHORT_BIN, LONG_BIN.replace(" wmax = 1.0E-3", "")))
    with pytest.raises(KitError, match=f"a bin of {NOKIT} lacks lmin, lmax, wmin or wmax"):
        kit.device(NOKIT)


def test_bins_of_both_polarities_raise(fake_kit):
    kit = fake_kit(subckt(SHORT_BIN, LONG_BIN.replace("nmos", "pmos")))
    with pytest.raises(KitError, match=f"cannot tell the polarity and bins of {NOKIT}"):
        kit.device(NOKIT)


def test_subckt_without_bins_raises(fake_kit):
    kit = fake_kit(subckt())
    with pytest.raises(KitError, match=f"cannot tell the polarity and bins of {NOKIT}"):
        kit.device(NOKIT)


def test_missing_model_file_raises(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setattr(Sky130A, "device_models", property(lambda self: tmp_path / "absent.spice"))
    with pytest.raises(KitError, match="absent.spice: device models not found"):
        Sky130A(tmp_path).device(NOKIT)


def test_bin_with_unit_suffix_read_or_refused(fake_kit):
    kit = fake_kit(subckt(SHORT_BIN.replace("lmin = 1.5e-7", "lmin = 0.15u")))
    try:
        device = kit.device(NOKIT)
    except KitError:
        return
    assert device.bins[0].lmin == 0.15


def test_bin_with_garbled_number_raises(fake_kit):
    kit = fake_kit(subckt(SHORT_BIN.replace("wmax = 1.0e-6", "wmax = 1..0e-6")))
    with pytest.raises(KitError, match=NOKIT):
        kit.device(NOKIT)


# bin edges

def test_bin_edges_allow_rounding():
    box = Bin(0.15, 1.0, 0.42, 1.0)
    assert box.holds(0.42, 0.15 * (1 - 0.9e-6))
    assert not box.holds(0.42, 0.15 * (1 - 1.1e-6))
    assert box.holds(1.0 * (1 + 0.9e-6), 1.0)
    assert not box.holds(1.0 * (1 + 1.1e-6), 1.0)


@pytest.mark.parametrize("bins", [(Bin(0.5, 2.0, 0.42, 7.0), Bin(0.15, 0.5, 0.42, 7.0)), (Bin(0.15, 0.5, 0.42, 7.0), Bin(0.5, 2.0, 0.42, 7.0))])
def test_least_length_either_order(bins):
    assert DeviceModel(NOKIT, "n", bins).least_length(1.0) == 0.15
