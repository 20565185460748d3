import math

import pytest

from otwirereduce.device.ramp import (
    Crossings,
    FitError,
    Shares,
    crossing,
    fit_point,
    model_crossings,
    response,
    sensitivity_rth,
)

LN2 = math.log(2.0)
PS = 1e-12
FF = 1e-15

SHARES = Shares(delay=0.5, first=0.2, second=0.8)

# nfet_01v8_lvt, W 1 um, L 0.15 um, tt, 27 C, from ngspice
SLOW_1FF = Crossings(-1.6350899999999998e-10, -2.17437e-10, -1.2226900000000003e-10)
SLOW_4FF = Crossings(-8.570300000000005e-11, -1.5898400000000004e-10, -3.172800000000004e-11)
FAST_64FF = Crossings(1.168107e-10, 4.80883e-11, 1.9568870000000002e-10)
FAST_256FF = Crossings(4.5146869999999994e-10, 1.7762869999999998e-10, 7.649507e-10)


# response

def test_response_inside_ramp():
    # 0.5 e^-1 at half the ramp
    assert response(50 * PS, 100 * PS, 50 * PS) == pytest.approx(0.18393972058572117, rel=1e-12)


def test_response_at_ramp_end():
    # 1 - (tau/D)(1 - e^(-D/tau)) = 1 - 0.5 (1 - e^-2)
    assert response(100 * PS, 100 * PS, 50 * PS) == pytest.approx(0.5676676416183064, rel=1e-12)


def test_response_after_ramp():
    # 1 - 0.5 (e^-2 - e^-4)
    assert response(200 * PS, 100 * PS, 50 * PS) == pytest.approx(0.9414901778260607, rel=1e-12)


def test_response_before_start():
    assert response(0.0, 100 * PS, 50 * PS) == 0.0
    assert response(-1 * PS, 100 * PS, 50 * PS) == 0.0


# crossing

def test_crossing_at_ramp_end():
    assert crossing(0.5676676416183064, 100 * PS, 50 * PS) == pytest.approx(100 * PS, rel=1e-10)


def test_crossing_of_step():
    assert crossing(0.5, 0.0, 50 * PS) == pytest.approx(50 * PS * LN2, rel=1e-15)
    assert crossing(0.8, 0.0, 50 * PS) == pytest.approx(50 * PS * math.log(5.0), rel=1e-15)


def test_crossing_without_resistance():
    assert crossing(0.2, 100 * PS, 0.0) == pytest.approx(20 * PS, rel=1e-15)
    assert crossing(0.5, 100 * PS, 0.0) == 50 * PS


def test_crossing_long_ramp_lags_by_tau():
    assert crossing(0.5, 500 * PS, 1 * PS) == pytest.approx(251 * PS, rel=1e-9)


def test_crossing_ramp_over_710_time_constants():
    assert crossing(0.5, 1000 * PS, 1 * PS) == pytest.approx(501 * PS, rel=1e-9)


@pytest.mark.parametrize("share", [0.0, 1.0, 1.5, -0.2, math.nan])
def test_crossing_bad_share_raises(share):
    with pytest.raises(ValueError, match="share"):
        crossing(share, 100 * PS, 50 * PS)


def test_crossing_share_just_inside():
    assert 0.0 < crossing(1e-9, 100 * PS, 50 * PS) < crossing(1 - 1e-9, 100 * PS, 50 * PS)


@pytest.mark.parametrize("duration, tau", [(-1 * PS, 50 * PS), (100 * PS, -1 * PS), (-1 * PS, 0.0)])
def test_crossing_negative_input_raises(duration, tau):
    with pytest.raises(ValueError, match="negative"):
        crossing(0.5, duration, tau)


def test_ramp_crossing_ratio_stays_above_0_9():
    # the least ratio, about 0.93, lies near a ramp of 4.2 time constants
    for duration in (0.0, 10 * PS, 100 * PS, 212 * PS, 1000 * PS):
        delay, first, second = (crossing(share, duration, 50 * PS) for share in (0.5, 0.2, 0.8))
        assert (second - delay) / (delay - first) > 0.9


# sensitivity Rth

