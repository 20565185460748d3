"""The reduce command and its signoff bench."""

from __future__ import annotations

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import __version__
from ..bench import bench_corner, writable
from ..kit import get_kit
from ..sdf import Interconnect, write_sdf
from ..spef import DELIMITER, Conn, ReducedNet, read_spef, unescaped, write_reduced_spef
from ..spice import Runner
from .bound import least, run_bound
from .files import write_subckts
from .methods import METHODS, Reduced, ReduceError, reduce_network
from .network import Network, NetworkError, network
from .receivers import ReceiverError, read_instances, read_pin_capacitance

CLAIM = [
    "pi and d2m are not yet played back against the 100-segment ladder or the detailed network",
    "elmore is claimed only as an upper bound on the 50% step delay of an RC tree",
]
BENCH_FOLDERS = ("tests/cases/reduce", "tests/fixtures/gcd")

CSV_COLUMNS = (
    "net", "driver", "load", "source", "pin_ff", "wire_ff", "total_ff", "coupling", "coupling_ff", "tree",
    "c2_ff", "r1_ohm", "c1_ff", "m1_ps", "m2_ps2", "rc_ps", "delay_ps",
)


class Receivers:
    """Pin capacitance of each load: *L, else the Liberty through the receiver's cell."""

    def __init__(self, liberty: Path, verilog: Path | None):
        self.liberty_path = liberty
        self.verilog_path = verilog
        self._liberty = None
        self._instances = None

    def instances(self) -> dict[str, str]:
        if self._instances is None:
            self._instances = {} if self.verilog_path is None else read_instances(self.verilog_path)
        return self._instances

    def cell(self, conn: Conn) -> str | None:
        if conn.cell is not None:
            return conn.cell
        return self.instances().get(unescaped(conn.pin.rpartition(DELIMITER)[0]))

    def __call__(self, conn: Conn) -> tuple[float, str]:
        if conn.load is not None:
            return conn.load, "*L"
        if conn.is_port:
            # an output port with no set_load, as STA takes it
            return 0.0, "port"
        cell = self.cell(conn)
        if cell is None:
            raise NetworkError(f"pin {conn.pin} (line {conn.line}) has no *L and no *D, and no --verilog gives its cell")
        if self._liberty is None:
            if not self.liberty_path.is_file():
                raise NetworkError(f"pin {conn.pin} (line {conn.line}) needs a Liberty: {self.liberty_path} not found; give --lib")
            self._liberty = read_pin_capacitance(self.liberty_path)
        try:
            return self._liberty.capacitance(cell, conn.pin.rpartition(DELIMITER)[2]), "liberty"
        except ReceiverError as error:
            raise NetworkError(f"pin {conn.pin} (line {conn.line}): {error}") from None


@dataclass(frozen=True)
class Written:
    method: str
    spef: Path
    subckts: Path
    sdf: Path
    table: Path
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
    methods = [name.strip() for name in text.split(",") if name.strip()]
    for name in methods:
        if name not in METHODS:
            raise ReduceError(f"--method {name!r}: give {', '.join(METHODS)}, or several separated by commas")
    return methods


def _table_rows(reduced: list[Reduced]) -> list[dict]:
    """A row per load, or one with no load for a net that has none."""
    rows = []
    for item in reduced:
        net: Network = item.network
        shared = dict(
            net=net.net, driver=net.driver, wire_ff=f"{net.wire_capacitance * 1e15:.6g}",
            total_ff=f"{net.total_capacitance * 1e15:.6g}", coupling=net.coupling_count,
            coupling_ff=f"{net.coupling_capacitance * 1e15:.6g}", tree=int(net.is_tree),
            c2_ff=f"{item.pi.near * 1e15:.6g}", r1_ohm=f"{item.pi.resistance:.6g}", c1_ff=f"{item.pi.far * 1e15:.6g}",
        )
        if not item.stages:
            rows.append(dict(shared, load=""))
        for load, stage in zip(net.loads, item.stages):
            rows.append(dict(
                shared, load=load.pin, source=load.source, pin_ff=f"{load.capacitance * 1e15:.6g}",
                m1_ps=f"{stage.m1 * 1e12:.6g}", m2_ps2=f"{stage.m2 * 1e24:.6g}", rc_ps=f"{stage.tau * 1e12:.6g}",
                delay_ps=f"{stage.delay * 1e12:.6g}",
            ))
    return rows


def r_nets(reduced: list[Reduced], receivers: Receivers) -> tuple[list[ReducedNet], list[str], list[str]]:
    """The R_NETs, the nets driven by a port and the nets with no load, which get none.

    OpenSTA reads an R_NET driven by a port with no warning but applies none
    of it, and an R_NET must list one load or more.
    """
    found, ports, unloaded = [], [], []
    for item in reduced:
        driver = item.network.driver
        cell = None if DELIMITER not in driver else receivers.cell(Conn(driver, "O", item.network.driver_cell))
        if cell is None:
            ports.append(item.network.net)
        elif not item.stages:
            unloaded.append(item.network.net)
        else:
            found.append(item.spef(cell))
    return found, ports, unloaded


