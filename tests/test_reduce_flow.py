import csv
import math
import re
from pathlib import Path

import pytest

from helpers import PDK_ROOT, kit_init
from otwirereduce.cli import main
from otwirereduce.kit import Sky130A
from otwirereduce.reduce.bound import BoundDeck, read_trees
from otwirereduce.reduce.cells import CellLibrary
from otwirereduce.reduce.command import DEFAULT_SLEW_PS, Receivers, classify, r_nets, write_method
from otwirereduce.reduce.files import stage_errors, step_deck, subckt_names
from otwirereduce.reduce.methods import METHODS, reduce_network
from otwirereduce.reduce.network import network
from otwirereduce.reduce.opensta import (EDGES, R_NET_EDGES, annotated_net_arcs, capacitance_ends, complaints,
                                         end_mismatches, held_on, parse_report_net, read_back_mismatches,
                                         read_back_script, report_nets_script, run_sta, total_mismatches)
from otwirereduce.spef import DELIMITER, Conn, Net, read_spef, write_spef
from otwirereduce.spice import Runner

pytestmark = pytest.mark.flow

TESTS = Path(__file__).parent
GCD = TESTS / "fixtures" / "gcd"
TREES = sorted((TESTS / "cases" / "reduce").glob("*.spef"))
KIT_LIBERTY = Sky130A(PDK_ROOT).liberty("tt_025C_1v80")
# ngspice against the SDF; the ramp at the pin rises in a twentieth of the shortest delay
STEP_TOLERANCE = 2e-3

CASES = [("gcd", GCD / "6_final.spef", GCD / "6_final.v")] + [
    (path.stem, path, path.with_suffix(".v")) for path in TREES
]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Every case through the command line, which writes only the classes passed, and every net of it
    by every method through the writer alone, whose files the format checks read."""
    out = tmp_path_factory.mktemp("reduced")
    for name, spef, verilog in CASES:
        # the playback bench judges the models, so none is played back here
        words = ["reduce", str(spef), "--method", ",".join(METHODS), "--lib", str(KIT_LIBERTY),
                 "--verilog", str(verilog), "--out", str(out / "command" / name), "--no-playback"]
        assert main(words) == 0
        for method in METHODS:
            found, receivers = reduced(spef, verilog, method)
            (out / name).mkdir(parents=True, exist_ok=True)
            write_method(found, receivers, design(spef), spef, out / name)
    return out


def written_nets(spef: Path, verilog: Path, method: str) -> list[str]:
    """The nets of a case in a class that the method writes, as reduce classes them."""
    receivers = Receivers(KIT_LIBERTY, verilog)
    found = [network(net, receivers) for net in read_spef(spef).nets.values()]
    classes = classify(found, receivers, CellLibrary([KIT_LIBERTY]), None, DEFAULT_SLEW_PS * 1e-12)
    return [entry.network.net for entry in classes if entry.written(method, False)]


def nothing_written(stem: Path) -> bool:
    return not any(Path(f"{stem}.{suffix}").exists() for suffix in ("spef", "sp", "sdf", "csv", "tcl"))


def totals(path: Path) -> dict[str, float]:
    with open(path) as stream:
        rows = csv.DictReader(line for line in stream if not line.startswith("#"))
        return {row["net"]: float(row["total_ff"]) for row in rows}


def design(spef: Path) -> str:
    return read_spef(spef).design


def ids(cases):
    return [name for name, *_ in cases]


@pytest.mark.parametrize("name, spef, verilog", CASES, ids=ids(CASES))
def test_total_capacitance_against_opensta_source(written, tmp_path, name, spef, verilog):
    output = run_sta(report_nets_script(KIT_LIBERTY, verilog, design(spef), spef), tmp_path)
    assert complaints(output) == []
    theirs = parse_report_net(output)
    for method in METHODS:
        ours = totals(written / name / f"{spef.stem}.{method}.csv")
        assert len(ours) == len(read_spef(spef).nets)
        mismatches = total_mismatches(ours, theirs)
        assert mismatches == [], f"{method}: {len(mismatches)} nets, first {mismatches[0]}"


def reduced(spef: Path, verilog: Path, method: str):
    receivers = Receivers(KIT_LIBERTY, verilog)
    found = [reduce_network(network(net, receivers), method) for net in read_spef(spef).nets.values()]
    return found, receivers


def pin_edges(item, receivers: Receivers) -> dict[str, float]:
    """The loads' Liberty capacitance on each edge (fF), summed as OpenSTA sums it whatever *L says."""
    sums = {"rise": 0.0, "fall": 0.0}
    for load in item.network.loads:
        if load.source == "port":
            continue
        cell = load.cell or receivers.cell(Conn(load.pin, "I"))
        table = next(table for table in receivers.tables() if cell in table.cells)
        for edge, value in table.edges(cell, load.pin.rpartition(DELIMITER)[2]).items():
            sums[edge] += value * 1e15
    return sums


