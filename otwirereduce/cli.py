"""The otwirereduce command line."""

from __future__ import annotations

import argparse
import os
import signal
import sys
from pathlib import Path

from .bench import BenchError, writable, writable_file
from .device.characterise import DeviceError
from .device.table import TableError
from .kit import KitError, get_kit
from .liberty.build import FIRST_CELLS, NothingWritten, SummaryError
from .liberty.characterise import CharacterisationError
from .liberty.library_report import LibraryReportError
from .mapping import MappingError
from .moments import MomentError
from .pending import PendingError
from .reduce.bound import BoundError
from .reduce.cells import CellError
from .reduce.classes import ClassError
from .reduce.gates import GateError
from .reduce.methods import ReduceError
from .reduce.network import NetworkError
from .reduce.opensta import StaError
from .reduce.playback import PlaybackError
from .reduce.routed import RoutedError
from .reduce.receivers import ReceiverError
from .reduce.wires import PlacementError
from .sdf import SdfError
from .spef import SpefError
from .spice import SimulationError
from .spice.progress import Progress
from .spice.runner import Interrupted, sessions
from .wire.geometry import WireError


def _cells(text: str) -> list[str]:
    return [name.strip() for name in text.split(",") if name.strip()]


def _jobs() -> int:
    return len(os.sched_getaffinity(0))


def library_report(args) -> int:
    from .liberty.library_report import library_report as report_text, read_baseline
    from .report import commit

    kit = get_kit(args.kit)
    corners = [name.strip() for name in args.corner.split(",")]
    for name in corners:
        kit.corner(name)
    path = writable_file(Path(args.library_report), "--library-report")
    out = Path(args.out)
    baseline = read_baseline(Path(args.library_baseline)) if args.library_baseline else None
    path.write_text(report_text(corners, out, Path(args.signoff_folder), out / "signoff.log", commit(), baseline))
    print(path)
    return 0


def liberty(args) -> int:
    from .liberty.build import build_library, read_summary
    from .report import characterisation_report

    if args.library_report:
        return library_report(args)

    # every input and output before the first session
    kit = get_kit(args.kit)
    kit.corner(args.corner)
    kit.header(args.corner)
    cells = kit.cell_names(args.corner, args.cells)
    baseline = read_summary(Path(args.baseline)) if args.baseline else None
    out = writable(Path(args.out), "--out")
    run_folder = writable(Path(args.run_folder), "--run-folder")
    report = writable_file(Path(args.report), "--report") if args.report else None

    command = "otwirereduce liberty --cells " + ",".join(kit.short_name(cell) for cell in cells) + f" --corner {args.corner}"
    build = build_library(
        kit,
        args.corner,
        list(cells),
        out=out,
        run_folder=run_folder,
        command=command,
        jobs=args.jobs,
        progress=Progress(),
    )
    if report:
        report.write_text(characterisation_report(build, baseline, args.baseline))
    for name in build.left_out:
        worst = build.results[name].worst
        print(f"left out {name}: {worst.error_pct:.1f}% at ({worst.x1:g}, {worst.x2:g})")
    print(build.liberty)
    return 0


def device(args) -> int:
    from .device.command import run_bench, run_device

    if args.bench:
        return run_bench(args)
    return run_device(args)


def wire(args) -> int:
    from .wire.command import run_bench, run_reports, run_wire

    if args.bench:
        return run_bench(args)
    if args.report or args.temperature_report:
        return run_reports(args)
    return run_wire(args)


def reduce(args) -> int:
    from .reduce.command import run_bench, run_playback_bench, run_reduce, run_report, run_routed_bench, run_study

    if args.bench == "playback":
        return run_playback_bench(args)
    if args.bench == "routed":
        return run_routed_bench(args)
    if args.bench:
        return run_bench(args)
    if args.report:
        return run_report(args)
    if args.playback_report:
        return run_study(args)
    return run_reduce(args)


