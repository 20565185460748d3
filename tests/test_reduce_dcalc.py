from pathlib import Path

import pytest

from helpers import PDK_ROOT, kit_init
from otwirereduce.kit import Sky130A, read_liberty_header
from otwirereduce.reduce.cells import CellLibrary
from otwirereduce.reduce.command import DEFAULT_SLEW_PS, Receivers, classify, write_method
from otwirereduce.reduce.files import subckt_names
from otwirereduce.reduce.methods import METHODS, reduce_network
from otwirereduce.reduce.network import network
from otwirereduce.reduce.opensta import RISE_FALL, complaints, dcalc_script, parse_dcalc, run_sta, sta_pin
from otwirereduce.spef import read_spef
from otwirereduce.spice import Deck, Runner
from otwirereduce.spice.deck import spice_number

pytestmark = pytest.mark.flow

CASE = Path(__file__).parent / "cases" / "dcalc" / "two_loads"
CORNER = "tt_025C_1v80"
LIBERTY = Path(__file__).parent.parent / "lib" / CORNER / "otwirereduce.lib"
KIT = Sky130A(PDK_ROOT)
SLEW = DEFAULT_SLEW_PS * 1e-12
DRIVER = "sky130_fd_sc_hd__buf_8"

# report_dcalc with the Tcl model against ngspice on the same model, as a share of ngspice's figure. The worst
# measured is 3.1% (the rising pin slew of pi and d2m), and elmore's worst is 0.9%. buf_8's rising and falling
# pin delays differ by 8% here and its slews by a factor of 2.2, and the R_NET, timed with no falling wire, is
# 30 to 77% off on the falling edge, so 5% catches a swapped edge, a missing wire and a factor of 2.
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def header():
    return read_liberty_header(LIBERTY)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("dcalc")
    receivers = Receivers(LIBERTY, CASE.with_suffix(".v"))
    spef = read_spef(CASE.with_suffix(".spef"))
    found = {}
    for method in METHODS:
        reduced = [reduce_network(network(net, receivers), method) for net in spef.nets.values()]
        found[method] = (reduced[0], write_method(reduced, receivers, spef.design, CASE.with_suffix(".spef"), out))
    return found


