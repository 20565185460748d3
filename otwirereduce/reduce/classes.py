"""Classes of resistive shielding: R1 of a net's Pi over its driver's resistance, and which each method writes."""

from __future__ import annotations

import math
from collections.abc import Mapping
from dataclasses import dataclass

CLASSES = ("A", "B", "C", "D")
# upper edge of A, B and C; D has none
EDGES = (0.25, 1.0, 4.0)
# bench points: shielding ratios at 0.9 of each class's upper edge and at its middle, D at 4 and 8
GATE_RATIOS = {"A": (0.125, 0.225), "B": (0.625, 0.9), "C": (2.5, 3.6), "D": (4.0, 8.0)}

# As the playback study printed them (reports/playback.md). The table is kept by driver cell, because a
# class holds for one driver and not another; a driver the study did not run writes nothing.
STUDY = "make playback-report at c4704ac"
WRITTEN: dict[str, dict[str, tuple[str, ...]]] = {
    "pi": {
        "sky130_fd_sc_hd__buf_8": ("A",),
        "sky130_fd_sc_hd__clkbuf_4": ("A",),
        "sky130_fd_sc_hd__inv_2": (),
    },
    "d2m": {
        "sky130_fd_sc_hd__buf_8": ("A",),
        "sky130_fd_sc_hd__clkbuf_4": ("A",),
        "sky130_fd_sc_hd__inv_2": (),
    },
}
# each refused class's worst study point, by method, driver and class
REFUSED: dict[tuple[str, str, str], str] = {
    ("pi", "sky130_fd_sc_hd__buf_8", "B"):
        "68 of 112 points fail, worst met3 0.3 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 slew, "
        "input fall: 306.5 ps against 351.9 ps, 2.58 of the bound",
    ("pi", "sky130_fd_sc_hd__buf_8", "C"):
        "44 of 44 points fail, worst met1 0.28 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 50% time, "
        "input fall: 241.7 ps against 161.1 ps, 10 of the bound",
    ("pi", "sky130_fd_sc_hd__buf_8", "D"):
        "16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 50% time, "
        "input fall: 318.3 ps against 144.9 ps, 23.9 of the bound",
    ("pi", "sky130_fd_sc_hd__clkbuf_4", "B"):
        "40 of 56 points fail, worst met1 0.14 x 3200 um at -40 C, clkbuf_4, 50 ps, load near inv_2 slew, "
        "input fall: 425.2 ps against 507.8 ps, 3.26 of the bound",
    ("pi", "sky130_fd_sc_hd__clkbuf_4", "C"):
        "20 of 20 points fail, worst met1 0.14 x 5000 um at 125 C, clkbuf_4, 50 ps, load near nand3_1 50% "
        "time, input fall: 513 ps against 323.4 ps, 11.7 of the bound",
    ("pi", "sky130_fd_sc_hd__inv_2", "A"):
        "143 of 656 points fail, worst met2 0.14 x 50 um at 27 C, inv_2, 300 ps, load far nand3_1 50% time, "
        "input rise: 87.3 ps against 80.08 ps, 1.8 of the bound",
    ("pi", "sky130_fd_sc_hd__inv_2", "B"):
        "36 of 48 points fail, worst met1 0.14 x 3200 um at 27 C, inv_2, 50 ps, load near inv_2 slew, input "
        "rise: 630.6 ps against 741.5 ps, 2.99 of the bound",
    ("pi", "sky130_fd_sc_hd__inv_2", "C"):
        "16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, inv_2, 50 ps, load near nand3_1 50% time, "
        "input rise: 503 ps against 326.9 ps, 10.8 of the bound",
    ("d2m", "sky130_fd_sc_hd__buf_8", "B"):
        "88 of 112 points fail, worst met3 0.3 x 5000 um at 125 C, buf_8, 50 ps, load far inv_2 slew, input "
        "fall: 652.1 ps against 548.3 ps, 3.79 of the bound",
    ("d2m", "sky130_fd_sc_hd__buf_8", "C"):
        "44 of 44 points fail, worst met1 0.28 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 slew, "
        "input fall: 135.8 ps against 262.7 ps, 9.66 of the bound",
    ("d2m", "sky130_fd_sc_hd__buf_8", "D"):
        "16 of 16 points fail, worst met1 0.14 x 5000 um at 27 C, buf_8, 50 ps, load near nand3_1 slew, "
        "input rise: 291.4 ps against 608 ps, 10.4 of the bound",
    ("d2m", "sky130_fd_sc_hd__clkbuf_4", "B"):
        "40 of 56 points fail, worst met1 0.14 x 3200 um at -40 C, clkbuf_4, 300 ps, load far nand3_1 slew, "
        "input fall: 1101 ps against 904.7 ps, 4.33 of the bound",
    ("d2m", "sky130_fd_sc_hd__clkbuf_4", "C"):
        "20 of 20 points fail, worst met1 0.14 x 5000 um at 125 C, clkbuf_4, 50 ps, load near nand3_1 slew, "
        "input fall: 432.2 ps against 867.6 ps, 10 of the bound",
    ("d2m", "sky130_fd_sc_hd__inv_2", "A"):
        "143 of 656 points fail, worst met2 0.14 x 50 um at 27 C, inv_2, 300 ps, load far nand3_1 50% time, "
        "input rise: 87.33 ps against 80.08 ps, 1.81 of the bound",
    ("d2m", "sky130_fd_sc_hd__inv_2", "B"):
        "44 of 48 points fail, worst met2 0.14 x 3200 um at 27 C, inv_2, 50 ps, load far nand3_1 slew, input "
        "rise: 1411 ps against 1173 ps, 4.04 of the bound",
    ("d2m", "sky130_fd_sc_hd__inv_2", "C"):
        "16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, inv_2, 50 ps, load near nand3_1 slew, "
        "input rise: 680.7 ps against 1207 ps, 8.72 of the bound",
}


