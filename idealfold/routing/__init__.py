"""Routing stage: connect each net's li1 terminals inside the cell on li1 and met1."""
from .router import route_cell, RoutingError, Terminal  # noqa: F401
