"""The reduce command and its signoff bench."""

from __future__ import annotations

import csv
import math
import sys
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from .. import __version__
from ..bench import bench_corner, writable, writable_file
from ..clone import ROOT, commit
from ..kit import KitError, get_kit
from ..sdf import Interconnect, write_sdf
from ..spef import DELIMITER, Conn, ReducedNet, read_spef, unescaped, write_reduced_spef
from ..spice import Runner
from ..staging import Staged
from .bound import least, run_bound
from .cells import CellError, CellLibrary, DriveArc, LoadRangeError, NoArcError, liberty_corner, searched
from .classes import STUDY, WRITTEN, Shielding, is_written, why_not
from .files import write_subckts
from .methods import METHODS, Reduced, ReduceError, reduce_network
from .network import Network, NetworkError, network
from .playback import SHARE_FLOOR, SHARE_PCT, Error, worst
from .receivers import PinCapacitance, ReceiverError, read_instances, read_pin_capacitance
from .replay import NetPlay, play_nets
from .tcl_model import tcl_text

def claim(method: str, played: bool, slew: float = 100e-12) -> list[str]:
    if method == "elmore":
        return ["elmore is claimed only as an upper bound on the 50% step delay of an RC tree"]
    if played:
        return [f"{method} is written only for the nets whose own playback at {slew * 1e12:g} ps held within "
                f"{SHARE_PCT:g}% or {SHARE_FLOOR * 1e12:g} ps at the driver pin and every load, both input edges"]
    passed = "; ".join(f"{driver} {', '.join(names) or 'none'}" for driver, names in WRITTEN[method].items())
    return [f"--no-playback: {method} is written by the class table, not played back, only for the drivers and "
            f"classes of shielding that the playback study passed: {passed or 'none'} ({STUDY})"]
BENCH_FOLDERS = ("tests/cases/reduce", "tests/fixtures/gcd")
SUFFIXES = ("spef", "sp", "sdf", "csv", "tcl")

CSV_COLUMNS = (
    "net", "driver", "load", "source", "pin_ff", "wire_ff", "total_ff", "coupling", "coupling_ff", "tree",
    "c2_ff", "r1_ohm", "c1_ff", "m1_ps", "m2_ps2", "rc_ps", "delay_ps",
    "driver_cell", "slew_ps", "shield_class", "ratio_rise", "ratio_fall", "rd_rise_ohm", "rd_fall_ohm", "playback",
    "pin_delay_share", "pin_slew_share", "load_delay_share", "load_slew_share",
)


class Receivers:
    """Pin capacitance of each load: *L, else the first Liberty that holds the receiver's cell."""

    def __init__(self, liberty: Path | Sequence[Path], verilog: Path | None):
        self.liberty_paths = [Path(liberty)] if isinstance(liberty, (str, Path)) else [Path(path) for path in liberty]
        self.verilog_path = verilog
        self._tables: dict[Path, PinCapacitance] = {}
        self._instances = None

    def instances(self) -> dict[str, str]:
        if self._instances is None:
            self._instances = {} if self.verilog_path is None else read_instances(self.verilog_path)
        return self._instances

    def cell(self, conn: Conn) -> str | None:
        if conn.cell is not None:
            return conn.cell
        return self.instances().get(unescaped(conn.pin.rpartition(DELIMITER)[0]))

    def driver_cell(self, network: Network) -> str | None:
        """The cell that *D or the netlist names for the net's driver, None for a port or an unnamed cell."""
        if DELIMITER not in network.driver:
            return None
        return self.cell(Conn(network.driver, "O", network.driver_cell))

    def tables(self) -> list[PinCapacitance]:
        found = []
        for path in self.liberty_paths:
            if path.is_file():
                if path not in self._tables:
                    self._tables[path] = read_pin_capacitance(path)
                found.append(self._tables[path])
        return found

    def __call__(self, conn: Conn) -> tuple[float, str]:
        if conn.load is not None:
            return conn.load, "*L"
        if conn.is_port:
            # an output port with no set_load, as STA takes it
            return 0.0, "port"
        cell = self.cell(conn)
        if cell is None:
            raise NetworkError(f"pin {conn.pin} (line {conn.line}) has no *L and no *D, and no --verilog gives its cell")
        tables = self.tables()
        if not tables:
            paths = ", ".join(str(path) for path in self.liberty_paths)
            raise NetworkError(f"pin {conn.pin} (line {conn.line}) needs a Liberty: {paths} not found; give --lib")
        holding = [table for table in tables if cell in table.cells] or tables[-1:]
        try:
            return holding[0].capacitance(cell, conn.pin.rpartition(DELIMITER)[2]), "liberty"
        except ReceiverError as error:
            raise NetworkError(f"pin {conn.pin} (line {conn.line}): {error}") from None