class ClassError(Exception):
    pass


def class_of(ratio: float) -> str:
    if not (math.isfinite(ratio) and ratio >= 0):
        raise ClassError(f"shielding ratio {ratio!r}")
    for name, edge in zip(CLASSES, EDGES):
        if ratio < edge:
            return name
    return CLASSES[-1]


@dataclass(frozen=True)
class Shielding:
    """R1 over Rd of each output edge; the net takes the higher class."""

    r1: float
    rd: Mapping[str, float]

    def ratio(self, edge: str) -> float:
        rd = self.rd[edge]
        if not (math.isfinite(rd) and rd > 0):
            raise ClassError(f"driver resistance {rd!r} ohm on the {edge} edge")
        return self.r1 / rd

    @property
    def ratios(self) -> dict[str, float]:
        return {edge: self.ratio(edge) for edge in self.rd}

    @property
    def highest(self) -> float:
        if not self.rd:
            raise ClassError("no driver resistance")
        return max(self.ratios.values())

    @property
    def name(self) -> str:
        if not self.rd:
            raise ClassError("no driver resistance")
        return max((class_of(ratio) for ratio in self.ratios.values()), key=CLASSES.index)

    def describe(self) -> str:
        edges = ", ".join(f"{edge} {ratio:.3g} (Rd {self.rd[edge]:.4g} ohm)" for edge, ratio in self.ratios.items())
        return f"class {self.name}: R1 {self.r1:.4g} ohm over Rd, {edges}"


Table = Mapping[str, Mapping[str, tuple[str, ...]]]


def is_written(method: str, name: str, driver: str, table: Table | None = None) -> bool:
    table = WRITTEN if table is None else table
    return name in table.get(method, {}).get(driver, ())


def why_not(method: str, name: str, driver: str, table: Table | None = None) -> str:
    """Why a class is not written for a method and driver."""
    table = WRITTEN if table is None else table
    if driver not in table.get(method, {}):
        return f"the playback study ran no {driver}"
    found = REFUSED.get((method, driver, name), "no study point")
    return f"class {name} is refused for {method} with {driver} by the playback study ({found})"
