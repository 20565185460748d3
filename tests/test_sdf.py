import math
import re
from pathlib import Path

import pytest

from helpers import PDK_ROOT, complaints, tool_output
from otwirereduce import __version__
from otwirereduce.kit import Sky130A
from otwirereduce.sdf import Interconnect, SdfError, write_sdf

BUF = "sky130_fd_sc_hd__buf_8"
INV = "sky130_fd_sc_hd__inv_2"

PS = 1e-12

# One-pole stages: a step gives its 50% point after ln 2 * tau, 6.931472 ps for tau = 10 ps and
# 10.397208 ps for tau = 15 ps.
TAU_10PS = 6.931471805599453e-12
TAU_15PS = 1.0397207708399179e-11

TOKEN = re.compile(r'\(|\)|"[^"]*"|(?:\\.|[^\s()"\\])+')


# reading back

def read_tree(path: Path) -> list:
    """The file as nested lists of words, one list for each parenthesis."""
    text = path.read_text()
    assert TOKEN.sub("", text).strip() == "", text
    stack = [[]]
    for word in TOKEN.findall(text):
        if word == "(":
            stack.append([])
        elif word == ")":
            closed = stack.pop()
            stack[-1].append(closed)
        else:
            stack[-1].append(word)
    assert len(stack) == 1 and len(stack[0]) == 1, text
    return stack[0][0]


def delay(triple: list) -> float:
    """A (min::max) triple in ps, whose min and max must agree."""
    assert len(triple) == 1, triple
    minimum, typical, maximum = triple[0].split(":")
    assert typical == "" and minimum == maximum, triple
    assert "." in minimum, triple
    return float(minimum)


def interconnects(tree: list) -> list[tuple[str, str, float, float]]:
    """Source, sink, rise and fall in ps of each INTERCONNECT of the one top CELL."""
    cell = tree[-1]
    assert cell[:3] == ["CELL", ["CELLTYPE", '"top"'], ["INSTANCE"]] and len(cell) == 4, cell
    assert cell[3][0] == "DELAY" and len(cell[3]) == 2, cell
    absolute = cell[3][1]
    assert absolute[0] == "ABSOLUTE", absolute
    rows = []
    for entry in absolute[1:]:
        assert entry[0] == "INTERCONNECT" and len(entry) == 5, entry
        rows.append((entry[1], entry[2], delay(entry[3]), delay(entry[4])))
    return rows


def near(values, rel: float = 1e-6):
    return pytest.approx(values, rel=rel, abs=0)


# written file

def test_write_then_read(tmp_path):
    path = tmp_path / "top.sdf"
    write_sdf(
        path,
        "top",
        [Interconnect("drv:X", "load:A", TAU_10PS, TAU_15PS), Interconnect("drv:X", "load2:A", 3.1e-12, 2.4e-12)],
    )
    tree = read_tree(path)
    assert tree[:-1] == [
        "DELAYFILE",
        ["SDFVERSION", '"3.0"'],
        ["DESIGN", '"top"'],
        ["DATE", '""'],
        ["VENDOR", '"otwirereduce"'],
        ["PROGRAM", '"otwirereduce"'],
        ["VERSION", f'"{__version__}"'],
        ["DIVIDER", "/"],
        ["TIMESCALE", "1ps"],
    ]
    rows = interconnects(tree)
    assert [row[:2] for row in rows] == [("drv/X", "load/A"), ("drv/X", "load2/A")]
    assert rows[0][2:] == near((6.931472, 10.397208))
    assert rows[1][2:] == near((3.1, 2.4))


def test_same_delays_same_file(tmp_path):
    items = [Interconnect("drv:X", "load:A", TAU_10PS, TAU_15PS)]
    write_sdf(tmp_path / "first.sdf", "top", items, program="bench", version="2.0")
    write_sdf(tmp_path / "second.sdf", "top", items, program="bench", version="2.0")
    assert (tmp_path / "first.sdf").read_bytes() == (tmp_path / "second.sdf").read_bytes()
    assert '(PROGRAM "bench")' in (tmp_path / "first.sdf").read_text()


