import numpy as np


def sar(trial, bits=4):
    if not isinstance(bits, int) or isinstance(bits, bool) or bits < 1:
        raise ValueError(f"bits must be a positive integer, not {bits!r}")
    code = 0
    for bit in reversed(range(bits)):
        guess = code | 1 << bit
        above = trial(guess)
        if not isinstance(above, (bool, np.bool_)):
            raise TypeError(f"trial({guess}) gave {above!r}, not a bool")
        if above:
            code = guess
    return code