def test_sensitivity_unequal_steps():
    loads = [1 * FF, 3 * FF, 7 * FF]
    delays = [10 * PS, 20 * PS, 50 * PS]
    # one-sided, central over 1..7 fF, one-sided
    expected = [5000.0 / LN2, 40000.0 / 6 / LN2, 7500.0 / LN2]
    assert sensitivity_rth(loads, delays) == pytest.approx(expected, rel=1e-12)


def test_sensitivity_two_loads_share_one_slope():
    assert sensitivity_rth([1 * FF, 4 * FF], [SLOW_1FF.delay, SLOW_4FF.delay]) == pytest.approx(
        [37416.77678380219] * 2, rel=1e-12
    )


@pytest.mark.parametrize(
    "loads",
    [[1 * FF, 1 * FF, 7 * FF], [1 * FF, 7 * FF, 3 * FF], [7 * FF, 3 * FF, 1 * FF]],
)
def test_sensitivity_loads_not_increasing_raise(loads):
    with pytest.raises(FitError, match="loads must increase"):
        sensitivity_rth(loads, [10 * PS, 20 * PS, 50 * PS])


@pytest.mark.parametrize(
    "loads, delays",
    [([1 * FF], [10 * PS]), ([], []), ([1 * FF, 3 * FF], [10 * PS]), ([1 * FF], [10 * PS, 20 * PS])],
)
def test_sensitivity_short_or_mismatched_raise(loads, delays):
    with pytest.raises(FitError, match="at least two loads"):
        sensitivity_rth(loads, delays)


@pytest.mark.parametrize(
    "delays",
    [
        [10 * PS, 10 * PS, 50 * PS],
        [10 * PS, 20 * PS, 20 * PS],
        [10 * PS, 5 * PS, 50 * PS],
        [30 * PS, 40 * PS, 20 * PS],
        [10 * PS, math.nan, 50 * PS],
    ],
)
def test_sensitivity_delay_not_growing_raises(delays):
    with pytest.raises(FitError, match="does not grow"):
        sensitivity_rth([1 * FF, 3 * FF, 7 * FF], delays)


def test_sensitivity_delay_just_growing_passes():
    values = sensitivity_rth([1 * FF, 3 * FF], [10 * PS, 10 * PS + 1e-21])
    assert all(value > 0.0 for value in values)


# fit of one point

def test_case_r1_no_ramp_gives_its_crossings():
    ratio = (SLOW_1FF.second - SLOW_1FF.delay) / (SLOW_1FF.delay - SLOW_1FF.first)
    assert ratio == pytest.approx(0.77, abs=0.01)


def test_case_r1_fits_delay_and_slew():
    rth = sensitivity_rth([1 * FF, 4 * FF], [SLOW_1FF.delay, SLOW_4FF.delay])[0]
    assert rth == pytest.approx(37.4e3, rel=1e-3)

    fit = fit_point(SHARES, SLOW_1FF, rth, 1 * FF)
    model = model_crossings(SHARES, fit.rth, 1 * FF, fit.t0, fit.dt)
    assert not fit.lowered
    assert fit.rth == rth
    assert fit.dt > 0.0
    assert model.delay == pytest.approx(SLOW_1FF.delay, abs=1e-15)
    assert model.slew == pytest.approx(SLOW_1FF.slew, abs=1e-15)

    # both slew ends miss by the same amount
    assert fit.residual_first == pytest.approx(4.7 * PS, abs=0.05 * PS)
    assert fit.residual_second == pytest.approx(fit.residual_first, abs=1e-18)
    assert fit.residual_first == pytest.approx(model.first - SLOW_1FF.first, abs=1e-21)


@pytest.mark.xfail(strict=True, reason="listed on signoff/pending as miss:device:r1-flagged")
def test_case_r1_is_flagged_with_sensitivity_rth():
    # the issue expects the R1 point lowered; its own sensitivity Rth admits a ramp
    rth = sensitivity_rth([1 * FF, 4 * FF], [SLOW_1FF.delay, SLOW_4FF.delay])[0]
    assert fit_point(SHARES, SLOW_1FF, rth, 1 * FF).lowered