def write_method(reduced: list[Reduced], receivers: Receivers, design: str, source: Path, out: Path) -> Written:
    method = reduced[0].method
    stem = out / f"{source.stem}.{method}"
    comments = [f"otwirereduce {__version__} reduce --method {method}, from {source.name}"] + CLAIM
    written, ports, unloaded = r_nets(reduced, receivers)
    if ports:
        comments.append(f"no R_NET for {len(ports)} nets driven by a port: {' '.join(ports)}")
    if unloaded:
        comments.append(f"no R_NET for {len(unloaded)} nets with no load: {' '.join(unloaded)}")

    paths = Written(method, *(Path(f"{stem}.{suffix}") for suffix in ("spef", "sp", "sdf", "csv")), tuple(ports),
                    tuple(unloaded))
    write_reduced_spef(paths.spef, design, written, comments=comments)
    write_subckts(paths.subckts, reduced, comments)
    interconnects = [
        Interconnect(item.network.driver, stage.pin, stage.delay, stage.delay)
        for item in reduced
        for stage in item.stages
    ]
    write_sdf(paths.sdf, design, interconnects, comments=comments)
    with open(paths.table, "w", newline="") as stream:
        stream.writelines(f"# {comment}\n" for comment in comments)
        writer = csv.DictWriter(stream, fieldnames=CSV_COLUMNS)
        writer.writeheader()
        writer.writerows(_table_rows(reduced))
    return paths


def run_reduce(args) -> int:
    kit = get_kit(args.kit)
    corner = kit.corner(args.corner or "tt_025C_1v80")
    if args.spef is None:
        raise ReduceError("give a SPEF file, or --bench")
    if args.method is None:
        raise ReduceError(f"give --method: {', '.join(METHODS)}, or several separated by commas")
    methods = _methods(args.method)
    source = Path(args.spef)
    spef = read_spef(source)
    names = _names(args, spef.nets)
    liberty = Path(args.lib) if args.lib else Path("lib") / corner.name / "otwirereduce.lib"
    receivers = Receivers(liberty, Path(args.verilog) if args.verilog else None)
    found = [network(spef.nets[name], receivers) for name in names]
    out = writable(Path(args.out), "--out")

    coupled = [net for net in found if net.coupling_count]
    if coupled:
        count = sum(net.coupling_count for net in coupled)
        total = math.fsum(net.coupling_capacitance for net in coupled)
        print(f"note: {count} coupling capacitors on {len(coupled)} nets grounded, {total * 1e15:.4g} fF in all",
              file=sys.stderr)
    for method in methods:
        reduced = [reduce_network(net, method) for net in found]
        written = write_method(reduced, receivers, spef.design, source, out)
        if written.ports:
            print(f"note: {method}: {len(written.ports)} nets driven by a port have no R_NET", file=sys.stderr)
        if written.unloaded:
            print(f"note: {method}: {len(written.unloaded)} nets with no load have no R_NET", file=sys.stderr)
        for path in (written.spef, written.subckts, written.sdf, written.table):
            print(path)
    print(f"note: {CLAIM[0]}", file=sys.stderr)
    return 0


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
    given = [name for name in ("spef", "method", "net", "nets", "lib", "verilog", "corner", "report") if getattr(args, name)]
    if given:
        options = ", ".join("the SPEF file" if name == "spef" else "--" + name for name in given)
        raise ReduceError(f"--bench takes its trees from {' and '.join(BENCH_FOLDERS)}; {options} given")
    bench = bench_corner(kit, "reduce")
    runner = Runner(writable(bench.folder / "runs", "signoff folder"), jobs=args.jobs, use_cache=False)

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


def run_report(args) -> int:
    from .report import reduce_report

    kit = get_kit(args.kit)
    corner = kit.corner(args.corner or "tt_025C_1v80")
    if args.spef is None or args.lib is None or args.verilog is None:
        raise ReduceError("--report takes a SPEF file, --lib and --verilog")
    if args.method or args.net or args.nets:
        raise ReduceError("--report takes every net by every method; give no --method, --net or --nets")
    writable(Path(args.report).parent, "report folder")
    out = writable(Path(args.out), "--out")
    receivers = Receivers(Path(args.lib), Path(args.verilog))
    runner = Runner(writable(out / "runs", "--out"), jobs=args.jobs, use_cache=False)
    text = reduce_report(args.command_line, Path(args.spef), receivers, Path(args.lib), Path(args.verilog),
                         bench_files(), runner, out / "timing")
    Path(args.report).write_text(text)
    print(f"{args.report} ({corner.name} Liberty given as --lib)")
    return 0
