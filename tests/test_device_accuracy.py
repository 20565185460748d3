import math
from dataclasses import replace

import pytest

from otwirereduce.device.accuracy import AccuracyError, PointError, share, worst

PS = 1e-12


def point(label, delay_miss, slew_miss, reference_delay=100 * PS, reference_slew=100 * PS):
    return PointError(
        label=label,
        slew=30 * PS,
        load=4e-15,
        model_delay=reference_delay + delay_miss,
        reference_delay=reference_delay,
        model_slew=reference_slew + slew_miss,
        reference_slew=reference_slew,
    )


# bound

@pytest.mark.parametrize("sign", [1, -1])
def test_percent_bound_just_past(sign):
    assert share(100 * PS + sign * 5.01 * PS, 100 * PS) == pytest.approx(1.002, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_percent_bound_just_inside(sign):
    assert share(100 * PS + sign * 4.99 * PS, 100 * PS) == pytest.approx(0.998, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_floor_just_past(sign):
    assert share(10 * PS + sign * 2.01 * PS, 10 * PS) == pytest.approx(1.005, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_floor_just_inside(sign):
    assert share(10 * PS + sign * 1.99 * PS, 10 * PS) == pytest.approx(0.995, rel=1e-9)


def test_bounds_meet_at_40ps():
    model = 43 * PS
    assert share(model, 40 * PS) == pytest.approx(1.5, rel=1e-9)
    assert share(model, 40 * PS, floor=0.0) == pytest.approx(share(model, 40 * PS, pct=0.0), rel=1e-12)


def test_percent_bound_above_40ps():
    assert share(44 * PS, 41 * PS) == pytest.approx(3.0 / 2.05, rel=1e-9)


def test_floor_below_40ps():
    assert share(42 * PS, 39 * PS) == pytest.approx(1.5, rel=1e-9)


def test_floor_at_zero_reference():
    assert share(1 * PS, 0.0) == pytest.approx(0.5, rel=1e-12)


def test_negative_reference_uses_magnitude():
    assert share(-105.01 * PS, -100 * PS) == pytest.approx(1.002, rel=1e-9)
    assert share(-94.99 * PS, -100 * PS) > 1.0
    assert share(-12.01 * PS, -10 * PS) == pytest.approx(1.005, rel=1e-9)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None])
def test_non_finite_model_raises(bad):
    with pytest.raises(AccuracyError, match="model"):
        share(bad, 100 * PS)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None])
def test_non_finite_reference_raises(bad):
    with pytest.raises(AccuracyError, match="reference"):
        share(100 * PS, bad)


# worst point

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_delay_and_slew_from_different_points(reverse):
    late = point("late", delay_miss=4 * PS, slew_miss=1 * PS)
    slow = point("slow", delay_miss=-2 * PS, slew_miss=-4.5 * PS)
    errors = [slow, late] if reverse else [late, slow]
    found = worst(errors)
    assert found.points == 2
    assert found.delay is late
    assert found.slew is slow
    assert found.ratio == pytest.approx(0.9, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_ratio_from_delay(reverse):
    late = point("late", delay_miss=-6 * PS, slew_miss=1 * PS)
    slow = point("slow", delay_miss=2 * PS, slew_miss=3 * PS)
    errors = [slow, late] if reverse else [late, slow]
    found = worst(errors)
    assert (found.delay, found.slew) == (late, slow)
    assert found.ratio == pytest.approx(1.2, rel=1e-9)
    assert found.delay_pct == pytest.approx(6.0, rel=1e-9)
    assert found.slew_pct == pytest.approx(3.0, rel=1e-9)


def test_worst_judges_share_not_picoseconds():
    # 3 ps on a 10 ps delay is past the floor; 4 ps on 100 ps is inside 5%
    small = point("small", delay_miss=3 * PS, slew_miss=0.0, reference_delay=10 * PS)
    large = point("large", delay_miss=4 * PS, slew_miss=0.0)
    assert worst([large, small]).delay is small
    assert worst([small, large]).delay is small


def test_worst_of_equal_keeps_first():
    first = point("first", delay_miss=2 * PS, slew_miss=2 * PS)
    second = point("second", delay_miss=-2 * PS, slew_miss=-2 * PS)
    found = worst([first, second])
    assert (found.delay.label, found.slew.label) == ("first", "first")


def test_worst_of_one_point():
    only = point("only", delay_miss=1 * PS, slew_miss=3 * PS)
    found = worst(iter([only]))
    assert (found.points, found.delay, found.slew) == (1, only, only)
    assert found.ratio == pytest.approx(0.6, rel=1e-9)
    assert only.worst_share == found.ratio


def test_worst_of_nothing_raises():
    with pytest.raises(AccuracyError, match="no points"):
        worst([])


@pytest.mark.parametrize("field", ["model_delay", "reference_delay", "model_slew", "reference_slew"])
@pytest.mark.parametrize("position", [0, 1])
def test_worst_with_nan_raises(field, position):
    errors = [point("a", 1 * PS, 1 * PS), point("b", 2 * PS, 2 * PS)]
    errors[position] = replace(errors[position], **{field: math.nan})
    with pytest.raises(AccuracyError):
        worst(errors)
