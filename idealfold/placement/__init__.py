"""Placement stage: folding, a common Euler gate order for both rows, x positions."""
from .folding import fold, Finger  # noqa: F401
from .euler import common_order, Slot  # noqa: F401
from .columns import place_columns, Placement  # noqa: F401