def mapping(args) -> int:
    from .mapping import map_design

    result = map_design(Path(args.lib), Path(args.design), args.top, Path(args.workdir))
    for name, count in sorted(result.cells.items()):
        print(f"{count:6d} {name}")
    print(result.netlist)
    return 0


def _join_negative(argv: list[str]) -> list[str]:
    # argparse takes "-40,27,125" or "-5u" for an option, so the value is joined to its flag
    joined, words = [], iter(argv)
    for word in words:
        if word in ("--temps", "--temp", "--length", "--width", "--spacing"):
            value = next(words, None)
            if value is not None and value.startswith("-"):
                joined.append(f"{word}={value}")
                continue
            joined.append(word)
            if value is not None:
                joined.append(value)
            continue
        joined.append(word)
    return joined


def _shared(parser: argparse.ArgumentParser, default) -> None:
    # the same options before and after the subcommand; after it, only a given value is kept
    parser.add_argument("--kit", default=default("sky130A"), help="process kit under $PDK_ROOT (default: sky130A)")
    parser.add_argument("--jobs", type=int, default=default(None),
                        help="ngspice sessions at once (default: the cores this process may use)")


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="otwirereduce", description="Reduced wire and driver models from the kit's own ngspice runs.")
    _shared(top, lambda value: value)
    commands = top.add_subparsers(dest="command", required=True)

    def subcommand(name: str, text: str, epilog: str | None = None) -> argparse.ArgumentParser:
        sub = commands.add_parser(name, help=text, description=text, epilog=epilog)
        _shared(sub, lambda value: argparse.SUPPRESS)
        return sub

    lib = subcommand("liberty", "characterise kit cells into Liberty")
    lib.add_argument("--cells", type=_cells, default=list(FIRST_CELLS),
                     help="cells separated by commas, short or full names (default: " + ",".join(FIRST_CELLS) + ")")
    lib.add_argument("--corner", default="tt_025C_1v80", help="corner of the kit's models and Liberty header (default: tt_025C_1v80)")
    lib.add_argument("--out", default="build/lib", help="folder for CORNER/otwirereduce.lib, its Verilog and summary.json (default: build/lib)")
    lib.add_argument("--run-folder", default="out", help="folder for ngspice runs and the cache (default: out)")
    lib.add_argument("--report", help="write the characterisation report here (default: none)")
    lib.add_argument("--baseline", help="summary.json of an earlier run, compared in the report (default: none)")
    lib.add_argument("--library-report", help="write the report of make libraries here, from the summaries under "
                                              "--out at every --corner and signoff's run (default: none)")
    lib.add_argument("--library-baseline", help="an earlier reports/library.md, whose CPU seconds per table point the "
                                                "library report compares (default: none)")
    lib.add_argument("--signoff-folder", default="build/signoff/library",
                     help="signoff's folder of that run (default: build/signoff/library)")
    lib.set_defaults(handler=liberty)

    dev = subcommand("device", "fit Thevenin ramp drivers to kit transistors and play them back")
    dev.add_argument("--model", help="kit device, for example sky130_fd_pr__nfet_01v8_lvt (default: none, give it or --all)")
    dev.add_argument("--all", action="store_true", help="every driver device of the kit, at W = 1 um and its least length")
    dev.add_argument("--w", type=float, help="width in um (default: 1)")
    dev.add_argument("--l", type=float, help="length in um (default: the least that the model bins allow)")
    dev.add_argument("--temps", help="temperatures in C, or in K with a K suffix (default: -40,27,125)")
    dev.add_argument("--corner", help="corner, or several separated by commas (default: tt_025C_1v80)")
    dev.add_argument("--out", default="build/device", help="folder for the CSV tables (default: build/device)")
    dev.add_argument("--run-folder", default="out", help="folder for ngspice runs and the cache (default: out)")
    dev.add_argument("--report", help="write the device report here (default: none)")
    dev.add_argument("--temperature-report", help="write the temperature report here, and its plot beside it (default: none)")
    dev.add_argument("--bench", action="store_true", help="signoff's bench: every driver at the corner signoff gives")
    dev.set_defaults(handler=device)

    line = subcommand("wire", "R, C and the default ladder of one wire, written as SPICE, SPEF and CSV")
    line.add_argument("--layer", help="routing metal, met1 to met5 (default: none, required for one wire)")
    line.add_argument("--width", help="drawn width in um, or with an SI prefix such as 140n (default: none, required for one wire)")
    line.add_argument("--length", help="length in um, or with an SI prefix such as 800u or 3.2mm (default: none, required for one wire)")
    line.add_argument("--temp", help="temperature in C, or in K with a K suffix (default: the corner's)")
    line.add_argument("--section", default="pi", help="section of the ladder: pi, t or l (default: pi)")
    line.add_argument("--segments", type=int, help="sections of the ladder (default: the least within 0.5%% of the 100-segment line)")
    line.add_argument("--spacing", help="spacing to neighbours in um, or with an SI prefix (default: none)")
    line.add_argument("--corner", help="corner of the driver's models; the layer report takes several separated by commas "
                                       "(default: tt_025C_1v80, and all three for the layer report)")
    line.add_argument("--out", default="build/wire", help="folder for the .sp, .spef and .csv (default: build/wire)")
    line.add_argument("--run-folder", default="out", help="folder for ngspice runs and the cache (default: out)")
    line.add_argument("--report", help="write the layer report here: every metal at every --corner (default: none)")
    line.add_argument("--temperature-report", help="write the temperature report here, and its plot beside it (default: none)")
    line.add_argument("--temps", help="temperatures of the temperature report (default: 250K,300K,350K,400K,450K)")
    line.add_argument("--bench", action="store_true", help="signoff's bench: every metal at the corner signoff gives")
    line.set_defaults(handler=wire)

    reduced = subcommand("reduce", "Elmore, D2M and Pi models of SPEF nets, written as R_NET SPEF, SPICE and SDF",
                         "exit status: 0 when the files of one method or more are written; 1 if nothing is written "
                         "because no net held its own playback (or, with --no-playback, is in a class that the class "
                         "table writes), each net's figures and reason then being in STEM.nets.csv; 2 for bad input or "
                         "a failed ngspice or OpenSTA run, with one line on stderr; 130 or 143 when interrupted")
    reduced.add_argument("spef", nargs="?", help="SPEF file with D_NET sections (default: none, required unless --bench)")
    reduced.add_argument("--method", help="elmore, d2m or pi, or several separated by commas (default: none, required)")
    reduced.add_argument("--net", help="reduce this net only (default: every net)")
    reduced.add_argument("--nets", help="file naming the nets to reduce, one a line (default: every net)")
    reduced.add_argument("--lib", action="append", help="Liberty giving the driver's delay table and the receivers' pin "
                                                        "capacitance where the SPEF has no *L; give it again for more, "
                                                        "searched in order before the defaults (default: "
                                                        "lib/library/CORNER/otwirereduce.lib, then "
                                                        "lib/CORNER/otwirereduce.lib, both of the clone that the "
                                                        "package is installed from, whatever the working folder, then "
                                                        "the kit's Liberty of the corner)")
    reduced.add_argument("--verilog", help="netlist giving each receiver's cell where the SPEF has no *D (default: none)")
    reduced.add_argument("--corner", help="corner of the playback and the default Liberty (default: tt_025C_1v80)")
    reduced.add_argument("--driver", help="driver cell, full or short name, of nets whose SPEF gives no *D and whose "
                                          "cell --verilog does not name, such as nets driven by a port; where they "
                                          "name one, theirs is taken and a note says so (default: none)")
    reduced.add_argument("--slew", help="input slew of the driver in ps, for its class and the playback (default: 100)")
    reduced.add_argument("--no-playback", action="store_true", help="class the nets and write them without playing "
                                                                   "them back (default: play back)")
    reduced.add_argument("--playback-report", help="run the playback study and write its report here, with its "
                                                   "histogram beside it (default: none)")
    reduced.add_argument("--out", default="build/reduce", help="folder for the .spef, .sp, .sdf, .csv, .tcl and "
                                                               "STEM.nets.csv (default: build/reduce under the working "
                                                               "folder)")
    reduced.add_argument("--report", help="write the reduce report here: every net by every method, the Elmore "
                                          "margins and the time beside OpenSTA's (default: none)")
    reduced.add_argument("--bench", nargs="?", const="elmore", choices=("elmore", "playback", "routed"),
                         help="signoff's bench: elmore, the Elmore bound on every RC tree of tests/cases/reduce and "
                              "tests/fixtures/gcd; playback, every written class at its gate points; or routed, the "
                              "gcd nets of tests/cases/routed with their own drivers (default: elmore)")
    reduced.set_defaults(handler=reduce)

    mapped = subcommand("map", "map a design to a written library with Yosys")
    mapped.add_argument("--lib", required=True, help="Liberty to map onto (required)")
    mapped.add_argument("--design", required=True, help="Verilog of the design (required)")
    mapped.add_argument("--top", required=True, help="top module (required)")
    mapped.add_argument("--workdir", default="out/map", help="folder for the Yosys script, log and mapped netlist (default: out/map)")
    mapped.set_defaults(handler=mapping)
    return top


