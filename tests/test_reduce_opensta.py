import pytest

from otwirereduce.reduce.opensta import (EDGES, R_NET_EDGES, TOTAL_TOLERANCE, StaError, annotated_net_arcs,
                                         capacitance_ends, end_mismatches, held_on, parse_dcalc, parse_report_net,
                                         read_back_mismatches, read_back_script, sta_pin, total_mismatches)
from otwirereduce.spef import ReducedNet

REPORT = """\
Net n1
 Pin capacitance: 8.551999-9.283999
 Wire capacitance: 10.716001
 Total capacitance: 8.551999-20.000000
 Number of drivers: 1

Net n2
 Pin capacitance: 1.674000-1.681000
 Wire capacitance: 7.304342
 Total capacitance: 8.978342-8.985342
"""


# report_net

def test_parse_report_net():
    found = parse_report_net(REPORT)
    assert list(found) == ["n1", "n2"]
    assert found["n1"].pins == (8.551999, 9.283999)
    assert found["n1"].wire == (10.716001, 10.716001)
    assert found["n2"].total == (8.978342, 8.985342)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (" Wire capacitance: 7.304342\n", "", "expected Wire capacitance"),
        (" Total capacitance: 8.978342-8.985342\n", " Total capacitance: 8.97o342\n", "cannot read"),
        (" Total capacitance: 8.978342-8.985342\n", " Total capacitance: 1-2-3\n", "cannot read"),
        ("Net n2", "Net n1", "reported twice"),
    ],
    ids=["missing_line", "garbled", "three_parts", "twice"],
)
def test_parse_report_net_refused(old, new, message):
    with pytest.raises(StaError, match=message):
        parse_report_net(REPORT.replace(old, new))


def test_parse_report_net_nothing():
    with pytest.raises(StaError, match="no net"):
        parse_report_net("Warning: nothing read\n")


def test_parse_report_net_cut_short():
    with pytest.raises(StaError, match="n2"):
        parse_report_net(REPORT.rsplit(" Total", 1)[0])


# totals

def test_totals_against_the_upper_end():
    theirs = parse_report_net(REPORT)
    assert total_mismatches({"n1": 20.0, "n2": 8.985342}, theirs) == []
    assert [item.net for item in total_mismatches({"n1": 8.551999, "n2": 8.985342}, theirs)] == ["n1"]


@pytest.mark.parametrize("share, missed", [(0.9, False), (1.1, True)], ids=["inside", "just_past"])
def test_total_tolerance(share, missed):
    theirs = parse_report_net(REPORT)
    ours = 20.0 * (1 + share * TOTAL_TOLERANCE)
    assert bool(total_mismatches({"n1": ours}, theirs)) == missed


def test_total_of_an_absent_net():
    found = total_mismatches({"n3": 1.0}, parse_report_net(REPORT))
    assert [(item.net, item.theirs) for item in found] == [("n3", None)]
    assert "absent" in str(found[0])


def test_totals_need_a_net():
    with pytest.raises(StaError, match="no net"):
        total_mismatches({}, parse_report_net(REPORT))


# report_annotated_delay

ANNOTATED = """\
cell arcs                           977           0         977
internal net arcs                   872         872           0
net arcs from primary inputs         36          30           6
net arcs to primary outputs          18          18           0
"""


def test_annotated_net_arcs():
    assert annotated_net_arcs(ANNOTATED) == (920, 6)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("net arcs to primary outputs          18          18           0\n", "", "no row"),
        ("internal net arcs                   872         872           0",
         "internal net arcs                   872         870           0", "does not add up"),
    ],
    ids=["missing_row", "sum"],
)
def test_annotated_net_arcs_refused(old, new, message):
    with pytest.raises(StaError, match=message):
        annotated_net_arcs(ANNOTATED.replace(old, new))


# read-back of the Pi and each load's value

NETS = [
    ReducedNet("n1", "drv:X", "sky130_fd_sc_hd__buf_8", 5e-15, 1000.0, 15e-15, (("l1:A", 3.5e-12), ("l2:A", 7e-12))),
    ReducedNet("n2", "u\\[1\\]:Y", "sky130_fd_sc_hd__inv_2", 2e-15, 0.0, 0.0, (("l3:A", 1e-12),)),
]


