"""Writes nets.txt and routed.spef beside it from the gcd fixture: `.venv/bin/python tests/cases/routed/make_routed.py`.

The rule, at tt_025C_1v80 with the kit's Liberty and a 100 ps input slew, over the nets driven by a
combinational kit cell:
- kind: the twelve driver cells that drive the most nets (ties by name), each once, by its net of
  largest total capacitance (ties by net name);
- shielding: the twelve other nets of highest shielding ratio R1/Rd, the higher edge (ties by name).

routed.spef holds those D_NETs as the extraction wrote them, with *C_UNIT 1 FF and *R_UNIT 1 KOHM in
place of its PF and OHM and every value rescaled in decimal, so that the routed bench's reading is
checked against OpenSTA's with prefixes in both units.
"""

import re
from decimal import Decimal
from pathlib import Path

from otwirereduce.kit import get_kit
from otwirereduce.reduce.cells import CellLibrary
from otwirereduce.reduce.command import Receivers, classify
from otwirereduce.reduce.network import network
from otwirereduce.spef import read_spef

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parents[2]
SOURCE = ROOT / "tests" / "fixtures" / "gcd" / "6_final.spef"
VERILOG = ROOT / "tests" / "fixtures" / "gcd" / "6_final.v"
CORNER = "tt_025C_1v80"
SLEW = 100e-12
KINDS = 12
SHIELDED = 12

_INDEX = re.compile(r"\*(\d+)")


def choose() -> list[tuple[str, str, str, float]]:
    """(net, driver cell, rule, shielding ratio) of every chosen net."""
    kit = get_kit("sky130A")
    liberty = kit.liberty(CORNER)
    receivers = Receivers(liberty, VERILOG)
    spef = read_spef(SOURCE)
    found = [network(net, receivers) for net in spef.nets.values()]
    classed = [entry for entry in classify(found, receivers, CellLibrary([liberty]), None, SLEW)
               if entry.shielding is not None and not entry.driver.unplayable]
    counts: dict[str, int] = {}
    for entry in classed:
        counts[entry.driver.cell] = counts.get(entry.driver.cell, 0) + 1
    kinds = sorted(counts, key=lambda cell: (-counts[cell], cell))[:KINDS]
    chosen = []
    for cell in kinds:
        entry = min((entry for entry in classed if entry.driver.cell == cell),
                    key=lambda entry: (-entry.network.total_capacitance, entry.network.net))
        chosen.append((entry.network.net, cell, "kind", entry.shielding.highest))
    taken = {net for net, *_ in chosen}
    rest = sorted((entry for entry in classed if entry.network.net not in taken),
                  key=lambda entry: (-entry.shielding.highest, entry.network.net))
    chosen += [(entry.network.net, entry.driver.cell, "shielding", entry.shielding.highest)
               for entry in rest[:SHIELDED]]
    return chosen


def rescaled(value: str, shift: int) -> str:
    return str(Decimal(value).scaleb(shift).normalize()) if Decimal(value) else "0"


def subset(text: str, names: set[str]) -> str:
    """The header, the name map entries used, the ports and the D_NETs named, in FF and KOHM."""
    head, _, rest = text.partition("*NAME_MAP")
    mapping, _, rest = rest.partition("\n*PORTS")
    ports, _, body = rest.partition("\n*D_NET")
    body = "*D_NET" + body
    entries = {}
    for line in mapping.split("\n"):
        if line.strip():
            index, name = line.split(maxsplit=1)
            entries[index] = name.strip()
    blocks = re.findall(r"^\*D_NET .*?^\*END\n", body, flags=re.M | re.S)
    chosen = []
    for block in blocks:
        words = block.split(maxsplit=3)
        if entries.get(words[1], words[1]) in names:
            chosen.append(block)
    if len(chosen) != len(names):
        raise SystemExit(f"{len(chosen)} of {len(names)} nets found in {SOURCE}")
    used = sorted({int(number) for block in chosen for number in _INDEX.findall(block)})

    lines = []
    section = None
    for block in chosen:
        for line in block.splitlines():
            words = line.split()
            if words and words[0].startswith("*") and not words[0][1:].isdigit():
                section = words[0]
            if words[:1] == ["*D_NET"]:
                line = f"*D_NET {words[1]} {rescaled(words[2], 3)}"
            elif section == "*CAP" and words and words[0].isdigit():
                line = " ".join(words[:-1] + [rescaled(words[-1], 3)])
            elif section == "*RES" and words and words[0].isdigit():
                line = " ".join(words[:-1] + [rescaled(words[-1], -3)])
            lines.append(line)
        lines.append("")
    head = head.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    if "*C_UNIT 1 FF" not in head or "*R_UNIT 1 KOHM" not in head:
        raise SystemExit(f"{SOURCE}: units are not PF and OHM")
    names_used = [f"*{number} {entries[f'*{number}']}" for number in used if f"*{number}" in entries]
    return (head + "*NAME_MAP\n" + "\n".join(names_used) + "\n\n*PORTS" + ports.rstrip() + "\n\n"
            + "\n".join(lines))


def main() -> None:
    chosen = choose()
    rows = ["# The routed bench's gcd nets, written by make_routed.py beside this file; its docstring gives the rule.",
            "# net  driver cell  rule  R1/Rd at tt_025C_1v80, 100 ps"]
    rows += [f"{net}  {cell}  {rule}  {ratio:.4g}" for net, cell, rule, ratio in chosen]
    (FOLDER / "nets.txt").write_text("\n".join(rows) + "\n")
    text = subset(SOURCE.read_text(), {net for net, *_ in chosen})
    generated = "// Written by tests/cases/routed/make_routed.py from tests/fixtures/gcd/6_final.spef\n"
    (FOLDER / "routed.spef").write_text(text.replace("*SPEF", generated + "*SPEF", 1))


if __name__ == "__main__":
    main()
