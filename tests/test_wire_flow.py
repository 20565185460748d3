import re

import pytest

from helpers import PDK_ROOT, kit_init
from otwirereduce.kit import Sky130A
from otwirereduce.spice import Runner
from otwirereduce.wire.build import WireSpec, search_layer
from otwirereduce.wire.line import LineSetup

CORNER = "tt_025C_1v80"


def card_number(text: str, pattern: str) -> float:
    found = re.findall(pattern, text, flags=re.M)
    assert len(found) == 1, pattern
    return float(found[0])


@pytest.mark.flow
def test_fit_against_the_card(tmp_path):
    """The measured law of met2 against the numbers written in the kit's model text."""
    kit = Sky130A(PDK_ROOT)
    corner = kit.corner(CORNER)
    setup = LineSetup(kit, corner, kit.header(CORNER), kit.model_line(corner), corner.vdd, corner.temp)
    runner = Runner(tmp_path, jobs=1, init=kit_init())
    found = search_layer(setup, "met2", [WireSpec("met2", 0.14, 100.0, corner.temp)], runner,
                         "fit check", progress=lambda line: None)

    continuous = PDK_ROOT / "sky130A/libs.tech/combined/continuous"
    models_text = (continuous / "models_resistors.spice").read_text()
    nominal = (continuous / "parameters_res_nom.spice").read_text()
    tc1 = card_number(models_text, r"^\.param\s+tc1sky130_fd_pr__res_generic_m2\s*=\s*(\S+)")
    tc2 = card_number(models_text, r"^\.param\s+tc2sky130_fd_pr__res_generic_m2\s*=\s*(\S+)")
    bias = -card_number(models_text, r"^\+\s*m2_dw\s*=\s*(\S+)u\s*$")
    sheet = card_number(nominal, r"^\.param\s+sw_sky130_fd_pr__res_generic_m2_rs\s*=\s*\{([\d.]+)\+")

    # ngspice ignores the card's tref and applies tc1 and tc2 about 27 C, the fit's reference
    fit = found.fit
    assert fit.tref == 27.0
    assert fit.sheet == pytest.approx(sheet, rel=1e-6)
    assert fit.bias == pytest.approx(bias, rel=1e-6)
    assert fit.tc1 == pytest.approx(tc1, rel=1e-5)
    assert fit.tc2 == pytest.approx(tc2, rel=1e-3)


@pytest.mark.flow
def test_longest_hottest_narrowest_wire_runs(capsys, tmp_path):
    """The far corner of the served ranges: met1 at minimum width, 100 mm, 500 K."""
    from helpers import run

    out = tmp_path / "out"
    code, stdout, stderr = run(capsys, ["--jobs", "1", "wire", "--layer", "met1", "--width", "0.14",
                                        "--length", "100mm", "--temp", "500K", "--out", str(out),
                                        "--run-folder", str(tmp_path / "run")])
    assert code == 0, stderr
    assert "226.85 C lies outside the kit's -40 to 125 C" in stderr
    name = "wire_met1_w0p14_l100000_226p85C"
    assert sorted(path.name for path in out.iterdir()) == [f"{name}.csv", f"{name}.sp", f"{name}.spef"]
    assert "extrapolated" in stdout