def held(edges=EDGES) -> str:
    """Read-back lines with every value equal to NETS on the edges given, and none held on the others."""
    lines = []
    for edge, limit in EDGES:
        on = (edge, limit) in edges
        lines += [f"pi 1 {edge} {limit}" + (" 5e-15 1000.0 1.5e-14" if on else "")]
        lines += [f"rc 1 1 {edge} {limit} {3.5e-12 if on else 0.0}", f"rc 1 2 {edge} {limit} {7e-12 if on else 0.0}"]
        lines += [f"pi 2 {edge} {limit}" + (" 2e-15 0.0 0.0" if on else ""), f"rc 2 1 {edge} {limit} {1e-12 if on else 0.0}"]
    return "\n".join(lines) + "\n"


HELD = held()


def test_read_back_equal():
    assert read_back_mismatches(HELD, NETS) == []


@pytest.mark.parametrize(
    "old, new, what",
    [
        ("pi 1 rise max 5e-15 1000.0 1.5e-14", "pi 1 rise max 1.5e-14 1000.0 5e-15", ["C2", "C1"]),
        ("rc 1 1 rise max 3.5e-12\nrc 1 2 rise max 7e-12", "rc 1 1 rise max 7e-12\nrc 1 2 rise max 3.5e-12",
         ["*RC l1:A", "*RC l2:A"]),
        ("pi 1 rise max 5e-15 1000.0 1.5e-14", "pi 1 rise max 5e-15 1000.02 1.5e-14", ["R1"]),
        ("pi 2 rise max 2e-15 0.0 0.0", "pi 2 rise max", ["C2", "R1", "C1"]),
        ("rc 2 1 rise max 1e-12\n", "", ["*RC l3:A"]),
    ],
    ids=["swapped_caps", "swapped_loads", "r1_just_past", "no_pi", "no_rc"],
)
def test_read_back_mismatches(old, new, what):
    assert old in HELD
    assert [item.what for item in read_back_mismatches(HELD.replace(old, new, 1), NETS)] == what


@pytest.mark.parametrize("edge, limit", EDGES)
def test_read_back_finds_a_mismatch_on_one_edge_only(edge, limit):
    old = f"rc 1 2 {edge} {limit} 7e-12"
    found = read_back_mismatches(HELD.replace(old, f"rc 1 2 {edge} {limit} 7.1e-12"), NETS)
    assert [(item.what, item.edge) for item in found] == [("*RC l2:A", f"{edge} {limit}")]


@pytest.mark.parametrize("share, missed", [(0.9, False), (1.1, True)], ids=["inside", "just_past"])
def test_read_back_tolerance(share, missed):
    value = 1.5e-14 * (1 + share * TOTAL_TOLERANCE * 20e-15 / 1.5e-14)
    text = HELD.replace("pi 1 fall min 5e-15 1000.0 1.5e-14", f"pi 1 fall min 5e-15 1000.0 {value!r}")
    assert bool(read_back_mismatches(text, NETS)) == missed


def test_read_back_of_the_r_net_edges():
    text = held(R_NET_EDGES)
    assert read_back_mismatches(text, NETS, R_NET_EDGES) == []
    # on the other three edges, every Pi element and load value of both nets
    assert len(read_back_mismatches(text, NETS)) == 3 * (5 + 4)
    assert held_on(text, NETS, [edge for edge in EDGES if edge not in R_NET_EDGES]) == []


@pytest.mark.parametrize(
    "old, new, found",
    [
        ("pi 1 fall min\n", "pi 1 fall min 5e-15 1000.0 1.5e-14\n", ["net n1 fall min: Pi"]),
        ("rc 2 1 rise min 0.0", "rc 2 1 rise min 1e-12", ["net n2 rise min: load l3:A"]),
    ],
    ids=["pi_on_fall_min", "value_on_rise_min"],
)
def test_held_on_an_edge_that_should_hold_none(old, new, found):
    text = held(R_NET_EDGES)
    assert old in text
    assert held_on(text.replace(old, new), NETS, [edge for edge in EDGES if edge not in R_NET_EDGES]) == found