@dataclass(frozen=True)
class Written:
    method: str
    spef: Path
    subckts: Path
    sdf: Path
    table: Path
    tcl: Path
    ports: tuple[str, ...]
    unloaded: tuple[str, ...]


def _names(args, available: dict) -> list[str]:
    if args.net and args.nets:
        raise ReduceError("give --net or --nets, not both")
    if args.net:
        names = [args.net]
    elif args.nets:
        try:
            text = Path(args.nets).read_text()
        except OSError as error:
            raise ReduceError(f"--nets {args.nets}: {error.strerror}") from None
        names = [line.split("#", 1)[0].strip() for line in text.splitlines()]
        names = [name for name in names if name]
        if not names:
            raise ReduceError(f"--nets {args.nets} names no net")
    else:
        return list(available)
    missing = [name for name in names if name not in available]
    if missing:
        raise ReduceError(f"net {missing[0]} is not in {args.spef}")
    return names


def _methods(text: str) -> list[str]:
    """The methods named, each once, in the order given."""
    methods = list(dict.fromkeys(name.strip() for name in text.split(",") if name.strip()))
    if not methods:
        raise ReduceError(f"--method {text!r} names no method: give --method {', '.join(METHODS)}, "
                          f"or several separated by commas")
    for name in methods:
        if name not in METHODS:
            raise ReduceError(f"--method {name!r}: give {', '.join(METHODS)}, or several separated by commas")
    return methods


def check_inputs(args, corner) -> None:
    """Every input file given exists and is of its kind, whether or not anything else could stand in for it;
    a Liberty given is of the corner."""
    # a missing SPEF file is named by its reader
    given = [("--verilog", args.verilog), ("--nets", args.nets)]
    given += [("--lib", path) for path in args.lib or ()]
    for name, path in given:
        if path is not None and Path(path).is_dir():
            raise ReduceError(f"{name} {path}: is a folder")
        if path is not None and not Path(path).is_file():
            raise ReduceError(f"{name} {path}: no such file")
    for path in args.lib or ():
        try:
            vdd, temp = liberty_corner(Path(path))
        except CellError as error:
            raise ReduceError(f"--lib {path}: {error}") from None
        if not (math.isclose(vdd, corner.vdd, abs_tol=1e-6) and math.isclose(temp, corner.temp, abs_tol=1e-6)):
            raise ReduceError(f"--lib {path}: its nom_voltage and nom_temperature are {vdd:g} V, {temp:g} C, "
                              f"not those of --corner {corner.name} ({corner.vdd:g} V, {corner.temp:g} C)")
    if args.verilog is not None:
        try:
            instances = read_instances(Path(args.verilog))
        except ReceiverError as error:
            raise ReduceError(f"--verilog {args.verilog}: {error}") from None
        if not instances:
            raise ReduceError(f"--verilog {args.verilog}: no cell instance under its top module")


def driver_cell(name: str | None, cells: CellLibrary, kit) -> str | None:
    """The cell that --driver names, by its full or short name; a cell in no Liberty searched fails."""
    if name is None:
        return None
    for cell in dict.fromkeys((name, kit.cell_name(name))):
        if cells.holds(cell):
            return cell
    raise ReduceError(f"--driver {name}: in no Liberty searched: {searched(cells.paths, ', ')}")


DEFAULT_SLEW_PS = 100.0
# nets printed one by one at most; more are summed up
PRINTED_NETS = 20


