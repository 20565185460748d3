"""Writes the RC trees beside it, each NAME.spef with its NAME.v: `python3 tests/cases/reduce/make_trees.py`."""

from pathlib import Path

FOLDER = Path(__file__).resolve().parent

NET = "n1"
DRIVER = "drv:X"
DRIVER_CELL = "sky130_fd_sc_hd__buf_8"
LOAD_CELL = "sky130_fd_sc_hd__inv_2"

# The kit's inv_2 A rise capacitance, in fF, written as every load's *L
LOAD = 4.642


class Tree:
    """One net built segment by segment, each segment's wire capacitance at its far node."""

    def __init__(self, name: str):
        self.name = name
        self.loads: list[str] = []
        self.caps: list[tuple[str, float]] = []
        self.resistors: list[tuple[str, str, float]] = []
        self.internal = 0

    def node(self) -> str:
        self.internal += 1
        return f"{NET}:{self.internal}"

    def load(self) -> str:
        self.loads.append(f"l{len(self.loads) + 1}:A")
        return self.loads[-1]

    def segment(self, near: str, far: str, resistance: float, capacitance: float) -> str:
        self.resistors.append((near, far, round(resistance, 3)))
        self.caps.append((far, round(capacitance, 3)))
        return far

    def chain(self, near: str, values: list[tuple[float, float]]) -> str:
        """Segments in a row from near; the last ends on a new load pin."""
        for k, (resistance, capacitance) in enumerate(values):
            far = self.load() if k == len(values) - 1 else self.node()
            near = self.segment(near, far, resistance, capacitance)
        return near


# trees

def balanced() -> Tree:
    tree = Tree("balanced")
    level = [tree.segment(DRIVER, tree.node(), 40.0, 2.5)]
    for depth in range(1, 5):
        following = []
        for near in level:
            for _ in range(2):
                far = tree.load() if depth == 4 else tree.node()
                following.append(tree.segment(near, far, 40.0, 2.5))
        level = following
    return tree


def uneven() -> Tree:
    tree = Tree("uneven")
    stubs = {
        8: [(22.0, 0.9)],
        17: [(35.0, 1.4), (28.0, 1.1)],
        26: [(18.0, 0.7)],
        33: [(41.0, 1.6), (24.0, 0.8), (30.0, 1.2)],
    }
    near = DRIVER
    for k in range(1, 41):
        # R rises and C falls along the run, with a ripple so that no two neighbours match
        resistance = 18.0 + 1.1 * k + 6.0 * ((7 * k) % 5)
        capacitance = 3.6 - 0.05 * k + 0.35 * ((3 * k) % 4)
        far = tree.load() if k == 40 else tree.node()
        near = tree.segment(near, far, resistance, capacitance)
        if k in stubs:
            tree.chain(near, stubs[k])
    return tree


def side_branches() -> Tree:
    tree = Tree("side_branches")
    branches = {3: 1, 6: 3, 10: 5, 13: 2, 17: 4}
    near = DRIVER
    for k in range(1, 21):
        far = tree.load() if k == 20 else tree.node()
        near = tree.segment(near, far, 32.0, 2.2)
        if k in branches:
            tree.chain(near, [(48.0 + 4.0 * j, 1.5 + 0.2 * j) for j in range(branches[k])])
    return tree


def small_large() -> Tree:
    tree = Tree("small_large")
    near = DRIVER
    for _ in range(3):
        near = tree.segment(near, tree.node(), 36.0, 2.4)
    tree.chain(near, [(3.5, 0.2)])
    tree.chain(near, [(250.0, 30.0)] * 10)
    tree.chain(near, [(40.0, 2.5)] * 4)
    return tree


# files

def _number(value: float) -> str:
    return f"{value:g}"


def spef_text(tree: Tree) -> str:
    total = round(sum(value for _, value in tree.caps), 3)
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{tree.name}"',
        '*DATE ""',
        '*VENDOR "otwirereduce"',
        '*PROGRAM "make_trees.py"',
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
        f"*D_NET {NET} {_number(total)}",
        "",
        "*CONN",
        f"*I {DRIVER} O *D {DRIVER_CELL}",
    ]
    lines += [f"*I {pin} I *L {_number(LOAD)} *D {LOAD_CELL}" for pin in tree.loads]
    lines += ["", "*CAP"]
    lines += [f"{k} {node} {_number(value)}" for k, (node, value) in enumerate(tree.caps, 1)]
    lines += ["", "*RES"]
    lines += [f"{k} {near} {far} {_number(value)}" for k, (near, far, value) in enumerate(tree.resistors, 1)]
    lines += ["*END"]
    return "\n".join(lines) + "\n"


def verilog_text(tree: Tree) -> str:
    outputs = [f"out{k}" for k in range(1, len(tree.loads) + 1)]
    lines = ["// Written by tests/cases/reduce/make_trees.py"]
    lines += [f"module {tree.name} (in, {', '.join(outputs)});", "  input in;"]
    lines += [f"  output {output};" for output in outputs]
    lines += [f"  wire {NET};", "", f"  {DRIVER_CELL} drv (.A(in), .X({NET}));"]
    for pin, output in zip(tree.loads, outputs):
        instance = pin.split(":")[0]
        lines.append(f"  {LOAD_CELL} {instance} (.A({NET}), .Y({output}));")
    lines += ["endmodule"]
    return "\n".join(lines) + "\n"


def main() -> None:
    for tree in (balanced(), uneven(), side_branches(), small_large()):
        (FOLDER / f"{tree.name}.spef").write_text(spef_text(tree))
        (FOLDER / f"{tree.name}.v").write_text(verilog_text(tree))


if __name__ == "__main__":
    main()
