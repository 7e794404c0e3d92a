from .codes import CodeFileError, read_codes
from .sinefit import SineFit, fit_sine

__all__ = ["CodeFileError", "read_codes", "SineFit", "fit_sine"]
