"""Short reports, each naming the command and commit that made it."""

from __future__ import annotations

import subprocess


def commit() -> str:
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=False)
    return done.stdout.strip() or "no commit"


def characterisation_report(build) -> str:
    lines = [
        f"# Characterisation at {build.corner}",
        "",
        f"Made by `{build.command}` at commit {commit()}.",
        "",
        "| cell | written | arcs | grid | rounds | sessions | runs | CPU s | CPU s per table point |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, result in build.results.items():
        arcs = sum(len(pin.timing) for pin in result.cell.pins) if result.cell else 0
        tables = max(arcs, 1) * 4
        per_point = result.cpu_seconds / (tables * result.points)
        lines.append(
            f"| {name} | {'yes' if result.cell else 'no'} | {arcs} | {len(result.grid[0])} x {len(result.grid[1])} "
            f"| {result.rounds} | {result.sessions} | {result.runs} | {result.cpu_seconds:.0f} | {per_point:.3f} |"
        )
    time_unit, load_unit = build.units
    lines += [
        "",
        "Each round simulates the grid and the midpoint of every interval in both axes. "
        f"Points are (input transition in {time_unit}, load in {load_unit}).",
    ]
    for name, result in build.results.items():
        lines += ["", f"{name}:", ""] + [f"- {note}" for note in result.history]
    misses = [(name, result.worst) for name, result in build.results.items() if result.worst]
    if misses:
        lines += ["", "| left out | worst off-grid error | at slew, load |", "|---|---|---|"]
        for name, worst in misses:
            lines.append(f"| {name} | {worst.error_pct:.1f}% | {worst.x1:g}, {worst.x2:g} |")
    lines.append("")
    return "\n".join(lines)
