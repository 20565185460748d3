"""A driver cell's delay tables measured by the characteriser, for Rd where no library of ours holds the cell."""

from __future__ import annotations

from dataclasses import replace

import numpy as np

from ..kit import Kit
from ..liberty.characterise import CellCharacteriser
from ..liberty.table import Table
from ..spice import Runner
from .cells import DriveArc

# Loads (F) from 0.5 fF to 1 pF, geometric, then 2 and 4 pF, which the class A gate points of inv_2 and
# clkbuf_4 on met3 need at ss_100C_1v60; the points up to 1 pF are those that the study at d8aab59 used
LOADS = tuple(float(value) for value in np.geomspace(0.5e-15, 1e-12, 15)) + (2e-12, 4e-12)


def measured_arc(kit: Kit, corner: str, arc: DriveArc, slews: tuple[float, ...], runner: Runner) -> DriveArc:
    """The arc with its delay and transition tables measured by our characteriser on the kit's netlist.

    Only the slews given are simulated, so a lookup at one of them takes its row exactly. A single
    slew gets twice it beside it, so that the table has a slew axis.
    """
    characteriser = CellCharacteriser(kit, kit.corner(corner), kit.header(corner), arc.cell, runner)
    truth, _ = characteriser.logic()
    chosen = [item for item in characteriser.sim_arcs(truth)
              if item.pin == arc.pin and item.output == arc.output and item.side == arc.side]
    if {item.out_edge for item in chosen} != {"rise", "fall"}:
        raise ValueError(f"{arc.cell}: the characteriser gives no rise and fall arcs of {arc.pin} to {arc.output}")
    slews = tuple(sorted(slews)) if len(slews) > 1 else (slews[0], 2 * slews[0])
    # the characteriser takes library units
    grid = [[(value / characteriser.time, load / characteriser.load) for load in LOADS] for value in slews]
    characteriser.simulate(chosen, [point for row in grid for point in row], 1)

    derate = characteriser.header.slew_derate_from_library
    tables, transitions = {}, {}
    for item in chosen:
        delays, slews_out = [], []
        for row in grid:
            found = [characteriser.measured[(item.name, *point)] for point in row]
            delays.append(tuple(values["tout"] - values["tin"] for values in found))
            slews_out.append(tuple(abs(values["thigh"] - values["tlow"]) / derate for values in found))
        tables[item.out_edge] = Table(slews, LOADS, tuple(delays))
        transitions[item.out_edge] = Table(slews, LOADS, tuple(slews_out))
    return replace(arc, tables=tables, transitions=transitions, source=runner.out)
