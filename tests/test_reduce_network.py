import re
from pathlib import Path

import numpy as np
import pytest

from helpers import PDK_ROOT
from otwirereduce.reduce.command import Receivers
from otwirereduce.reduce.methods import METHODS, reduce_network
from otwirereduce.reduce.network import NetworkError, network
from otwirereduce.spef import Conn, SpefError, read_spef

KIT_LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

BUF = "sky130_fd_sc_hd__buf_8"
INV = "sky130_fd_sc_hd__inv_2"
FLOP = "sky130_fd_sc_hd__dfxtp_1"

HEADER = """\
*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE ""
*VENDOR "otwirereduce"
*PROGRAM "otwirereduce"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT {time}
*C_UNIT {cap}
*R_UNIT {res}
*L_UNIT 1 HENRY
"""

# drv:X -36- n1:1 -120.5- n1:2 -250- l1:A, and n1:1 -40- l2:A; in fF and ohm
NET = """
*D_NET n1 {total}

*CONN
*I drv:X O *D {buf}
*I l1:A I *L {load1} *D {inv}
*I l2:A I *L {load2} *D {inv}

*CAP
1 n1:1 {c1}
2 n1:2 {c2}
3 l1:A {c3}
4 l2:A {c4}

*RES
1 drv:X n1:1 {r1}
2 n1:1 n1:2 {r2}
3 n1:2 l1:A {r3}
4 n1:1 l2:A {r4}
*END
"""

CAPS = dict(total=12.0, load1=4.642, load2=1.681, c1=2.5, c2=7.25, c3=1.5, c4=0.75)
RESISTORS = dict(r1=36.0, r2=120.5, r3=250.0, r4=40.0)


def exact(value, rel: float = 1e-12):
    return pytest.approx(value, rel=rel, abs=0)


def spef_text(cap: str = "1 FF", res: str = "1 OHM", time: str = "1 PS", cap_per: float = 1.0,
              res_per: float = 1.0) -> str:
    values = {name: repr(value / cap_per) for name, value in CAPS.items()}
    values.update({name: repr(value / res_per) for name, value in RESISTORS.items()})
    return HEADER.format(time=time, cap=cap, res=res) + NET.format(buf=BUF, inv=INV, **values)


def written(tmp_path: Path, text: str, name: str = "top.spef") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def line_of(text: str, fragment: str) -> int:
    numbers = [k for k, line in enumerate(text.splitlines(), 1) if fragment in line]
    assert len(numbers) == 1, fragment
    return numbers[0]


def garbled(old: str, new: str, text: str | None = None) -> str:
    text = spef_text() if text is None else text
    assert text.count(old) == 1, old
    return text.replace(old, new)


def renamed(text: str, old: str, new: str) -> str:
    assert old in text, old
    return text.replace(old, new)


def given_loads(conn: Conn) -> tuple[float, str]:
    if conn.load is None:
        raise AssertionError(f"{conn.pin} has no *L")
    return conn.load, "*L"


def read_network(path: Path, lookup=given_loads, net: str = "n1"):
    return network(read_spef(path).nets[net], lookup)


# units

@pytest.mark.parametrize(
    "units",
    [
        dict(cap="1 PF", cap_per=1e3),
        dict(cap="0.001 PF", cap_per=1.0),
        dict(res="1 KOHM", res_per=1e3),
        dict(time="1 NS"),
        dict(cap="1 PF", res="1 KOHM", time="1 NS", cap_per=1e3, res_per=1e3),
    ],
    ids=["pf", "milli_pf", "kohm", "ns", "all"],
)
def test_units(tmp_path, units):
    reference = read_network(written(tmp_path, spef_text(), "reference.spef"))
    found = read_network(written(tmp_path, spef_text(**units)))
    assert found.nodes == reference.nodes
    assert list(found.caps) == exact(list(reference.caps))
    assert found.wire_caps[found.nodes.index("n1:2")] == exact(7.25e-15)
    assert [r[:2] for r in found.resistors] == [r[:2] for r in reference.resistors]
    assert [r[2] for r in found.resistors] == exact([36.0, 120.5, 250.0, 40.0])
    assert [load.capacitance for load in found.loads] == exact([4.642e-15, 1.681e-15])

    for method in METHODS:
        expected = reduce_network(reference, method)
        reduced = reduce_network(found, method)
        assert (reduced.pi.near, reduced.pi.resistance, reduced.pi.far) == exact(
            (expected.pi.near, expected.pi.resistance, expected.pi.far)
        )
        assert [stage.tau for stage in reduced.stages] == exact([stage.tau for stage in expected.stages])
        assert [stage.delay for stage in reduced.stages] == exact([stage.delay for stage in expected.stages])


