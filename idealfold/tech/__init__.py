"""Technology: SKY130 layers and the design rules the generator uses."""
from .sky130 import LAYERS, RULES, Layer, rule  # noqa: F401