@dataclass
class NetClass:
    """A net's class, or why it has none, and its playback."""

    network: Network
    driver: DriveArc | None = None
    shielding: Shielding | None = None
    reason: str | None = None
    play: NetPlay | None = None

    def written(self, method: str, played: bool) -> bool:
        """Elmore always; with playback, where the net's own playback held; else by the class table."""
        if method == "elmore":
            return True
        if not played:
            return self.shielding is not None and is_written(method, self.shielding.name, self.driver.cell)
        errors = self.play.errors.get(method) if self.play is not None else None
        return bool(errors) and worst(errors).share <= 1.0


def _slew(text: str | None) -> float:
    if text is None:
        return DEFAULT_SLEW_PS * 1e-12
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise ReduceError(f"--slew {text!r}: give a positive time in ps")
    return value * 1e-12


def classify(found: list[Network], receivers: Receivers, cells: CellLibrary, driver: str | None,
             slew: float) -> list[NetClass]:
    """Each net's Pi and its driver's Rd on both edges; an unknown driver cell or a slew off its table fails.

    The driver is the SPEF's *D, or the cell that the netlist gives, else the one given here.
    """
    arcs: dict[tuple[str, str | None], DriveArc | NoArcError] = {}
    classes = []
    for net in found:
        entry = NetClass(net)
        classes.append(entry)
        if not net.loads:
            entry.reason = "it has no load, so it has no wire delay to model"
            continue
        cell = receivers.driver_cell(net)
        output = net.driver.rpartition(DELIMITER)[2] if cell else None
        cell = cell or driver
        if cell is None:
            entry.reason = "it is driven by a port or an unnamed cell; give --driver to class it"
            continue
        if (cell, output) not in arcs:
            try:
                arcs[(cell, output)] = cells.drive_arc(cell, output)
            except NoArcError as error:
                arcs[(cell, output)] = error
            else:
                arcs[(cell, output)].check_slew(slew)
        if isinstance(arcs[(cell, output)], NoArcError):
            entry.reason = f"its driver has no timing arc: {arcs[(cell, output)]}"
            continue
        entry.driver = arcs[(cell, output)]
        pi = reduce_network(net, "pi").pi
        try:
            rd = {edge: entry.driver.resistance(edge, slew, net.total_capacitance) for edge in ("rise", "fall")}
        except LoadRangeError as error:
            entry.reason = f"its load is beyond its driver's table: {error}"
            continue
        entry.shielding = Shielding(pi.resistance, rd)
    return classes


def prepare_playback(kit, classes: list[NetClass], slew: float) -> None:
    """The driver cell's netlist of every net to play, before any session; receivers play as their pin capacitance."""
    for entry in classes:
        if entry.shielding is None or entry.driver.unplayable:
            continue
        try:
            kit.netlist(entry.driver.cell)
        except KitError as error:
            raise ReduceError(f"net {entry.network.net}, driver {entry.driver.cell}: {error}") from None
        if not entry.driver.transitions:
            raise ReduceError(f"net {entry.network.net}, driver {entry.driver.cell}: {entry.driver.source} gives no "
                              f"rise_transition and fall_transition tables, which set playback's time step")
        entry.play = NetPlay(entry.network, entry.driver, entry.shielding, slew)


def _shares(errors: list[Error], place: str, quantity: str) -> str:
    chosen = [error.share for error in errors if error.place == place and error.quantity == quantity]
    return f"{max(chosen):.4g}" if chosen else ""


def _playback_note(entry: NetClass, method: str, played: bool) -> str:
    if entry.shielding is None:
        return f"no class: {entry.reason}"
    if entry.driver.unplayable:
        return f"not played back: {entry.driver.unplayable}"
    if not played or entry.play is None or method not in entry.play.errors:
        return "not played back: --no-playback"
    found = worst(entry.play.errors[method])
    return f"worst {found.share:.3g} of the bound, {found.place} {found.quantity} input {found.edge}"


