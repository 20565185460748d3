import math
import re

import numpy as np
import pytest

from helpers import hand_network
from otwirereduce.moments import Moments
from otwirereduce.reduce.command import Receivers, write_method
from otwirereduce.reduce.methods import LN2, METHODS, Pi, ReduceError, pi_model, reduce_network
from otwirereduce.reduce.network import Network, network
from otwirereduce.spef import Conn, Net

BUF = "sky130_fd_sc_hd__buf_8"
INV = "sky130_fd_sc_hd__inv_2"


def exact(value, rel: float = 1e-12):
    return pytest.approx(value, rel=rel, abs=0)


# Pi from y1, y2, y3

LINE_R = 1e3
LINE_C = 100e-15


def test_pi_of_uniform_line():
    # an open RC line: Y(s) = sC - s^2 RC^2/3 + s^3 2R^2C^3/15
    pi = pi_model(LINE_C, -LINE_R * LINE_C**2 / 3, 2 * LINE_R**2 * LINE_C**3 / 15)
    assert pi.near == exact(LINE_C / 6)
    assert pi.resistance == exact(12 * LINE_R / 25)
    assert pi.far == exact(5 * LINE_C / 6)


def test_pi_of_one_resistor():
    # R into C: all of the charge sits behind R, so C2 is zero less rounding
    resistance, capacitance = 250.0, 7e-15
    pi = pi_model(capacitance, -resistance * capacitance**2, resistance**2 * capacitance**3)
    assert 0 <= pi.near < 1e-9 * capacitance
    assert pi.resistance == exact(resistance)
    assert pi.far == exact(capacitance)


@pytest.mark.parametrize("y3", [0.0, 3e-38], ids=["no_y3", "with_y3"])
def test_lumped(y3):
    assert pi_model(11e-15, 0.0, y3) == Pi(11e-15, 0.0, 0.0)


@pytest.mark.parametrize(
    "y1, y2, y3",
    [
        (10e-15, 1e-30, 1e-40),
        (10e-15, -1e-30, 0.0),
        (10e-15, -1e-30, -1e-60),
        (0.0, -1e-30, 1e-40),
    ],
    ids=["positive_y2", "zero_y3", "negative_y3", "zero_y1"],
)
def test_no_pi(y1, y2, y3):
    with pytest.raises(ReduceError, match="admit no Pi"):
        pi_model(y1, y2, y3)


def one_resistor_moments(short: float) -> tuple[float, float, float]:
    """R into C with y3 cut by a share short, which leaves C2 at about -short * C."""
    resistance, capacitance = 1e3, 10e-15
    return capacitance, -resistance * capacitance**2, resistance**2 * capacitance**3 * (1 - short)


def test_rounding_negative_c2_is_zero():
    y1, y2, y3 = one_resistor_moments(1e-10)
    assert y1 - y2 * y2 / y3 < 0
    pi = pi_model(y1, y2, y3)
    assert pi.near == 0.0
    assert pi.far == exact(y1, 1e-9)


@pytest.mark.parametrize("short", [2e-9, 1e-6], ids=["past_rounding", "clearly"])
def test_negative_c2_refused(short):
    with pytest.raises(ReduceError):
        pi_model(*one_resistor_moments(short))


@pytest.mark.parametrize("short", [2e-9, 1e-6], ids=["past_rounding", "clearly"])
def test_negative_c2_refused_for_a_net(monkeypatch, short):
    y1, y2, y3 = one_resistor_moments(short)
    found = Moments(np.array([0.0, 1e-11]), np.array([0.0, 1e-22]), y1, y2, y3)
    monkeypatch.setattr(Network, "moments", lambda self: found)
    for method in ("pi", "d2m"):
        with pytest.raises(ReduceError, match=r"net n1: .* admit no Pi: C2 is -"):
            reduce_network(hand_network(), method)


# hand network

# drv:X -100- n1:1 -250- l1:A, with l2:A hung off n1:1 through 40 ohm and l0:A on the driver's node.
# Wire and pin caps add to 1, 2, 5 and 3 fF at the four nodes.
HAND_M1 = {"l0:A": 0.0, "l1:A": 2.25e-12, "l2:A": 1.12e-12}
HAND_M2 = {"l0:A": 0.0, "l1:A": 4.4735e-24, "l2:A": 1.7954e-24}
HAND_Y = (11e-15, -16.61e-27, 3.10757e-38)


def test_hand_moments():
    found = hand_network().moments()
    assert list(found.m1) == exact([0.0, 1e-12, 2.25e-12, 1.12e-12])
    assert (found.y1, found.y2, found.y3) == exact(HAND_Y)


