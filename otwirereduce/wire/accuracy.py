"""Far-end delay error of a ladder against the reference line."""

from __future__ import annotations

import math
from collections.abc import Iterable
from dataclasses import dataclass

from .geometry import WireError
from .line import Delays

# The ladder's claim against the 100-segment line
LADDER_LIMIT_PCT = 0.5


@dataclass(frozen=True)
class DelayError:
    where: str
    pct: float


def delay_error(where: str, model: Delays, reference: Delays) -> DelayError:
    """The larger relative error of the two edges, in percent of the reference delay."""
    worst = None
    for edge in ("rise", "fall"):
        measured, expected = getattr(model, edge), getattr(reference, edge)
        if not (math.isfinite(measured) and math.isfinite(expected) and expected > 0.0):
            raise WireError(f"{where}: {edge} delay {measured!r} against {expected!r} cannot be judged")
        pct = 100.0 * abs(measured - expected) / expected
        if worst is None or pct > worst.pct:
            worst = DelayError(f"{where}, input {edge}", pct)
    return worst


def worst(errors: Iterable[DelayError]) -> DelayError:
    found = None
    for error in errors:
        if not math.isfinite(error.pct):
            raise WireError(f"{error.where}: error {error.pct!r} is not a number")
        if found is None or error.pct > found.pct:
            found = error
    if found is None:
        raise WireError("no delay error to judge")
    return found


def within(error: DelayError, limit: float = LADDER_LIMIT_PCT) -> bool:
    return error.pct <= limit
