"""Sheet resistance, width bias and temperature coefficients of a metal, fitted to its kit resistor model."""

from __future__ import annotations

import math
from collections.abc import Sequence
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .geometry import WireError

# ngspice ignores the kit cards' tref and applies tc1 and tc2 about TNOM, 27 C
TREF = 27.0


@dataclass(frozen=True)
class ResistorPoint:
    width: float
    length: float
    temp: float
    ohms: float


@dataclass(frozen=True)
class ResistanceFit:
    """R = Rs(T) l / (w - bias), Rs(T) = Rs(tref) (1 + tc1 dT + tc2 dT^2)."""

    layer: str
    sheet: float
    bias: float
    tc1: float
    tc2: float
    tref: float = TREF

    def sheet_at(self, temp: float) -> float:
        delta = temp - self.tref
        return self.sheet * (1.0 + self.tc1 * delta + self.tc2 * delta * delta)

    def resistance(self, width: float, length: float, temp: float) -> float:
        if width <= self.bias:
            raise WireError(f"{self.layer}: width {width:g} um is not above the width bias {self.bias:g} um")
        return self.sheet_at(temp) * length / (width - self.bias)


def _law(parameters: np.ndarray, width, length, delta) -> np.ndarray:
    sheet, bias, tc1, tc2 = parameters
    return sheet * (1.0 + tc1 * delta + tc2 * delta**2) * length / (width - bias)


def fit_resistance(layer: str, points: Sequence[ResistorPoint], tref: float = TREF) -> ResistanceFit:
    """Least squares on relative error; needs three widths and three temperatures."""
    widths = sorted({point.width for point in points})
    temps = sorted({point.temp for point in points})
    if len(widths) < 3:
        raise WireError(f"{layer}: the fit needs three widths or more, it has {len(widths)}; "
                        "one width cannot tell the width bias from the sheet resistance")
    if len(temps) < 3:
        raise WireError(f"{layer}: the fit needs three temperatures or more, it has {len(temps)}")
    for point in points:
        if not (math.isfinite(point.ohms) and point.ohms > 0.0):
            raise WireError(f"{layer}: resistance {point.ohms!r} at {point.width:g} um, {point.temp:g} C is not positive")

    width = np.array([point.width for point in points])
    length = np.array([point.length for point in points])
    delta = np.array([point.temp - tref for point in points])
    ohms = np.array([point.ohms for point in points])

    # start: conductance is linear in width at each temperature
    sheets, biases = [], []
    for temp in temps:
        chosen = [i for i, point in enumerate(points) if point.temp == temp]
        slope, intercept = np.polyfit(width[chosen], length[chosen] / ohms[chosen], 1)
        sheets.append(1.0 / slope)
        biases.append(-intercept / slope)
    quadratic = np.polyfit(np.array(temps) - tref, sheets, 2)
    sheet0 = quadratic[2]
    start = np.array([sheet0, np.mean(biases), quadratic[1] / sheet0, quadratic[0] / sheet0])

    solution = least_squares(lambda p: _law(p, width, length, delta) / ohms - 1.0, start,
                             x_scale=np.abs(start) + 1e-12, xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not solution.success:
        raise WireError(f"{layer}: resistance fit did not converge: {solution.message}")
    sheet, bias, tc1, tc2 = (float(value) for value in solution.x)
    if not (sheet > 0.0 and bias < min(widths)):
        raise WireError(f"{layer}: fit gives Rs = {sheet:g} ohm/sq and bias {bias:g} um, not a wire")
    return ResistanceFit(layer=layer, sheet=sheet, bias=bias, tc1=tc1, tc2=tc2, tref=tref)


def proportional_error(short: ResistorPoint, long: ResistorPoint) -> float:
    """Relative departure of R from proportionality to length, same width and temperature."""
    if short.width != long.width or short.temp != long.temp or short.length == long.length:
        raise WireError("proportionality needs two lengths at one width and temperature")
    expected = short.ohms * long.length / short.length
    return abs(long.ohms - expected) / expected


def error_pct(fit: ResistanceFit, point: ResistorPoint) -> float:
    return 100.0 * abs(fit.resistance(point.width, point.length, point.temp) - point.ohms) / point.ohms