ERRORS = (KitError, MappingError, CharacterisationError, SimulationError, NothingWritten, DeviceError, TableError,
          PendingError, WireError, SpefError, BenchError, ReduceError, NetworkError, BoundError, MomentError,
          ReceiverError, SdfError, SummaryError, CellError, ClassError, GateError, PlacementError, PlaybackError,
          LibraryReportError, RoutedError, StaError)


def _interrupt(signal_number, frame) -> None:
    # the first signal ends the running sessions and unwinds; a later one waits for that
    if sessions.stop(signal_number):
        raise Interrupted(signal_number)


def _value_options(top: argparse.ArgumentParser) -> set[str]:
    """Every option string, of the command or a subcommand, that takes a value."""
    parsers = [top]
    for action in top._actions:
        if isinstance(action, argparse._SubParsersAction):
            parsers += list(action.choices.values())
    return {flag for found in parsers for action in found._actions if action.nargs != 0
            for flag in action.option_strings}


def _empty(words: list[str], options: set[str]) -> str | None:
    """The option given an empty or blank value, "" for an empty argument, None if there is none."""
    for index, word in enumerate(words):
        flag, joined, value = word.partition("=")
        if word.startswith("--") and joined and flag in options and not value.strip():
            return flag
        if not word.strip():
            before = words[index - 1] if index else ""
            return before if before in options else ""
    return None


