"""IdealFold: a standard-cell layout synthesiser for SkyWater SKY130 (library if12t)."""

__version__ = "0.1.0"
LIBRARY = "if12t"