@pytest.mark.parametrize("seconds", [0.0, 1e-17, 1.2345678912e-15, TAU_10PS, 3.3e-9, 0.25])
def test_number_round_trip(tmp_path, seconds):
    path = tmp_path / "top.sdf"
    write_sdf(path, "top", [Interconnect("drv:X", "load:A", seconds, 1.5 * seconds)])
    [row] = interconnects(read_tree(path))
    assert row[2:] == near((seconds / PS, 1.5 * seconds / PS))


def test_reversed_pair_is_another_arc(tmp_path):
    path = tmp_path / "top.sdf"
    write_sdf(path, "top", [Interconnect("a:Z", "b:A", 1e-12, 2e-12), Interconnect("b:A", "a:Z", 3e-12, 4e-12)])
    assert [row[:2] for row in interconnects(read_tree(path))] == [("a/Z", "b/A"), ("b/A", "a/Z")]


# names

@pytest.mark.parametrize(
    "name, written",
    [
        ("drv:X", "drv/X"),
        ("in", "in"),
        ("data[3]", "data[3]"),
        ("sram:DO[3]", "sram/DO[3]"),
        ("a[1]b", r"a\[1\]b"),
        ("core/alu:A", "core/alu/A"),
        (r"core\/alu:A", r"core\/alu/A"),
        ("core.alu:A", r"core\.alu/A"),
        ("reg[3]:Q", r"reg\[3\]/Q"),
        ("u:x:A", r"u\:x/A"),
        ("load$2:A", r"load\$2/A"),
        ("1st:A", r"\1st/A"),
        (r"reg\[3\]:Q", r"reg\[3\]/Q"),
    ],
)
def test_names(tmp_path, name, written):
    path = tmp_path / "top.sdf"
    write_sdf(path, "top", [Interconnect(name, "far:A", 1e-12, 2e-12)])
    [row] = interconnects(read_tree(path))
    assert row[:2] == (written, "far/A")


# refused input

def one(source="drv:X", sink="load:A", rise=1e-12, fall=2e-12):
    return [Interconnect(source, sink, rise, fall)]


@pytest.mark.parametrize(
    "design, items, message",
    [
        ("top", one(rise=-1e-15), r"INTERCONNECT drv:X load:A: rise delay -1e-15 s is not"),
        ("top", one(rise=-5e-324), r"INTERCONNECT drv:X load:A: rise delay -5e-324 s is not"),
        ("top", one(fall=-1e-15), r"INTERCONNECT drv:X load:A: fall delay -1e-15 s is not"),
        ("top", one(rise=math.nan), r"INTERCONNECT drv:X load:A: rise delay nan s is not"),
        ("top", one(fall=math.inf), r"INTERCONNECT drv:X load:A: fall delay inf s is not"),
        ("top", one(fall=None), r"INTERCONNECT drv:X load:A: fall delay None s is not"),
        ("top", one(source=""), r"INTERCONNECT  load:A: name is empty"),
        ("top", one(sink=""), r"INTERCONNECT drv:X : name is empty"),
        ("top", one(source="drv:"), r"INTERCONNECT drv: load:A: name 'drv:' has an empty instance or pin"),
        ("top", one(sink=":A"), r"INTERCONNECT drv:X :A: name ':A' has an empty instance or pin"),
        ("top", one(sink="load 2:A"), r"INTERCONNECT drv:X load 2:A: name 'load 2:A' holds whitespace or a quote"),
        ("top", one(sink="load:A\t"), r"INTERCONNECT drv:X load:A\t: name 'load:A\\t' holds whitespace"),
        ("top", one(source='drv"1:X'), r"INTERCONNECT drv\"1:X load:A: name 'drv\"1:X' holds whitespace or a quote"),
        ("top", one(sink="drv:X"), r"INTERCONNECT drv:X drv:X: source and sink are the same pin"),
        ("top", one() + one(rise=5e-12), r"INTERCONNECT drv:X load:A: this source and sink are given twice"),
        ("top", one(source="a.b:X") + one(source=r"a\.b:X"), r"INTERCONNECT a\\.b:X load:A: .* given twice"),
        ("top", [], r"no interconnect to write"),
        ("", one(), r"design is empty"),
        ("my top", one(), r"design 'my top' holds whitespace or a quote"),
    ],
    ids=[
        "negative_rise",
        "just_below_zero",
        "negative_fall",
        "nan",
        "infinite",
        "missing",
        "empty_source",
        "empty_sink",
        "empty_pin",
        "empty_instance",
        "space",
        "tab",
        "quote",
        "same_pin",
        "twice",
        "twice_once_escaped",
        "nothing",
        "empty_design",
        "design_space",
    ],
)
def test_refused(tmp_path, design, items, message):
    path = tmp_path / "top.sdf"
    with pytest.raises(SdfError, match=rf"^{re.escape(str(path))}: {message}"):
        write_sdf(path, design, items)
    assert not path.exists()


