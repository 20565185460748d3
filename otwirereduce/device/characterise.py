"""Thevenin ramp drivers of one device, fitted to transistor transients and refined until they play back."""

from __future__ import annotations

import sys
from collections.abc import Callable, Sequence
from dataclasses import dataclass, field

import numpy as np

from ..kit import Corner, DeviceModel, Kit, LibertyHeader
from ..liberty.table import midpoints, refine
from ..spice import Deck, Runner, render
from .accuracy import PointError, Worst, worst
from .ramp import Crossings, Fit, FitError, Shares, fit_point, model_crossings, sensitivity_rth
from .table import DriverTable, DriverTables, Row, table_from_rows

SLEWS = (10e-12, 30e-12, 100e-12, 300e-12, 1000e-12)
LOADS = (1e-15, 4e-15, 16e-15, 64e-15, 256e-15)


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Limits:
    rounds: int = 6
    # A midpoint above this share of the bound is split. The closed form that
    # steers the rounds and the ngspice ramp that judges the table differ by about
    # 0.01 ps, so the grid is refined a little past the bound itself.
    target: float = 0.98

    def __post_init__(self):
        if self.rounds < 1:
            raise ValueError("at least one round is needed")
        if not 0.0 < self.target <= 1.0:
            raise ValueError("the refinement target must lie above 0 and at most at the bound")


@dataclass(frozen=True)
class IvPoint:
    sweep: str
    vgs: float
    vds: float
    current: float


@dataclass
class TemperatureResult:
    temp: float
    extrapolated: bool
    slews: tuple[float, ...] = SLEWS
    loads: tuple[float, ...] = LOADS
    rounds: int = 0
    fits: dict[tuple[float, float], Fit] = field(default_factory=dict)
    measured: dict[tuple[float, float], Crossings] = field(default_factory=dict)
    errors: list[PointError] = field(default_factory=list)
    reff_iv: float = 0.0
    iv: list[IvPoint] = field(default_factory=list)
    history: list[str] = field(default_factory=list)

    @property
    def misses(self) -> list[PointError]:
        return [error for error in self.errors if error.worst_share > 1.0]

    @property
    def written(self) -> bool:
        return bool(self.errors) and not self.misses

    @property
    def worst(self) -> Worst:
        return worst(self.errors)


@dataclass
class DeviceResult:
    model: str
    corner: str
    w: float
    l: float
    supply: float
    temps: list[TemperatureResult]
    sessions: int = 0
    runs: int = 0
    cpu_seconds: float = 0.0

    out_edge: str = "fall"

    def rows(self) -> list[Row]:
        rows = []
        for result in self.temps:
            if result.written:
                rows += make_rows(self, result.temp, result.extrapolated, result.reff_iv, result.fits)
        return rows


def make_rows(device: DeviceResult, temp: float, extrapolated: bool, reff_iv: float, fits: dict[tuple[float, float], Fit]) -> list[Row]:
    rows = []
    for (slew, load), fit in sorted(fits.items()):
        # the 80% level is crossed first on a falling output
        first, second = fit.residual_first, fit.residual_second
        residual20, residual80 = (second, first) if device.out_edge == "fall" else (first, second)
        rows.append(
            Row(
                model=device.model,
                corner=device.corner,
                vdd=device.supply,
                temp=temp,
                extrapolated=extrapolated,
                slew=slew,
                load=load,
                rth=fit.rth,
                t0=fit.t0,
                dt=fit.dt,
                residual20=residual20,
                residual80=residual80,
                flag="rth_lowered" if fit.lowered else "",
                reff_iv=reff_iv,
            )
        )
    return rows


def _progress(line: str) -> None:
    print(line, file=sys.stderr, flush=True)


