"""Error of the ramp driver against the transistor, as a share of the unseen-point bound."""

from __future__ import annotations

import math
from collections.abc import Iterable
from dataclasses import dataclass

PCT = 5.0
FLOOR = 2e-12


class AccuracyError(Exception):
    pass


def share(model: float, reference: float, pct: float = PCT, floor: float = FLOOR) -> float:
    """|model - reference| over the larger of pct of the reference and the floor (s)."""
    for name, value in (("model", model), ("reference", reference)):
        if value is None or not math.isfinite(value):
            raise AccuracyError(f"{name} value is {value}")
    return abs(model - reference) / max(pct / 100.0 * abs(reference), floor)


@dataclass(frozen=True)
class PointError:
    """Ramp against transistor at one point: delay and slew, model and reference (s)."""

    label: str
    slew: float
    load: float
    model_delay: float
    reference_delay: float
    model_slew: float
    reference_slew: float

    @property
    def delay_share(self) -> float:
        return share(self.model_delay, self.reference_delay)

    @property
    def slew_share(self) -> float:
        return share(self.model_slew, self.reference_slew)

    @property
    def worst_share(self) -> float:
        return max(self.delay_share, self.slew_share)

    @property
    def delay_pct(self) -> float:
        return _pct(self.model_delay, self.reference_delay)

    @property
    def slew_pct(self) -> float:
        return _pct(self.model_slew, self.reference_slew)


def _pct(model: float, reference: float) -> float:
    if reference == 0.0:
        return math.inf if model != reference else 0.0
    return 100.0 * abs(model - reference) / abs(reference)


@dataclass(frozen=True)
class Worst:
    points: int
    ratio: float
    delay: PointError
    slew: PointError

    @property
    def delay_pct(self) -> float:
        return self.delay.delay_pct

    @property
    def slew_pct(self) -> float:
        return self.slew.slew_pct


def worst(errors: Iterable[PointError]) -> Worst:
    """Worst delay and worst slew over the points; the first of equal ones is kept."""
    errors = list(errors)
    if not errors:
        raise AccuracyError("no points to judge")
    delay = max(errors, key=lambda error: error.delay_share)
    slew = max(errors, key=lambda error: error.slew_share)
    return Worst(len(errors), max(delay.delay_share, slew.slew_share), delay, slew)
