# ---------------------------------------------------------------------------------------------
# record.py: record checks shared by every measurement
# ---------------------------------------------------------------------------------------------
# A record is a 1-D array of integer codes 0..2^bits-1.

import numpy as np

from .errors import RecordError


def codes(record, bits=8, name="record"):
    """The record as an int array, or RecordError saying what is wrong with it."""
    array = np.asarray(record)
    if array.ndim != 1:
        raise RecordError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise RecordError(f"{name} is empty")
    if not np.issubdtype(array.dtype, np.number) or not np.all(np.isfinite(array)):
        raise RecordError(f"{name} holds values that are not finite numbers")
    if np.any(array != np.round(array)):
        raise RecordError(f"{name} holds values that are not whole codes")
    array = array.astype(np.int64)
    top = 2**bits - 1
    if array.min() < 0 or array.max() > top:
        bad = array[(array < 0) | (array > top)]
        raise RecordError(f"{name} holds {bad.size} codes outside 0..{top}, the first {bad[0]}")
    return array
