"""buf_8 A to X cell_rise of the committed ff library against a deck of its own that reads the kit's ngspice init."""

import re

import pytest

from helpers import PDK_ROOT, second_run
from test_library_points import LIMIT_NS, LIMIT_PCT, committed_table

pytestmark = pytest.mark.flow

FF = "ff_n40C_1v95"
BUF = "sky130_fd_sc_hd__buf_8"
VDD = 1.95

# input transition (ns), load (pF): a third into a cell, and a grid point
POINTS = {
    "third": (4.4625, 0.21691),
    "grid": (5.0, 0.18655925),
}

DECK = """buf_8 A to X cell_rise at ff_n40C_1v95, with the kit's init
.lib "{models}" ff
.include "{netlists}"
.temp -40
.option reltol=1e-4
vvdd vdd 0 {vdd}
{stages}
.control
set num_threads=1
tran 1p {stop}n 0 1p
{measures}
.endc
.end
"""


def deck() -> str:
    root = PDK_ROOT / "sky130A"
    stages, measures, stop = [], [], 0.0
    for name, (slew, load) in POINTS.items():
        # ideal ramp, 20-80% in the index, so full swing in index / 0.6
        full = slew / 0.6
        stop = max(stop, 0.1 + full + 3.0)
        stages += [f"va_{name} a_{name} 0 pwl(0 0 100p 0 {0.1 + full:.9g}n {VDD})",
                   f"x_{name} a_{name} 0 0 vdd vdd x_{name} {BUF}",
                   f"cx_{name} x_{name} 0 {load * 1000:.9g}f"]
        measures += [f"meas tran tin_{name} when v(a_{name})={VDD / 2} rise=1",
                     f"meas tran tout_{name} when v(x_{name})={VDD / 2} rise=last",
                     f'echo "delay_{name} = $&tout_{name} $&tin_{name}"']
    return DECK.format(models=root / "libs.tech/combined/sky130.lib.spice",
                       netlists=root / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                       vdd=VDD, stages="\n".join(stages), stop=f"{stop:.9g}", measures="\n".join(measures))


@pytest.fixture(scope="module")
def simulated(tmp_path_factory) -> dict[str, float]:
    stdout = second_run(tmp_path_factory.mktemp("kit-init"), deck())
    found = {}
    for name in POINTS:
        match = re.search(rf"^delay_{name} = (\S+) (\S+)$", stdout, flags=re.M)
        assert match, f"no delay_{name} in ngspice's output"
        found[name] = float(match.group(1)) - float(match.group(2))
    return found


@pytest.mark.parametrize("name", list(POINTS))
def test_ff_buf_8_cell_rise_against_kit_init(simulated, name):
    slew, load = POINTS[name]
    looked_up = committed_table(FF, BUF, "A", "X", "cell_rise").at(slew, load)
    value = simulated[name] * 1e9
    allowed = max(LIMIT_PCT / 100 * abs(value), LIMIT_NS)
    share = abs(looked_up - value) / allowed
    assert share <= 1.0, (f"{BUF} A to X cell_rise at ({slew} ns, {load} pF), {FF}: table {looked_up * 1000:.2f} ps, "
                          f"ngspice with the kit's init {value * 1000:.2f} ps, {share:.2f} of the bound")
