"""Composition stage: a cell built from generated pieces placed in one row and
joined by routing on li1 and met1 (hierarchy kept: pieces are instances)."""
from .netlist import Composed, is_composed, read_composed  # noqa: F401
