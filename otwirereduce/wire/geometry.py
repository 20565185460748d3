"""Wire sizes from the command line, and capacitance per unit length by the wire-over-plane formula."""

from __future__ import annotations

import math
import re

from ..kit import EPSILON_0, MetalLayer


class WireError(Exception):
    pass


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3}


def parse_size(text: str, name: str) -> float:
    """'800u', '800um', '0.8mm' or a bare '800' (um) as um; positive and finite."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnuµm]?)(m?)\s*", text)
    if not match:
        raise WireError(f"{name} {text!r}: give a number in um, or with an SI prefix (800u, 0.8mm)")
    number, prefix, metre = match.groups()
    value = float(number)
    if prefix or metre:
        value *= _PREFIX.get(prefix, 1.0) * 1e6
    if not math.isfinite(value) or value <= 0.0:
        raise WireError(f"{name} {text!r} is not a positive size")
    return value


def capacitance_per_um(metal: MetalLayer, width: float, spacing: float | None = None) -> float:
    """Ground capacitance (F/um) of a line over a plane, with neighbours at spacing s (um) or none."""
    h, t = metal.height, metal.thickness
    if spacing is None:
        near, far = 1.0, 1.0
    else:
        near = (spacing / (spacing + 0.70 * h)) ** 3.19
        far = (spacing / (spacing + 1.51 * h)) ** 0.76
    shape = width / h + 2.22 * near + 1.17 * far * (t / (t + 4.53 * h)) ** 0.12
    return EPSILON_0 * 1e-6 * metal.eps_r * shape