# OpenSTA

def verilog_name(name: str) -> str:
    return name if re.fullmatch(r"[A-Za-z_]\w*", name) else f"\\{name} "


def netlist(driver: str = "drv", load: str = "load", tap: str | None = None) -> str:
    """drv drives n1 into load and load2; tap, a port or one bit of a bus port, takes n1 straight out."""
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", tap or "")
    port = bit[1] if bit else tap
    lines = [f"module top (in, y, y2{f', {port}' if port else ''});", "  input in;", "  output y;", "  output y2;"]
    if bit:
        lines.append(f"  output [{bit[2]}:0] {port};")
    elif tap:
        lines.append(f"  output {tap};")
    lines.append("  wire n1;")
    if tap:
        lines.append(f"  assign {tap} = n1;")
    lines += [
        f"  {BUF} {verilog_name(driver)} (.A(in), .X(n1));",
        f"  {INV} {verilog_name(load)} (.A(n1), .Y(y));",
        f"  {INV} load2 (.A(n1), .Y(y2));",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def tcl_pin(name: str) -> str:
    instance, _, pin = name.rpartition(":")
    return f"{instance}/{pin}" if instance else pin


LOADS = [Interconnect("drv:X", "load:A", TAU_10PS, TAU_15PS), Interconnect("drv:X", "load2:A", 3.1e-12, 2.4e-12)]


@pytest.mark.flow
@pytest.mark.parametrize(
    "design, items",
    [
        (dict(), LOADS),
        (dict(tap="tap"), LOADS + [Interconnect("drv:X", "tap", 21e-12, 17e-12)]),
        (dict(tap="out[1]"), LOADS + [Interconnect("drv:X", "out[1]", 21e-12, 17e-12)]),
        (
            dict(driver="drv.a/b", load="load[3]"),
            [Interconnect(r"drv.a\/b:X", "load[3]:A", TAU_10PS, TAU_15PS), Interconnect(r"drv.a\/b:X", "load2:A", 3.1e-12, 2.4e-12)],
        ),
        # written 1.00000000e-05, since OpenSTA stops on 1e-05
        (dict(), [Interconnect("drv:X", "load:A", 1e-17, 2e-12)]),
    ],
    ids=["loads", "port_sink", "bus_bit_sink", "escaped_instances", "tiny_delay"],
)
def test_opensta_applies_the_delays(tmp_path, design, items):
    liberty = Sky130A(PDK_ROOT).liberty("tt_025C_1v80")
    (tmp_path / "top.v").write_text(netlist(**design))
    write_sdf(tmp_path / "top.sdf", "top", items)
    lines = [
        f"read_liberty {liberty}",
        "read_verilog top.v",
        "link_design top",
        "read_sdf top.sdf",
        "set_cmd_units -time ps",
        "report_annotated_delay -report_annotated",
    ]
    lines += [f"report_edges -from {{{tcl_pin(item.source)}}} -to {{{tcl_pin(item.sink)}}} -digits 9" for item in items]
    (tmp_path / "read.tcl").write_text("\n".join(lines) + "\n")
    output = tool_output(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], tmp_path)
    assert complaints(output) == []

    annotated = re.findall(r"^ (?:internal|primary output) net +\S+ -> \S+ *$", output, flags=re.M)
    assert len(annotated) == len(items), output
    for item in items:
        # the heading prints names without their escapes
        heading = re.escape(f"{tcl_pin(item.source)} -> {tcl_pin(item.sink)} wire".replace("\\", ""))
        edges = re.search(rf"^{heading}\n  \^ -> \^ (\S+):(\S+)\n  v -> v (\S+):(\S+)$", output, flags=re.M)
        assert edges, output
        rise, fall = item.rise / PS, item.fall / PS
        assert [float(value) for value in edges.groups()] == near([rise, rise, fall, fall])
