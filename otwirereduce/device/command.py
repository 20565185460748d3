"""The device command and its signoff bench."""

from __future__ import annotations

import math
import sys
from pathlib import Path

from ..bench import environment, number_setting, writable
from ..kit import KitError, get_kit
from ..pending import read_rows
from ..spice import Runner
from .build import DeviceSpec, build, check_written, driver_setups, pending_key
from .characterise import DeviceError
from .temperature import extrapolated, parse_temperatures



def _specs(kit, args) -> list[DeviceSpec]:
    if args.all:
        if args.model or args.w is not None or args.l is not None:
            raise DeviceError("--all takes every driver at W = 1 um and its least length; give no --model, --w or --l")
        return [DeviceSpec(model, 1.0, kit.device(model).least_length(1.0)) for model in kit.drivers]
    if not args.model:
        raise DeviceError("give --model, --all or --bench")
    width = args.w if args.w is not None else 1.0
    for name, value in (("W", width), ("L", args.l)):
        if value is not None and not math.isfinite(value):
            raise DeviceError(f"{args.model}: {name} = {value:g} um is not a finite size")
    device = kit.device(args.model)
    length = args.l if args.l is not None else device.least_length(width)
    device.check_size(width, length)
    return [DeviceSpec(args.model, width, length)]


def run_device(args) -> int:
    from ..report import device_report, temperature_report

    kit = get_kit(args.kit)
    try:
        temps = parse_temperatures(args.temps if args.temps is not None else "-40,27,125")
    except ValueError as error:
        raise DeviceError(f"--temps: {error}") from None
    corners = [name.strip() for name in (args.corner or "tt_025C_1v80").split(",")]
    for name in corners:
        kit.corner(name)
        if corners.count(name) > 1:
            raise DeviceError(f"--corner gives {name} twice")
    specs = _specs(kit, args)
    prepared = [driver_setups(kit, name, specs) for name in corners]
    out = writable(Path(args.out), "--out")
    run_folder = writable(Path(args.run_folder), "--run-folder")
    for report in (args.report, args.temperature_report):
        if report:
            writable(Path(report).parent, "report folder")
    for line in extrapolated(temps, kit.temperature_range):
        print(line, file=sys.stderr)
    runner = Runner(run_folder, jobs=args.jobs, init=kit.ngspice_init)

    command = args.command_line
    builds = []
    for found in prepared:
        result = build(found, temps, out, runner, command)
        builds.append(result)
        for device, temp in result.left_out():
            figure = temp.worst
            print(f"left out {pending_key(device.model, device.corner, temp.temp)}: worst {figure.ratio:.2f} of the bound")
        for path in result.files:
            print(path)
    if args.report:
        Path(args.report).write_text(device_report(builds))
        print(args.report)
    if args.temperature_report:
        for path in temperature_report(builds, Path(args.temperature_report)):
            print(path)
    return 0


def run_bench(args) -> int:
    kit = get_kit(args.kit)
    given = [name for name in ("model", "w", "l", "temps", "corner") if getattr(args, name) is not None]
    if given or args.all or args.report or args.temperature_report:
        raise DeviceError("--bench takes its devices, temperatures and corner from signoff; give none of --model, --all, --w, --l, --temps, --corner or a report")
    corner = kit.corner(environment("SIGNOFF_CORNER"))
    process = environment("SIGNOFF_PROCESS")
    if process != corner.section:
        raise KitError(f"signoff process {process} differs from corner {corner.name} ({corner.section})")
    vdd = number_setting("SIGNOFF_VDD")
    temp = number_setting("SIGNOFF_TEMP")
    header = Path(environment("SIGNOFF_HEADER"))
    if not header.is_file():
        raise DeviceError(f"SIGNOFF_HEADER {header}: file not found")
    rows = {row.key for row in read_rows(Path("signoff/pending"))}
    folder = writable(Path(environment("SIGNOFF_DIR")) / "device", "signoff folder")

    specs = [DeviceSpec(model, 1.0, kit.device(model).least_length(1.0)) for model in kit.drivers]
    found = driver_setups(kit, corner.name, specs, models=f'.include "{header}"', vdd=vdd)
    runner = Runner(writable(Path(args.run_folder), "--run-folder"), jobs=args.jobs, init=kit.ngspice_init)
    # the corner's own temperature only; make device-reports gives all three
    result = build(found, (temp,), folder, runner, "otwirereduce device --bench")
    check_written(result)

    unlisted = []
    for device, temp in result.left_out():
        key = pending_key(device.model, device.corner, temp.temp)
        figure = temp.worst
        print(f"left out {key}: worst {figure.ratio:.2f} of the bound", file=sys.stderr)
        if key not in rows:
            unlisted.append(key)
    if unlisted:
        raise DeviceError(f"left out but not on signoff/pending: {', '.join(unlisted)}")

    figure = result.worst()
    print(f"worst_ratio = {figure.ratio:.6g}")
    print(f"worst_delay_pct = {figure.delay_pct:.6g}")
    print(f"worst_slew_pct = {figure.slew_pct:.6g}")
    print(f"points = {figure.points}")
    return 0
