"""Elmore, Pi and D2M models of a network, in the form OpenSTA reads from an R_NET."""

from __future__ import annotations

import math
from dataclasses import dataclass

from ..spef import ReducedNet
from .network import Network

METHODS = ("elmore", "pi", "d2m")
LN2 = math.log(2)


class ReduceError(Exception):
    pass


@dataclass(frozen=True)
class Pi:
    near: float
    resistance: float
    far: float

    @property
    def total(self) -> float:
        return self.near + self.far


@dataclass(frozen=True)
class Stage:
    pin: str
    m1: float
    m2: float
    # *RC: a delay for elmore, a pole's time constant otherwise
    tau: float
    # 50% point of the stage for a step at the pin
    delay: float


@dataclass(frozen=True)
class Reduced:
    method: str
    network: Network
    pi: Pi
    stages: tuple[Stage, ...]

    def spef(self, driver_cell: str) -> ReducedNet:
        return ReducedNet(
            name=self.network.net,
            driver=self.network.driver,
            cell=driver_cell,
            near=self.pi.near,
            resistance=self.pi.resistance,
            far=self.pi.far,
            loads=tuple((stage.pin, stage.tau) for stage in self.stages),
        )


def pi_model(y1: float, y2: float, y3: float) -> Pi:
    """O'Brien and Savarino's Pi from the driving-point admittance moments."""
    if y2 == 0:
        return Pi(y1, 0.0, 0.0)
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise ReduceError(f"admittance moments y1 {y1:.6g}, y2 {y2:.6g}, y3 {y3:.6g} admit no Pi")
    far = y2 * y2 / y3
    near = y1 - far
    # all of the charge behind one resistor gives C2 = 0 less rounding
    if near < 0 and -near < 1e-9 * y1:
        near = 0.0
    if near < 0:
        raise ReduceError(f"admittance moments y1 {y1:.6g}, y2 {y2:.6g}, y3 {y3:.6g} admit no Pi: C2 is {near:.6g} F")
    return Pi(near, -y3 * y3 / y2**3, far)


def _stage(method: str, pin: str, m1: float, m2: float) -> Stage:
    if method == "elmore":
        return Stage(pin, m1, m2, m1, m1)
    if method == "pi":
        tau = m1
    elif m2 > 0:
        tau = m1 * m1 / math.sqrt(m2)
    else:
        tau = 0.0
    return Stage(pin, m1, m2, tau, LN2 * tau)


def reduce_network(network: Network, method: str) -> Reduced:
    if method not in METHODS:
        raise ReduceError(f"method {method!r} is not one of {', '.join(METHODS)}")
    found = network.moments()
    if method == "elmore":
        pi = Pi(found.y1, 0.0, 0.0)
    else:
        try:
            pi = pi_model(found.y1, found.y2, found.y3)
        except ReduceError as error:
            raise ReduceError(f"net {network.net}: {error}") from None
    stages = tuple(
        _stage(method, load.pin, float(found.m1[load.node]), float(found.m2[load.node])) for load in network.loads
    )
    return Reduced(method, network, pi, stages)