class DriverSetup:
    """One device, its supply and thresholds at one corner, and the decks that simulate it."""

    iv_steps = 36
    gate_steps = 6
    t_start = 20e-12
    settle = 0.2e-9
    settle_factor = 8
    steps = 2000

    def __init__(self, kit: Kit, corner: Corner, header: LibertyHeader, device: DeviceModel, w: float, l: float,
                 supply: float, models: str):
        self.kit = kit
        self.corner = corner
        self.header = header
        self.device = device
        self.w = w
        self.l = l
        self.supply = supply
        self.models = models
        nfet = device.polarity == "n"

        # an nfet discharges its load as the gate rises; a pfet charges it as the gate falls
        self.in_edge, self.out_edge = ("rise", "fall") if nfet else ("fall", "rise")
        self.gate_from, self.gate_to = (0.0, supply) if nfet else (supply, 0.0)
        self.out_from, self.out_to = (supply, 0.0) if nfet else (0.0, supply)
        self.source = "0" if nfet else "sup"
        self.sign = 1.0 if nfet else -1.0

        def pct(name: str) -> float:
            return getattr(header, f"{name}_{self.out_edge}") / 100.0

        self.vin = supply * getattr(header, f"input_threshold_pct_{self.in_edge}") / 100.0
        self.vout = supply * pct("output_threshold_pct")
        self.vlow = supply * pct("slew_lower_threshold_pct")
        self.vhigh = supply * pct("slew_upper_threshold_pct")
        done = (lambda level: 1.0 - level) if nfet else (lambda level: level)
        lower, upper = done(pct("slew_lower_threshold_pct")), done(pct("slew_upper_threshold_pct"))
        self.shares = Shares(delay=done(pct("output_threshold_pct")), first=min(lower, upper), second=max(lower, upper))

        # input transitions are in the library's time unit, scaled by the waveform
        self.full_swing = header.driver_waveform.ramp_span()

    @property
    def label(self) -> str:
        return f"{self.device.name} {self.corner.name}"

    def full(self, slew: float) -> float:
        return slew * self.full_swing

    def _output(self) -> dict:
        """Output levels and measures that the driver and ramp decks share."""
        return dict(
            out_from=self.out_from,
            out_to=self.out_to,
            vout=self.vout,
            vlow=self.vlow,
            vhigh=self.vhigh,
            out_edge=self.out_edge,
            steps=self.steps,
        )

    def driver_deck(self, blocks: list[dict], title: str) -> Deck:
        required = []
        for block in blocks:
            base = f"T{block['index']}/"
            required.append(base + "ron")
            if block["iv"]:
                required += [base + "ivg/n", base + "ivd/n"]
                required += [f"{base}ivg/{n}" for n in range(self.iv_steps + 1)]
                required += [f"{base}ivd/{n}" for n in range((self.iv_steps + 1) * self.gate_steps)]
            for group in block["groups"]:
                for j in range(len(group["loads"])):
                    required += [f"{base}S{group['index']}/{j}/{name}" for name in ("tin", "tout", "tlow", "thigh", "vend")]
        text = render(
            "driver.sp",
            title=title,
            models=self.models,
            model=self.device.name,
            w=self.w,
            l=self.l,
            supply=self.supply,
            source=self.source,
            sign=self.sign,
            gate_from=self.gate_from,
            gate_to=self.gate_to,
            vin=self.vin,
            in_edge=self.in_edge,
            temps=blocks,
            iv_steps=self.iv_steps,
            gate_steps=self.gate_steps,
            t_start=self.t_start,
            settle=self.settle,
            settle_factor=self.settle_factor,
            **self._output(),
        )
        return Deck(name=title, text=text, required=required)

    def blocks(self, wanted: dict[float, Sequence[tuple[float, float]]], iv: bool) -> list[dict]:
        """Deck blocks, one per temperature, with the points grouped by slew."""
        blocks = []
        for index, (temp, points) in enumerate(wanted.items()):
            by_slew: dict[float, list[float]] = {}
            for slew, load in sorted(set(points)):
                by_slew.setdefault(slew, []).append(load)
            groups = [
                {"index": i, "slew": slew, "full": self.full(slew), "loads": loads}
                for i, (slew, loads) in enumerate(by_slew.items())
            ]
            blocks.append({"index": index, "temp": temp, "iv": iv, "groups": groups})
        return blocks

    def transients(self, blocks: list[dict], values: dict[str, float]) -> dict[float, dict[tuple[float, float], Crossings]]:
        found: dict[float, dict[tuple[float, float], Crossings]] = {}
        for block in blocks:
            store = found.setdefault(block["temp"], {})
            for group in block["groups"]:
                for j, load in enumerate(group["loads"]):
                    prefix = f"T{block['index']}/S{group['index']}/{j}/"
                    where = f"{self.label} at {block['temp']:g} C, {group['slew'] * 1e12:g} ps, {load * 1e15:g} fF"
                    end = values[prefix + "vend"]
                    if not abs(end - self.out_to) <= 0.01 * self.supply:
                        raise DeviceError(f"{where}: output has not settled ({end:.4f} V at the end)")
                    tin = values[prefix + "tin"]
                    # the upper slew threshold is crossed first on a falling output
                    low, high = values[prefix + "tlow"] - tin, values[prefix + "thigh"] - tin
                    first, second = (high, low) if self.out_edge == "fall" else (low, high)
                    if not first < values[prefix + "tout"] - tin < second:
                        raise DeviceError(f"{where}: output crossings are out of order")
                    store[(group["slew"], load)] = Crossings(values[prefix + "tout"] - tin, first, second)
        return found

    def iv(self, index: int, values: dict[str, float]) -> tuple[list[IvPoint], float]:
        base = f"T{index}/"
        steps, gates = self.iv_steps, self.gate_steps
        for name, count in (("ivg", steps + 1), ("ivd", (steps + 1) * gates)):
            if int(values[f"{base}{name}/n"]) != count:
                raise DeviceError(f"{self.label}: {name} sweep gave {values[f'{base}{name}/n']:g} points, {count} expected")
        step = self.sign * self.supply / steps
        points = [IvPoint("vgs", n * step, self.sign * self.supply, values[f"{base}ivg/{n}"]) for n in range(steps + 1)]
        for gate in range(gates):
            vgs = self.sign * self.supply * (gate + 1) / gates
            for n in range(steps + 1):
                points.append(IvPoint("vds", vgs, n * step, values[f"{base}ivd/{gate * (steps + 1) + n}"]))

        # mean of Vds/Id from vdd/2 to vdd at full gate drive, the end of the last sweep
        full = points[-(steps // 2 + 1):]
        volts = np.array([abs(p.vds) for p in full])
        ohms = np.array([abs(p.vds / p.current) if p.current else np.inf for p in full])
        if len(full) < 2 or not np.all(np.isfinite(ohms)):
            raise DeviceError(f"{self.label}: no on-current at full gate drive")
        reff = float(np.trapezoid(ohms, volts) / (volts[-1] - volts[0]))
        return points, reff

    def ramp_deck(self, points: list[dict], title: str) -> Deck:
        required = [f"P{point['index']}/{name}" for point in points for name in ("tout", "tlow", "thigh")]
        text = render(
            "ramp.sp",
            title=title,
            points=points,
            **self._output(),
        )
        return Deck(name=title, text=text, required=required)

    def ramp_points(self, parameters: list[tuple[float, float, float, float]]) -> list[dict]:
        """Deck points for (rth, t0, dt, load); the input threshold sits at `origin`."""
        points = []
        for index, (rth, t0, dt, load) in enumerate(parameters):
            if not (rth > 0.0 and dt >= 0.0 and load > 0.0):
                raise DeviceError(f"{self.label}: ramp with Rth {rth:g}, dt {dt:g}, load {load:g} cannot be played")
            origin = self.t_start + max(0.0, -t0)
            # ngspice takes a zero rise time as one time step, so a step gets 1 fs
            duration = max(dt, 1e-15)
            points.append(
                {
                    "index": index,
                    "origin": origin,
                    "start": origin + t0,
                    "dt": duration,
                    "rth": rth,
                    "load": load,
                    "stop": origin + t0 + duration + 20.0 * rth * load + self.t_start,
                }
            )
        return points

    def ramp_crossings(self, points: list[dict], values: dict[str, float]) -> list[Crossings]:
        found = []
        for point in points:
            prefix = f"P{point['index']}/"
            origin = point["origin"]
            low, high = values[prefix + "tlow"] - origin, values[prefix + "thigh"] - origin
            first, second = (high, low) if self.out_edge == "fall" else (low, high)
            found.append(Crossings(values[prefix + "tout"] - origin, first, second))
        return found


def fit_grid(setup: DriverSetup, slews, loads, measured: dict[tuple[float, float], Crossings]) -> dict[tuple[float, float], Fit]:
    fits = {}
    for slew in slews:
        delays = [measured[(slew, load)].delay for load in loads]
        try:
            sensitivities = sensitivity_rth(loads, delays)
        except FitError as error:
            raise DeviceError(f"{setup.label} at {slew * 1e12:g} ps: {error}") from None
        for load, rth in zip(loads, sensitivities):
            fits[(slew, load)] = fit_point(setup.shares, measured[(slew, load)], rth, load)
    return fits


@dataclass(frozen=True)
class _Cell:
    """A grid cell to split in both axes, as refine takes it."""

    i: int
    j: int
    axis: int = 0


class DriverCharacteriser:
    def __init__(self, setup: DriverSetup, temps: Sequence[float], runner: Runner, limits: Limits = Limits(),
                 progress: Callable[[str], None] = _progress):
        self.setup = setup
        self.temps = list(temps)
        self.runner = runner
        self.limits = limits
        self.progress = progress
        low, high = setup.kit.temperature_range
        self.result = DeviceResult(
            setup.device.name, setup.corner.name, setup.w, setup.l, setup.supply,
            [TemperatureResult(temp, not low <= temp <= high) for temp in self.temps],
            out_edge=setup.out_edge,
        )

    def _run(self, deck: Deck, points: int, fresh: bool = False) -> dict[str, float]:
        result = self.runner.run(deck, fresh=fresh)
        self.result.sessions += 1
        self.result.runs += points
        self.result.cpu_seconds += result.cpu_seconds
        source = "cache" if result.cached else f"{result.cpu_seconds:.1f} CPU s"
        self.progress(f"device {self.setup.label}: {deck.name.split(' ')[0]}, {points} points, {source}")
        return result.values

    def characterise(self) -> DeviceResult:
        setup = self.setup
        measured: dict[float, dict[tuple[float, float], Crossings]] = {temp: {} for temp in self.temps}
        open_temps = {result.temp: result for result in self.result.temps}

        for number in range(1, self.limits.rounds + 1):
            wanted = {}
            for temp, result in open_temps.items():
                grid = [(s, c) for s in result.slews for c in result.loads]
                mids = [(s, c) for s in midpoints(result.slews) for c in midpoints(result.loads)]
                wanted[temp] = [point for point in grid + mids if point not in measured[temp]]
            blocks = setup.blocks(wanted, iv=number == 1)
            deck = setup.driver_deck(blocks, f"transistor {setup.label} round {number}")
            values = self._run(deck, sum(len(points) for points in wanted.values()))
            for temp, found in setup.transients(blocks, values).items():
                measured[temp].update(found)
            if number == 1:
                for block in blocks:
                    result = open_temps[block["temp"]]
                    result.iv, result.reff_iv = setup.iv(block["index"], values)

            # fit each grid and play its midpoints back
            plays = []
            for temp, result in open_temps.items():
                result.rounds = number
                result.fits = fit_grid(setup, result.slews, result.loads, measured[temp])
                result.measured = {point: measured[temp][point] for point in result.fits}
                table = table_from_rows(make_rows(self.result, temp, result.extrapolated, 0.0, result.fits))
                plays.append((result, table))
            errors = [self.estimate(result, table, measured[result.temp]) for result, table in plays]

            for (result, table), found in zip(plays, errors):
                result.errors = found
                note = f"round {number}: {len(result.slews)} x {len(result.loads)}"
                tight = [error for error in found if error.worst_share > self.limits.target]
                if not tight:
                    result.history.append(note + f", every midpoint within {self.limits.target:g} of its bound")
                    del open_temps[result.temp]
                    continue
                bad = max(tight, key=lambda error: error.worst_share)
                result.history.append(
                    note + f", {len(result.misses)} midpoints miss and {len(tight)} lie above {self.limits.target:g},"
                    f" worst {bad.worst_share:.2f} of the bound at ({bad.slew * 1e12:g} ps, {bad.load * 1e15:g} fF)"
                )
                if number < self.limits.rounds:
                    mids_1, mids_2 = midpoints(result.slews), midpoints(result.loads)
                    cells = [_Cell(mids_1.index(error.slew), mids_2.index(error.load)) for error in tight]
                    slews, loads = refine(result.slews, result.loads, cells)
                    result.slews, result.loads = tuple(slews), tuple(loads)
            if not open_temps:
                break
        return self.result

    def estimate(self, result: TemperatureResult, table: DriverTable, measured) -> list[PointError]:
        """The ramp's crossings at the grid midpoints from its closed form, for choosing where to split."""
        errors = []
        for slew in midpoints(table.slews):
            for load in midpoints(table.loads):
                rth, t0, dt = table.at(slew, load)
                model = model_crossings(self.setup.shares, rth, load, t0, max(dt, 0.0))
                errors.append(self._error(result.temp, slew, load, model, measured[(slew, load)]))
        return errors

    def _error(self, temp: float, slew: float, load: float, model: Crossings, reference: Crossings) -> PointError:
        return PointError(
            label=f"{self.setup.label} {temp:g} C",
            slew=slew,
            load=load,
            model_delay=model.delay,
            reference_delay=reference.delay,
            model_slew=model.slew,
            reference_slew=reference.slew,
        )

    def play(self, plays: list[tuple[TemperatureResult, DriverTable]], measured, title: str) -> list[list[PointError]]:
        """The ramp of each table at its grid midpoints, against the transistor crossings given."""
        setup = self.setup
        parameters, keys = [], []
        for result, table in plays:
            for slew in midpoints(table.slews):
                for load in midpoints(table.loads):
                    rth, t0, dt = table.at(slew, load)
                    parameters.append((rth, t0, dt, load))
                    keys.append((result.temp, slew, load))
        points = setup.ramp_points(parameters)
        values = self._run(setup.ramp_deck(points, title), len(points))
        crossings = setup.ramp_crossings(points, values)
        found: dict[float, list[PointError]] = {result.temp: [] for result, _ in plays}
        for (temp, slew, load), model in zip(keys, crossings):
            found[temp].append(self._error(temp, slew, load, model, measured[temp][(slew, load)]))
        return [found[result.temp] for result, _ in plays]


def playback(setup: DriverSetup, tables: DriverTables, temps: Sequence[float], runner: Runner,
             progress: Callable[[str], None] = _progress) -> DeviceResult:
    """Written tables, found by device and temperature, against a fresh transistor run at their midpoints."""
    player = DriverCharacteriser(setup, temps, runner, progress=progress)
    plays, wanted = [], {}
    for result in player.result.temps:
        table = tables.lookup(setup.device.name, result.temp)
        result.slews, result.loads = table.slews, table.loads
        plays.append((result, table))
        wanted[result.temp] = [(s, c) for s in midpoints(table.slews) for c in midpoints(table.loads)]
    blocks = setup.blocks(wanted, iv=False)
    deck = setup.driver_deck(blocks, f"reference {setup.label}")
    # the reference is simulated afresh every time, never read from the cache
    values = player._run(deck, sum(len(points) for points in wanted.values()), fresh=True)
    measured = setup.transients(blocks, values)
    for (result, _), found in zip(plays, player.play(plays, measured, f"playback {setup.label}")):
        result.errors = found
    return player.result
