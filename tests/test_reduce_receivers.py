import re
import time
from pathlib import Path

import pytest

from helpers import PDK_ROOT
from otwirereduce.reduce.receivers import ReceiverError, read_instances, read_pin_capacitance

ROOT = Path(__file__).resolve().parents[1]
KIT_LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
OWN_LIBERTY = ROOT / "lib/tt_025C_1v80/otwirereduce.lib"
GCD_NETLIST = ROOT / "tests/fixtures/gcd/6_final.v"

INV = "sky130_fd_sc_hd__inv_2"
NAND = "sky130_fd_sc_hd__nand2_1"


def at(path: Path) -> str:
    return re.escape(str(path))


def exact(value: float):
    return pytest.approx(value, rel=1e-12, abs=0)


def grep_unit(path: Path) -> float:
    match = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(pf|ff)"?\s*\)', path.read_text())
    assert match, f"no capacitive_load_unit in {path}"
    return float(match[1]) * {"pf": 1e-12, "ff": 1e-15}[match[2]]


def grep_pin(path: Path, cell: str, pin: str) -> dict[str, float]:
    """The numbers a pin group gives at its own indentation, nested groups left out."""
    lines = path.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if re.fullmatch(rf'\s*cell \("?{cell}"?\) {{', line))
    header = next(k for k in range(start, len(lines)) if re.fullmatch(rf'\s*pin \("?{pin}"?\) {{', lines[k]))
    outer = len(lines[header]) - len(lines[header].lstrip())
    inner = len(lines[header + 1]) - len(lines[header + 1].lstrip())
    found = {}
    for line in lines[header + 1:]:
        indent = len(line) - len(line.lstrip())
        if indent <= outer:
            break
        match = re.fullmatch(r"\s*(\w+) : ([\d.]+);", line)
        if indent == inner and match:
            found[match[1]] = float(match[2])
    return found


def liberty(tmp_path: Path, pins: str, unit: str = '(1, "pf")', cells: str = "") -> Path:
    path = tmp_path / "small.lib"
    path.write_text(
        "library (small) {\n"
        '  time_unit : "1ns";\n'
        f"  capacitive_load_unit {unit};\n"
        "  cell (inv) {\n"
        f"{pins}"
        "    pin (Y) {\n"
        "      direction : output;\n"
        '      function : "!A";\n'
        "    }\n"
        "  }\n"
        f"{cells}"
        "}\n"
    )
    return path


def pin_a(attributes: str) -> str:
    return f"    pin (A) {{\n      direction : input;\n{attributes}    }}\n"


@pytest.fixture(scope="module")
def kit():
    return read_pin_capacitance(KIT_LIBERTY)


# kit and own Liberty

def test_kit_inv_2_takes_rise(kit):
    found = grep_pin(KIT_LIBERTY, INV, "A")
    assert found["rise_capacitance"] > found["capacitance"] > found["fall_capacitance"]
    assert grep_unit(KIT_LIBERTY) == 1e-12
    assert kit.capacitance(INV, "A") == exact(found["rise_capacitance"] * 1e-12)
    assert kit.capacitance(INV, "A") == exact(4.642e-15)


def test_kit_nand2_1_b(kit):
    found = grep_pin(KIT_LIBERTY, NAND, "B")
    edges = (found["rise_capacitance"], found["fall_capacitance"])
    assert edges[0] != edges[1]
    assert kit.capacitance(NAND, "B") == exact(max(edges) * grep_unit(KIT_LIBERTY))
    assert kit.capacitance(NAND, "B") != exact(kit.capacitance(NAND, "A"))


def test_kit_cells_and_path(kit):
    assert {INV, NAND, "sky130_fd_sc_hd__buf_8"} <= kit.cells
    assert len(kit.cells) == len(re.findall(r'^\s*cell \("', KIT_LIBERTY.read_text(), flags=re.M))
    assert kit.path == KIT_LIBERTY


def test_kit_read_time():
    start = time.perf_counter()
    read_pin_capacitance(KIT_LIBERTY)
    assert time.perf_counter() - start < 2.0


def test_own_inv_2():
    found = grep_pin(OWN_LIBERTY, INV, "A")
    edges = (found["rise_capacitance"], found["fall_capacitance"])
    assert edges[0] != edges[1]
    own = read_pin_capacitance(OWN_LIBERTY)
    assert own.cells == {INV, NAND, "sky130_fd_sc_hd__buf_8"}
    assert own.capacitance(INV, "A") == exact(max(edges) * grep_unit(OWN_LIBERTY))


