"""The reduced nets as SPICE subcircuits, and the deck that steps each one."""

from __future__ import annotations

import re
from pathlib import Path

from ..spice import Deck, render
from ..spice.deck import spice_number
from .methods import Reduced, ReduceError

# Each load stage is buffered on both sides: the input buffer keeps the stage
# off the Pi, and the output buffer keeps a receiver hung on the load port from
# changing the pole, because its pin capacitance is already in the Pi.
STAGE_OHMS = 1e3
DELAY_OHMS = 1e3


def subckt_names(reduced: list[Reduced], prefix: str | None = None) -> list[str]:
    names, taken = [], set()
    for item in reduced:
        # The method in the name lets one deck include the files of several methods. ngspice keeps the
        # first of two subckts of one name and ignores the second with only a warning.
        base = f"{prefix or item.method}_" + re.sub(r"\W", "_", item.network.net)
        name, k = base, 1
        while name.lower() in taken:
            k += 1
            name = f"{base}_{k}"
        taken.add(name.lower())
        names.append(name)
    return names


def _stage_lines(k: int, method: str, tau: float) -> list[str]:
    out = f"l{k}"
    if tau <= 0:
        return [f"eout{k} {out} 0 pin 0 1"]
    if method == "elmore":
        # A matched lossless line is a pure delay. rel and abs keep it from
        # setting breakpoints, which with several lines on one pin multiply
        # until the time step collapses.
        return [
            f"ein{k} s{k} 0 pin 0 1",
            f"tdelay{k} s{k} 0 d{k} 0 z0={spice_number(DELAY_OHMS)} td={spice_number(tau)} rel=1e6 abs=1e6",
            f"rmatch{k} d{k} 0 {spice_number(DELAY_OHMS)}",
            f"eout{k} {out} 0 d{k} 0 1",
        ]
    return [
        f"ein{k} s{k} 0 pin 0 1",
        f"rpole{k} s{k} p{k} {spice_number(STAGE_OHMS)}",
        f"cpole{k} p{k} 0 {spice_number(tau / STAGE_OHMS)}",
        f"eout{k} {out} 0 p{k} 0 1",
    ]


def subckt_text(name: str, item: Reduced) -> list[str]:
    pi = item.pi
    ports = ["pin"] + [f"l{k}" for k in range(1, len(item.stages) + 1)]
    lines = [f"* net {item.network.net}, driver {item.network.driver}"]
    lines += [f"*   l{k} {stage.pin}" for k, stage in enumerate(item.stages, 1)]
    lines += [f".subckt {name} {' '.join(ports)}", f"cnear pin 0 {spice_number(pi.near)}"]
    if pi.resistance > 0 and pi.far > 0:
        lines += [f"rpi pin far {spice_number(pi.resistance)}", f"cfar far 0 {spice_number(pi.far)}"]
    for k, stage in enumerate(item.stages, 1):
        lines += _stage_lines(k, item.method, stage.tau)
    return lines + [".ends"]


def write_subckts(path: Path, reduced: list[Reduced], comments: list[str], prefix: str | None = None) -> list[str]:
    names = subckt_names(reduced, prefix)
    lines = [f"* {comment}" for comment in comments]
    for name, item in zip(names, reduced):
        lines += [""] + subckt_text(name, item)
    Path(path).write_text("\n".join(lines) + "\n")
    return names


def step_deck(title: str, path: Path, name: str, item: Reduced) -> tuple[Deck, float]:
    """A fast ramp at the net's pin and the 50% time of each load port; returns the deck and the ramp's rise.

    The time step is held to half the rise, so that a delayed ramp is sampled
    along its edge and its crossing read without error.
    """
    delays = [stage.delay for stage in item.stages if stage.delay > 0] or [1e-15]
    stop = 8 * max(delays)
    rise = min(delays) / 20
    ports = [f"o{k}" for k in range(1, len(item.stages) + 1)]
    text = render("stages.sp", title=title, subckts=Path(path).resolve(), rise=rise, stop=stop, name=name, ports=ports)
    return Deck(title, text, required=[f"t_{port}" for port in ports]), rise


def stage_errors(values: dict[str, float], item: Reduced, rise: float) -> list[tuple[str, float, float]]:
    """Load, the 50% time that ngspice measured from the step's midpoint, and the stage's own delay."""
    found = []
    for k, stage in enumerate(item.stages, 1):
        if f"t_o{k}" not in values:
            raise ReduceError(f"net {item.network.net}: no 50% time for load {stage.pin}")
        found.append((stage.pin, values[f"t_o{k}"] - rise / 2, stage.delay))
    return found
