"""The wire command, its reports and its signoff bench."""

from __future__ import annotations

import sys
from pathlib import Path

from ..bench import bench_corner, writable
from ..device.temperature import extrapolated, parse_temperatures
from ..kit import get_kit
from ..spice import Runner
from .build import FIT_LENGTH, FIT_TEMPS, FIT_WIDTHS, WireSpec, check_spec, search_layer
from .files import write_wire
from .geometry import WireError, parse_size
from .ladder import SECTIONS
from .line import LineSetup
from .survey import CONVERGENCE_LIMIT_PCT, convergence, survey


def _single_temperature(text: str) -> float:
    try:
        temps = parse_temperatures(text)
    except ValueError as error:
        raise WireError(f"--temp: {error}") from None
    if len(temps) != 1:
        raise WireError(f"--temp {text!r}: give one temperature")
    return temps[0]


def _spec(kit, args, corner) -> WireSpec:
    if args.temps is not None:
        raise WireError("--temps is for the temperature report; give one --temp")
    for name in ("layer", "width", "length"):
        if getattr(args, name) is None:
            raise WireError(f"give --{name}, or --bench, --report or --temperature-report")
    if args.section not in SECTIONS:
        raise WireError(f"--section {args.section!r}: give one of {', '.join(SECTIONS)}")
    if args.segments is not None and args.segments < 1:
        raise WireError(f"--segments {args.segments}: give one or more")
    spec = WireSpec(
        layer=args.layer,
        width=parse_size(args.width, "--width"),
        length=parse_size(args.length, "--length"),
        temp=corner.temp if args.temp is None else _single_temperature(args.temp),
        spacing=None if args.spacing is None else parse_size(args.spacing, "--spacing"),
        section=args.section,
        segments=args.segments,
    )
    check_spec(kit, spec)
    return spec


def _print_wire(wire, corner: str, files) -> None:
    spec, fit, metal = wire.spec, wire.fit, wire.metal
    widths = ", ".join(f"{scale * metal.min_width:g}" for scale in FIT_WIDTHS)
    temps = ", ".join(f"{temp:g}" for temp in FIT_TEMPS)
    fitted = f"fit of {metal.resistor} at {widths} um and {temps} C, {FIT_LENGTH:g} um long"
    spacing = "none" if spec.spacing is None else f"{spec.spacing:g} um"
    error = wire.errors.get(wire.ladder.segments)
    rows = [
        ("R", f"{wire.resistance:.6g} ohm", fitted),
        ("R (Magic sheet value)", f"{wire.magic_resistance:.6g} ohm", metal.sources["magic_sheet"]),
        ("C", f"{wire.capacitance * 1e15:.6g} fF", f"formula (3.2), spacing {spacing}"),
        ("R per um", f"{wire.resistance / spec.length:.6g} ohm/um", "R / length"),
        ("C per um", f"{wire.c_per_um * 1e15:.6g} fF/um", "formula (3.2)"),
        (f"Rs({spec.temp:g} C)", f"{fit.sheet_at(spec.temp):.6g} ohm/sq", fitted),
        (f"Rs({fit.tref:g} C)", f"{fit.sheet:.6g} ohm/sq", fitted),
        ("width bias", f"{fit.bias:.6g} um", fitted),
        ("tc1", f"{fit.tc1:.6g} /K", fitted),
        ("tc2", f"{fit.tc2:.6g} /K^2", fitted),
        ("h", f"{metal.height:g} um", metal.sources["height"]),
        ("t", f"{metal.thickness:g} um", metal.sources["thickness"]),
        ("eps_r", f"{metal.eps_r:.6g}", "defaultareacap x h / eps0, " + metal.sources["eps_r"]),
        ("section", wire.ladder.section, "--section"),
        ("N", str(wire.ladder.segments),
         "--segments" if spec.segments else "least N within 0.5% of the 100-segment line, driven by the kit's buf_8"),
        ("far-end delay error", "" if error is None else f"{error.pct:.3f}%", "" if error is None else error.where),
    ]
    flag = ", extrapolated" if wire.extrapolated else ""
    print(f"{spec.layer} {spec.width:g} x {spec.length:g} um at {spec.temp:g} C{flag}, {corner}")
    width = max(len(name) for name, _, _ in rows)
    value_width = max(len(value) for _, value, _ in rows)
    for name, value, source in rows:
        print(f"  {name:<{width}}  {value:<{value_width}}  {source}")
    for path in files:
        print(path)