@pytest.mark.parametrize(
    "unit, message",
    [("*C_UNIT 1 XF", r"\*C_UNIT unit 'XF' is not one of PF, FF"), ("*C_UNIT one PF", r"\*C_UNIT 'one' is not a number")],
    ids=["prefix", "multiplier"],
)
def test_unreadable_unit(tmp_path, unit, message):
    text = garbled("*C_UNIT 1 FF", unit)
    path = written(tmp_path, text)
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}:{line_of(text, unit)}: {message}"):
        read_spef(path)


# garbled nets

def test_unknown_keyword(tmp_path):
    text = garbled("*I l2:A I", "*FOO\n*I l2:A I")
    path = written(tmp_path, text)
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}:{line_of(text, '*FOO')}: .*\*FOO.* in \*D_NET n1"):
        read_spef(path)


def test_unknown_keyword_among_caps(tmp_path):
    text = garbled("3 l1:A", "*FOO\n3 l1:A")
    path = written(tmp_path, text)
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}:{line_of(text, '*FOO')}: .*\*FOO"):
        read_spef(path)


def test_dangling_node(tmp_path):
    text = garbled("*D_NET n1 12.0", "*D_NET n1 13.0", garbled("4 l2:A 0.75\n", "4 l2:A 0.75\n5 n1:9 1.0\n"))
    path = written(tmp_path, text)
    line = line_of(text, "n1:9")
    with pytest.raises(NetworkError, match=rf"node n1:9 of net n1, line {line} is dangling: no resistor path to drv:X"):
        read_network(path)


def test_dangling_pair(tmp_path):
    # n1:9 and n1:10 hang on each other but not on the driver
    text = garbled("*D_NET n1 12.0", "*D_NET n1 13.0", garbled("4 l2:A 0.75\n", "4 l2:A 0.75\n5 n1:9 1.0\n"))
    text = garbled("4 n1:1 l2:A 40.0\n", "4 n1:1 l2:A 40.0\n5 n1:9 n1:10 15\n", text)
    with pytest.raises(NetworkError, match=r"node n1:(9|10) of net n1, line \d+ is dangling"):
        read_network(written(tmp_path, text))


def test_missing_end(tmp_path):
    text = garbled("*END\n", "")
    path = written(tmp_path, text)
    last = len(text.splitlines())
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}:{last}: .*\*D_NET n1, with no \*END"):
        read_spef(path)


def test_no_driver(tmp_path):
    text = garbled("*I drv:X O", "*I drv:X I")
    with pytest.raises(NetworkError, match=rf"net n1 \(line {line_of(text, '*D_NET')}\) has no driver"):
        read_network(written(tmp_path, text))


def test_output_port_is_no_driver(tmp_path):
    text = renamed(garbled("*I drv:X O *D " + BUF, "*P drv O"), "drv:X", "drv")
    with pytest.raises(NetworkError, match=r"net n1 \(line \d+\) has no driver"):
        read_network(written(tmp_path, text))


def test_input_port_drives(tmp_path):
    text = renamed(garbled("*I drv:X O *D " + BUF, "*P drv I"), "drv:X", "drv")
    found = read_network(written(tmp_path, text))
    assert (found.driver, found.driver_cell) == ("drv", None)
    assert [load.pin for load in found.loads] == ["l1:A", "l2:A"]


