"""Geometry core: rectangles on the 5 nm grid, cells, instances, labels."""
from .shapes import Rect, Label, Cell, Instance, um, nm_to_um, GridError  # noqa: F401
