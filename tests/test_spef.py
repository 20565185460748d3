import re
from dataclasses import replace
from pathlib import Path

import pytest

from helpers import PDK_ROOT, complaints, tool_output
from otwirereduce.kit import Sky130A
from otwirereduce.spef import Conn, Net, SpefError, read_spef, write_spef

CASES = Path(__file__).parent / "cases" / "spef"

BUF = "sky130_fd_sc_hd__buf_8"
INV = "sky130_fd_sc_hd__inv_2"


def ladder(name: str, sections: int, resistance: float, capacitance: float) -> Net:
    """drv:X to load:A through RC sections, each cap at its section's far end.

    The values step a little from section to section so that one read into the wrong element shows.
    """
    nodes = ["drv:X"] + [f"{name}:{k}" for k in range(1, sections)] + ["load:A"]
    return Net(
        name=name,
        conns=(Conn("drv:X", "O", BUF), Conn("load:A", "I", INV, load=4.276e-15)),
        caps=tuple((node, capacitance * (1 + 0.1 * k)) for k, node in enumerate(nodes[1:])),
        resistors=tuple(
            (first, second, resistance * (1 + 0.01 * k)) for k, (first, second) in enumerate(zip(nodes, nodes[1:]))
        ),
    )


def port_net() -> Net:
    return Net(
        name="in",
        conns=(Conn("in", "I"), Conn("drv:A", "I", BUF, load=2.4e-15)),
        caps=(("in", 0.37e-15), ("in:1", 1.234567891e-16)),
        resistors=(("in", "in:1", 12.5), ("in:1", "drv:A", 3.3333333333)),
    )


def near(values, rel: float):
    # Values in farads sit far below approx's default absolute tolerance of 1e-12, so it is set to zero.
    return pytest.approx(values, rel=rel, abs=0)


def assert_same(found: Net, expected: Net) -> None:
    assert found.name == expected.name
    assert [(c.pin, c.direction, c.cell) for c in found.conns] == [(c.pin, c.direction, c.cell) for c in expected.conns]
    assert [c.load is None for c in found.conns] == [c.load is None for c in expected.conns]
    assert [c.load for c in found.conns if c.load] == near([c.load for c in expected.conns if c.load], 1e-9)
    assert [node for node, _ in found.caps] == [node for node, _ in expected.caps]
    assert [value for _, value in found.caps] == near([value for _, value in expected.caps], 1e-9)
    assert [r[:2] for r in found.resistors] == [r[:2] for r in expected.resistors]
    assert [r[2] for r in found.resistors] == near([r[2] for r in expected.resistors], 1e-9)
    assert found.total_capacitance == near(expected.total_capacitance, 1e-9)


# round trip

def test_write_then_read(tmp_path):
    nets = [ladder("n1", 5, 13.7, 0.91e-15), port_net()]
    path = tmp_path / "top.spef"
    write_spef(path, "top", nets)
    spef = read_spef(path)
    assert spef.design == "top"
    assert (spef.time_unit, spef.cap_unit, spef.res_unit) == (1e-12, 1e-15, 1.0)
    assert list(spef.nets) == ["n1", "in"]
    for net in nets:
        assert_same(spef.nets[net.name], net)


def test_write_refuses_unknown_node(tmp_path):
    net = ladder("n1", 2, 10.0, 1e-15)
    net = replace(net, caps=net.caps + (("n2:1", 1e-15),))
    with pytest.raises(SpefError, match="n2:1"):
        write_spef(tmp_path / "top.spef", "top", [net])


# units and names