# which value is taken

@pytest.mark.parametrize(
    "attributes, expected",
    [
        ("rise_capacitance : 0.006; fall_capacitance : 0.004; capacitance : 0.005;", 0.006),
        ("rise_capacitance : 0.004; fall_capacitance : 0.006; capacitance : 0.005;", 0.006),
        ("rise_capacitance : 0.003; fall_capacitance : 0.002; capacitance : 0.009;", 0.003),
        ("capacitance : 0.005;", 0.005),
        ("capacitance : 0.005; rise_capacitance : 0.006;", 0.006),
        ("capacitance : 0.005; rise_capacitance : 0.004;", 0.005),
        ("capacitance : 0.005; fall_capacitance : 0.007;", 0.007),
        ("capacitance : 0.005; fall_capacitance : 0.003;", 0.005),
    ],
)
def test_larger_edge(tmp_path, attributes, expected):
    path = liberty(tmp_path, pin_a(f"      {attributes}\n"))
    assert read_pin_capacitance(path).capacitance("inv", "A") == exact(expected * 1e-12)


def test_nested_groups_never_taken(tmp_path):
    pins = (
        "    pin (A) {\n"
        "      internal_power () { rise_capacitance : 0.5; capacitance : 0.5; }\n"
        "      direction : input;\n"
        "      receiver_capacitance () {\n"
        "        capacitance : 0.7;\n"
        "        fall_capacitance : 0.8;\n"
        "        timing () {\n"
        "          rise_capacitance : 0.9;\n"
        "        }\n"
        "      }\n"
        "      capacitance : 0.002;\n"
        "      timing () { fall_capacitance : 0.6; }\n"
        "    }\n"
        "    test_cell () {\n"
        "      pin (A) { direction : input; capacitance : 0.4; }\n"
        "    }\n"
    )
    wire_load = '  wire_load ("small") { capacitance : 0.3; }\n'
    path = liberty(tmp_path, pins, cells=wire_load)
    assert read_pin_capacitance(path).capacitance("inv", "A") == exact(0.002e-12)


@pytest.mark.parametrize("unit, value", [("(1, ff)", 4.642), ('(1, "ff")', 4.642), ("(1000, ff)", 0.004642)])
def test_ff_unit(tmp_path, unit, value):
    path = liberty(tmp_path, pin_a(f"      capacitance : {value};\n"), unit=unit)
    assert read_pin_capacitance(path).capacitance("inv", "A") == exact(4.642e-15)


def test_multi_pin_group_and_inout(tmp_path):
    pins = "    pin (A, B) {\n      direction : inout;\n      capacitance : 0.003;\n    }\n"
    found = read_pin_capacitance(liberty(tmp_path, pins))
    assert found.capacitance("inv", "A") == found.capacitance("inv", "B") == exact(0.003e-12)


def test_zero_taken_and_negative_refused(tmp_path):
    path = liberty(tmp_path, pin_a("      capacitance : 0;\n"))
    assert read_pin_capacitance(path).capacitance("inv", "A") == 0.0
    path = liberty(tmp_path, pin_a("      capacitance : -1e-9;\n"))
    with pytest.raises(ReceiverError, match=rf"{at(path)}:7: capacitance of pin A of cell inv is negative"):
        read_pin_capacitance(path)


# lookups that fail

def test_missing_cell(kit):
    with pytest.raises(ReceiverError, match=rf"{at(KIT_LIBERTY)}: cell nokit__inv_2 is not in"):
        kit.capacitance("nokit__inv_2", "A")


def test_missing_pin(kit):
    with pytest.raises(ReceiverError, match=rf"{at(KIT_LIBERTY)}:\d+: cell {INV} has no pin B"):
        kit.capacitance(INV, "B")


def test_output_pin(kit):
    with pytest.raises(ReceiverError, match=rf"{at(KIT_LIBERTY)}:\d+: pin Y of cell {INV} is an output pin"):
        kit.capacitance(INV, "Y")


