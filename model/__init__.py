from .filter import Draw, Filter
from .mismatch import draws
from .parameters import ModelError, Parameters

__all__ = ["Draw", "Filter", "ModelError", "Parameters", "draws"]