def ngspice_deck(method: str, item, subckts: Path, header) -> Deck:
    """The kit's buf_8 netlist driven by the corner's input ramp into the written subckt, both edges."""
    corner = KIT.corner(CORNER)
    vdd = corner.vdd
    cell = KIT.netlist(DRIVER)
    nodes = {"A": "in", "X": "pin", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    ports = ["pin"] + [f"l{k}" for k in range(1, len(item.stages) + 1)]
    span = SLEW * header.driver_waveform.ramp_span()
    # the falling input starts long after the slowest load has settled
    rise_at, fall_at, stop = 100e-12, 4e-9, 8e-9
    ramp = [0, 0, rise_at, 0, rise_at + span, vdd, fall_at, vdd, fall_at + span, 0]
    lines = [
        f"{DRIVER} into the {method} model of {CASE.name}",
        KIT.model_line(corner),
        f'.include "{KIT.cell_netlists}"',
        f'.include "{subckts.resolve()}"',
        f".temp {spice_number(corner.temp)}",
        ".option reltol=1e-4",
        f"vvdd vdd 0 {spice_number(vdd)}",
        f"vin in 0 pwl({' '.join(spice_number(value) for value in ramp)})",
        f"xdrv {' '.join(nodes[port] for port in cell.ports)} {cell.name}",
        f"xnet {' '.join(ports)} {subckt_names([item])[0]}",
        "",
        ".control",
        "set num_threads=1",
        f"tran 0.5p {spice_number(stop)} 0 0.5p",
    ]
    required = []
    for edge in RISE_FALL:
        levels = {
            "in": getattr(header, f"input_threshold_pct_{edge}"),
            "t": getattr(header, f"output_threshold_pct_{edge}"),
            "low": getattr(header, f"slew_lower_threshold_pct_{edge}"),
            "high": getattr(header, f"slew_upper_threshold_pct_{edge}"),
        }
        probes = [(f"in_{edge}", "in", levels["in"])]
        probes += [(f"{kind}_{port}_{edge}", port, levels[kind]) for port in ports for kind in ("t", "low", "high")]
        for name, node, percent in probes:
            lines.append(f"meas tran {name} when v({node})={spice_number(percent / 100 * vdd)} {edge}=1")
            required.append(name)
    lines += [f'echo "{name} = $&{name}"' for name in required] + [".endc", ".end"]
    return Deck(f"dcalc {method}", "\n".join(lines) + "\n", required=required)


def ngspice_figures(values: dict[str, float], item, header) -> dict[tuple[str, str], tuple[float, float]]:
    """Delay from the input's threshold crossing and slew of the pin and each load, by OpenSTA's pin name and edge."""
    pins = ["drv/X"] + [sta_pin(stage.pin) for stage in item.stages]
    ports = ["pin"] + [f"l{k}" for k in range(1, len(item.stages) + 1)]
    found = {}
    for edge in RISE_FALL:
        for pin, port in zip(pins, ports):
            delay = values[f"t_{port}_{edge}"] - values[f"in_{edge}"]
            slew = abs(values[f"high_{port}_{edge}"] - values[f"low_{port}_{edge}"]) / header.slew_derate_from_library
            found[(pin, edge)] = (delay, slew)
    return found


def opensta_figures(tmp_path: Path, item, header, **model) -> dict[tuple[str, str], tuple[float, float]]:
    loads = [sta_pin(stage.pin) for stage in item.stages]
    script = dcalc_script(LIBERTY, CASE.with_suffix(".v"), CASE.name, "in", SLEW, "drv/A", "drv/X", loads,
                          header.time_unit, **model)
    output = run_sta(script, tmp_path)
    assert complaints(output) == []
    arcs, timed = parse_dcalc(output, header.time_unit, loads)
    found = {("drv/X", edge): (arcs[edge].delay, arcs[edge].slew) for edge in RISE_FALL}
    found.update({key: (value.delay, value.slew) for key, value in timed.items()})
    return found


def errors(theirs: dict, ours: dict) -> dict[tuple[str, str, str], float]:
    return {
        (pin, edge, what): theirs[(pin, edge)][k] / ours[(pin, edge)][k] - 1
        for (pin, edge) in ours
        for k, what in enumerate(("delay", "slew"))
    }


@pytest.fixture(scope="module")
def simulated(written, header, tmp_path_factory):
    runner = Runner(tmp_path_factory.mktemp("ngspice"), jobs=3, use_cache=False, init=kit_init())
    decks = {method: ngspice_deck(method, item, files.subckts, header) for method, (item, files) in written.items()}
    with runner.executor() as pool:
        results = dict(zip(decks, pool.map(lambda deck: runner.run(deck, fresh=True), decks.values())))
    return {method: ngspice_figures(results[method].values, written[method][0], header) for method in decks}


def test_the_net_is_in_a_class_that_pi_and_d2m_write():
    receivers = Receivers(LIBERTY, CASE.with_suffix(".v"))
    found = [network(net, receivers) for net in read_spef(CASE.with_suffix(".spef")).nets.values()]
    classes = classify(found, receivers, CellLibrary([LIBERTY]), None, SLEW)
    assert [entry.shielding.name for entry in classes] == ["A"]
    assert all(entry.written(method, False) for entry in classes for method in METHODS)


@pytest.mark.parametrize("method", METHODS)
def test_report_dcalc_with_the_tcl_model_against_ngspice(written, simulated, header, tmp_path, method):
    item, files = written[method]
    found = errors(opensta_figures(tmp_path, item, header, tcl=files.tcl), simulated[method])
    assert len(found) == 2 * 2 * (1 + len(item.stages))
    missed = {key: f"{100 * value:+.2f}%" for key, value in found.items() if abs(value) > TOLERANCE}
    assert missed == {}


def test_a_swapped_edge_is_past_the_tolerance(simulated):
    for figures in simulated.values():
        for k in range(2):
            rise, fall = figures[("drv/X", "rise")][k], figures[("drv/X", "fall")][k]
            assert abs(fall / rise - 1) > TOLERANCE
            assert abs(rise / fall - 1) > TOLERANCE


@pytest.mark.parametrize("method", METHODS)
def test_the_r_net_misses_its_falling_wire_past_the_tolerance(written, simulated, header, tmp_path, method):
    # OpenSTA 3.1.0 keeps an R_NET on the rising edge at max only, so the falling
    # output is timed with no wire at all.
    item, files = written[method]
    found = errors(opensta_figures(tmp_path, item, header, spef=files.spef), simulated[method])
    assert all(abs(value) <= TOLERANCE for (_, edge, _), value in found.items() if edge == "rise")
    assert all(abs(value) > TOLERANCE for (_, edge, _), value in found.items() if edge == "fall")