def expected_ends(found, receivers: Receivers, edges) -> dict[str, tuple[float, float]]:
    return {item.network.net: capacitance_ends(item.pi.total * 1e15, pin_edges(item, receivers), edges)
            for item in found}


def first_of(mismatches) -> str:
    return f"{len(mismatches)} values, first {mismatches[0]}" if mismatches else ""


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("name, spef, verilog", CASES, ids=ids(CASES))
def test_opensta_reads_what_was_written(written, tmp_path, name, spef, verilog, method):
    stem = written / name / f"{spef.stem}.{method}"
    found, receivers = reduced(spef, verilog, method)
    nets, ports, unloaded = r_nets(found, receivers)
    script = read_back_script(KIT_LIBERTY, verilog, design(spef), nets, spef=Path(f"{stem}.spef"),
                              sdf=Path(f"{stem}.sdf"))
    output = run_sta(script, tmp_path)
    assert complaints(output) == []

    # the R_NETs as written, and the nets driven by a port listed
    text = Path(f"{stem}.spef").read_text()
    assert re.findall(r"^\*R_NET (\S+) ", text, flags=re.M) == [net.name for net in nets]
    for left_out, why in ((ports, "driven by a port"), (unloaded, "with no load")):
        listed = re.search(rf"^// no R_NET for \d+ nets {why}: (.*)$", text, flags=re.M)
        assert (listed.group(1).split() if listed else []) == left_out
    mismatches = read_back_mismatches(output, nets, R_NET_EDGES)
    assert mismatches == [], first_of(mismatches)

    # OpenSTA 3.1.0 keeps an R_NET on the rising edge at max only; this fails when that changes
    assert held_on(output, nets, [edge for edge in EDGES if edge not in R_NET_EDGES]) == []
    kept = [item for item in found if item.network.net in {net.name for net in nets}]
    mismatches = end_mismatches(expected_ends(kept, receivers, R_NET_EDGES), parse_report_net(output))
    assert mismatches == [], first_of(mismatches)

    # every written arc annotated; the trees' port nets have no parasitics
    arcs = len(re.findall(r"^\s*\(INTERCONNECT ", Path(f"{stem}.sdf").read_text(), flags=re.M))
    annotated, missing = annotated_net_arcs(output)
    assert annotated == arcs
    if name == "gcd":
        assert missing == 0


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("name, spef, verilog", CASES, ids=ids(CASES))
def test_opensta_reads_the_tcl_form_on_both_edges(written, tmp_path, name, spef, verilog, method):
    path = written / name / f"{spef.stem}.{method}.tcl"
    found, receivers = reduced(spef, verilog, method)
    # the Tcl holds every net, those driven by a port or with no load too
    nets = [item.spef(item.network.driver_cell or "") for item in found]
    text = path.read_text()
    assert re.findall(r"^# net (\S+)$", text, flags=re.M) == [net.name for net in nets]
    assert len(re.findall(r"^sta::set_elmore ", text, flags=re.M)) == sum(len(net.loads) for net in nets)

    output = run_sta(read_back_script(KIT_LIBERTY, verilog, design(spef), nets, tcl=path), tmp_path)
    assert complaints(output) == []
    mismatches = read_back_mismatches(output, nets, EDGES)
    assert mismatches == [], first_of(mismatches)
    mismatches = end_mismatches(expected_ends(found, receivers, EDGES), parse_report_net(output))
    assert mismatches == [], first_of(mismatches)


