"""Transistor sizing for the if12t cells (see sizer.py)."""
from .sizer import check, run, size_cell  # noqa: F401
