import pytest

from otwirereduce.kit import Sky130A
from otwirereduce.wire.accuracy import DelayError
from otwirereduce.wire.build import LayerSearch, WireSpec, ladder_of, make_wire
from otwirereduce.wire.geometry import WireError
from otwirereduce.wire.line import SLEWS, Delays
from otwirereduce.wire.report import layer_report, temperature_report
from otwirereduce.wire.resistance import ResistanceFit, ResistorPoint
from otwirereduce.wire.survey import ResistanceError, Survey

FITS = {
    "met1": ResistanceFit("met1", sheet=0.1252, bias=0.039, tc1=3.161e-3, tc2=-7.272e-7),
    "met2": ResistanceFit("met2", sheet=0.1241, bias=0.037, tc1=3.2e-3, tc2=-7.1e-7),
}
RISE = 61.234e-12
FALL = 58.765e-12
CONVERGENCE = DelayError("wire_met1_w0p14_l800_27C, 100 against 200 segments at 30 ps, input rise", 0.0421)


@pytest.fixture(scope="module")
def kit():
    return Sky130A()


def make_survey(kit, corner: str, temp: float, playback_pct: float = 0.123, ladder: bool = True,
                resistance: bool = True) -> Survey:
    searches, wires = {}, []
    for layer, fit in FITS.items():
        wire = make_wire(kit, WireSpec(layer, kit.metal(layer).min_width, 800.0, temp), fit)
        if ladder:
            wire.ladder = ladder_of(wire, 3)
            wire.errors = {3: DelayError(f"{wire.spec.name} N = 3 at 30 ps, input rise", 0.3)}
        searches[layer] = LayerSearch(fit, [], [wire])
        wires.append(wire)
    survey = Survey(corner, temp, searches, wires, sessions=4, cpu_seconds=12.5)
    for wire in wires:
        name = wire.spec.name
        survey.playback[name] = DelayError(f"{name} (3 pi) at 30 ps, input fall", playback_pct)
        survey.delays[name] = {slew: (Delays(RISE * slew / SLEWS[0], FALL * slew / SLEWS[0]),
                                      Delays(RISE * slew / SLEWS[0], FALL * slew / SLEWS[0])) for slew in SLEWS}
    if resistance:
        point = ResistorPoint(0.21, 800.0, 150.0, 1000.0)
        survey.resistance = [ResistanceError("met1", point, 0.0456), ResistanceError("met2", point, 0.0123)]
    return survey


def rows(text: str, first: str) -> list[list[str]]:
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()
            if line.startswith(f"| {first} |")]


# layer report

def test_layer_report_has_every_table(kit):
    surveys = [make_survey(kit, "tt_025C_1v80", 25.0), make_survey(kit, "ss_100C_1v60", 100.0, playback_pct=0.25)]
    text = layer_report(surveys, CONVERGENCE, "otwirereduce wire --report reports/wire.md")

    assert text.startswith("# Wires\n")
    assert "Made by `otwirereduce wire --report reports/wire.md` at commit " in text
    assert "| layer | Rs at tref (ohm/sq) | tref (C) | width bias (um) |" in text
    assert "| layer | length (um) | tt_025C_1v80 | ss_100C_1v60 |" in text
    assert "| corner | temp (C) | worst resistance error (%) |" in text
    assert "0.49%" in text
    assert "0.042%" in text and "0.1%" in text

    met1 = rows(text, "met1")
    assert met1[0][1] == "0.1252"
    assert met1[1][2:] == ["3 (0.123%)", "3 (0.250%)"]
    tt = rows(text, "tt_025C_1v80")[0]
    assert tt[2:4] == ["0.046", "met1 0.21 um at 150 C"]
    assert tt[-2:] == ["4", "12"]


def test_layer_report_refuses_survey_without_resistance_points(kit):
    surveys = [make_survey(kit, "tt_025C_1v80", 25.0, resistance=False)]
    with pytest.raises(WireError, match="no resistance point"):
        layer_report(surveys, CONVERGENCE, "otwirereduce wire")


def test_layer_report_refuses_wire_without_ladder(kit):
    surveys = [make_survey(kit, "tt_025C_1v80", 25.0, ladder=False)]
    with pytest.raises(WireError, match="no ladder"):
        layer_report(surveys, CONVERGENCE, "otwirereduce wire")


def test_layer_report_refuses_missing_convergence(kit):
    surveys = [make_survey(kit, "tt_025C_1v80", 25.0)]
    with pytest.raises(WireError, match="not a number"):
        layer_report(surveys, DelayError("no run", float("nan")), "otwirereduce wire")


# temperature report

def test_temperature_report(kit, tmp_path):
    surveys = [make_survey(kit, "tt_025C_1v80", temp, resistance=False) for temp in (176.85, 26.85, -23.15)]
    path = tmp_path / "wire-temperature.md"
    written = temperature_report(surveys, (-40.0, 125.0), path, "otwirereduce wire --temperature-report x.md")

    plot = tmp_path / "wire-temperature.png"
    assert written == [path, plot]
    assert plot.stat().st_size > 0
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    text = path.read_text()
    assert text.startswith("# Wires over temperature\n")
    assert "wire-temperature.png" in text
    met1 = {row[2]: row for row in rows(text, "met1")}
    assert met1["176.85"][1] == "450.00" and met1["176.85"][3] == "yes"
    assert met1["-23.15"][1] == "250.00" and met1["-23.15"][3] == "no"
    assert float(met1["26.85"][6]) == pytest.approx(RISE * 1e12, abs=0.005)
    assert met1["26.85"][6:9] == ["61.23", "58.77", "0.123"]


def test_temperature_report_refuses_missing_delay(kit, tmp_path):
    surveys = [make_survey(kit, "tt_025C_1v80", temp, resistance=False) for temp in (-23.15, 26.85)]
    name = surveys[1].wires[0].spec.name
    del surveys[1].delays[name][SLEWS[0]]
    with pytest.raises(WireError, match="no playback delay at 30 ps"):
        temperature_report(surveys, (-40.0, 125.0), tmp_path / "wire-temperature.md", "otwirereduce wire")
