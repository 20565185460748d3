"""Wire reports: each metal at every corner, and the wires over temperature."""

from __future__ import annotations

import math
from collections.abc import Sequence
from pathlib import Path

from ..device.temperature import ZERO_C
from ..report import commit
from .accuracy import LADDER_LIMIT_PCT, DelayError
from .build import FIT_LENGTH, FIT_TEMPS, FIT_WIDTHS, SEARCH_TARGET_PCT, Wire
from .geometry import WireError, capacitance_per_um
from .line import REFERENCE_SEGMENTS, SLEWS, Delays
from .survey import CHECK_LENGTH, CHECK_SCALES, CHECK_TEMPS, CONVERGENCE_LIMIT_PCT, Survey

# The temperature report's delays are those at the sharp input edge
DELAY_SLEW = SLEWS[0]
DISSERTATION = "the dissertation on temperature-dependent SWCNT interconnects"
DISSERTATION_KELVIN = (250.0, 450.0)
PLOT_SIZE = (10, 4)
PLOT_DPI = 100


def _finite(value, what: str) -> float:
    if value is None or not math.isfinite(value):
        raise WireError(f"{what}: {value!r} is not a number")
    return value


def _sig(value, what: str) -> str:
    return f"{_finite(value, what):.4g}"


def _pct(value, what: str) -> str:
    return f"{_finite(value, what):.3f}"


def _listing(values: Sequence[float]) -> str:
    words = [f"{value:g}" for value in values]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def _ladder(wire: Wire):
    if wire.ladder is None:
        raise WireError(f"{wire.spec.name}: no ladder")
    return wire.ladder


def _playback(survey: Survey, wire: Wire) -> DelayError:
    error = survey.playback.get(wire.spec.name)
    if error is None:
        raise WireError(f"{wire.spec.name} at {survey.corner}: no playback")
    return error


def _section(wires: Sequence[Wire]) -> str:
    sections = sorted({_ladder(wire).section for wire in wires})
    if len(sections) != 1:
        raise WireError(f"ladders of more than one section ({', '.join(sections)}) in one report")
    return sections[0].capitalize()