def run_wire(args) -> int:
    kit = get_kit(args.kit)
    corner = kit.corner(args.corner or "tt_025C_1v80")
    spec = _spec(kit, args, corner)
    out = writable(Path(args.out), "--out")
    run_folder = writable(Path(args.run_folder), "--run-folder")
    for line in extrapolated([spec.temp], kit.temperature_range):
        print(line, file=sys.stderr)
    runner = Runner(run_folder, jobs=args.jobs, init=kit.ngspice_init)

    setup = LineSetup(kit, corner, kit.header(corner.name), kit.model_line(corner), corner.vdd, spec.temp)
    wire = search_layer(setup, spec.layer, [spec], runner, f"wire {spec.name} {corner.name}").wires[0]
    files = write_wire(kit, wire, corner.name, out, args.command_line, lambda line: print(line, file=sys.stderr))
    _print_wire(wire, corner.name, files)
    return 0


def run_bench(args) -> int:
    kit = get_kit(args.kit)
    given = [name for name in ("layer", "width", "length", "temp", "temps", "spacing", "segments", "corner", "report",
                               "temperature_report") if getattr(args, name) is not None]
    if given or args.section != "pi":
        options = ", ".join("--" + name.replace("_", "-") for name in given) or "--section"
        raise WireError(f"--bench takes its wires, temperature and corner from signoff; {options} given")
    bench = bench_corner(kit, "wire")
    runner = Runner(writable(Path(args.run_folder), "--run-folder"), jobs=args.jobs, init=kit.ngspice_init)

    name = bench.corner.name
    found = survey(kit, name, kit.header(name), bench.models, bench.vdd, bench.temp, runner, bench.folder,
                   "otwirereduce wire --bench")
    resistance = found.resistance_worst()
    ladder = found.ladder_worst()
    point = resistance.point
    print(f"worst resistance point: {resistance.layer} {point.width:g} um at {point.temp:g} C", file=sys.stderr)
    print(f"worst ladder: {ladder.where}", file=sys.stderr)
    print(f"resistance_worst_pct = {resistance.pct:.6g}")
    print(f"ladder_worst_pct = {ladder.pct:.6g}")
    print(f"segments_max = {max(wire.ladder.segments for wire in found.wires)}")
    print(f"resistance_points = {len(found.resistance)}")
    print(f"ladder_wires = {len(found.playback)}")
    return 0



REPORT_CORNERS = "tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95"
SWEEP = "250K,300K,350K,400K,450K"
SWEEP_LENGTHS = (800.0,)


def run_reports(args) -> int:
    from .report import layer_report, temperature_report

    kit = get_kit(args.kit)
    given = [name for name in ("layer", "width", "length", "temp", "spacing", "segments") if getattr(args, name) is not None]
    if given or args.section != "pi":
        raise WireError("the reports take every metal at its minimum width; give no wire")
    corners = [name.strip() for name in (args.corner or REPORT_CORNERS).split(",")]
    for name in corners:
        kit.corner(name)
    try:
        temps = parse_temperatures(args.temps or SWEEP)
    except ValueError as error:
        raise WireError(f"--temps: {error}") from None
    for report in (args.report, args.temperature_report):
        if report:
            writable(Path(report).parent, "report folder")
    out = writable(Path(args.out), "--out")
    runner = Runner(writable(Path(args.run_folder), "--run-folder"), jobs=args.jobs, init=kit.ngspice_init)
    command = args.command_line

    if args.report:
        surveys = []
        for name in corners:
            corner = kit.corner(name)
            surveys.append(survey(kit, name, kit.header(name), kit.model_line(corner), corner.vdd, corner.temp,
                                  runner, out, command))
        longest = max(surveys[0].wires, key=lambda wire: wire.resistance * wire.capacitance)
        check = convergence(surveys[0].setup, longest, runner)
        Path(args.report).write_text(layer_report(surveys, check, command))
        print(args.report)
        if check.pct > CONVERGENCE_LIMIT_PCT:
            raise WireError(f"{check.where}: {check.pct:.3f}%, above {CONVERGENCE_LIMIT_PCT}%")

    if args.temperature_report:
        corner = kit.corner(corners[0])
        surveys = [survey(kit, corner.name, kit.header(corner.name), kit.model_line(corner), corner.vdd, temp, runner,
                          out / f"{temp:g}C", command, lengths=SWEEP_LENGTHS, check_resistance=False)
                   for temp in temps]
        for path in temperature_report(surveys, kit.temperature_range, Path(args.temperature_report), command):
            print(path)
    return 0
