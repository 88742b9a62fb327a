"""Netlist stage: read a cell's transistor netlist (SPICE .subckt)."""
from .model import Device, Subckt, NetlistError  # noqa: F401
from .reader import read_subckt, parse_subckt  # noqa: F401
