from . import noise, raw, sparam, transient
from .errors import MeasureError

__all__ = ["MeasureError", "noise", "raw", "sparam", "transient"]