def _table_rows(reduced: list[Reduced], classes: dict[str, NetClass], slew: float, played: bool) -> list[dict]:
    """A row per load, or one with no load for a net that has none."""
    rows = []
    for item in reduced:
        net: Network = item.network
        entry = classes[net.net]
        shielding = entry.shielding
        errors = entry.play.errors.get(item.method, []) if entry.play else []
        shared = dict(
            net=net.net, driver=net.driver, wire_ff=f"{net.wire_capacitance * 1e15:.6g}",
            total_ff=f"{net.total_capacitance * 1e15:.6g}", coupling=net.coupling_count,
            coupling_ff=f"{net.coupling_capacitance * 1e15:.6g}", tree=int(net.is_tree),
            c2_ff=f"{item.pi.near * 1e15:.6g}", r1_ohm=f"{item.pi.resistance:.6g}", c1_ff=f"{item.pi.far * 1e15:.6g}",
            driver_cell="" if entry.driver is None else entry.driver.cell, slew_ps=f"{slew * 1e12:g}",
            shield_class="" if shielding is None else shielding.name,
            ratio_rise="" if shielding is None else f"{shielding.ratio('rise'):.4g}",
            ratio_fall="" if shielding is None else f"{shielding.ratio('fall'):.4g}",
            rd_rise_ohm="" if shielding is None else f"{shielding.rd['rise']:.5g}",
            rd_fall_ohm="" if shielding is None else f"{shielding.rd['fall']:.5g}",
            playback=_playback_note(entry, item.method, played) if item.method != "elmore" else "bound only",
            pin_delay_share=_shares(errors, "pin driver", "delay"), pin_slew_share=_shares(errors, "pin driver", "slew"),
        )
        if not item.stages:
            rows.append(dict(shared, load=""))
        for load, stage in zip(net.loads, item.stages):
            rows.append(dict(
                shared, load=load.pin, source=load.source, pin_ff=f"{load.capacitance * 1e15:.6g}",
                m1_ps=f"{stage.m1 * 1e12:.6g}", m2_ps2=f"{stage.m2 * 1e24:.6g}", rc_ps=f"{stage.tau * 1e12:.6g}",
                delay_ps=f"{stage.delay * 1e12:.6g}",
                load_delay_share=_shares(errors, f"load {load.pin}", "delay"),
                load_slew_share=_shares(errors, f"load {load.pin}", "slew"),
            ))
    return rows


def r_nets(reduced: list[Reduced], receivers: Receivers) -> tuple[list[ReducedNet], list[str], list[str]]:
    """The R_NETs, the nets driven by a port and the nets with no load, which get none.

    OpenSTA reads an R_NET driven by a port with no warning but applies none
    of it, and an R_NET must list one load or more.
    """
    found, ports, unloaded = [], [], []
    for item in reduced:
        cell = receivers.driver_cell(item.network)
        if cell is None:
            ports.append(item.network.net)
        elif not item.stages:
            unloaded.append(item.network.net)
        else:
            found.append(item.spef(cell))
    return found, ports, unloaded