def test_two_drivers(tmp_path):
    text = garbled("*I l2:A I", "*I l2:A O")
    with pytest.raises(NetworkError, match=r"net n1 has 2 drivers: drv:X, l2:A"):
        read_network(written(tmp_path, text))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("2 n1:1 n1:2 120.5", "2 n1:1 n1:2 12O.5", "resistance '12O.5' is not a number"),
        ("2 n1:1 n1:2 120.5", "2 n1:1 n1:2 -120.5", "resistance -120.5 is negative"),
        ("2 n1:2 7.25", "2 n1:2 7.2S", "capacitance '7.2S' is not a number"),
        ("2 n1:2 7.25", "2 n1:2 -7.25", "capacitance -7.25 is negative"),
    ],
    ids=["resistance_word", "negative_resistance", "capacitance_word", "negative_capacitance"],
)
def test_bad_value(tmp_path, old, new, message):
    text = garbled(old, new)
    path = written(tmp_path, text)
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}:{line_of(text, new)}: {message}"):
        read_spef(path)


# loads without capacitance

def test_no_cell(tmp_path):
    text = garbled(f"*I l1:A I *L 4.642 *D {INV}", "*I l1:A I")
    receivers = Receivers(KIT_LIBERTY, None)
    line = line_of(text, "*I l1:A")
    with pytest.raises(NetworkError, match=rf"pin l1:A \(line {line}\) has no \*L and no \*D, and no --verilog"):
        read_network(written(tmp_path, text), receivers)


def test_no_liberty(tmp_path):
    text = garbled("*I l1:A I *L 4.642", "*I l1:A I")
    missing = tmp_path / "none.lib"
    line = line_of(text, "*I l1:A")
    message = rf"pin l1:A \(line {line}\) needs a Liberty: {re.escape(str(missing))} not found"
    with pytest.raises(NetworkError, match=message):
        read_network(written(tmp_path, text), Receivers(missing, None))


def test_cell_not_in_liberty(tmp_path):
    text = garbled(f"*I l1:A I *L 4.642 *D {INV}", "*I l1:A I *D sky130_fd_sc_hd__nocell_1")
    line = line_of(text, "*I l1:A")
    message = rf"pin l1:A \(line {line}\): .*cell sky130_fd_sc_hd__nocell_1 is not in this Liberty"
    with pytest.raises(NetworkError, match=message):
        read_network(written(tmp_path, text), Receivers(KIT_LIBERTY, None))


# receivers

def test_spef_load_wins(tmp_path):
    conn = Conn("l1:A", "I", INV, load=1e-15)
    assert Receivers(KIT_LIBERTY, None)(conn) == (1e-15, "*L")
    assert Receivers(tmp_path / "none.lib", None)(conn) == (1e-15, "*L")


def test_output_port():
    receivers = Receivers(Path("none.lib"), None)
    assert receivers(Conn("out", "O")) == (0.0, "port")
    assert receivers(Conn("out", "O", load=3e-15)) == (3e-15, "*L")


def test_output_port_in_a_net(tmp_path):
    text = renamed(garbled(f"*I l2:A I *L 1.681 *D {INV}", "*P l2 O"), "l2:A", "l2")
    found = read_network(written(tmp_path, text), Receivers(tmp_path / "none.lib", None))
    port = next(load for load in found.loads if load.pin == "l2")
    assert (port.capacitance, port.source) == (0.0, "port")
    assert found.pin_capacitance == exact(4.642e-15)


@pytest.mark.parametrize("cell, pin, expected", [(INV, "A", 4.642e-15), (FLOP, "D", 1.681e-15)], ids=["rise", "fall"])
def test_kit_liberty(cell, pin, expected):
    # inv_2 A: rise 0.004642 pF over fall 0.004276; dfxtp_1 D: fall 0.001681 pF over rise 0.001674
    receivers = Receivers(KIT_LIBERTY, None)
    assert receivers(Conn(f"u1:{pin}", "I", cell)) == (exact(expected), "liberty")


