"""sky130A layout primitives for resonator oscillators."""

from fringetank.cell import Cell, Device, Rect, Label
from fringetank.errors import ParameterError

__all__ = ["Cell", "Device", "Rect", "Label", "ParameterError"]