def test_no_direction_or_value(tmp_path):
    path = liberty(tmp_path, "    pin (A) {\n      capacitance : 0.002;\n    }\n")
    with pytest.raises(ReceiverError, match="pin A of cell inv has no direction"):
        read_pin_capacitance(path).capacitance("inv", "A")
    path = liberty(tmp_path, pin_a("      rise_capacitance : 0.002;\n"))
    with pytest.raises(ReceiverError, match="pin A of cell inv has neither fall_capacitance nor capacitance"):
        read_pin_capacitance(path).capacitance("inv", "A")


def test_bus_pin_refused(tmp_path):
    bus = (
        "    bus (D) {\n"
        "      bus_type : bus2;\n"
        "      direction : input;\n"
        "      capacitance : 0.002;\n"
        "      pin (D[0]) { capacitance : 0.003; }\n"
        "    }\n"
    )
    found = read_pin_capacitance(liberty(tmp_path, bus))
    for pin in ("D", "D[0]", "D[1]"):
        with pytest.raises(ReceiverError, match=rf"pin {re.escape(pin)} of cell inv belongs to bus or bundle D"):
            found.capacitance("inv", pin)


# files that fail

def test_missing_file(tmp_path):
    with pytest.raises(ReceiverError, match=f"{at(tmp_path / 'absent.lib')}: cannot be read"):
        read_pin_capacitance(tmp_path / "absent.lib")


@pytest.mark.parametrize(
    "attributes, message",
    [
        ("      capacitance : 0.00x4;\n", "capacitance of pin A of cell inv is '0.00x4', not a number"),
        ("      rise_capacitance : ;\n", "rise_capacitance of pin A of cell inv is '', not a number"),
        ("      fall_capacitance : nan;\n", "fall_capacitance of pin A of cell inv is 'nan', not a number"),
    ],
)
def test_garbled_number(tmp_path, attributes, message):
    path = liberty(tmp_path, pin_a(attributes))
    with pytest.raises(ReceiverError, match=rf"{at(path)}:7: {re.escape(message)}"):
        read_pin_capacitance(path)


def test_missing_brace(tmp_path):
    path = liberty(tmp_path, "    pin (A) {\n      direction : input;\n      capacitance : 0.002;\n")
    with pytest.raises(ReceiverError, match=rf"{at(path)}:1: group library \(small\) is never closed"):
        read_pin_capacitance(path)


def test_extra_brace(tmp_path):
    path = liberty(tmp_path, pin_a("      capacitance : 0.002;\n") + "    }\n")
    with pytest.raises(ReceiverError, match=rf"{at(path)}:15: }} closes no group"):
        read_pin_capacitance(path)


def test_missing_brace_in_skipped_group(tmp_path):
    path = liberty(tmp_path, pin_a("      capacitance : 0.002;\n      timing () {\n"))
    with pytest.raises(ReceiverError, match="is never closed"):
        read_pin_capacitance(path)


