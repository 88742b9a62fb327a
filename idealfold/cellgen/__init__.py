"""Cell generation: netlist -> placement -> geometry -> routing -> labelled cell."""
from .builder import build_cell, BuildOptions  # noqa: F401