@pytest.mark.parametrize("line", ["pi 2 fall max\n", "rc 1 2 fall max 0.0\n"], ids=["pi", "value"])
def test_held_on_needs_every_line(line):
    text = held(R_NET_EDGES)
    assert line in text
    with pytest.raises(StaError, match="no"):
        held_on(text.replace(line, ""), NETS, [("fall", "max")])


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("rc 1 2 rise max 7e-12", "rc 1 2 rise max seven", "cannot read"),
        ("rc 1 2 rise max 7e-12", "rc 1 2 up max 7e-12", "cannot read"),
        ("rc 1 2 rise max 7e-12", "rc 1 2 rise 7e-12", "cannot read"),
        ("pi 1 rise max 5e-15 1000.0 1.5e-14", "pi 1 rise max 5e-15 1000.0", "cannot read"),
        ("pi 1 rise max 5e-15 1000.0 1.5e-14", "pi one rise max 5e-15 1000.0 1.5e-14", "cannot read"),
        ("pi 1 rise max 5e-15 1000.0 1.5e-14", "pi 1 rise typ 5e-15 1000.0 1.5e-14", "cannot read"),
        ("pi 2 rise max 2e-15 0.0 0.0", "pi 1 rise max 2e-15 0.0 0.0", "repeats"),
        ("rc 2 1 rise max 1e-12", "rc 1 1 rise max 1e-12", "repeats"),
    ],
    ids=["number", "edge", "short_value", "short_pi", "index", "limit", "pi_twice", "value_twice"],
)
def test_read_back_garbled(old, new, message):
    assert old in HELD
    with pytest.raises(StaError, match=message):
        read_back_mismatches(HELD.replace(old, new, 1), NETS)


def test_read_back_needs_a_pi():
    with pytest.raises(StaError, match="no Pi"):
        read_back_mismatches("Error: 1650 pin not found\n", NETS)


def test_read_back_script_takes_one_form(tmp_path):
    with pytest.raises(StaError, match="one of them"):
        read_back_script(tmp_path / "a.lib", tmp_path / "a.v", "top", NETS)
    with pytest.raises(StaError, match="one of them"):
        read_back_script(tmp_path / "a.lib", tmp_path / "a.v", "top", NETS, spef=tmp_path / "a.spef",
                         tcl=tmp_path / "a.tcl")
    script = read_back_script(tmp_path / "a.lib", tmp_path / "a.v", "top", NETS, tcl=tmp_path / "a.tcl")
    assert f"source {{{tmp_path / 'a.tcl'}}}" in script
    assert "read_spef" not in script
    assert "sta::find_pin {u[1]/Y}" in script


# both ends of the total capacitance with a Pi applied

@pytest.mark.parametrize(
    "pins, edges, ends",
    [
        # OpenSTA keeps the Pi less each edge's pins as wire: 11 fF rising, 12 fF falling
        ({"rise": 9.0, "fall": 8.0}, EDGES, (19.0, 21.0)),
        ({"rise": 8.0, "fall": 9.0}, EDGES, (19.0, 21.0)),
        # an R_NET holds no wire for the lower end, and the rising edge's for the upper
        ({"rise": 9.0, "fall": 8.0}, R_NET_EDGES, (8.0, 20.0)),
        ({"rise": 8.0, "fall": 9.0}, R_NET_EDGES, (8.0, 21.0)),
    ],
    ids=["rise_larger", "fall_larger", "r_net_rise_larger", "r_net_fall_larger"],
)
def test_capacitance_ends(pins, edges, ends):
    assert capacitance_ends(20.0, pins, edges) == ends


def test_capacitance_ends_of_a_pi_below_the_pins():
    # 8.5 fF holds no wire beyond the 9 fF rising pins, and 0.5 fF beyond the falling ones
    assert capacitance_ends(8.5, {"rise": 9.0, "fall": 8.0}) == (8.0, 9.5)


def test_capacitance_ends_need_both_edges():
    with pytest.raises(StaError, match="rise and fall"):
        capacitance_ends(20.0, {"rise": 9.0})


ENDS = """\
Net n1
 Pin capacitance: 8.000000-9.000000
 Wire capacitance: 11.000000-12.000000
 Total capacitance: 19.000000-21.000000
"""


@pytest.mark.parametrize("end", [0, 1], ids=["lower", "upper"])
@pytest.mark.parametrize("share, missed", [(0.9, False), (1.1, True)], ids=["inside", "just_past"])
def test_end_tolerance(end, share, missed):
    ends = [19.0, 21.0]
    ends[end] *= 1 + share * TOTAL_TOLERANCE
    found = end_mismatches({"n1": tuple(ends)}, parse_report_net(ENDS))
    assert [item.end for item in found] == (["lower", "upper"][end:end + 1] if missed else [])


