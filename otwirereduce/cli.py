"""The otwirereduce command line."""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from .kit import KitError, get_kit
from .liberty.build import FIRST_CELLS, NothingWritten
from .liberty.characterise import CharacterisationError
from .mapping import MappingError
from .spice import SimulationError


def _cells(text: str) -> list[str]:
    return [name.strip() for name in text.split(",") if name.strip()]


def liberty(args) -> int:
    from .liberty.build import build_library
    from .report import characterisation_report

    kit = get_kit(args.kit)
    command = "otwirereduce liberty --cells " + ",".join(args.cells) + f" --corner {args.corner}"
    build = build_library(
        kit,
        args.corner,
        args.cells,
        out=Path(args.out),
        run_folder=Path(args.run_folder),
        command=command,
        jobs=args.jobs,
    )
    if args.report:
        Path(args.report).write_text(characterisation_report(build))
    for name in build.left_out:
        worst = build.results[name].worst
        print(f"left out {name}: {worst.error_pct:.1f}% at ({worst.x1:g}, {worst.x2:g})")
    print(build.liberty)
    return 0


def mapping(args) -> int:
    from .mapping import map_design

    result = map_design(Path(args.lib), Path(args.design), args.top, Path(args.workdir))
    for name, count in sorted(result.cells.items()):
        print(f"{count:6d} {name}")
    print(result.netlist)
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="otwirereduce")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    commands = parser.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("liberty", help="characterise kit cells into Liberty")
    lib.add_argument("--cells", type=_cells, default=list(FIRST_CELLS))
    lib.add_argument("--corner", default="tt_025C_1v80")
    lib.add_argument("--out", default="build/lib")
    lib.add_argument("--run-folder", default="out")
    lib.add_argument("--report", help="write the characterisation report here")
    lib.set_defaults(handler=liberty)

    mapped = commands.add_parser("map", help="map a design to a written library with Yosys")
    mapped.add_argument("--lib", required=True)
    mapped.add_argument("--design", required=True)
    mapped.add_argument("--top", required=True)
    mapped.add_argument("--workdir", default="out/map")
    mapped.set_defaults(handler=mapping)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except (KitError, MappingError, CharacterisationError, SimulationError, NothingWritten) as error:
        print(f"otwirereduce: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
