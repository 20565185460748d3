from .deck import Deck, render
from .runner import Result, Runner, SimulationError

__all__ = ["Deck", "Result", "Runner", "SimulationError", "render"]
