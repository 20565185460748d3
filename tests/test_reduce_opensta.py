import pytest

from otwirereduce.reduce.opensta import (TOTAL_TOLERANCE, StaError, annotated_net_arcs, parse_report_net,
                                         read_back_mismatches, sta_pin, total_mismatches)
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


# read-back of R_NETs

NETS = [
    ReducedNet("n1", "drv:X", "sky130_fd_sc_hd__buf_8", 5e-15, 1000.0, 15e-15, (("l1:A", 3.5e-12), ("l2:A", 7e-12))),
    ReducedNet("n2", "u\\[1\\]:Y", "sky130_fd_sc_hd__inv_2", 2e-15, 0.0, 0.0, (("l3:A", 1e-12),)),
]

HELD = """\
pi 1 5e-15 1000.0 1.5e-14
rc 1 1 3.5e-12
rc 1 2 7e-12
pi 2 2e-15 0.0 0.0
rc 2 1 1e-12
"""


def test_read_back_equal():
    assert read_back_mismatches(HELD, NETS) == []


@pytest.mark.parametrize(
    "old, new, what",
    [
        ("pi 1 5e-15 1000.0 1.5e-14", "pi 1 1.5e-14 1000.0 5e-15", ["C2", "C1"]),
        ("rc 1 1 3.5e-12\nrc 1 2 7e-12", "rc 1 1 7e-12\nrc 1 2 3.5e-12", ["*RC l1:A", "*RC l2:A"]),
        ("pi 1 5e-15 1000.0 1.5e-14", "pi 1 5e-15 1000.02 1.5e-14", ["R1"]),
        ("pi 2 2e-15 0.0 0.0", "pi 2", ["C2", "R1", "C1"]),
        ("rc 2 1 1e-12\n", "", ["*RC l3:A"]),
    ],
    ids=["swapped_caps", "swapped_loads", "r1_just_past", "no_pi", "no_rc"],
)
def test_read_back_mismatches(old, new, what):
    assert [item.what for item in read_back_mismatches(HELD.replace(old, new), NETS)] == what


def test_read_back_garbled():
    with pytest.raises(StaError, match="cannot read"):
        read_back_mismatches(HELD.replace("rc 1 2 7e-12", "rc 1 2 seven"), NETS)
    with pytest.raises(StaError, match="no Pi"):
        read_back_mismatches("Error: 1650 pin not found\n", NETS)


def test_sta_pin():
    assert sta_pin("drv:X") == "drv/X"
    assert sta_pin("_119_/_177_:X") == "_119_/_177_/X"
    assert sta_pin(r"dpath\.a_reg\.out\[7\]\$_DFFE_PP_:CLK") == "dpath.a_reg.out[7]$_DFFE_PP_/CLK"
    assert sta_pin("req_msg[3]") == "req_msg[3]"