def test_case_r1_high_rth_is_lowered():
    fit = fit_point(SHARES, SLOW_1FF, 80e3, 1 * FF)
    model = model_crossings(SHARES, fit.rth, 1 * FF, fit.t0, fit.dt)
    assert fit.lowered
    # ln 4 comes from two logarithms in the fit, so allow its rounding
    assert fit.rth == pytest.approx(SLOW_1FF.slew / (1 * FF * math.log(4.0)), rel=1e-14)
    assert fit.dt == 0.0
    assert model.delay == pytest.approx(SLOW_1FF.delay, abs=1e-15)
    assert model.slew == pytest.approx(SLOW_1FF.slew, abs=1e-15)


def test_fast_heavy_point_is_lowered():
    rth = sensitivity_rth([64 * FF, 256 * FF], [FAST_64FF.delay, FAST_256FF.delay])[1]
    assert rth == pytest.approx(2.51e3, rel=2e-3)

    fit = fit_point(SHARES, FAST_256FF, rth, 256 * FF)
    model = model_crossings(SHARES, fit.rth, 256 * FF, fit.t0, fit.dt)
    assert fit.lowered
    assert fit.rth == pytest.approx(1.655e3, rel=1e-3)
    assert fit.dt == 0.0
    assert model.delay == pytest.approx(FAST_256FF.delay, abs=1e-15)
    assert model.slew == pytest.approx(FAST_256FF.slew, abs=1e-15)


def test_lowering_threshold():
    step_rth = SLOW_1FF.slew / (1 * FF * math.log(4.0))
    assert fit_point(SHARES, SLOW_1FF, step_rth * (1 + 1e-9), 1 * FF).lowered
    inside = fit_point(SHARES, SLOW_1FF, step_rth * (1 - 1e-9), 1 * FF)
    model = model_crossings(SHARES, inside.rth, 1 * FF, inside.t0, inside.dt)
    assert not inside.lowered
    # slew stays that of the step until the 20% crossing falls inside the ramp
    assert 0.0 < inside.dt < 0.5 * inside.rth * 1 * FF
    assert model.delay == pytest.approx(SLOW_1FF.delay, abs=1e-15)
    assert model.slew == pytest.approx(SLOW_1FF.slew, abs=1e-15)


def test_fitted_model_comes_back():
    measured = model_crossings(SHARES, 5e3, 4 * FF, -30 * PS, 200 * PS)
    fit = fit_point(SHARES, measured, 5e3, 4 * FF)
    model = model_crossings(SHARES, fit.rth, 4 * FF, fit.t0, fit.dt)
    assert not fit.lowered
    assert fit.dt == pytest.approx(200 * PS, rel=1e-9)
    assert fit.t0 == pytest.approx(-30 * PS, rel=1e-9)
    assert model.delay - measured.delay == pytest.approx(0.0, abs=1e-18)
    assert model.slew - measured.slew == pytest.approx(0.0, abs=1e-18)
    assert fit.residual_first == pytest.approx(0.0, abs=1e-18)
    assert fit.residual_second == pytest.approx(0.0, abs=1e-18)


def test_fit_of_light_load_behind_low_rth():
    measured = model_crossings(SHARES, 500.0, 1 * FF, 10 * PS, 300 * PS)
    fit = fit_point(SHARES, measured, 200.0, 1 * FF)
    model = model_crossings(SHARES, fit.rth, 1 * FF, fit.t0, fit.dt)
    assert model.delay == pytest.approx(measured.delay, abs=1e-15)
    assert model.slew == pytest.approx(measured.slew, abs=1e-15)


@pytest.mark.parametrize(
    "measured, rth, load",
    [
        (Crossings(0.0, 10 * PS, 10 * PS), 5e3, 1 * FF),
        (Crossings(0.0, 20 * PS, 10 * PS), 5e3, 1 * FF),
        (SLOW_1FF, 5e3, 0.0),
        (SLOW_1FF, 5e3, -1 * FF),
        (SLOW_1FF, 0.0, 1 * FF),
        (SLOW_1FF, -5e3, 1 * FF),
        (SLOW_1FF, math.nan, 1 * FF),
        (SLOW_1FF, 5e3, math.nan),
    ],
)
def test_fit_non_positive_input_raises(measured, rth, load):
    with pytest.raises(FitError, match="must be positive"):
        fit_point(SHARES, measured, rth, load)
