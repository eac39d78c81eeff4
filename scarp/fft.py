# ---------------------------------------------------------------------------------------------
# fft.py: coherent, unwindowed FFT figures of a sine record
# ---------------------------------------------------------------------------------------------
"""Coherent, unwindowed FFT figures of a sine record: SNDR, SFDR, ENOB.

A coherent record holds exactly `cycles` periods of the input in `n` samples, with cycles and n
coprime, so every sample falls on a different phase and the input's power sits in one bin. No
window is applied: with coherence none is needed, and a window would only spread the signal.

    signal power  P_s = 2 |X[k]|^2 / n^2            (k = cycles, the input bin)
    noise + dist. P_nd = sum over bins 1..n/2 except k of the same, with the Nyquist bin once
    SNDR = 10 log10(P_s / P_nd);  ENOB = (SNDR - 1.76) / 6.02
    SFDR = 10 log10(P_s / largest other bin)
    HDm  = 10 log10(P_m / P_s), P_m in the bin of m*cycles folded into 0..n/2
The DC bin is left out (offset is not noise). Codes are taken as numbers; full scale is 2^bits codes
peak to peak, so dBFS figures count from a full-scale sine of amplitude 2^(bits-1).
"""

import math

import numpy as np

from .errors import RecordError
from .record import codes


def spectrum_figures(record, cycles, bits=8):
    """{'sndr_db', 'sfdr_db', 'enob', 'signal_dbfs', 'bins_dbfs'} of a coherent record."""
    x = codes(record, bits).astype(float)
    n = x.size
    if n < 8 or n % 2:
        raise RecordError(f"a coherent record needs an even length of at least 8 samples, not {n}")
    if not (isinstance(cycles, (int, np.integer)) and 0 < cycles < n / 2):
        raise RecordError(f"the input bin must be a whole number between 1 and {n // 2 - 1}, not {cycles!r}")
    if math.gcd(int(cycles), n) != 1:
        raise RecordError(f"the record is not coherent: {cycles} cycles and {n} samples share the factor {math.gcd(int(cycles), n)}")
    spectrum = np.fft.rfft(x - x.mean())
    power = 2 * np.abs(spectrum) ** 2 / n**2
    power[n // 2] /= 2  # the Nyquist bin is real and counted once
    power[0] = 0.0
    signal = power[cycles]
    if signal <= 0:
        raise RecordError("the record holds no signal at the input bin")
    others = np.delete(power[1:], cycles - 1)
    noise = others.sum()
    full_scale = (2 ** (bits - 1)) ** 2 / 2
    sndr = math.inf if noise == 0 else 10 * math.log10(signal / noise)
    sfdr = math.inf if others.max() == 0 else 10 * math.log10(signal / others.max())
    with np.errstate(divide="ignore"):
        bins = 10 * np.log10(power / full_scale)
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02,
            "signal_dbfs": 10 * math.log10(signal / full_scale), "bins_dbfs": bins}


def spur_below_fs_db(record, cycles, spur_bin, bits=8):
    """How far the power in one bin (a known spur) lies below a full-scale sine, in dB (positive)."""
    figures = spectrum_figures(record, cycles, bits)
    n = len(record)
    if not 0 < spur_bin < n // 2 + 1 or spur_bin == cycles:
        raise RecordError(f"the spur bin {spur_bin} must be a bin of the record other than the input's")
    level = figures["bins_dbfs"][spur_bin]
    return math.inf if level == -math.inf else -level


def harmonic_dbc(record, cycles, order, bits=8):
    """Level of the input's harmonic of this order against the input, in dBc (negative)."""
    figures = spectrum_figures(record, cycles, bits)
    n = len(record)
    if not (isinstance(order, (int, np.integer)) and order >= 2):
        raise RecordError(f"a harmonic's order is a whole number of at least 2, not {order!r}")

    # fold into the first Nyquist zone
    spot = (order * cycles) % n
    spot = min(spot, n - spot)
    if spot in (0, cycles):
        raise RecordError(f"harmonic {order} of {cycles} cycles in {n} samples falls on bin {spot}, the DC or the input bin")

    return figures["bins_dbfs"][spot] - figures["signal_dbfs"]