def test_end_of_an_absent_net():
    found = end_mismatches({"n3": (1.0, 2.0)}, parse_report_net(ENDS))
    assert [(item.net, item.end, item.theirs) for item in found] == [("n3", "lower", None), ("n3", "upper", None)]
    assert "absent" in str(found[0])


def test_ends_need_a_net():
    with pytest.raises(StaError, match="no net"):
        end_mismatches({}, parse_report_net(ENDS))


# report_dcalc with a model applied

DCALC = """\
Library: otwirereduce_tt_025C_1v80
Cell: sky130_fd_sc_hd__buf_8
Arc sense: positive_unate
Arc type: combinational
A ^ -> X ^
Pi model C2=0.095232 Rpi=0.536817 C1=0.458723, Ceff=0.371915
Table value = 0.422151
PVT scale factor = 1.000000
Delay = 0.422151
Table value = 0.495053
PVT scale factor = 1.000000
Slew = 0.495053
Driver waveform slew = 0.723129
.............................................
A v -> X v
Pi model C2=0.095232 Rpi=0.536817 C1=0.458723, Ceff=0.200018
Table value = 0.208927
PVT scale factor = 1.000000
Delay = 0.208927
Table value = 0.113767
PVT scale factor = 1.000000
Slew = 0.113767
Driver waveform slew = 0.257853
.............................................
load 1 rise 0.451928 0.724410
load 1 fall 0.238216 0.262986
load 2 rise 0.710914 0.910609
load 2 fall 0.496213 0.613085
"""


def test_parse_dcalc():
    arcs, loads = parse_dcalc(DCALC, "1ns", ["l1/A", "l2/A"])
    assert arcs["rise"].delay == pytest.approx(0.422151e-9, rel=1e-12)
    # the pin's slew is the driver waveform's, not the table's at Ceff
    assert arcs["rise"].slew == pytest.approx(0.723129e-9, rel=1e-12)
    assert arcs["fall"].delay == pytest.approx(0.208927e-9, rel=1e-12)
    assert loads[("l2/A", "fall")].delay == pytest.approx(0.496213e-9, rel=1e-12)
    assert loads[("l2/A", "fall")].slew == pytest.approx(0.613085e-9, rel=1e-12)
    assert parse_dcalc(DCALC, "1ps", ["l1/A", "l2/A"])[0]["fall"].slew == pytest.approx(0.257853e-12, rel=1e-12)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("Driver waveform slew = 0.257853\n", "", "no Driver waveform slew"),
        ("Delay = 0.422151\n", "", "no Delay"),
        ("Delay = 0.208927", "Delay = 0.2o8927", "cannot read"),
        ("A v -> X v", "A ^ -> X ^", "twice"),
        ("load 2 fall 0.496213 0.613085\n", "", "no fall arrival and slew at load l2/A"),
        ("load 2 fall 0.496213 0.613085", "load 2 fall 0.496213", "cannot read"),
        ("load 2 fall 0.496213 0.613085", "load 2 down 0.496213 0.613085", "cannot read"),
        ("load 2 fall 0.496213 0.613085", "load 1 fall 0.496213 0.613085", "repeats"),
        ("load 2 fall 0.496213 0.613085", "load 2 fall 0.496213 0.613085\nload 3 rise 1 1", "not asked for"),
    ],
    ids=["pin_slew", "delay", "garbled", "edge_twice", "missing_load", "short_load", "load_edge", "load_twice",
         "extra_load"],
)
def test_parse_dcalc_refused(old, new, message):
    assert old in DCALC
    with pytest.raises(StaError, match=message):
        parse_dcalc(DCALC.replace(old, new), "1ns", ["l1/A", "l2/A"])


def test_parse_dcalc_needs_both_edges():
    with pytest.raises(StaError, match="not rise and fall"):
        parse_dcalc(DCALC.split("A v -> X v")[0], "1ns", [])
    with pytest.raises(StaError, match="no output edges"):
        parse_dcalc("Error: pin not found\n", "1ns", [])


def test_sta_pin():
    assert sta_pin("drv:X") == "drv/X"
    assert sta_pin("_119_/_177_:X") == "_119_/_177_/X"
    assert sta_pin(r"dpath\.a_reg\.out\[7\]\$_DFFE_PP_:CLK") == "dpath.a_reg.out[7]$_DFFE_PP_/CLK"
    assert sta_pin("req_msg[3]") == "req_msg[3]"