NETLIST = f"""\
module top (clk, in, out);
  input clk;
  input in;
  output out;
  wire n1;
  {BUF} drv (.A(in), .X(n1));
  {INV} l1 (.A(n1), .Y());
  {FLOP} \\reg[3]  (.CLK(clk), .D(n1), .Q(out));
endmodule
"""


def test_cell_from_verilog(tmp_path):
    verilog = tmp_path / "top.v"
    verilog.write_text(NETLIST)
    text = renamed(garbled(f"*I l2:A I *L 1.681 *D {INV}", r"*I reg\[3\]:D I"), "l2:A", r"reg\[3\]:D")
    found = read_network(written(tmp_path, text), Receivers(KIT_LIBERTY, verilog))
    flop = next(load for load in found.loads if load.pin == r"reg\[3\]:D")
    assert (flop.capacitance, flop.source) == (exact(1.681e-15), "liberty")
    assert Receivers(KIT_LIBERTY, verilog).cell(Conn(r"reg\[3\]:D", "I")) == FLOP


def test_verilog_without_the_instance(tmp_path):
    verilog = tmp_path / "top.v"
    verilog.write_text(renamed(NETLIST, "\\reg[3] ", "\\reg[4] "))
    text = renamed(garbled(f"*I l2:A I *L 1.681 *D {INV}", r"*I reg\[3\]:D I"), "l2:A", r"reg\[3\]:D")
    with pytest.raises(NetworkError, match=r"pin reg\\\[3\\\]:D \(line \d+\) has no \*L and no \*D"):
        read_network(written(tmp_path, text), Receivers(KIT_LIBERTY, verilog))


# coupling and merged nodes

def test_coupling_grounded(tmp_path):
    text = garbled("4 l2:A 0.75\n", "4 l2:A 0.75\n5 n1:2 n2:7 1.5\n6 n2:3 n1:1 0.25\n")
    text = garbled("*D_NET n1 12.0", "*D_NET n1 13.75", text)
    found = read_network(written(tmp_path, text))
    assert found.coupling_count == 2
    assert found.coupling_capacitance == exact(1.75e-15)
    assert found.wire_caps[found.nodes.index("n1:2")] == exact(8.75e-15)
    assert found.wire_caps[found.nodes.index("n1:1")] == exact(2.75e-15)
    assert found.wire_capacitance == exact(13.75e-15)
    assert not any(node.startswith("n2:") for node in found.nodes)

    plain = read_network(written(tmp_path, spef_text(), "plain.spef"))
    assert (plain.coupling_count, plain.coupling_capacitance) == (0, 0.0)
    assert found.moments().y1 == exact(plain.moments().y1 + 1.75e-15)


def test_zero_ohm_merges(tmp_path):
    text = garbled("2 n1:1 n1:2 120.5", "2 n1:1 n1:2 0")
    found = read_network(written(tmp_path, text))
    assert found.nodes == ("drv:X", "l1:A", "l2:A", "n1:1")
    assert len(found.resistors) == 3
    merged = found.nodes.index("n1:1")
    assert found.wire_caps[merged] == exact(9.75e-15)

    # 18.323 fF behind 36 ohm; then 250 ohm into 6.142 fF, or 40 ohm into 2.431 fF
    m1 = found.moments().m1
    loads = {load.pin: load.node for load in found.loads}
    assert m1[loads["l1:A"]] == exact((36 * 18.323 + 250 * 6.142) * 1e-15)
    assert m1[loads["l2:A"]] == exact((36 * 18.323 + 40 * 2.431) * 1e-15)


def test_zero_ohm_loop(tmp_path):
    # n1:2 tied back to n1:1 by zero ohm as well: the 120.5 ohm resistor carries nothing
    text = garbled("4 n1:1 l2:A 40.0\n", "4 n1:1 l2:A 40.0\n5 n1:2 n1:1 0\n")
    found = read_network(written(tmp_path, text))
    assert found.is_tree
    assert len(found.resistors) == 3
    assert np.all(found.moments().m1 >= 0)
