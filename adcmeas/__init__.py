from .codes import CodeFileError, read_codes
from .density import CodeDensity, Worst, code_density
from .sinefit import SineFit, fit_sine
from .spectrum import Spectrum, spectrum

__all__ = ["CodeFileError", "read_codes", "CodeDensity", "Worst", "code_density", "SineFit", "fit_sine",
           "Spectrum", "spectrum"]
