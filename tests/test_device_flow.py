import math

import numpy as np
import pytest

from helpers import kit_init
from otwirereduce.device.build import DeviceSpec, driver_setups
from otwirereduce.device.characterise import DeviceError
from otwirereduce.device.ramp import model_crossings, sensitivity_rth
from otwirereduce.kit import get_kit
from otwirereduce.spice import Runner

pytestmark = pytest.mark.flow

CORNER = "tt_025C_1v80"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
TEMP = 27.0
SLEW = 10e-12
LOADS = (64e-15, 256e-15)
PS = 1e-12

# rth, t0, dt, load: a ramp, a step, and a ramp that starts before the input threshold
RAMPS = [
    (2500.0, 5e-12, 30e-12, 64e-15),
    (1000.0, 3e-12, 0.0, 16e-15),
    (4000.0, -8e-12, 120e-12, 4e-15),
]


@pytest.fixture(scope="module")
def kit():
    return get_kit("sky130A")


def setup_of(kit, model):
    (setup,) = driver_setups(kit, CORNER, [DeviceSpec(model, 1.0, 0.15)])
    return setup


# ramp deck against the closed form

@pytest.mark.parametrize("model, edge", [(NFET, "fall"), (PFET, "rise")])
def test_ramp_deck_matches_closed_form(kit, tmp_path, model, edge):
    setup = setup_of(kit, model)
    assert setup.out_edge == edge
    points = setup.ramp_points(RAMPS)
    runner = Runner(tmp_path, jobs=1, use_cache=False, init=kit_init())
    values = runner.run(setup.ramp_deck(points, f"ramp {model}")).values

    for (rth, t0, dt, load), found in zip(RAMPS, setup.ramp_crossings(points, values)):
        expected = model_crossings(setup.shares, rth, load, t0, dt)
        assert found.first < found.delay < found.second
        assert found.delay == pytest.approx(expected.delay, abs=0.05 * PS)
        assert found.slew == pytest.approx(expected.slew, abs=0.05 * PS)


@pytest.mark.parametrize("rth, dt, load", [(0.0, 10e-12, 4e-15), (1000.0, -1e-15, 4e-15), (1000.0, 10e-12, 0.0)])
def test_ramp_points_refuse_unplayable_ramps(kit, rth, dt, load):
    with pytest.raises(DeviceError, match="cannot be played"):
        setup_of(kit, NFET).ramp_points([(rth, 0.0, dt, load)])


def test_ramp_points_put_the_threshold_after_an_early_start(kit):
    setup = setup_of(kit, NFET)
    early, late = setup.ramp_points([(1000.0, -8e-12, 0.0, 4e-15), (1000.0, 8e-12, 0.0, 4e-15)])
    assert early["start"] == pytest.approx(setup.t_start)
    assert early["origin"] - early["start"] == pytest.approx(8e-12)
    assert late["start"] - late["origin"] == pytest.approx(8e-12)
    assert early["dt"] == late["dt"] == 1e-15


# transistor sessions

@pytest.fixture(scope="module")
def session(kit, tmp_path_factory):
    found = {}

    def run(model):
        if model not in found:
            setup = setup_of(kit, model)
            blocks = setup.blocks({TEMP: [(SLEW, load) for load in LOADS]}, iv=True)
            runner = Runner(tmp_path_factory.mktemp("driver"), jobs=1, use_cache=False, init=kit_init())
            values = runner.run(setup.driver_deck(blocks, f"transistor {setup.label}")).values
            points, reff = setup.iv(0, values)
            found[model] = setup, setup.transients(blocks, values)[TEMP], points, reff
        return found[model]

    return run


