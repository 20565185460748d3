"""Short reports, each naming the command and commit that made it."""

from __future__ import annotations

from .clone import commit


def table_points(arcs: int, grid: tuple[int, int]) -> int:
    """Points of the four timing tables of every arc; a cell left out counts as one arc."""
    return max(arcs, 1) * 4 * grid[0] * grid[1]


def per_table_point(cpu_seconds: float, arcs: int, grid: tuple[int, int]) -> float:
    """CPU seconds over the points of the four timing tables of every arc."""
    return cpu_seconds / table_points(arcs, grid)


def characterisation_report(build, baseline: dict | None = None, baseline_name: str = "") -> str:
    lines = [
        f"# Characterisation at {build.corner}",
        "",
        f"Made by `{build.command}` at commit {commit()}.",
        "",
        "| cell | written | arcs | grid | rounds | sessions | runs | CPU s | CPU s per table point |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, result in build.results.items():
        arcs = result.arcs
        grid = (len(result.grid[0]), len(result.grid[1]))
        lines.append(
            f"| {name} | {'yes' if result.cell else 'no'} | {arcs} | {grid[0]} x {grid[1]} "
            f"| {result.rounds} | {result.sessions} | {result.runs} | {result.cpu_seconds:.0f} "
            f"| {per_table_point(result.cpu_seconds, arcs, grid):.3f} |"
        )
    time_unit, load_unit = build.units
    lines += [
        "",
        "Each round simulates the grid, the midpoint of every cell and of every edge between grid points, the "
        "quarter points of every cell that curvature screens, and up to three more steps along each edge toward "
        "where its error peaks, less the points that an earlier round simulated. Points are (input transition in "
        f"{time_unit}, load in {load_unit}).",
    ]
    for name, result in build.results.items():
        lines += ["", f"{name}:", ""] + [f"- {note}" for note in result.history]
    misses = [(name, result.worst) for name, result in build.results.items() if result.worst]
    if misses:
        lines += ["", "| left out | worst off-grid error | at slew, load |", "|---|---|---|"]
        for name, worst in misses:
            lines.append(f"| {name} | {worst.error_pct:.1f}% | {worst.x1:g}, {worst.x2:g} |")
    if baseline is not None:
        lines += _against(build, baseline, baseline_name)
    lines.append("")
    return "\n".join(lines)


def _against(build, baseline: dict, name: str) -> list[str]:
    made = f" at commit {baseline['commit']}" if "commit" in baseline else ""
    lines = [
        "",
        "## Against an earlier run",
        "",
        f"The earlier run is `{baseline['command']}`{made}, read from `{name}`.",
        "",
        "| cell | runs before | runs now | sessions before | sessions now | CPU s before | CPU s now "
        "| CPU s per table point before | now |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, result in build.results.items():
        now = per_table_point(result.cpu_seconds, result.arcs, (len(result.grid[0]), len(result.grid[1])))
        earlier = baseline["cells"].get(cell)
        if earlier is None:
            lines.append(f"| {cell} | none | {result.runs} | none | {result.sessions} | none | {result.cpu_seconds:.0f} "
                         f"| none | {now:.3f} |")
            continue
        before = per_table_point(earlier["cpu_seconds"], earlier["arcs"], tuple(earlier["grid"]))
        lines.append(
            f"| {cell} | {earlier['runs']} | {result.runs} | {earlier['sessions']} | {result.sessions} "
            f"| {earlier['cpu_seconds']:.0f} | {result.cpu_seconds:.0f} | {before:.3f} | {now:.3f} |"
        )
    return lines


def _kohm(value: float) -> str:
    return f"{value / 1e3:.2f}"


def device_report(builds) -> str:
    command = builds[0].command if builds else ""
    lines = [
        "# Driver tables",
        "",
        f"Made by `{command}` at commit {commit()}.",
        "",
        "Each table is a ramp behind Rth, fitted at every grid point and played back in ngspice against a fresh "
        "transistor run at the midpoint of every grid interval in both axes. The errors are those of the midpoint "
        "worst against its bound, and a share is the error over 5% or 2 ps, whichever is larger, so a table passes "
        "where both shares are at most 1. Rth and Reff are in kOhm.",
        "",
        "| device | corner | temp (C) | written | grid | rounds | Rth lowered | Rth range | Reff I-V | delay error (ps) | delay share | slew error (%) | slew share |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    runs = []
    for result in builds:
        played = {(device.model, temp.temp): temp for device in result.playbacks for temp in device.temps}
        plays = {device.model: device for device in result.playbacks}
        for device in result.results:
            for temp in device.temps:
                rth = [fit.rth for fit in temp.fits.values()]
                play = played.get((device.model, temp.temp))
                figure = play.worst if play is not None else temp.worst
                delay, slew = figure.delay, figure.slew
                errors = (
                    f"{abs(delay.model_delay - delay.reference_delay) * 1e12:.2f} | {delay.delay_share:.2f} "
                    f"| {slew.slew_pct:.2f} | {slew.slew_share:.2f}"
                )
                if play is None:
                    errors += " (closed form, not written)"
                lines.append(
                    f"| {device.model} | {device.corner} | {temp.temp:g}{' (extrapolated)' if temp.extrapolated else ''} "
                    f"| {'yes' if temp.written else 'no'} | {len(temp.slews)} x {len(temp.loads)} | {temp.rounds} "
                    f"| {sum(fit.lowered for fit in temp.fits.values())} of {len(temp.fits)} "
                    f"| {_kohm(min(rth))} to {_kohm(max(rth))} | {_kohm(temp.reff_iv)} | {errors} |"
                )
            play = plays.get(device.model)
            runs.append(
                f"| {device.model} | {device.corner} | {device.sessions} | {device.runs} | {device.cpu_seconds:.0f} "
                f"| {play.sessions if play else 0} | {play.runs if play else 0} | {play.cpu_seconds if play else 0:.0f} |"
            )
    lines += [
        "",
        "Sessions, runs and CPU seconds of the characterisation and of the playback. Runs are transients, "
        "with the I-V sweeps and the ramps of the playback counted as one run a point.",
        "",
        "| device | corner | sessions | runs | CPU s | playback sessions | playback runs | playback CPU s |",
        "|---|---|---|---|---|---|---|---|",
        *runs,
        "",
        "Grids after refinement (input slew in ps by load in fF):",
        "",
    ]
    for result in builds:
        for device in result.results:
            for temp in device.temps:
                slews = ", ".join(f"{s * 1e12:g}" for s in temp.slews)
                loads = ", ".join(f"{c * 1e15:g}" for c in temp.loads)
                lines.append(f"- {device.model} {device.corner} {temp.temp:g} C: slews {slews}; loads {loads}")
    lines.append("")
    return "\n".join(lines)


MIDDLE = (100e-12, 16e-15)


def temperature_report(builds, path) -> list:
    import matplotlib

    matplotlib.use("Agg")
    from pathlib import Path

    import matplotlib.pyplot as plt

    path = Path(path)
    plot = path.with_suffix(".png")
    slew, load = MIDDLE
    command = builds[0].command if builds else ""
    lines = [
        "# Drivers over temperature",
        "",
        f"Made by `{command}` at commit {commit()}.",
        "",
        f"Rth and the transistor's 50% delay at {slew * 1e12:g} ps and {load * 1e15:g} fF, over the dissertation's "
        "250 to 450 K. Points outside the kit's -40 to 125 C are extrapolated by the models, and are marked so here "
        f"and drawn hollow in the plot ({plot.name}).",
        "",
        "| device | corner | temp (K) | temp (C) | extrapolated | Rth (kOhm) | Rth lowered | delay (ps) | table written |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    figure, (rth_axis, delay_axis) = plt.subplots(1, 2, figsize=(10, 4))
    for result in builds:
        for device in result.results:
            kelvin, rth, delay, hollow = [], [], [], []
            for temp in device.temps:
                fit = temp.fits[MIDDLE]
                measured = temp.measured[MIDDLE]
                kelvin.append(temp.temp + 273.15)
                rth.append(fit.rth / 1e3)
                delay.append(measured.delay * 1e12)
                hollow.append(temp.extrapolated)
                lines.append(
                    f"| {device.model} | {device.corner} | {temp.temp + 273.15:.2f} | {temp.temp:g} "
                    f"| {'yes' if temp.extrapolated else 'no'} | {fit.rth / 1e3:.3f} | {'yes' if fit.lowered else 'no'} "
                    f"| {measured.delay * 1e12:.2f} | {'yes' if temp.written else 'no'} |"
                )
            name = device.model.split("__")[-1]
            for axis, values in ((rth_axis, rth), (delay_axis, delay)):
                line, = axis.plot(kelvin, values, "-", label=name)
                for x, y, open_marker in zip(kelvin, values, hollow):
                    axis.plot(x, y, "o", color=line.get_color(), markerfacecolor="white" if open_marker else line.get_color())
    rth_axis.set_xlabel("temperature (K)")
    rth_axis.set_ylabel("Rth (kOhm)")
    delay_axis.set_xlabel("temperature (K)")
    delay_axis.set_ylabel("50% delay (ps)")
    rth_axis.legend(fontsize=7)
    figure.suptitle(f"{slew * 1e12:g} ps, {load * 1e15:g} fF; hollow points are extrapolated")
    figure.tight_layout()
    figure.savefig(plot, dpi=100)
    plt.close(figure)
    lines.append("")
    path.write_text("\n".join(lines))
    return [path, plot]
