"""Temperatures given in C or K."""

from __future__ import annotations

import math
import re

ZERO_C = 273.15


def parse_temperatures(text: str) -> list[float]:
    """'-40,27,125' or '250K,300K' as C; a value is given once."""
    words = [word.strip() for word in text.split(",")]
    if not text.strip() or not all(words):
        raise ValueError(f"temperatures {text!r}: give numbers in C, or in K with a K suffix, separated by commas")
    temps = []
    for word in words:
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([CcKk]?)", word)
        if not match:
            raise ValueError(f"temperature {word!r} is not a number in C or K")
        value = float(match.group(1))
        if match.group(2).upper() == "K":
            if not value > 0.0:
                raise ValueError(f"temperature {word!r} is not above absolute zero")
            value = round(value - ZERO_C, 9)
        elif not value > -ZERO_C:
            raise ValueError(f"temperature {word!r} is not above absolute zero")
        if not math.isfinite(value):
            raise ValueError(f"temperature {word!r} is not finite")
        if value in temps:
            raise ValueError(f"temperature {word!r} is given twice")
        temps.append(value)
    return temps