@pytest.mark.parametrize("model", [NFET, PFET])
def test_rth_from_delay_slope_matches_iv_resistance(session, model):
    _, crossings, _, reff = session(model)
    delays = [crossings[(SLEW, load)].delay for load in LOADS]
    by_hand = (delays[1] - delays[0]) / (LOADS[1] - LOADS[0]) / math.log(2.0)

    assert sensitivity_rth(LOADS, delays) == pytest.approx([by_hand, by_hand], rel=1e-12)
    assert 0.75 < by_hand / reff < 1.33


@pytest.mark.parametrize("model", [NFET, PFET])
def test_written_rth_where_not_lowered_is_the_delay_slope(kit, tmp_path, model):
    """The Rth that the CSV holds at 300 ps and 4 fF, against the slope of the transistor's delays worked out here.

    At 10 ps Rth is lowered at 4 fF and above; at 300 ps and 4 fF the ramp's own slew is slower than the step's.
    """
    from otwirereduce.device.characterise import DeviceResult, fit_grid, make_rows
    from otwirereduce.device.table import read_rows, write_rows

    setup = setup_of(kit, model)
    loads = (1e-15, 4e-15, 16e-15)
    slow = 300e-12
    blocks = setup.blocks({TEMP: [(slow, load) for load in loads]}, iv=False)
    runner = Runner(tmp_path / "run", jobs=1, use_cache=False, init=kit_init())
    values = runner.run(setup.driver_deck(blocks, "written rth")).values
    crossings = setup.transients(blocks, values)[TEMP]
    delays = [crossings[(slow, load)].delay for load in loads]
    by_hand = (delays[2] - delays[0]) / (loads[2] - loads[0]) / math.log(2.0)

    device = DeviceResult(model, CORNER, 1.0, 0.15, setup.supply, [], out_edge=setup.out_edge)
    rows = make_rows(device, TEMP, False, 0.0, fit_grid(setup, [slow], loads, crossings))
    (row,) = [row for row in read_rows(write_rows(tmp_path / "driver.csv", rows)) if row.load == loads[1]]
    assert row.flag == ""
    assert row.rth == pytest.approx(by_hand, rel=1e-6)
    # the slope to one neighbour only differs, so the test tells the neighbours apart
    one_side = (delays[1] - delays[0]) / (loads[1] - loads[0]) / math.log(2.0)
    assert abs(one_side / by_hand - 1.0) > 1e-3


@pytest.mark.parametrize("model, edge", [(NFET, "fall"), (PFET, "rise")])
def test_output_crossings_come_in_order(session, model, edge):
    setup, crossings, _, _ = session(model)
    assert setup.out_edge == edge
    for load in LOADS:
        found = crossings[(SLEW, load)]
        assert 0.0 < found.first < found.delay < found.second
    assert crossings[(SLEW, LOADS[0])].delay < crossings[(SLEW, LOADS[1])].delay


def at_full_drive(setup, points):
    level = setup.sign * setup.supply
    return [point for point in points if abs(point.vgs - level) < 1e-9 and abs(point.vds - level) < 1e-9]


def test_nfet_on_current(session):
    setup, _, points, _ = session(NFET)
    full = at_full_drive(setup, points)
    assert len(full) == 2
    for point in full:
        assert 300e-6 < point.current < 900e-6


def test_pfet_on_current_is_negative(session):
    setup, _, points, _ = session(PFET)
    full = at_full_drive(setup, points)
    assert len(full) == 2
    for point in full:
        assert -270e-6 < point.current < -90e-6


@pytest.mark.parametrize("model", [NFET, PFET])
def test_current_grows_with_gate_drive(session, model):
    setup, _, points, _ = session(model)
    sweep = [point for point in points if point.sweep == "vgs"]
    assert len(sweep) == setup.iv_steps + 1
    assert [abs(point.vgs) for point in sweep] == sorted(abs(point.vgs) for point in sweep)

    # a pfet's leakage dips before it turns on, so only the driven part must grow
    driven = np.array([abs(point.current) for point in sweep if abs(point.vgs) >= 0.3])
    assert np.all(np.diff(driven) > 0.0)