def _table(header: Sequence[str], rows: Sequence[Sequence[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def layer_report(surveys: list[Survey], convergence: DelayError, command: str) -> str:
    if not surveys:
        raise WireError("no survey to report")
    corners = [survey.corner for survey in surveys]
    if len(set(corners)) != len(corners):
        raise WireError(f"a corner is surveyed twice: {', '.join(corners)}")
    first = surveys[0]
    if not first.wires:
        raise WireError(f"{first.corner}: no wire surveyed")

    # layers of the first corner
    layer_rows = []
    for layer, search in first.searches.items():
        if not search.wires:
            raise WireError(f"{layer} at {first.corner}: no wire")
        fit, metal = search.fit, search.wires[0].metal
        c_per_um = capacitance_per_um(metal, metal.min_width)
        layer_rows.append([
            layer,
            _sig(fit.sheet, f"{layer} Rs"),
            f"{fit.tref:g}",
            _sig(fit.bias, f"{layer} width bias"),
            _sig(fit.tc1, f"{layer} tc1"),
            _sig(fit.tc2, f"{layer} tc2"),
            _sig(metal.magic_sheet, f"{layer} Magic sheet"),
            f"{_finite(metal.height, f'{layer} h'):g}",
            f"{_finite(metal.thickness, f'{layer} t'):g}",
            _sig(metal.eps_r, f"{layer} eps_r"),
            f"{_finite(metal.min_width, f'{layer} min width'):g}",
            _sig(c_per_um * 1e15, f"{layer} C per um"),
        ])
    if not layer_rows:
        raise WireError(f"{first.corner}: no layer surveyed")

    # default N at each corner
    ladder_rows = []
    for wire in first.wires:
        spec = wire.spec
        row = [spec.layer, f"{spec.length:g}"]
        for survey in surveys:
            same = [other for other in survey.wires
                    if (other.spec.layer, other.spec.width, other.spec.length) == (spec.layer, spec.width, spec.length)]
            if len(same) != 1:
                raise WireError(f"{spec.layer} {spec.length:g} um: {len(same)} wires at {survey.corner}, not one")
            error = _playback(survey, same[0])
            row.append(f"{_ladder(same[0]).segments} ({_pct(error.pct, error.where)}%)")
        ladder_rows.append(row)

    # worst checks of each corner
    check_rows = []
    for survey in surveys:
        resistance = survey.resistance_worst()
        ladder = survey.ladder_worst()
        point = resistance.point
        check_rows.append([
            survey.corner,
            f"{survey.temp:g}",
            # the fit reproduces the model's own law, so this is far below a thousandth
            f"{_finite(resistance.pct, f'{survey.corner} resistance'):.2g}",
            f"{resistance.layer} {point.width:g} um at {point.temp:g} C",
            _pct(ladder.pct, ladder.where),
            ladder.where,
            str(survey.sessions),
            f"{_finite(survey.cpu_seconds, f'{survey.corner} CPU seconds'):.0f}",
        ])

    wires = [wire for survey in surveys for wire in survey.wires]
    lengths = sorted({wire.spec.length for wire in first.wires})
    named = first.wires[0]
    converged = "within" if convergence.pct <= CONVERGENCE_LIMIT_PCT else "over"
    lines = [
        "# Wires",
        "",
        f"Made by `{command}` at commit {commit()}.",
        "",
        f"Each metal was taken at its minimum width, {_listing(lengths)} um long, at each corner and the temperature "
        "listed with it below. "
        "Its resistance is a fit of sheet resistance, width bias, tc1 and tc2 to the kit's res_generic model of that "
        f"metal ({named.metal.resistor} for {named.spec.layer}, and so on), simulated {FIT_LENGTH:g} um long at "
        f"{_listing(FIT_WIDTHS)} times the minimum width and at {_listing(FIT_TEMPS)} C. C is from {DISSERTATION}, "
        "Section 3.1, formula (3.2), with no neighbours, so coupling to other wires is not in these figures. "
        f"The default ladder is the least number of {_section(wires)} sections whose far-end 50% delay, driven by "
        f"the kit's buf_8, is within {LADDER_LIMIT_PCT:g}% of the {REFERENCE_SEGMENTS}-segment line of the kit's "
        f"resistor model. The search asks for {SEARCH_TARGET_PCT:g}%, because the search and the playback run on "
        "different time grids.",
        "",
        f"Each ladder was then played back from its written file against a fresh {REFERENCE_SEGMENTS}-segment line "
        f"at input slews of {_listing([slew * 1e12 for slew in SLEWS])} ps. Its playback error is the worst far-end "
        "delay error of either input edge at either slew. The fit was checked against the kit's model at "
        f"{_listing(CHECK_SCALES)} times the minimum width, {CHECK_LENGTH:g} um long, at {_listing(CHECK_TEMPS)} C, "
        "none of which the fit saw.",
        "",
        f"The fit and geometry of each metal at {first.corner}. Rs is at tref, and tc1 and tc2 are about it.",
        "",
        *_table(["layer", "Rs at tref (ohm/sq)", "tref (C)", "width bias (um)", "tc1 (1/K)", "tc2 (1/K^2)",
                 "Magic sheet (ohm/sq)", "h (um)", "t (um)", "eps_r", "min width (um)", "C per um (fF/um)"],
                layer_rows),
        "",
        "The default N of each wire at each corner, with its playback error in brackets.",
        "",
        *_table(["layer", "length (um)", *corners], ladder_rows),
        "",
        "The worst resistance and playback errors of each corner, and the sessions and CPU seconds it took.",
        "",
        *_table(["corner", "temp (C)", "worst resistance error (%)", "at", "worst ladder error (%)", "at",
                 "sessions", "CPU s"], check_rows),
        "",
        f"The {REFERENCE_SEGMENTS}-segment line differs from one of {2 * REFERENCE_SEGMENTS} segments by "
        f"{_pct(convergence.pct, convergence.where)}% in far-end delay at its worst ({convergence.where}), "
        f"{converged} the {CONVERGENCE_LIMIT_PCT:g}% it must stay within.",
        "",
    ]
    return "\n".join(lines)


def _delays_at(survey: Survey, wire: Wire, slew: float) -> Delays:
    by_slew = survey.delays.get(wire.spec.name, {})
    for key, (written, _) in by_slew.items():
        if math.isclose(key, slew, rel_tol=1e-9):
            return written
    raise WireError(f"{wire.spec.name} at {survey.temp:g} C: no playback delay at {slew * 1e12:g} ps")


def _kelvin_span(kelvin: Sequence[float]) -> str:
    low, high = min(kelvin), max(kelvin)
    if all(math.isclose(found, wanted, abs_tol=0.01) for found, wanted in zip((low, high), DISSERTATION_KELVIN)):
        return f"over the {low:g} to {high:g} K of {DISSERTATION} (Chapter 5)"
    return f"from {low:g} to {high:g} K"


def temperature_report(surveys: list[Survey], temperature_range: tuple[float, float], path: Path,
                       command: str) -> list[Path]:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not surveys:
        raise WireError("no survey to report")
    corners = sorted({survey.corner for survey in surveys})
    if len(corners) != 1:
        raise WireError(f"the temperature report takes one corner, not {', '.join(corners)}")
    surveys = sorted(surveys, key=lambda survey: survey.temp)
    low, high = temperature_range
    path = Path(path)
    plot = path.with_suffix(".png")

    # one wire per layer at each temperature
    layers = list(dict.fromkeys(wire.spec.layer for survey in surveys for wire in survey.wires))
    if not layers:
        raise WireError("no wire surveyed")
    found: dict[str, list[tuple[Survey, Wire]]] = {layer: [] for layer in layers}
    for survey in surveys:
        for layer in layers:
            same = [wire for wire in survey.wires if wire.spec.layer == layer]
            if len(same) != 1:
                raise WireError(f"{layer} at {survey.temp:g} C: {len(same)} wires, not one")
            found[layer].append((survey, same[0]))
    lengths = sorted({wire.spec.length for pairs in found.values() for _, wire in pairs})
    if len(lengths) != 1:
        raise WireError(f"wires of {_listing(lengths)} um; the temperature report takes one length")
    for pairs in found.values():
        for _, wire in pairs:
            if not math.isclose(wire.spec.width, wire.metal.min_width, rel_tol=1e-9):
                raise WireError(f"{wire.spec.name} is not at the minimum width {wire.metal.min_width:g} um")

    kelvin = [survey.temp + ZERO_C for survey in surveys]
    middle = min(range(len(surveys)), key=lambda index: abs(kelvin[index] - 300.0))
    rows = []
    figure, (resistance_axis, delay_axis) = plt.subplots(1, 2, figsize=PLOT_SIZE)
    for axis in (resistance_axis, delay_axis):
        axis.axvspan(low + ZERO_C, high + ZERO_C, color="0.9", label="kit range")
    for layer, pairs in found.items():
        reference = _finite(pairs[middle][1].resistance, f"{layer} R at {kelvin[middle]:g} K")
        ratios, rises, hollow = [], [], []
        for survey, wire in pairs:
            name = f"{wire.spec.name} at {survey.corner}"
            extrapolated = not low <= survey.temp <= high
            delays = _delays_at(survey, wire, DELAY_SLEW)
            rise = _finite(delays.rise, f"{name} rise delay") * 1e12
            fall = _finite(delays.fall, f"{name} fall delay") * 1e12
            error = _playback(survey, wire)
            rows.append([
                layer,
                f"{survey.temp + ZERO_C:.2f}",
                f"{survey.temp:.2f}",
                "yes" if extrapolated else "no",
                _sig(wire.resistance, f"{name} R"),
                str(_ladder(wire).segments),
                f"{rise:.2f}",
                f"{fall:.2f}",
                _pct(error.pct, error.where),
            ])
            ratios.append(wire.resistance / reference)
            rises.append(rise)
            hollow.append(extrapolated)
        for axis, values in ((resistance_axis, ratios), (delay_axis, rises)):
            line, = axis.plot(kelvin, values, "-", label=layer)
            for x, y, open_marker in zip(kelvin, values, hollow):
                axis.plot(x, y, "o", color=line.get_color(),
                          markerfacecolor="white" if open_marker else line.get_color())

    resistance_axis.set_xlabel("temperature (K)")
    resistance_axis.set_ylabel(f"R / R at {kelvin[middle]:g} K")
    delay_axis.set_xlabel("temperature (K)")
    delay_axis.set_ylabel(f"far-end rise delay at {DELAY_SLEW * 1e12:g} ps (ps)")
    resistance_axis.legend(fontsize=7)
    figure.suptitle(f"{lengths[0]:g} um at minimum width, {corners[0]}; hollow points are extrapolated")
    figure.tight_layout()
    figure.savefig(plot, dpi=PLOT_DPI)
    plt.close(figure)

    slew = f"{DELAY_SLEW * 1e12:g}"
    lines = [
        "# Wires over temperature",
        "",
        f"Made by `{command}` at commit {commit()}.",
        "",
        f"Each metal at its minimum width, {lengths[0]:g} um long, at {corners[0]}, {_kelvin_span(kelvin)}. "
        "R is the fitted law at each temperature, and N is the default ladder, searched again at each temperature. "
        f"The delays are the far-end 50% delays of that ladder, played back from its written file and driven by the "
        f"kit's buf_8 at the {slew} ps input. Rise and fall name the edge at the driver's input. The playback error "
        f"is the worst of either edge at either input slew against a fresh {REFERENCE_SEGMENTS}-segment line of the "
        f"kit's resistor model. Points outside the kit's {low:g} to {high:g} C are extrapolated by the fitted law and "
        f"the kit's models, and are marked so here and drawn hollow in the plot ({plot.name}).",
        "",
        f"The plot's left panel is each layer's R over its own R at {kelvin[middle]:g} K, and its right panel is the "
        f"far-end rise delay at the {slew} ps input. The kit's range is shaded.",
        "",
        *_table(["layer", "temp (K)", "temp (C)", "extrapolated", "R (ohm)", "N", "far-end delay rise (ps)",
                 "far-end delay fall (ps)", "playback error (%)"], rows),
        "",
    ]
    path.write_text("\n".join(lines))
    return [path, plot]