@pytest.mark.parametrize("cap_unit, scale", [("1 PF", 1e-12), ("0.001 PF", 1e-15)])
def test_units(tmp_path, cap_unit, scale):
    path = tmp_path / "units.spef"
    path.write_text((CASES / "units.spef").read_text().replace("*C_UNIT 1 PF", f"*C_UNIT {cap_unit}"))
    spef = read_spef(path)
    assert (spef.time_unit, spef.cap_unit, spef.res_unit) == near((1e-9, scale, 1e3), 1e-12)
    net = spef.nets["n1"]
    assert [node for node, _ in net.caps] == ["n1:1", "load:A"]
    assert [value for _, value in net.caps] == near([0.002 * scale, 0.0025 * scale], 1e-12)
    assert [r[2] for r in net.resistors] == near([50.0, 125.0], 1e-12)
    assert net.conns[1].load == near(0.004276 * scale, 1e-12)
    assert net.total_capacitance == near(0.0045 * scale, 1e-12)


def test_name_map():
    spef = read_spef(CASES / "name_map.spef")
    assert list(spef.nets) == ["in", "n1"]
    port = Net(
        name="in",
        conns=(Conn("in", "I"), Conn("drv:A", "I", BUF, load=2.4e-15)),
        caps=(("in", 0.5e-15),),
        resistors=(("in", "drv:A", 20.0),),
    )
    wire = Net(
        name="n1",
        conns=(Conn("drv:X", "O", BUF), Conn("load:A", "I", INV)),
        caps=(("n1:1", 3e-15), ("n1:2", 3e-15), ("n1:3", 1.5e-15)),
        resistors=(("drv:X", "n1:1", 100.0), ("n1:1", "n1:2", 100.0), ("n1:2", "n1:3", 100.0), ("n1:3", "load:A", 10.0)),
    )
    assert_same(spef.nets["in"], port)
    assert_same(spef.nets["n1"], wire)


# refused input

@pytest.mark.parametrize(
    "old, new, line, message",
    [
        ("*C_UNIT 1 PF\n", "", 15, r"no \*C_UNIT"),
        ("*C_UNIT 1 PF", "*C_UNIT 1 XF", 12, "'XF' is not one of"),
        ("1 n1:1 0.002", "1 n1:1 0.0o2", 23, "not a number"),
        ("*END\n", "", 28, r"no \*END"),
        ("*D_NET n1 0.0045", "*D_NET n1 0.0046", 16, "caps sum to"),
        ("2 n1:1 load:A 0.125", "2 n1:1 load:B 0.125", 28, "load:B is neither"),
        ("2 load:A 0.0025", "2 load:A n1:1 0.0025", 24, "both ends on net n1"),
    ],
    ids=["no_cap_unit", "unknown_prefix", "bad_number", "truncated", "total", "unknown_node", "coupling_inside"],
)
def test_refused(tmp_path, old, new, line, message):
    text = (CASES / "units.spef").read_text()
    assert text.count(old) == 1
    path = tmp_path / "garbled.spef"
    path.write_text(text.replace(old, new))
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))}:{line}: .*{message}"):
        read_spef(path)


# tools


NETLIST = f"""\
module top (in, out);
  input in;
  output out;
  wire n1;
  {BUF} drv (.A(in), .X(n1));
  {INV} load (.A(n1), .Y(out));
endmodule
"""






@pytest.mark.flow
def test_opensta_reads_the_wire(tmp_path):
    liberty = Sky130A(PDK_ROOT).liberty("tt_025C_1v80")
    net = ladder("n1", 3, 120.0, 2.5e-15)
    (tmp_path / "top.v").write_text(NETLIST)
    write_spef(tmp_path / "top.spef", "top", [net])
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {liberty}\n"
        "read_verilog top.v\n"
        "link_design top\n"
        "read_spef top.spef\n"
        "set_cmd_units -capacitance fF\n"
        "report_units\n"
        "report_net -digits 6 n1\n"
    )
    output = tool_output(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert complaints(output) == []
    assert " capacitance 1fF" in output.splitlines()
    wire = re.findall(r"^ Wire capacitance: (\S+)$", output, flags=re.M)
    assert len(wire) == 1, output
    for value in wire[0].split("-"):
        assert float(value) == pytest.approx(net.total_capacitance / 1e-15, rel=1e-3)