def test_no_load_unit(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text("library (small) {\n  cell (inv) {\n    pin (A) { direction : input; capacitance : 1; }\n  }\n}")
    with pytest.raises(ReceiverError, match=rf"{at(path)}:1: library small has no capacitive_load_unit"):
        read_pin_capacitance(path)


@pytest.mark.parametrize(
    "unit, message",
    [
        ('(1, "pv")', "unit 'pv' is not a farad unit"),
        ("(0, pf)", "multiplier 0 is not positive"),
        ("(one, pf)", "multiplier is 'one', not a number"),
        ("(1)", "takes a number and a unit"),
    ],
)
def test_garbled_load_unit(tmp_path, unit, message):
    path = liberty(tmp_path, pin_a("      capacitance : 0.002;\n"), unit=unit)
    with pytest.raises(ReceiverError, match=rf"{at(path)}:3: capacitive_load_unit .*{re.escape(message)}"):
        read_pin_capacitance(path)


def test_repeated_attribute_and_cell(tmp_path):
    path = liberty(tmp_path, pin_a("      capacitance : 0.002;\n      capacitance : 0.003;\n"))
    with pytest.raises(ReceiverError, match=rf"{at(path)}:8: capacitance of pin A of cell inv is given twice"):
        read_pin_capacitance(path)
    path = liberty(tmp_path, pin_a("      capacitance : 0.002;\n"), cells="  cell (inv) {\n  }\n")
    with pytest.raises(ReceiverError, match=rf"{at(path)}:14: cell inv is given twice, first at line 4"):
        read_pin_capacitance(path)


def test_comments(tmp_path):
    attributes = (
        "      /* capacitance : 0.9;\n"
        "         } */\n"
        "      capacitance : 0.002; /* pf */\n"
        '      function : "/* A";\n'
    )
    path = liberty(tmp_path, pin_a(attributes))
    assert read_pin_capacitance(path).capacitance("inv", "A") == exact(0.002e-12)
    path = liberty(tmp_path, pin_a("      /* capacitance : 0.9;\n"))
    with pytest.raises(ReceiverError, match=rf"{at(path)}:7: comment is never closed"):
        read_pin_capacitance(path)


def test_not_liberty(tmp_path):
    path = tmp_path / "top.v"
    path.write_text("module top (a);\n  input a;\nendmodule\n")
    with pytest.raises(ReceiverError, match=rf"{at(path)}:\d+: "):
        read_pin_capacitance(path)
    path.write_text("")
    with pytest.raises(ReceiverError, match=rf"{at(path)}:1: no library group"):
        read_pin_capacitance(path)


# Verilog instances

NETLIST = r"""/* Generated for the receiver tests
   sky130_fd_sc_hd__inv_2 ghost (.A(a), .Y(b)); */
`timescale 1ns / 1ps
module top (in, out0, \out[1] );
  input in;
  output out0;
  output \out[1] ;
  wire n1, n2;
  wire [3:0] bus;
  assign bus = {3'b000, n1};
  // sky130_fd_sc_hd__buf_8 commented (.A(in), .X(n1));
  sky130_fd_sc_hd__buf_8 drv (.A(in), .X(n1));
  (* keep *)
  sky130_fd_sc_hd__nand2_1
    _123_ (
      .A(n1),   // first input
      .B(1'b1),
      .Y(n2)
    );
  sky130_fd_sc_hd__inv_2 \load[3]  (.A(n2), .Y(out0));
  sky130_fd_sc_hd__inv_2 l1 (.A(n2), .Y(\out[1] )), l2 (.A(n2), .Y());
endmodule
"""


def netlist(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "top.v"
    path.write_text(text)
    return path


def test_instances(tmp_path):
    assert read_instances(netlist(tmp_path, NETLIST)) == {
        "drv": "sky130_fd_sc_hd__buf_8",
        "_123_": NAND,
        "load[3]": INV,
        "l1": INV,
        "l2": INV,
    }


LEAF = "module leaf (a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hd__inv_2 u0 (.A(a), .Y(y));\nendmodule\n"


def test_instances_of_named_top(tmp_path):
    path = netlist(tmp_path, LEAF + NETLIST)
    assert read_instances(path, top="leaf") == {"u0": INV}
    assert len(read_instances(path, top="top")) == 5
    with pytest.raises(ReceiverError, match=rf"{at(path)}: modules leaf, top leave 2 uninstantiated \(leaf, top\)"):
        read_instances(path)
    with pytest.raises(ReceiverError, match=rf"{at(path)}: no module core; the file holds leaf, top"):
        read_instances(path, top="core")


def test_hierarchy_flattened(tmp_path):
    text = NETLIST.replace("endmodule", "  leaf u_a (.a(n2), .y());\n  \\leaf  \\u_b[0]  (.a(n1), .y());\nendmodule")
    path = netlist(tmp_path, LEAF + text)
    found = read_instances(path)
    assert len(found) == 7
    assert found["u_a/u0"] == found["u_b[0]/u0"] == INV
    assert "u_a" not in found
    assert read_instances(path, top="leaf") == {"u0": INV}


def test_hierarchy_failures(tmp_path):
    path = netlist(tmp_path, LEAF.replace("sky130_fd_sc_hd__inv_2 u0", "leaf u0") + NETLIST)
    with pytest.raises(ReceiverError, match=rf"{at(path)}:4: module leaf holds itself through u0"):
        read_instances(path, top="leaf")
    text = NETLIST.replace("endmodule", "  sky130_fd_sc_hd__inv_2 \\u_c/u0  ();\n  leaf u_c ();\nendmodule")
    path = netlist(tmp_path, LEAF + text)
    with pytest.raises(ReceiverError, match=rf"{at(path)}:4: instance u_c/u0 is given twice"):
        read_instances(path)


def test_gcd_netlist(kit):
    text = GCD_NETLIST.read_text()
    names = re.findall(r"^module\s+\\?(\S+)", text, flags=re.M)
    parts = text.split("\nendmodule")
    leaf = r"^\s*(sky130_fd_sc_hd__\w+)\s+\\?(\S+)\s*\("
    expected = {name: cell for cell, name in re.findall(leaf, parts[0], flags=re.M)}
    for name, part in zip(names[1:], parts[1:]):
        outer = re.findall(rf"^\s*\\?{re.escape(name)}\s+\\?(\S+)\s*\(", parts[0], flags=re.M)
        assert len(outer) == 1
        expected |= {f"{outer[0]}/{inner}": cell for cell, inner in re.findall(leaf, part, flags=re.M)}

    found = read_instances(GCD_NETLIST)
    assert len(names) > 1 and any("/" in name for name in found)
    assert found == expected
    assert set(found.values()) <= kit.cells


def test_instance_given_twice(tmp_path):
    path = netlist(tmp_path, NETLIST.replace("l2 (", "l1 ("))
    with pytest.raises(ReceiverError, match=rf"{at(path)}:21: instance l1 is given twice, first at line 21"):
        read_instances(path)


def test_netlist_missing_file(tmp_path):
    with pytest.raises(ReceiverError, match=f"{at(tmp_path / 'absent.v')}: cannot be read"):
        read_instances(tmp_path / "absent.v")


def test_netlist_without_module(tmp_path):
    path = netlist(tmp_path, "// nothing here\n\n")
    with pytest.raises(ReceiverError, match=rf"{at(path)}:3: no module in this file"):
        read_instances(path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("endmodule\n", "", r":4: module top has no endmodule"),
        (".Y(out0));", ".Y(out0);", r":20: no \) ends the connections of instance load\[3\]"),
        ("/* Generated", "/ * Generated", r":1: expected a module, found '/'"),
        ("// sky130_fd_sc_hd__buf_8", "/* sky130_fd_sc_hd__buf_8", r":11: /\* is never closed"),
        ("  wire n1, n2;\n", "  always @(in) n1 = in;\n", r":8: always in module top; only structural netlists"),
        ("drv (.A", "drv[1:0] (.A", r":12: instance array drv\[...\] of sky130_fd_sc_hd__buf_8 is not read"),
        ("l2 (.A(n2), .Y());", "l2 (.A(n2), .Y()) l3 ();", r":21: expected ; or , after instance l2, found 'l3'"),
    ],
)
def test_netlist_failures(tmp_path, old, new, message):
    assert old in NETLIST
    path = netlist(tmp_path, NETLIST.replace(old, new, 1))
    with pytest.raises(ReceiverError, match=at(path) + message):
        read_instances(path)


# the Liberty search order of reduce

def test_search_order_given_then_ours_then_the_kit():
    from otwirereduce.kit import Sky130A
    from otwirereduce.reduce.command import liberties

    kit = Sky130A(PDK_ROOT)
    found = liberties(kit, "ss_100C_1v60", ["a.lib", "b.lib"])
    clone = Path(__file__).resolve().parent.parent
    assert found == [Path("a.lib"), Path("b.lib"), clone / "lib/library/ss_100C_1v60/otwirereduce.lib",
                     clone / "lib/ss_100C_1v60/otwirereduce.lib", kit.liberty("ss_100C_1v60")]
    assert liberties(kit, "ss_100C_1v60", None) == found[2:]


@pytest.mark.parametrize("corner", ["ss_100C_1v60", "ff_n40C_1v95"])
def test_receivers_take_our_library_before_the_kit(monkeypatch, corner):
    from otwirereduce.kit import Sky130A
    from otwirereduce.reduce.command import Receivers, liberties
    from otwirereduce.spef import Conn

    monkeypatch.chdir(ROOT)
    kit = Sky130A(PDK_ROOT)
    ours = read_pin_capacitance(ROOT / "lib/library" / corner / "otwirereduce.lib").capacitance(INV, "A")
    theirs = read_pin_capacitance(kit.liberty(corner)).capacitance(INV, "A")
    assert ours != pytest.approx(theirs, rel=1e-3, abs=0)
    found, source = Receivers(liberties(kit, corner, None), None)(Conn("u1:A", "I", INV))
    assert (found, source) == (exact(ours), "liberty")
