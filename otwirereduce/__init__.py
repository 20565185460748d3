"""Reduced wire and driver models for sky130."""

__version__ = "0.1.0"
