# ---------------------------------------------------------------------------------------------
# linefit.py: best-fit line of DC conversions
# ---------------------------------------------------------------------------------------------
"""Best-fit line of DC conversions: fit error and gain error.

Codes c_i at inputs v_i (differential volts). The least-squares line c = a + b v gives

    fit error  = max_i |c_i - (a + b v_i)|            in LSB (codes)
    gain error = (b / b_ideal - 1) * 100 %,  b_ideal = 2^bits / full_scale   (1 LSB = 9.375 mV)

The end codes and the gain are returned too, for the bench to print.
"""

import numpy as np

from .errors import RecordError
from .record import codes


def best_fit(inputs_v, record, bits=8, full_scale_v=2.4):
    """{'fit_err_lsb', 'gain_err_pct', 'gain_codes_per_v', 'offset_codes', 'first_code', 'last_code', 'residuals'}."""
    c = codes(record, bits).astype(float)
    v = np.asarray(inputs_v, dtype=float)
    if v.ndim != 1 or v.size != c.size:
        raise RecordError(f"{v.size} inputs and {c.size} codes: each conversion needs its input")
    if c.size < 3:
        raise RecordError(f"a best-fit line needs at least 3 conversions, not {c.size}")
    if not np.all(np.isfinite(v)) or np.ptp(v) == 0:
        raise RecordError("the inputs must be finite and not all equal")
    slope, intercept = np.polyfit(v, c, 1)
    residuals = c - (intercept + slope * v)
    ideal = 2**bits / full_scale_v
    return {"fit_err_lsb": float(np.max(np.abs(residuals))), "gain_err_pct": float((slope / ideal - 1) * 100),
            "gain_codes_per_v": float(slope), "offset_codes": float(intercept),
            "first_code": int(c[np.argmin(v)]), "last_code": int(c[np.argmax(v)]), "residuals": residuals}
