import numpy as np
import pytest

from andonreset.search import sar

# model detector: threshold rises 10 mV a code from 1.40 V
THRESHOLDS = 1.40 + 0.010 * np.arange(16)


def detector(held, tried):
    def trial(code):
        tried.append(code)
        return bool(THRESHOLDS[code] < held)
    return trial


@pytest.mark.parametrize("answer", range(16))
def test_every_code(answer):
    tried = []
    assert sar(detector(THRESHOLDS[answer] + 0.005, tried)) == answer
    assert len(tried) == 4


def test_msb_first():
    tried = []
    assert sar(detector(THRESHOLDS[10] + 0.005, tried)) == 10
    assert tried == [8, 12, 10, 11]


def test_ends():
    assert sar(lambda code: True) == 15
    assert sar(lambda code: False) == 0
    assert sar(lambda code: True, bits=6) == 63


def test_non_monotonic_trial():
    # true only at 3 and 12: the search follows its path, not the largest true code
    tried = []

    def trial(code):
        tried.append(code)
        return code in (3, 12)
    assert sar(trial) == 0
    assert tried == [8, 4, 2, 1]


def test_trial_error_propagates():
    def trial(code):
        if code == 12:
            raise RuntimeError("simulation failed")
        return True
    with pytest.raises(RuntimeError):
        sar(trial)


@pytest.mark.parametrize("result", [None, 1, "yes", 0.0])
def test_trial_must_give_a_bool(result):
    with pytest.raises(TypeError):
        sar(lambda code: result)


@pytest.mark.parametrize("bits", [0, -1, 2.0, True])
def test_bad_bits(bits):
    with pytest.raises(ValueError):
        sar(lambda code: True, bits=bits)
