import csv
import re

import pytest

from helpers import PDK_ROOT, complaints, tool_output
from otwirereduce.cli import main
from otwirereduce.kit import Sky130A
from otwirereduce.spef import read_spef
from otwirereduce.wire.accuracy import DelayError
from otwirereduce.wire.build import SEARCH_TARGET_PCT, WireSpec, ladder_of, least_within, make_wire
from otwirereduce.wire.files import write_wire
from otwirereduce.wire.resistance import ResistanceFit



def sample_wire(kit, section="pi", segments=4):
    fit = ResistanceFit(layer="met2", sheet=0.124, bias=0.039, tc1=3.161e-3, tc2=-7.272e-7)
    wire = make_wire(kit, WireSpec("met2", 0.14, 800.0, 125.0, section=section), fit)
    wire.ladder = ladder_of(wire, segments)
    wire.errors = {segments: DelayError("sample", 0.25)}
    return wire


@pytest.fixture
def kit():
    return Sky130A(PDK_ROOT)


# files read back

@pytest.mark.parametrize("section", ["pi", "t", "l"])
def test_spef_reads_back(tmp_path, kit, section):
    wire = sample_wire(kit, section)
    write_wire(kit, wire, "tt_025C_1v80", tmp_path, "test")
    spef = read_spef(tmp_path / f"{wire.spec.name}.spef")
    net = spef.nets[wire.spec.name]
    assert [(conn.pin, conn.direction, conn.cell) for conn in net.conns] == [
        ("drv:X", "O", "sky130_fd_sc_hd__buf_8"),
        ("load:A", "I", "sky130_fd_sc_hd__inv_2"),
    ]
    assert sum(value for _, _, value in net.resistors) == pytest.approx(wire.resistance, rel=1e-9, abs=0)
    assert net.total_capacitance == pytest.approx(wire.capacitance, rel=1e-9, abs=0)


def test_subckt_and_summary(tmp_path, kit):
    wire = sample_wire(kit)
    write_wire(kit, wire, "tt_025C_1v80", tmp_path, "test")
    text = (tmp_path / f"{wire.spec.name}.sp").read_text()
    assert f".subckt {wire.spec.name} near far" in text
    ohms = sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("r"))
    farads = sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("c"))
    assert ohms == pytest.approx(wire.resistance, rel=1e-9)
    assert farads == pytest.approx(wire.capacitance, rel=1e-9, abs=0)
    with open(tmp_path / f"{wire.spec.name}.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 1
    row = rows[0]
    # hand value: 0.124 ohm/sq at 27 C, 98 K above, 800 um over 0.101 um
    hand = 0.124 * (1 + 3.161e-3 * 98 - 7.272e-7 * 98**2) * 800 / 0.101
    assert float(row["r_ohm"]) == pytest.approx(hand, rel=1e-5)
    assert float(row["c_ff"]) == pytest.approx(wire.capacitance * 1e15, rel=1e-5)
    assert row["extrapolated"] == "no" and row["segments"] == "4" and row["section"] == "pi"


# file names

def test_names_of_variants_differ():
    base = WireSpec("met2", 0.14, 800.0, -40.0)
    assert base.name == "wire_met2_w0p14_l800_m40C"
    variants = [base, WireSpec("met2", 0.14, 800.0, -40.0, spacing=0.2), WireSpec("met2", 0.14, 800.0, -40.0, section="t"),
                WireSpec("met2", 0.14, 800.0, -40.0, segments=4)]
    assert len({spec.name for spec in variants}) == len(variants)
    assert WireSpec("met2", 0.14, 800.0, 125.0, 0.2, "t", 4).name == "wire_met2_w0p14_l800_125C_s0p2_t_n4"


# least N within the target

def errors(*pairs):
    return {count: DelayError(f"N = {count}", pct) for count, pct in pairs}


def test_least_within_picks_the_least():
    assert least_within(errors((1, 3.0), (2, 0.4), (3, 0.2))) == 2
    assert least_within(errors((3, 0.2), (2, 0.4), (1, 3.0))) == 2


def test_least_within_not_monotone():
    assert least_within(errors((1, 0.3), (2, 0.6), (3, 0.1))) == 1


def test_least_within_just_past_the_target():
    assert least_within(errors((1, SEARCH_TARGET_PCT * 1.0001))) is None
    assert least_within(errors((1, SEARCH_TARGET_PCT))) == 1
    assert least_within({}) is None


# OpenSTA



@pytest.mark.flow
def test_opensta_reads_the_wire_spef(tmp_path, kit):
    wire = sample_wire(kit, segments=5)
    write_wire(kit, wire, "tt_025C_1v80", tmp_path, "test")
    name = wire.spec.name
    (tmp_path / "top.v").write_text(
        "module top (in, out);\n"
        "  input in;\n"
        "  output out;\n"
        f"  wire {name};\n"
        f"  {kit.wire_driver} drv (.A(in), .X({name}));\n"
        f"  {kit.wire_receiver} load (.A({name}), .Y(out));\n"
        "endmodule\n"
    )
    (tmp_path / "read.tcl").write_text(
        f"read_liberty {kit.liberty('tt_025C_1v80')}\n"
        "read_verilog top.v\n"
        "link_design top\n"
        f"read_spef {name}.spef\n"
        "set_cmd_units -capacitance fF\n"
        f"report_net -digits 6 {name}\n"
    )
    output = tool_output(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], tmp_path)
    assert complaints(output) == []
    found = re.findall(r"^ Wire capacitance: (\S+)$", output, flags=re.M)
    assert len(found) == 1, output
    for value in found[0].split("-"):
        assert float(value) == pytest.approx(wire.capacitance * 1e15, rel=1e-3)


# the command, end to end

@pytest.mark.flow
def test_wire_command(tmp_path, capsys):
    out, runs = tmp_path / "build", tmp_path / "runs"
    assert main(["wire", "--layer", "met3", "--width", "0.3", "--length", "800u", "--temp", "125",
                 "--out", str(out), "--run-folder", str(runs)]) == 0
    name = "wire_met3_w0p3_l800_125C"
    printed = capsys.readouterr().out
    assert re.search(r"^  N\s+\d+\s+least N within 0.5%", printed, flags=re.M), printed
    with open(out / f"{name}.csv") as stream:
        row = next(csv.DictReader(stream))
    assert float(row["ladder_error_pct"]) <= SEARCH_TARGET_PCT
    spef = read_spef(out / f"{name}.spef")
    assert sum(value for _, _, value in spef.nets[name].resistors) == pytest.approx(float(row["r_ohm"]), rel=1e-5)
