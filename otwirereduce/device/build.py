"""Driver tables of several devices at one corner: characterise, write, read back and play back."""

from __future__ import annotations

import json
from collections.abc import Callable, Sequence
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import Kit, KitError
from ..spice import Runner
from ..staging import Staged
from .accuracy import Worst, worst
from .characterise import DeviceError, DeviceResult, DriverCharacteriser, DriverSetup, Limits, _progress, playback
from .table import DriverTables, write_iv, write_rows


@dataclass(frozen=True)
class DeviceSpec:
    model: str
    w: float
    l: float


@dataclass
class DeviceBuild:
    corner: str
    command: str
    results: list[DeviceResult]
    playbacks: list[DeviceResult]
    files: list[Path] = field(default_factory=list)

    def left_out(self) -> list[tuple[DeviceResult, object]]:
        return [(result, temp) for result in self.results for temp in result.temps if not temp.written]

    def worst(self) -> Worst:
        errors = [error for result in self.playbacks for temp in result.temps for error in temp.errors]
        return worst(errors)


def pending_key(model: str, corner: str, temp: float) -> str:
    return f"miss:device:{model}/{corner}/{temp:g}C"


def driver_setups(kit: Kit, corner_name: str, specs: Sequence[DeviceSpec], models: str | None = None,
           vdd: float | None = None) -> list[DriverSetup]:
    """Each device's session setup; `models` replaces the kit's .lib line, `vdd` the corner's core supply."""
    corner = kit.corner(corner_name)
    header = kit.header(corner_name)
    if vdd is not None and abs(vdd - corner.vdd) > 1e-9:
        raise KitError(f"supply {vdd:g} V differs from corner {corner_name} at {corner.vdd:g} V")
    line = models if models is not None else kit.model_line(corner)
    found = []
    for spec in specs:
        device = kit.device(spec.model)
        device.check_size(spec.w, spec.l)
        found.append(DriverSetup(kit, corner, header, device, spec.w, spec.l, kit.device_supply(spec.model, corner), line))
    return found


def build(prepared: Sequence[DriverSetup], temps: Sequence[float], out: Path, runner: Runner, command: str,
          limits: Limits = Limits(), progress: Callable[[str], None] = _progress) -> DeviceBuild:
    corner = prepared[0].corner.name
    folder = Path(out) / corner
    folder.mkdir(parents=True, exist_ok=True)

    def characterise(setup: DriverSetup) -> DeviceResult:
        return DriverCharacteriser(setup, temps, runner, limits, progress).characterise()

    with runner.executor() as pool:
        results = list(pool.map(characterise, prepared))

    with Staged() as staged:
        files, written = [], []
        for setup, result in zip(prepared, results):
            iv = [(temp.temp, temp.extrapolated, temp.iv) for temp in result.temps]
            target = folder / f"{result.model}.iv.csv"
            write_iv(staged.path(target), result.model, result.corner, result.supply, iv)
            files.append(target)
            rows = result.rows()
            if rows:
                target = folder / f"{result.model}.driver.csv"
                write_rows(staged.path(target), rows)
                files.append(target)
                written.append((setup, [temp.temp for temp in result.temps if temp.written]))

        # play back what was written, read from its files
        tables = DriverTables.read(staged.temporary(path) for path in files if path.name.endswith(".driver.csv"))

        def play(item) -> DeviceResult:
            setup, written_temps = item
            return playback(setup, tables, written_temps, runner, progress)

        with runner.executor() as pool:
            playbacks = list(pool.map(play, written))

        result = DeviceBuild(corner, command, results, playbacks, files)
        staged.path(folder / "summary.json").write_text(json.dumps(summary(result), indent=1) + "\n")
        for path in staged.publish():
            progress(f"replaced {path}")
    return result


def summary(result: DeviceBuild) -> dict:
    devices = {}
    played = {(device.model, temp.temp): temp for device in result.playbacks for temp in device.temps}
    for device in result.results:
        temps = {}
        for temp in device.temps:
            entry = {
                "written": temp.written,
                "extrapolated": temp.extrapolated,
                "rounds": temp.rounds,
                "grid": [len(temp.slews), len(temp.loads)],
                "slews_ps": [round(s * 1e12, 6) for s in temp.slews],
                "loads_ff": [round(c * 1e15, 6) for c in temp.loads],
                "rth_ohm": [min(f.rth for f in temp.fits.values()), max(f.rth for f in temp.fits.values())] if temp.fits else None,
                "lowered": sum(f.lowered for f in temp.fits.values()),
                "reff_iv_ohm": temp.reff_iv,
                "history": temp.history,
            }
            if temp.errors:
                estimate = temp.worst
                entry["characterised_worst"] = {"ratio": estimate.ratio, "delay_pct": estimate.delay_pct, "slew_pct": estimate.slew_pct}
            play = played.get((device.model, temp.temp))
            if play is not None:
                figure = play.worst
                entry["playback"] = {"points": figure.points, "ratio": figure.ratio, "delay_pct": figure.delay_pct, "slew_pct": figure.slew_pct}
            temps[f"{temp.temp:g}"] = entry
        devices[device.model] = {
            "w_um": device.w,
            "l_um": device.l,
            "vdd_v": device.supply,
            "sessions": device.sessions,
            "runs": device.runs,
            "cpu_seconds": round(device.cpu_seconds, 2),
            "temps": temps,
        }
    for device in result.playbacks:
        entry = devices[device.model]
        entry["playback_sessions"] = device.sessions
        entry["playback_runs"] = device.runs
        entry["playback_cpu_seconds"] = round(device.cpu_seconds, 2)
    return {"corner": result.corner, "command": result.command, "files": [str(path) for path in result.files], "devices": devices}


def check_written(result: DeviceBuild) -> None:
    if not result.playbacks:
        raise DeviceError(f"no driver table passed at {result.corner}; nothing to play back")