def sdf_delays(path: Path) -> list[float]:
    found = re.findall(r"^\s*\(INTERCONNECT \S+ \S+ \((\S+)::\S+\) \((\S+)::\S+\)\)$", path.read_text(), flags=re.M)
    assert found
    assert all(rise == fall for rise, fall in found)
    return [float(rise) * 1e-12 for rise, _ in found]


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("name, spef, verilog", CASES, ids=ids(CASES))
def test_ngspice_steps_each_written_subckt(written, tmp_path, name, spef, verilog, method):
    stem = written / name / f"{spef.stem}.{method}"
    reduced_nets, _ = reduced(spef, verilog, method)
    names = subckt_names(reduced_nets)
    assert names == re.findall(r"^\.subckt (\S+) ", Path(f"{stem}.sp").read_text(), flags=re.M)

    runner = Runner(tmp_path, jobs=2, use_cache=False, init=kit_init())
    decks = [step_deck(f"{method} {name}", Path(f"{stem}.sp"), subckt, item)
             for subckt, item in zip(names, reduced_nets)]
    with runner.executor() as pool:
        results = list(pool.map(lambda entry: runner.run(entry[0], fresh=True), decks))
    measured = [
        found for (_, rise), result, item in zip(decks, results, reduced_nets)
        for _, found, _ in stage_errors(result.values, item, rise)
    ]

    # the SDF lists the same loads in the same order
    written_delays = sdf_delays(Path(f"{stem}.sdf"))
    assert len(measured) == len(written_delays)
    for ours, theirs in zip(measured, written_delays):
        assert ours == pytest.approx(theirs, rel=STEP_TOLERANCE, abs=1e-18)


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("name, spef, verilog", CASES, ids=ids(CASES))
def test_command_writes_the_classes_passed_only(written, name, spef, verilog, method):
    stem = written / "command" / name / f"{spef.stem}.{method}"
    expected = written_nets(spef, verilog, method)
    if not expected:
        assert nothing_written(stem)
        return
    ours = totals(Path(f"{stem}.csv"))
    assert sorted(ours) == sorted(expected)
    found, receivers = reduced(spef, verilog, method)
    nets, _, _ = r_nets([item for item in found if item.network.net in expected], receivers)
    assert re.findall(r"^\*R_NET (\S+) ", Path(f"{stem}.spef").read_text(), flags=re.M) == [net.name for net in nets]


def test_bound_deck_on_one_pole(tmp_path):
    # A step into R and C crosses 50% at ln2 RC, so the margin is (1 - ln2)/ln2 = 44.27%.
    path = tmp_path / "pole.spef"
    write_spef(path, "pole", [Net("n1", (Conn("drv:X", "O"), Conn("load:A", "I")), (("load:A", 20e-15),),
                                  (("drv:X", "load:A", 500.0),))])
    deck = BoundDeck(read_trees(path), "", "one pole")
    result = Runner(tmp_path / "run", jobs=1, use_cache=False, init=kit_init()).run(deck.deck, fresh=True)
    found = deck.delays(result.values)
    assert [item.node for item in found] == ["load:A"]
    assert found[0].m1 == pytest.approx(500.0 * 20e-15, rel=1e-12)
    assert found[0].t50 == pytest.approx(math.log(2) * 500.0 * 20e-15, rel=1e-3)
    assert found[0].margin_pct == pytest.approx(100 * (1 - math.log(2)) / math.log(2), abs=0.2)
