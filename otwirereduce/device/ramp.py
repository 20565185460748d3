"""A saturated ramp behind a Thevenin resistance, and its fit to one transistor point."""

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass

from scipy.optimize import brentq

LN2 = math.log(2.0)


class FitError(Exception):
    pass


def response(elapsed: float, duration: float, tau: float) -> float:
    """Share of the swing done, `elapsed` after the ramp starts, at the far side of R into C."""
    if elapsed <= 0.0:
        return 0.0
    if tau <= 0.0:
        return min(elapsed / duration, 1.0) if duration > 0.0 else 1.0
    if duration <= 0.0:
        return -math.expm1(-elapsed / tau)
    if elapsed <= duration:
        return (elapsed + tau * math.expm1(-elapsed / tau)) / duration
    # written with non-positive exponents, so that a ramp of many time constants cannot overflow
    return 1.0 + tau / duration * math.expm1(-duration / tau) * math.exp((duration - elapsed) / tau)


def crossing(share: float, duration: float, tau: float) -> float:
    """Time from the ramp's start until the output has done `share` of its swing."""
    if not 0.0 < share < 1.0:
        raise ValueError(f"share {share} must lie between 0 and 1")
    if duration < 0.0 or tau < 0.0:
        raise ValueError(f"negative ramp duration {duration} or time constant {tau}")
    if tau == 0.0:
        return share * duration
    if duration == 0.0:
        return -tau * math.log1p(-share)
    upper = duration + 60.0 * tau
    return brentq(lambda t: response(t, duration, tau) - share, 0.0, upper, xtol=1e-18, rtol=1e-13)


@dataclass(frozen=True)
class Shares:
    """Output thresholds as shares of the swing done: lower and upper slew threshold, and delay."""

    delay: float
    first: float
    second: float


@dataclass(frozen=True)
class Crossings:
    """Output crossings of one transient, relative to the input threshold crossing (s)."""

    delay: float
    first: float
    second: float

    @property
    def slew(self) -> float:
        return self.second - self.first


@dataclass(frozen=True)
class Fit:
    rth: float
    t0: float
    dt: float
    lowered: bool
    residual_first: float
    residual_second: float


def model_crossings(shares: Shares, rth: float, load: float, t0: float, dt: float) -> Crossings:
    tau = rth * load
    return Crossings(
        delay=t0 + crossing(shares.delay, dt, tau),
        first=t0 + crossing(shares.first, dt, tau),
        second=t0 + crossing(shares.second, dt, tau),
    )


def sensitivity_rth(loads: Sequence[float], delays: Sequence[float]) -> list[float]:
    """Rth at each load as (dt50/dC)/ln 2, from the neighbouring loads at the same slew."""
    if len(loads) != len(delays) or len(loads) < 2:
        raise FitError(f"need at least two loads with a delay each, got {len(loads)} loads and {len(delays)} delays")
    if any(b <= a for a, b in zip(loads, loads[1:])):
        raise FitError(f"loads must increase: {list(loads)}")
    values = []
    last = len(loads) - 1
    for k in range(len(loads)):
        low, high = max(k - 1, 0), min(k + 1, last)
        slope = (delays[high] - delays[low]) / (loads[high] - loads[low])
        if not slope > 0.0:
            raise FitError(f"delay does not grow with load between {loads[low]:g} and {loads[high]:g} F")
        values.append(slope / LN2)
    return values


def fit_point(shares: Shares, measured: Crossings, rth: float, load: float) -> Fit:
    """t0 and dt that put the 50% crossing and the slew exactly on the transistor's.

    A ramp into RC is never faster than the step response, whose slew is
    tau times ln((1 - first)/(1 - second)). Where rth makes that slower than
    the measured slew, rth is lowered until the step fits, and the fit is flagged.
    """
    slew = measured.slew
    if not (slew > 0.0 and load > 0.0 and rth > 0.0):
        raise FitError(f"slew {slew:g} s, load {load:g} F and Rth {rth:g} ohm must be positive")
    step_slew_per_tau = crossing(shares.second, 0.0, 1.0) - crossing(shares.first, 0.0, 1.0)
    lowered = rth * load * step_slew_per_tau >= slew
    if lowered:
        rth = slew / (load * step_slew_per_tau)
        dt = 0.0
    else:
        tau = rth * load

        def excess(duration: float) -> float:
            return crossing(shares.second, duration, tau) - crossing(shares.first, duration, tau) - slew

        # the ramp's own slew bounds the duration from above
        upper = slew / (shares.second - shares.first) + tau
        while excess(upper) < 0.0:
            upper *= 2.0
        dt = brentq(excess, 0.0, upper, xtol=1e-18, rtol=1e-13)
    tau = rth * load
    t0 = measured.delay - crossing(shares.delay, dt, tau)
    model = model_crossings(shares, rth, load, t0, dt)
    return Fit(
        rth=rth,
        t0=t0,
        dt=dt,
        lowered=lowered,
        residual_first=model.first - measured.first,
        residual_second=model.second - measured.second,
    )
