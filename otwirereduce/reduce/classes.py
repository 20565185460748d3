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
STUDY = "make playback-report at 546b28f"
WRITTEN: dict[str, dict[str, tuple[str, ...]]] = {
    "pi": {
        "sky130_fd_sc_hd__buf_8": ("A",),
        "sky130_fd_sc_hd__clkbuf_4": ("A",),
        "sky130_fd_sc_hd__inv_2": ("A",),
        "sky130_fd_sc_hd__nand2_1": ("A",),
        "sky130_fd_sc_hd__nand3_1": ("A",),
        "sky130_fd_sc_hd__o21ai_2": ("A",),
    },
    "d2m": {
        "sky130_fd_sc_hd__buf_8": ("A",),
        "sky130_fd_sc_hd__clkbuf_4": ("A",),
        "sky130_fd_sc_hd__inv_2": ("A",),
        "sky130_fd_sc_hd__nand2_1": ("A",),
        "sky130_fd_sc_hd__nand3_1": ("A",),
        "sky130_fd_sc_hd__o21ai_2": ("A",),
    },
}
# each refused class's worst study point, by method, driver and class
REFUSED: dict[tuple[str, str, str], str] = {
    ("pi", "sky130_fd_sc_hd__buf_8", "B"):
        "71 of 112 points fail, worst met3 0.3 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 slew, "
        "input fall: 229.5 ps against 276.6 ps, 3.41 of the bound",
    ("pi", "sky130_fd_sc_hd__buf_8", "C"):
        "44 of 44 points fail, worst met1 0.28 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 50% time, "
        "input fall: 236.3 ps against 157.7 ps, 9.96 of the bound",
    ("pi", "sky130_fd_sc_hd__buf_8", "D"):
        "16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, buf_8, 50 ps, load near nand3_1 50% time, "
        "input fall: 314.1 ps against 145.4 ps, 23.2 of the bound",
    ("pi", "sky130_fd_sc_hd__clkbuf_4", "B"):
        "36 of 56 points fail, worst met1 0.28 x 5000 um at 125 C, clkbuf_4, 50 ps, load near nand3_1 slew, "
        "input fall: 781.2 ps against 939 ps, 3.36 of the bound",
    ("pi", "sky130_fd_sc_hd__clkbuf_4", "C"):
        "20 of 20 points fail, worst met1 0.14 x 5000 um at 125 C, clkbuf_4, 50 ps, load near nand3_1 50% "
        "time, input fall: 485.4 ps against 296.1 ps, 12.8 of the bound",
    ("pi", "sky130_fd_sc_hd__inv_2", "B"):
        "36 of 48 points fail, worst met1 0.14 x 3200 um at 27 C, inv_2, 50 ps, load near inv_2 slew, input "
        "rise: 626.4 ps against 737 ps, 3 of the bound",
    ("pi", "sky130_fd_sc_hd__inv_2", "C"):
        "16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, inv_2, 50 ps, load near nand3_1 50% time, "
        "input rise: 448.7 ps against 264.6 ps, 13.9 of the bound",
    ("pi", "sky130_fd_sc_hd__nand2_1", "B"):
        "8 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, nand2_1, 300 ps, load far inv_2 slew, input "
        "rise: 5764 ps against 5316 ps, 1.69 of the bound",
    ("pi", "sky130_fd_sc_hd__nand3_1", "B"):
        "4 of 8 points fail, worst met1 0.14 x 5000 um at 125 C, nand3_1, 50 ps, load far inv_2 slew, input "
        "rise: 7311 ps against 6940 ps, 1.07 of the bound",
    ("pi", "sky130_fd_sc_hd__o21ai_2", "B"):
        "24 of 40 points fail, worst met2 0.14 x 5000 um at 27 C, o21ai_2, 50 ps, load near nand3_1 slew, "
        "input rise: 1782 ps against 2045 ps, 2.57 of the bound",
    ("pi", "sky130_fd_sc_hd__o21ai_2", "C"):
        "4 of 4 points fail, worst met1 0.14 x 5000 um at 125 C, o21ai_2, 50 ps, load near nand3_1 slew, "
        "input rise: 1617 ps against 2013 ps, 3.93 of the bound",
    ("d2m", "sky130_fd_sc_hd__buf_8", "B"):
        "101 of 112 points fail, worst met3 0.3 x 5000 um at 125 C, buf_8, 50 ps, load far inv_2 slew, input "
        "fall: 605.1 ps against 496.8 ps, 4.36 of the bound",
    ("d2m", "sky130_fd_sc_hd__buf_8", "C"):
        "44 of 44 points fail, worst met1 0.28 x 5000 um at 27 C, buf_8, 50 ps, load near nand3_1 slew, input "
        "fall: 117.3 ps against 214.1 ps, 9.04 of the bound",
    ("d2m", "sky130_fd_sc_hd__buf_8", "D"):
        "16 of 16 points fail, worst met1 0.14 x 5000 um at 27 C, buf_8, 50 ps, load near nand3_1 slew, input "
        "rise: 291.5 ps against 609.1 ps, 10.4 of the bound",
    ("d2m", "sky130_fd_sc_hd__clkbuf_4", "B"):
        "52 of 56 points fail, worst met1 0.28 x 5000 um at 125 C, clkbuf_4, 50 ps, load far inv_2 slew, "
        "input fall: 1977 ps against 1631 ps, 4.25 of the bound",
    ("d2m", "sky130_fd_sc_hd__clkbuf_4", "C"):
        "20 of 20 points fail, worst met1 0.14 x 5000 um at 125 C, clkbuf_4, 50 ps, load near nand3_1 slew, "
        "input fall: 338.3 ps against 658.3 ps, 9.72 of the bound",
    ("d2m", "sky130_fd_sc_hd__inv_2", "B"):
        "46 of 48 points fail, worst met1 0.14 x 3200 um at 27 C, inv_2, 50 ps, load far nand3_1 slew, input "
        "rise: 1451 ps against 1206 ps, 4.07 of the bound",
    ("d2m", "sky130_fd_sc_hd__inv_2", "C"):
        "16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, inv_2, 50 ps, load near nand3_1 slew, "
        "input rise: 459.3 ps against 879.1 ps, 9.55 of the bound",
    ("d2m", "sky130_fd_sc_hd__nand2_1", "B"):
        "16 of 16 points fail, worst met1 0.14 x 5000 um at 125 C, nand2_1, 300 ps, load far inv_2 slew, "
        "input rise: 5997 ps against 5316 ps, 2.56 of the bound",
    ("d2m", "sky130_fd_sc_hd__nand3_1", "B"):
        "8 of 8 points fail, worst met1 0.14 x 5000 um at 125 C, nand3_1, 50 ps, load far inv_2 slew, input "
        "rise: 7509 ps against 6940 ps, 1.64 of the bound",
    ("d2m", "sky130_fd_sc_hd__o21ai_2", "B"):
        "36 of 40 points fail, worst met2 0.14 x 5000 um at 27 C, o21ai_2, 50 ps, load far inv_2 slew, input "
        "rise: 3655 ps against 3079 ps, 3.74 of the bound",
    ("d2m", "sky130_fd_sc_hd__o21ai_2", "C"):
        "4 of 4 points fail, worst met1 0.14 x 5000 um at 125 C, o21ai_2, 50 ps, load near nand3_1 slew, "
        "input rise: 1553 ps against 2013 ps, 4.56 of the bound",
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
