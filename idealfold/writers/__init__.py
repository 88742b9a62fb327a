"""Writers: GDS (gdstk as the file writer) and Magic .mag (our own)."""
from .gds import write_gds  # noqa: F401
from .mag import write_mag  # noqa: F401
from .atomic import atomic_write  # noqa: F401
