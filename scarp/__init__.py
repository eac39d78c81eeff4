# ---------------------------------------------------------------------------------------------
# __init__.py: scarp, the converter's measurement code
# ---------------------------------------------------------------------------------------------
"""scarp: the converter's measurement code (coherent FFT, code density, best-fit line).

Every figure judged from a record of codes is computed here and nowhere else.
"""

from .errors import RecordError
from .fft import spectrum_figures
from .density import code_density
from .linefit import best_fit

__all__ = ["RecordError", "spectrum_figures", "code_density", "best_fit"]
