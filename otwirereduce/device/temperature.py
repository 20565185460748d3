"""Temperatures given in C or K."""

from __future__ import annotations

import math
import re

ZERO_C = 273.15
# The dissertation's sweeps start at 200 K. The kit's transistor models ran at
# 300 C and failed at 400 C (Vsat not positive) in one operating point at ff, so
# 500 K (226.85 C) stays below where they fail.
SERVED_K = (200.0, 500.0)


def served_range() -> str:
    low, high = SERVED_K
    return f"{low:g} K to {high:g} K ({low - ZERO_C:g} to {high - ZERO_C:g} C)"


def parse_temperatures(text: str) -> list[float]:
    """'-40,27,125' or '250K,300K' as C; a value is given once, within SERVED_K."""
    words = [word.strip() for word in text.split(",")]
    if not text.strip() or not all(words):
        raise ValueError(f"temperatures {text!r}: give numbers in C, or in K with a K suffix, separated by commas")
    temps = []
    low, high = (round(value - ZERO_C, 9) for value in SERVED_K)
    for word in words:
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([CcKk]?)", word)
        if not match:
            raise ValueError(f"temperature {word!r} is not a number in C or K")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise ValueError(f"temperature {word!r} is not finite")
        if match.group(2).upper() == "K":
            value = round(value - ZERO_C, 9)
        if not low <= value <= high:
            raise ValueError(f"temperature {word!r} lies outside {served_range()}, the range served")
        if value in temps:
            raise ValueError(f"temperature {word!r} is given twice")
        temps.append(value)
    return temps


def extrapolated(temps, kit_range: tuple[float, float]) -> list[str]:
    """A line for each temperature outside the kit's own range."""
    low, high = kit_range
    return [f"note: {temp:g} C lies outside the kit's {low:g} to {high:g} C; its results are marked extrapolated"
            for temp in temps if not low <= temp <= high]