def write_method(reduced: list[Reduced], receivers: Receivers, design: str, source: Path, out: Path,
                 classes: dict[str, NetClass] | None = None, slew: float = DEFAULT_SLEW_PS * 1e-12,
                 played: bool = False, staged: Staged | None = None, refused: Sequence[NetClass] = (),
                 made_by: Sequence[str] = ()) -> Written:
    """The five files of one method, under their staged names where staged is given; the header names
    each refused net and why.

    The Tcl holds every net, those driven by a port too, because OpenSTA applies
    a Pi set on a port to both edges as it does on a cell's pin.
    """
    where = staged.path if staged is not None else Path
    method = reduced[0].method
    classes = classes or {item.network.net: NetClass(item.network) for item in reduced}
    stem = out / f"{source.stem}.{method}"
    comments = [f"otwirereduce {__version__} reduce --method {method}, from {source.name}", *made_by]
    comments += claim(method, played, slew)
    written, ports, unloaded = r_nets(reduced, receivers)
    if ports:
        comments.append(f"no R_NET for {len(ports)} nets driven by a port: {' '.join(ports)}")
    if unloaded:
        comments.append(f"no R_NET for {len(unloaded)} nets with no load: {' '.join(unloaded)}")
    if method != "elmore":
        for item in reduced:
            entry = classes[item.network.net]
            shielding = "no class" if entry.shielding is None else f"{entry.shielding.describe()} at {slew * 1e12:g} ps"
            comments.append(f"net {item.network.net}: {shielding}; {_playback_note(entry, method, played)}")
        comments += [f"not written: {_refusal(entry, method, played)}" for entry in refused]

    paths = Written(method, *(Path(f"{stem}.{suffix}") for suffix in SUFFIXES),
                    tuple(ports), tuple(unloaded))
    model = tcl_text(reduced, comments)
    write_reduced_spef(where(paths.spef), design, written, comments=comments)
    write_subckts(where(paths.subckts), reduced, comments)
    interconnects = [
        Interconnect(item.network.driver, stage.pin, stage.delay, stage.delay)
        for item in reduced
        for stage in item.stages
    ]
    write_sdf(where(paths.sdf), design, interconnects, comments=comments)
    with open(where(paths.table), "w", newline="") as stream:
        stream.writelines(f"# {comment}\n" for comment in comments)
        writer = csv.DictWriter(stream, fieldnames=CSV_COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(_table_rows(reduced, classes, slew, played))
    where(paths.tcl).write_text(model)
    return paths


def _reason(entry: NetClass, method: str, played: bool) -> str:
    """Why a net is not written for a method."""
    if entry.shielding is None:
        return entry.reason
    errors = entry.play.errors.get(method) if played and entry.play is not None else None
    if errors:
        return f"its own playback, {worst(errors).describe()}"
    if played:
        return _playback_note(entry, method, played)
    return f"{why_not(method, entry.shielding.name, entry.driver.cell)}, {STUDY}; not played back (--no-playback)"


def _refusal(entry: NetClass, method: str, played: bool) -> str:
    return f"{method}: net {entry.network.net} not written: {_reason(entry, method, played)}"


NETS_COLUMNS = (
    "net", "driver", "driver_cell", "loads", "total_ff", "slew_ps", "shield_class", "ratio_rise", "ratio_fall",
    "rd_rise_ohm", "rd_fall_ohm", "method", "written", "worst_share", "worst_place", "worst_quantity", "worst_edge",
    "pin_delay_share", "pin_slew_share", "load_delay_share", "load_slew_share", "reason",
)


def _load_share(errors: list[Error], quantity: str) -> str:
    chosen = [error.share for error in errors if error.place.startswith("load ") and error.quantity == quantity]
    return f"{max(chosen):.4g}" if chosen else ""


def nets_rows(classes: list[NetClass], methods: list[str], played: bool, slew: float) -> list[dict]:
    """A row per net and method: its class, its own playback's figures, whether it is written and why not."""
    rows = []
    for entry in classes:
        net, shielding = entry.network, entry.shielding
        shared = dict(
            net=net.net, driver=net.driver, driver_cell="" if entry.driver is None else entry.driver.cell,
            loads=len(net.loads), total_ff=f"{net.total_capacitance * 1e15:.6g}", slew_ps=f"{slew * 1e12:g}",
            shield_class="" if shielding is None else shielding.name,
            ratio_rise="" if shielding is None else f"{shielding.ratio('rise'):.4g}",
            ratio_fall="" if shielding is None else f"{shielding.ratio('fall'):.4g}",
            rd_rise_ohm="" if shielding is None else f"{shielding.rd['rise']:.5g}",
            rd_fall_ohm="" if shielding is None else f"{shielding.rd['fall']:.5g}",
        )
        for method in methods:
            errors = entry.play.errors.get(method, []) if played and entry.play is not None else []
            written = entry.written(method, played)
            row = dict(shared, method=method, written="yes" if written else "no",
                       pin_delay_share=_shares(errors, "pin driver", "delay"),
                       pin_slew_share=_shares(errors, "pin driver", "slew"),
                       load_delay_share=_load_share(errors, "delay"), load_slew_share=_load_share(errors, "slew"),
                       reason="" if written else _reason(entry, method, played))
            if errors:
                found = worst(errors)
                row.update(worst_share=f"{found.share:.4g}", worst_place=found.place, worst_quantity=found.quantity,
                           worst_edge=found.edge)
            rows.append(row)
    return rows


def write_nets(path: Path, rows: list[dict], comments: list[str]) -> None:
    with open(path, "w", newline="") as stream:
        stream.writelines(f"# {comment}\n" for comment in comments)
        writer = csv.DictWriter(stream, fieldnames=NETS_COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)


def provenance(command_line: str, corner, libraries: Sequence[Path]) -> list[str]:
    """The header lines that say which run made a file."""
    line = " ".join(command_line.split())
    return [f"command: {line}", f"commit {commit()}", f"corner {corner.name}: {corner.vdd:g} V, {corner.temp:g} C",
            f"Liberty searched in order: {searched(libraries, '; ')}"]


STALE = ".stale"


def move_stale(out: Path, stem: str, methods: Sequence[str]) -> list[tuple[Path, Path]]:
    """The files of an earlier run of methods that this run did not write, renamed aside."""
    moved = []
    for method in methods:
        for suffix in SUFFIXES:
            path = out / f"{stem}.{method}.{suffix}"
            if path.is_file():
                aside = path.with_name(path.name + STALE)
                path.replace(aside)
                moved.append((path, aside))
    return moved


# exit status of a run that read its input and wrote no model
NOTHING_WRITTEN = 1


def run_reduce(args) -> int:
    kit = get_kit(args.kit)
    corner = kit.corner(args.corner or "tt_025C_1v80")
    if args.spef is None:
        raise ReduceError("give a SPEF file, or --bench")
    if args.method is None:
        raise ReduceError(f"give --method: {', '.join(METHODS)}, or several separated by commas")
    methods = _methods(args.method)
    check_inputs(args, corner)
    slew = _slew(args.slew)
    source = Path(args.spef)
    spef = read_spef(source)
    names = _names(args, spef.nets)
    found_libs = liberties(kit, corner.name, args.lib)
    receivers = Receivers(found_libs, Path(args.verilog) if args.verilog else None)
    found = [network(spef.nets[name], receivers) for name in names]
    unloaded = [net.net for net in found if not net.loads]
    if len(unloaded) == len(found):
        listed = ", ".join(unloaded[:5]) + (f" and {len(unloaded) - 5} more" if len(unloaded) > 5 else "")
        raise ReduceError(f"net {listed} has no load" if len(unloaded) == 1 else f"nets {listed} have no load"
                          f": nothing to reduce in {source}")
    cells = CellLibrary(found_libs)
    driver = driver_cell(args.driver, cells, kit)
    classes = classify(found, receivers, cells, driver, slew)
    _note_driver(args.driver, driver, found, receivers)
    by_net = {entry.network.net: entry for entry in classes}
    played = not args.no_playback and any(method != "elmore" for method in methods)
    if played:
        prepare_playback(kit, classes, slew)
    out = writable(Path(args.out), "--out")

    coupled = [net for net in found if net.coupling_count]
    if coupled:
        count = sum(net.coupling_count for net in coupled)
        total = math.fsum(net.coupling_capacitance for net in coupled)
        print(f"note: {count} coupling capacitors on {len(coupled)} nets grounded, {total * 1e15:.4g} fF in all",
              file=sys.stderr)

    reduced = {method: [reduce_network(net, method) for net in found] for method in methods}
    if played:
        items = [entry.play for entry in classes if entry.play is not None]
        chosen = {method: found for method, found in reduced.items() if method != "elmore"}
        if items:
            play_nets(kit, kit.header(corner.name), kit.model_line(corner), corner.vdd, corner.temp, items, chosen,
                      out / "playback", Runner(writable(out / "runs", "--out"), jobs=args.jobs, init=kit.ngspice_init),
                      lambda line: print(line, file=sys.stderr, flush=True))

    made_by = provenance(args.command_line, corner, found_libs)
    written_methods, listed = [], []
    with Staged() as staged:
        for method in methods:
            entries = [by_net[item.network.net] for item in reduced[method]]
            kept = [item for item, entry in zip(reduced[method], entries) if entry.written(method, played)]
            refused = [entry for entry in entries if not entry.written(method, played)]
            for entry in refused[:PRINTED_NETS]:
                print(f"note: {_refusal(entry, method, played)}", file=sys.stderr)
            if len(refused) > PRINTED_NETS:
                print(f"note: {method}: {len(refused) - PRINTED_NETS} more nets not written", file=sys.stderr)
            if not kept:
                continue
            written_methods.append(method)
            if method != "elmore" and len(kept) <= PRINTED_NETS:
                for item in kept:
                    entry = by_net[item.network.net]
                    print(f"{method} {item.network.net}: {entry.shielding.describe()} at {slew * 1e12:g} ps; "
                          f"{_playback_note(entry, method, played)}")
            written_files = write_method(kept, receivers, spef.design, source, out, by_net, slew, played, staged,
                                         refused, made_by)
            if written_files.ports:
                print(f"note: {method}: {len(written_files.ports)} nets driven by a port have no R_NET", file=sys.stderr)
            if written_files.unloaded:
                print(f"note: {method}: {len(written_files.unloaded)} nets with no load have no R_NET",
                      file=sys.stderr)
            listed += [written_files.spef, written_files.subckts, written_files.sdf, written_files.table,
                       written_files.tcl]
        table = out / f"{source.stem}.nets.csv"
        rule = "its own playback" if played else "the class table (--no-playback)"
        write_nets(staged.path(table), nets_rows(classes, methods, played, slew),
                   [f"otwirereduce {__version__} reduce: every net by every method, written or not, by {rule}",
                    *made_by])
        listed.append(table)
        for path in staged.publish():
            print(f"replaced {path}", file=sys.stderr)
    for path, aside in move_stale(out, source.stem, [method for method in methods if method not in written_methods]):
        print(f"moved aside {path} to {aside}: not written by this run", file=sys.stderr)
    for path in listed:
        print(path)
    if not written_methods:
        rule = "held its own playback" if played else "is in a class that the class table writes"
        print(f"otwirereduce: nothing written: no net of {source} {rule} for {', '.join(methods)}; "
              f"each net's figures and reason are in {table}", file=sys.stderr)
        return NOTHING_WRITTEN
    return 0


def _note_driver(given: str | None, driver: str | None, found: list[Network], receivers: Receivers) -> None:
    """Say where --driver does not stand in because *D or the netlist names another cell."""
    if driver is None:
        return
    other = []
    for net in found:
        own = receivers.driver_cell(net)
        if own is not None and own != driver:
            other.append((net.net, own))
    if other:
        name, cell = other[0]
        print(f"note: --driver {given} not used for {len(other)} net{'s' if len(other) > 1 else ''} whose *D or "
              f"--verilog names another driver cell (net {name}: {cell}); --driver stands in only where neither "
              f"names one", file=sys.stderr)


def bench_files(root: Path = Path(".")) -> list[Path]:
    files = []
    for folder in BENCH_FOLDERS:
        found = sorted((root / folder).glob("*.spef"))
        if not found:
            raise ReduceError(f"{root / folder}: no SPEF file")
        files += found
    return files


def run_bench(args) -> int:
    kit = get_kit(args.kit)
    _refuse_given(args, NOT_FOR_BENCH, f"--bench takes its trees from {' and '.join(BENCH_FOLDERS)}")
    bench = bench_corner(kit, "reduce")
    runner = Runner(writable(bench.folder / "runs", "signoff folder"), jobs=args.jobs, use_cache=False,
                    init=kit.ngspice_init)

    found = run_bound(bench_files(), bench.models, runner)
    worst = least(found.delays)
    print(f"least margin: node {worst.node} of net {worst.net} in {worst.file}, m1 {worst.m1 * 1e12:.6g} ps, "
          f"t50 {worst.t50 * 1e12:.6g} ps", file=sys.stderr)
    print(f"elmore_margin_pct = {worst.margin_pct:.6g}")
    print(f"elmore_nodes = {len(found.delays)}")
    print(f"elmore_trees = {found.trees}")
    print(f"elmore_files = {found.files}")
    print(f"elmore_meshes_not_judged = {found.meshes}")
    return 0


def liberties(kit, corner: str, given: list[str] | None) -> list[Path]:
    """Liberty files searched in order for a cell: those given, the clone's library of the corner, its CI sample
    and the kit's."""
    return [*(Path(path) for path in given or ()), ROOT / "lib" / "library" / corner / "otwirereduce.lib",
            ROOT / "lib" / corner / "otwirereduce.lib", kit.liberty(corner)]


def _refuse_given(args, names: tuple[str, ...], why: str) -> None:
    given = [name for name in names if getattr(args, name)]
    if given:
        options = ", ".join("the SPEF file" if name == "spef" else "--" + name.replace("_", "-") for name in given)
        raise ReduceError(f"{why}; {options} given")


# every option that a bench or the study takes from elsewhere
NOT_FOR_BENCH = ("spef", "method", "net", "nets", "lib", "verilog", "corner", "report", "driver", "slew",
                 "no_playback", "playback_report")


def run_playback_bench(args) -> int:
    from .gates import report, run_gates

    kit = get_kit(args.kit)
    _refuse_given(args, NOT_FOR_BENCH, "--bench playback takes its wires, drivers and corner from signoff")
    bench = bench_corner(kit, "playback")
    runner = Runner(writable(bench.folder / "runs", "signoff folder"), jobs=args.jobs, init=kit.ngspice_init)
    found = liberties(kit, bench.corner.name, None)
    result = run_gates(kit, bench, found, Receivers(found, None), runner)
    report(result)
    return 0


def run_routed_bench(args) -> int:
    from .routed import report, run_routed

    kit = get_kit(args.kit)
    _refuse_given(args, NOT_FOR_BENCH, "--bench routed takes its nets from tests/cases/routed and its corner from signoff")
    bench = bench_corner(kit, "routed")
    runner = Runner(writable(bench.folder / "runs", "signoff folder"), jobs=args.jobs, init=kit.ngspice_init)
    result = run_routed(kit, bench.corner.name, bench.models, bench.vdd, bench.temp, bench.folder, runner,
                        lambda line: print(line, file=sys.stderr, flush=True))
    return report(result)


def run_study(args) -> int:
    from ..report import commit
    from .study import histogram, points_table, run_study as study, study_report

    kit = get_kit(args.kit)
    corner = kit.corner(args.corner or "tt_025C_1v80")
    _refuse_given(args, ("spef", "method", "net", "nets", "verilog", "report", "driver", "slew", "no_playback"),
                  "--playback-report takes its wires and drivers from the study")
    check_inputs(args, corner)
    report_path = writable_file(Path(args.playback_report), "--playback-report")
    out = writable(Path(args.out), "--out")
    found = liberties(kit, corner.name, args.lib)
    runner = Runner(writable(out / "runs", "--out"), jobs=args.jobs, init=kit.ngspice_init)
    # taken before the report and its histogram change the tree
    made_at = commit()
    result = study(kit, corner.name, found, Receivers(found, None), runner, out / "study",
                   lambda line: print(line, file=sys.stderr, flush=True))
    picture = histogram(result, report_path.with_suffix(".png"))
    report_path.write_text(study_report(result, args.command_line, picture, made_at))
    print(report_path)
    print(picture)
    print(points_table(result, out / "study" / "points.csv"))
    # the class table as classes.py keeps it
    print(f'STUDY = "make playback-report at {made_at}"')
    print(f"WRITTEN = {result.written()!r}")
    print(f"REFUSED = {result.refused()!r}")
    return 0


def run_report(args) -> int:
    from .report import corner_playback, reduce_report

    kit = get_kit(args.kit)
    corner = kit.corner(args.corner or "tt_025C_1v80")
    if args.spef is None or not args.lib or len(args.lib) != 1 or args.verilog is None:
        raise ReduceError("--report takes a SPEF file, one --lib and --verilog")
    if args.method or args.net or args.nets:
        raise ReduceError("--report takes every net by every method; give no --method, --net or --nets")
    check_inputs(args, corner)
    writable_file(Path(args.report), "--report")
    out = writable(Path(args.out), "--out")
    receivers = Receivers(Path(args.lib[0]), Path(args.verilog))
    runner = Runner(writable(out / "runs", "--out"), jobs=args.jobs, use_cache=False, init=kit.ngspice_init)
    plays = [corner_playback(kit, name, Path(args.spef), Path(args.verilog), out / "playback", args.jobs,
                             lambda line: print(line, file=sys.stderr, flush=True))
             for name in kit.corners()]
    text = reduce_report(args.command_line, Path(args.spef), receivers, Path(args.lib[0]), Path(args.verilog),
                         bench_files(), runner, out / "timing", plays)
    Path(args.report).write_text(text)
    print(f"{args.report} ({corner.name} Liberty given as --lib)")
    return 0
