from .deck import Deck, render
from .init import Init, InitError
from .runner import Result, Runner, SimulationError

__all__ = ["Deck", "Init", "InitError", "Result", "Runner", "SimulationError", "render"]
