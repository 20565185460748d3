"""The reduce report: nets and methods, the Elmore margins, and the time per 1,000 nets beside OpenSTA's."""

from __future__ import annotations

import math
import os
import re
import statistics
import subprocess
import time
from collections import Counter
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from ..report import commit
from ..spef import read_spef
from ..spice import Runner
from .bound import NodeDelay, least, run_bound
from .cells import CellLibrary
from .command import DEFAULT_SLEW_PS, NetClass, Receivers, classify, liberties, prepare_playback
from .methods import METHODS, reduce_network
from .network import network
from .opensta import StaError, complaints, render_tcl, sta_pin
from .playback import PlaybackError, worst
from .replay import play_nets

# Timing runs, each a fresh read of every file; the report gives the median
REPEATS = 5
PLAYED = ("pi", "d2m")
MARGIN_BINS = (0.0, 30.0, 40.0, 60.0, 100.0, 200.0, 500.0, math.inf)


@dataclass(frozen=True)
class Timing:
    read_s: float
    method_s: dict[str, float]
    sta_s: float
    # OpenSTA's whole process, user and system
    sta_cpu_s: float
    nets: int
    drivers: int


def _children_cpu() -> float:
    now = os.times()
    return now.children_user + now.children_system


def _sta_seconds(script: Path) -> tuple[float, float]:
    """Wall seconds inside OpenSTA's timed part, and the CPU seconds of its whole process."""
    start = _children_cpu()
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=script.parent,
                          capture_output=True, text=True, timeout=600)
    cpu = _children_cpu() - start
    output = done.stdout + done.stderr
    found = re.findall(r"^elapsed_us = (\d+)$", output, flags=re.M)
    if done.returncode != 0 or complaints(output) or len(found) != 1:
        raise StaError(f"{script}: OpenSTA failed, complained or printed no time: {(complaints(output) or [output[-200:]])[0]}")
    return int(found[0]) * 1e-6, cpu


def measure(spef_path: Path, receivers, liberty: Path, verilog: Path, folder: Path) -> Timing:
    """Wall seconds inside each process, ours and OpenSTA's taken in turn, past start-up and the Liberty read."""
    folder.mkdir(parents=True, exist_ok=True)
    spef = read_spef(spef_path)
    drivers = sorted({sta_pin(conn.pin) for net in spef.nets.values() for conn in net.conns
                      if conn.drives and not conn.is_port})
    script = folder / "dcalc_time.tcl"
    script.write_text(render_tcl("dcalc_time.tcl", liberty=liberty.resolve(), verilog=verilog.resolve(),
                                 top=spef.design, spef=spef_path.resolve(), drivers=drivers))

    # Liberty read before timing, as OpenSTA's is outside its timed part
    receivers(next(conn for net in spef.nets.values() for conn in net.conns if not conn.drives and not conn.is_port))

    reads, methods, sta, sta_cpu = [], {method: [] for method in METHODS}, [], []
    for _ in range(REPEATS):
        start = time.perf_counter()
        found = [network(net, receivers) for net in read_spef(spef_path).nets.values()]
        reads.append(time.perf_counter() - start)
        for method in METHODS:
            start = time.perf_counter()
            for item in found:
                reduce_network(item, method)
            methods[method].append(time.perf_counter() - start)
        inside, cpu = _sta_seconds(script)
        sta.append(inside)
        sta_cpu.append(cpu)
    return Timing(
        read_s=statistics.median(reads),
        method_s={method: statistics.median(values) for method, values in methods.items()},
        sta_s=statistics.median(sta),
        sta_cpu_s=statistics.median(sta_cpu),
        nets=len(spef.nets),
        drivers=len(drivers),
    )


@dataclass
class CornerPlay:
    """Every net of a file played back at one corner as reduce plays it, and the CPU seconds it took."""

    corner: str
    classes: list[NetClass]
    cpu_seconds: float
    sessions: int = 0
    # an ngspice run that loads the corner's models and cell netlists and stops
    load_cpu_seconds: float = 0.0

    @property
    def played(self) -> int:
        return sum(1 for entry in self.classes if entry.play is not None)

    def written(self, method: str) -> list[NetClass]:
        return [entry for entry in self.classes if entry.written(method, True)]


def _cpu() -> float:
    now = os.times()
    return now.user + now.system + now.children_user + now.children_system


def corner_playback(kit, corner: str, spef_path: Path, verilog: Path, folder: Path, jobs: int | None,
                    progress: Callable[[str], None]) -> CornerPlay:
    """reduce's own playback of every net at one corner, with its default Liberty search order and slew."""
    slew = DEFAULT_SLEW_PS * 1e-12
    found_libs = liberties(kit, corner, None)
    receivers = Receivers(found_libs, verilog)
    found = [network(net, receivers) for net in read_spef(spef_path).nets.values()]
    start = _cpu()
    classes = classify(found, receivers, CellLibrary(found_libs), None, slew)
    prepare_playback(kit, classes, slew)
    items = [entry.play for entry in classes if entry.play is not None]
    reduced = {method: [reduce_network(item.network, method) for item in items] for method in PLAYED}
    where = kit.corner(corner)
    runner = Runner(folder / corner / "runs", jobs=jobs, use_cache=False, init=kit.ngspice_init)
    sessions = play_nets(kit, kit.header(corner), kit.model_line(where), where.vdd, where.temp, items, reduced,
                         folder / corner / "playback", runner, progress)
    cpu = _cpu() - start
    return CornerPlay(corner, classes, cpu, sessions, load_seconds(kit, corner, folder / corner / "load"))


