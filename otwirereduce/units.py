"""Liberty unit strings as SI scale factors."""

import re

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def scale(text: str, base: str) -> float:
    """'1ns' with base 's' gives 1e-9; '1kohm' with base 'ohm' gives 1e3."""
    # The prefix is case-sensitive (m is milli); the unit name is not
    match = re.fullmatch(rf"([\d.]+)\s*([fpnumk]?)((?i:{re.escape(base)}))", text.strip().strip('"'))
    if not match:
        raise ValueError(f"unit {text!r} cannot be read as {base}")
    number, prefix, _ = match.groups()
    return float(number) * _PREFIX[prefix]


def load_scale(unit: tuple[float, str]) -> float:
    """capacitive_load_unit (1, "pf") gives 1e-12."""
    number, name = unit
    match = re.fullmatch(r"([fpnum]?)f", name.strip().lower())
    if not match:
        raise ValueError(f"capacitive_load_unit {unit!r} cannot be read")
    return number * _PREFIX[match.group(1)]
