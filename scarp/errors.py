# ---------------------------------------------------------------------------------------------
# errors.py: the one error that a bad record raises
# ---------------------------------------------------------------------------------------------


class RecordError(ValueError):
    """A record that can't be measured: wrong length, empty, a non-coherent bin, codes out of range."""
