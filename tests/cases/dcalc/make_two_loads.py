"""Writes two_loads.spef and two_loads.v beside it: `python3 tests/cases/dcalc/make_two_loads.py`."""

from pathlib import Path

FOLDER = Path(__file__).resolve().parent
NAME = "two_loads"
NET = "n1"
DRIVER = "drv:X"
DRIVER_CELL = "sky130_fd_sc_hd__buf_8"
LOAD_CELL = "sky130_fd_sc_hd__inv_2"

# met3 0.3 x 1000 um at 125 C, as `otwirereduce wire --layer met3 --width 0.3
# --length 1000u --temp 125` gives it at tt_025C_1v80 (ohm, fF)
RESISTANCE = 222.158
CAPACITANCE = 109.146

# Pi sections, with the near load one section from the driver and the far load at the end
SECTIONS = 20
NEAR_SECTION = 1


def nodes() -> list[str]:
    found = [DRIVER] + [f"{NET}:{k}" for k in range(1, SECTIONS)] + ["l2:A"]
    found[NEAR_SECTION] = "l1:A"
    return found


def spef_text() -> str:
    chain = nodes()
    caps = dict.fromkeys(chain, 0.0)
    for near, far in zip(chain, chain[1:]):
        caps[near] += CAPACITANCE / SECTIONS / 2
        caps[far] += CAPACITANCE / SECTIONS / 2
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{NAME}"',
        '*DATE ""',
        '*VENDOR "otwirereduce"',
        '*PROGRAM "make_two_loads.py"',
        '*VERSION "1"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"*D_NET {NET} {CAPACITANCE:g}",
        "",
        "*CONN",
        f"*I {DRIVER} O *D {DRIVER_CELL}",
        f"*I l1:A I *D {LOAD_CELL}",
        f"*I l2:A I *D {LOAD_CELL}",
        "",
        "*CAP",
    ]
    lines += [f"{k} {node} {value:.9g}" for k, (node, value) in enumerate(caps.items(), 1)]
    lines += ["", "*RES"]
    lines += [f"{k} {near} {far} {RESISTANCE / SECTIONS:.9g}" for k, (near, far) in enumerate(zip(chain, chain[1:]), 1)]
    lines += ["*END"]
    return "\n".join(lines) + "\n"


def verilog_text() -> str:
    return "\n".join([
        "// Written by tests/cases/dcalc/make_two_loads.py",
        f"module {NAME} (in, out1, out2);",
        "  input in;",
        "  output out1;",
        "  output out2;",
        f"  wire {NET};",
        "",
        f"  {DRIVER_CELL} drv (.A(in), .X({NET}));",
        f"  {LOAD_CELL} l1 (.A({NET}), .Y(out1));",
        f"  {LOAD_CELL} l2 (.A({NET}), .Y(out2));",
        "endmodule",
    ]) + "\n"


def main() -> None:
    (FOLDER / f"{NAME}.spef").write_text(spef_text())
    (FOLDER / f"{NAME}.v").write_text(verilog_text())


if __name__ == "__main__":
    main()
