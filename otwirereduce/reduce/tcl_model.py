"""Reduced nets as OpenSTA Tcl: each driver's Pi and each load's *RC, set for both edges at min and max."""

from __future__ import annotations

import math
import re

from .methods import Reduced, ReduceError
from .opensta import sta_pin

# Units of the numbers written, which the file sets for OpenSTA
CAPACITANCE_UNIT = 1e-15
RESISTANCE_UNIT = 1.0
TIME_UNIT = 1e-12
UNITS = "set_cmd_units -capacitance fF -resistance ohm -time ps"
UNITS_NOTE = ("this file sets OpenSTA's command units to fF, ohm and ps (set_cmd_units), "
              "and they stay so for every command after it")

_PLAIN = re.compile(r"[^{}\\\s]+")


def tcl_word(name: str) -> str:
    """A pin name as one Tcl word: braced, or escaped character by character where braces would not hold."""
    if _PLAIN.fullmatch(name):
        return "{" + name + "}"
    return re.sub(r"([^A-Za-z0-9_./:])", r"\\\1", name)


def _number(value: float) -> str:
    return f"{value:.12g}"


def _refused(item: Reduced) -> list[str]:
    """Values that sta::set_pi_model or sta::set_elmore would refuse, or that are not finite."""
    values = [("C2", item.pi.near), ("R1", item.pi.resistance), ("C1", item.pi.far)]
    values += [(f"*RC of {stage.pin}", stage.tau) for stage in item.stages]
    return [f"{what} is {value!r}" for what, value in values if not (math.isfinite(value) and value >= 0)]


def tcl_text(reduced: list[Reduced], comments: list[str]) -> str:
    """The file's text; a value that OpenSTA would refuse fails, naming its net."""
    for item in reduced:
        if problems := _refused(item):
            raise ReduceError(f"net {item.network.net}: OpenSTA would refuse {'; '.join(problems)}")

    lines = [f"# {comment}" for comment in comments] + [f"# {UNITS_NOTE}", UNITS]
    for item in reduced:
        driver = tcl_word(sta_pin(item.network.driver))
        pi = (item.pi.near / CAPACITANCE_UNIT, item.pi.resistance / RESISTANCE_UNIT, item.pi.far / CAPACITANCE_UNIT)
        lines += ["", f"# net {item.network.net}", f"sta::set_pi_model {driver} {' '.join(_number(v) for v in pi)}"]
        lines += [
            f"sta::set_elmore {driver} {tcl_word(sta_pin(stage.pin))} {_number(stage.tau / TIME_UNIT)}"
            for stage in item.stages
        ]
    return "\n".join(lines) + "\n"
