# ---------------------------------------------------------------------------------------------
# density.py: code density test: DNL, INL, missing codes
# ---------------------------------------------------------------------------------------------
"""Code density (histogram) test: DNL, INL and missing codes.

For a ramp that covers the range evenly, each inner code's share of the hits is its width. For a
sine of amplitude A about the centre (slightly overdriven, so both end codes are hit), the input's
density is not flat, and the transition levels come from the cumulative histogram H (IEEE 1241):

    T_k = -cos(pi * H_{k-1} / S)          (in units of A; S = all samples, H_{k-1} = hits below code k)

Then widths W_k = T_{k+1} - T_k of the inner codes 1..2^bits-2, an average width
LSB = (T_{top} - T_1) / (2^bits - 2), and

    DNL_k = W_k / LSB - 1,    INL_k = (T_k - T_1) / LSB - (k - 1)     (end-point line)

A code with no hits is missing; so is an end code that is never hit (the input did not reach it).
"""

import numpy as np

from .errors import RecordError
from .record import codes


def code_density(record, bits=8, stimulus="sine", min_hits_per_code=4):
    """{'dnl', 'inl' (arrays over codes 1..2^bits-2), 'dnl_max', 'inl_max', 'missing' (list), 'hits'}."""
    if stimulus not in ("sine", "ramp"):
        raise RecordError(f"the stimulus is 'sine' or 'ramp', not {stimulus!r}")
    x = codes(record, bits)
    size = 2**bits
    if x.size < min_hits_per_code * size:
        raise RecordError(f"a code-density record needs at least {min_hits_per_code * size} samples "
                          f"({min_hits_per_code} a code), not {x.size}")
    hits = np.bincount(x, minlength=size)
    if np.count_nonzero(hits) < 3:
        raise RecordError("the record spans no more than two codes, so no code width can be measured")
    missing = [int(code) for code in np.flatnonzero(hits == 0)]
    cumulative = np.concatenate(([0], np.cumsum(hits)))  # cumulative[k] = hits below code k
    share = cumulative / x.size
    if stimulus == "sine":
        levels = -np.cos(np.pi * share)
    else:
        levels = share.astype(float)
    transitions = levels[1:size]  # T_1 .. T_{size-1}: the lower edges of codes 1 .. size-1
    lsb = (transitions[-1] - transitions[0]) / (size - 2)
    if lsb <= 0:
        raise RecordError("the record's inner codes have no width, so no code width can be measured")
    widths = np.diff(transitions)  # codes 1 .. size-2
    dnl = widths / lsb - 1
    inl = (transitions[:-1] - transitions[0]) / lsb - np.arange(size - 2)
    return {"dnl": dnl, "inl": inl, "dnl_max": float(np.max(np.abs(dnl))), "inl_max": float(np.max(np.abs(inl))),
            "missing": missing, "hits": hits}