def main(argv: list[str] | None = None) -> int:
    words = _join_negative(argv if argv is not None else sys.argv[1:])
    commands = parser()
    empty = _empty(words, _value_options(commands))
    if empty is not None:
        text = f"{empty} is empty: give {empty} a value" if empty else "an argument is empty: give each a value"
        print(f"otwirereduce: {text}", file=sys.stderr)
        return 2
    args = commands.parse_args(words)
    args.command_line = "otwirereduce " + " ".join(words)
    if args.jobs is None:
        args.jobs = _jobs()
    elif args.jobs < 1:
        print(f"otwirereduce: --jobs {args.jobs}: give a positive count", file=sys.stderr)
        return 2

    sessions.reset()
    handlers = {number: signal.signal(number, _interrupt) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        return args.handler(args)
    except ERRORS as error:
        print(f"otwirereduce: {error}", file=sys.stderr)
        return 2
    except Interrupted as interrupted:
        kept = f"{sessions.finished} sessions finished and cached" if sessions.cached == sessions.finished else (
            f"{sessions.finished} sessions finished, {sessions.cached} of them cached")
        print(f"otwirereduce: interrupted; {kept}", file=sys.stderr)
        return 128 + interrupted.signal_number
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)
        sessions.reset()


if __name__ == "__main__":
    sys.exit(main())