def test_elmore():
    reduced = reduce_network(hand_network(), "elmore")
    assert reduced.method == "elmore"
    assert reduced.pi == Pi(exact(11e-15), 0.0, 0.0)
    assert [stage.pin for stage in reduced.stages] == ["l1:A", "l0:A", "l2:A"]
    for stage in reduced.stages:
        assert stage.m1 == exact(HAND_M1[stage.pin])
        assert stage.m2 == exact(HAND_M2[stage.pin])
        assert stage.tau == exact(HAND_M1[stage.pin])
        assert stage.delay == exact(HAND_M1[stage.pin])


def test_pi():
    reduced = reduce_network(hand_network(), "pi")
    y1, y2, y3 = HAND_Y
    assert reduced.pi.far == exact(y2 * y2 / y3)
    assert reduced.pi.near == exact(y1 - y2 * y2 / y3)
    assert reduced.pi.resistance == exact(-(y3 * y3) / y2**3)
    assert reduced.pi.far == exact(8.87807e-15, 1e-5)
    assert reduced.pi.resistance == exact(210.733, 1e-5)
    for stage in reduced.stages:
        assert stage.tau == exact(HAND_M1[stage.pin])
        assert stage.delay == exact(LN2 * HAND_M1[stage.pin])


def test_d2m():
    reduced = reduce_network(hand_network(), "d2m")
    assert reduced.pi == reduce_network(hand_network(), "pi").pi
    taus = {stage.pin: stage.tau for stage in reduced.stages}
    # 2.25^2 / sqrt(4.4735) ps and 1.12^2 / sqrt(1.7954) ps
    assert taus["l1:A"] == exact(2.393543e-12, 1e-6)
    assert taus["l2:A"] == exact(0.936172e-12, 1e-6)
    for stage in reduced.stages:
        m1, m2 = HAND_M1[stage.pin], HAND_M2[stage.pin]
        if m2:
            assert stage.tau == exact(m1 * m1 / math.sqrt(m2))
        assert stage.delay == exact(LN2 * stage.tau)


@pytest.mark.parametrize("method", METHODS)
def test_load_at_the_root(method):
    stage = next(stage for stage in reduce_network(hand_network(), method).stages if stage.pin == "l0:A")
    assert (stage.m1, stage.m2, stage.tau, stage.delay) == (0.0, 0.0, 0.0, 0.0)


@pytest.mark.parametrize("method", ["bogus", "Elmore", ""])
def test_unknown_method(method):
    with pytest.raises(ReduceError, match=rf"method {re.escape(repr(method))} is not one of elmore, pi, d2m"):
        reduce_network(hand_network(), method)


# one resistor into a pin

def one_resistor_net(resistance: float, capacitance: float) -> Net:
    return Net(
        name="n1",
        conns=(Conn("drv:X", "O", BUF), Conn("ld:A", "I", INV, load=capacitance)),
        caps=(),
        resistors=(("drv:X", "ld:A", resistance),),
    )


def pin_load(conn: Conn) -> tuple[float, str]:
    return conn.load, "*L"


def test_one_resistor_delay():
    resistance, capacitance = 350.0, 4.642e-15
    found = network(one_resistor_net(resistance, capacitance), pin_load)
    rc = resistance * capacitance

    pi = reduce_network(found, "pi")
    assert pi.stages[0].delay == exact(LN2 * rc)
    assert pi.pi.near == pytest.approx(0.0, abs=1e-9 * capacitance)
    assert (pi.pi.resistance, pi.pi.far) == exact((resistance, capacitance))

    # one pole: m2 = m1^2, so D2M gives the same delay
    assert reduce_network(found, "d2m").stages[0].delay == exact(LN2 * rc)
    assert reduce_network(found, "elmore").stages[0].delay == exact(rc)


def test_one_resistor_sdf(tmp_path):
    resistance, capacitance = 350.0, 4.642e-15
    reduced = reduce_network(network(one_resistor_net(resistance, capacitance), pin_load), "pi")
    written = write_method([reduced], Receivers(tmp_path / "none.lib", None), "top", tmp_path / "top.spef", tmp_path)
    lines = [line for line in written.sdf.read_text().splitlines() if "INTERCONNECT" in line]
    assert len(lines) == 1
    match = re.fullmatch(r"\s*\(INTERCONNECT drv/X ld/A \((\S+)::\1\) \((\S+)::\2\)\)", lines[0])
    assert match, lines[0]
    # 350 ohm * 4.642 fF * ln 2 = 1.126156 ps
    for value in match.groups():
        assert float(value) * 1e-12 == exact(LN2 * resistance * capacitance, 1e-8)
        assert float(value) == exact(1.126156, 1e-6)