def load_seconds(kit, corner: str, folder: Path) -> float:
    """CPU seconds of an ngspice run that loads what a playback session loads, solves one point and stops."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "load.sp"
    deck.write_text("\n".join([
        "model load alone",
        kit.model_line(kit.corner(corner)),
        f'.include "{kit.cell_netlists}"',
        f"vvdd vdd 0 {kit.corner(corner).vdd:g}",
        "vin in 0 0",
        "xd in 0 0 vdd vdd out sky130_fd_sc_hd__buf_4",
        ".control", "op", ".endc", ".end", ""]))
    kit.ngspice_init.write(folder)
    start = _children_cpu()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise PlaybackError(f"{deck}: ngspice exited with {done.returncode}")
    unread = kit.ngspice_init.unread(done.stdout)
    if unread:
        raise PlaybackError(f"{deck}: {unread}")
    return _children_cpu() - start


def refusal_kind(entry: NetClass, method: str) -> str:
    """Why a net is not written for a method with playback on, in a few words."""
    if entry.shielding is None:
        reason = entry.reason or ""
        if reason.startswith("it is driven by a port"):
            return "driven by a port"
        if reason.startswith("its driver has no timing arc"):
            return "driver has no timing arc"
        if reason.startswith("its load is beyond"):
            return "load beyond the driver's table"
        return reason
    if entry.driver.unplayable:
        return "clocked driver, not played back"
    return "own playback missed"


def _short(cell: str | None) -> str:
    return "port" if cell is None else cell.rsplit("__", 1)[-1]


def playback_section(plays: list[CornerPlay], spef_name: str, sta_cpu_s: float) -> list[str]:
    lines = [
        "## Written with playback, by corner",
        "",
        f"`reduce` played every net of `{spef_name}` back at each corner, as the command does with its defaults: "
        f"{DEFAULT_SLEW_PS:g} ps input slew, the Liberty search order of the README, the cells at the corner's "
        "temperature. A method is written for a net only where the net's own playback holds at the driver pin and "
        "every load within 5% or 2 ps, both input edges; Elmore is written for every net. CPU seconds are this "
        "process's and its ngspice runs', from the classing to the last session. Against OpenSTA is that time over "
        f"the CPU seconds of OpenSTA's whole process reading the same file and running `report_dcalc` at every "
        f"driver pin ({sta_cpu_s:.3g} s, the median of the runs in the last section). Each session first "
        "loads the corner's device models and the cell netlists; model loads is the sessions times the CPU "
        "seconds of one ngspice run, made in this run, that loads them, solves one operating point and stops. "
        "The rest is the transients, which step every circuit of a session at every time point.",
        "",
        "| corner | nets | played | pi written | d2m written | pi worst written | d2m worst written | CPU s | "
        "CPU s a played net | against OpenSTA | sessions | model loads, CPU s |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for play in plays:
        shares = []
        for method in PLAYED:
            kept = play.written(method)
            shares.append(f"{max(worst(entry.play.errors[method]).share for entry in kept):.3g}" if kept else "none")
        lines.append(f"| {play.corner} | {len(play.classes)} | {play.played} | {len(play.written('pi'))} | "
                     f"{len(play.written('d2m'))} | {' | '.join(shares)} | {play.cpu_seconds:.0f} | "
                     f"{play.cpu_seconds / max(play.played, 1):.3g} | {play.cpu_seconds / sta_cpu_s:.3g} | "
                     f"{play.sessions} | {play.sessions * play.load_cpu_seconds:.0f} |")
    lines += [
        "",
        "Nets not written, by reason and driver kind:",
        "",
        "| corner | method | reason | nets | driver kinds |",
        "|---|---|---|---|---|",
    ]
    for play in plays:
        for method in PLAYED:
            reasons: dict[str, Counter] = {}
            for entry in play.classes:
                if not entry.written(method, True):
                    cell = entry.driver.cell if entry.driver is not None else entry.network.driver_cell
                    reasons.setdefault(refusal_kind(entry, method), Counter())[_short(cell)] += 1
            for reason, cells in sorted(reasons.items(), key=lambda pair: -sum(pair[1].values())):
                kinds = ", ".join(f"{cell} {count}" for cell, count in cells.most_common())
                lines.append(f"| {play.corner} | {method} | {reason} | {sum(cells.values())} | {kinds} |")
    missed = [(play.corner, method, entry) for play in plays for method in PLAYED for entry in play.classes
              if entry.play is not None and not entry.written(method, True)]
    if missed:
        lines += ["", "Nets whose own playback missed:", ""]
        lines += [f"- {corner}, {method}: {worst(entry.play.errors[method]).describe()}"
                  for corner, method, entry in missed]
    return lines + [""]


def _histogram(found: list[NodeDelay], files: list[Path]) -> list[str]:
    labels = [f"{low:g} to {high:g}" if math.isfinite(high) else f"{low:g} and above"
              for low, high in zip(MARGIN_BINS, MARGIN_BINS[1:])]
    lines = ["| margin (%) | " + " | ".join(path.name for path in files) + " |",
             "|---|" + "---|" * len(files)]
    for label, low, high in zip(labels, MARGIN_BINS, MARGIN_BINS[1:]):
        counts = [sum(1 for item in found if item.file == str(path) and low <= item.margin_pct < high) for path in files]
        lines.append(f"| {label} | " + " | ".join(str(count) for count in counts) + " |")
    return lines


def reduce_report(command: str, spef_path: Path, receivers, liberty: Path, verilog: Path, trees: list[Path],
                  runner: Runner, folder: Path, plays: list[CornerPlay] = ()) -> str:
    spef = read_spef(spef_path)
    found = [network(net, receivers) for net in spef.nets.values()]
    reduced = {method: [reduce_network(item, method) for item in found] for method in METHODS}
    loads = sum(len(item.loads) for item in found)
    coupling = sum(item.coupling_count for item in found)
    coupling_ff = math.fsum(item.coupling_capacitance for item in found) * 1e15
    ports = sum(1 for item in found if ":" not in item.driver)
    delays = run_bound(trees, "", runner).delays
    worst = least(delays)
    timing = measure(spef_path, receivers, liberty, verilog, folder)
    sta_s = timing.sta_s

    def per_thousand(seconds: float) -> str:
        return f"{1000 * seconds / timing.nets:.3g}"

    lines = [
        "# Reduced nets",
        "",
        f"Made by `{command}` at commit {commit()}.",
        "",
        f"Every net of `{spef_path.name}` ({spef.design}, {timing.nets} nets, {loads} loads) was reduced by each "
        "method. The receivers' pin capacitance is the larger of rise and fall capacitance from "
        f"`{liberty.name}`, with each cell named by `*D`. {coupling} coupling capacitors ({coupling_ff:.4g} fF) "
        f"were grounded at full value. {ports} nets are driven by a top-level port, so they have no R_NET; their "
        "SPICE and SDF models are written.",
        "",
        "Here every net is reduced by every method, with no class and no playback, so the delays below are the "
        "models' own. With playback on, the command writes pi and d2m only for the nets whose own playback holds "
        "(the next section); with `--no-playback`, for the classes of shielding that the playback study passed "
        "(`reports/playback.md`). The Elmore delay is claimed only as an upper bound on the 50% step delay.",
        "",
        "| method | *RC of each load | load delay median (ps) | load delay max (ps) | R1 median (ohm) |",
        "|---|---|---|---|---|",
    ]
    for method in METHODS:
        values = [stage.delay * 1e12 for item in reduced[method] for stage in item.stages]
        resistances = [item.pi.resistance for item in reduced[method]]
        rc = {"elmore": "m1, a delay", "pi": "m1, a pole", "d2m": "m1^2/sqrt(m2), a pole"}[method]
        lines.append(f"| {method} | {rc} | {statistics.median(values):.4g} | {max(values):.4g} | "
                     f"{statistics.median(resistances):.4g} |")

    lines += ["", *playback_section(list(plays), spef_path.name, timing.sta_cpu_s)] if plays else [""]
    lines += [
        "## Elmore bound",
        "",
        f"Each RC tree of {', '.join(path.name for path in trees)} was stepped at its root in ngspice, with no "
        "driver and only the loads that the file gives (`*L`). The margin of a node is (m1 - t50)/t50. "
        f"{len(delays)} nodes were measured. The least margin is {worst.margin_pct:.4g}%, at node `{worst.node}` "
        f"of net `{worst.net}` in {Path(worst.file).name} (m1 {worst.m1 * 1e12:.4g} ps, t50 "
        f"{worst.t50 * 1e12:.4g} ps). Nodes per margin band:",
        "",
        *_histogram(delays, trees),
        "",
        "## Time per 1,000 nets",
        "",
        f"Wall seconds inside each process, past start-up and the Liberty read, the median of {REPEATS} runs "
        "taken in turn in one run. Ours is the SPEF read with the receivers, and each method on "
        f"every net. OpenSTA's is `read_spef` and `report_dcalc` to each of the {timing.drivers} driver pins, "
        "timed with `clock microseconds` in its own Tcl.",
        "",
        "| step | s | per 1,000 nets | against OpenSTA |",
        "|---|---|---|---|",
        f"| read and receivers | {timing.read_s:.3g} | {per_thousand(timing.read_s)} | |",
    ]
    for method in METHODS:
        seconds = timing.read_s + timing.method_s[method]
        lines.append(f"| read and {method} | {seconds:.3g} | {per_thousand(seconds)} | {seconds / sta_s:.2f} |")
    lines += [
        f"| OpenSTA read_spef and report_dcalc | {sta_s:.3g} | {per_thousand(sta_s)} | 1 |",
        "",
    ]
    return "\n".join(lines)
