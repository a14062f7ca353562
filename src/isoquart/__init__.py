"""Sizing tool for the sky130 quarter-square four-quadrant multiplier."""

__version__ = "0.1.0"
