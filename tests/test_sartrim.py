import numpy as np
import pytest

from andonreset import sartrim
from andonreset.spice import SpiceError


def columns(code, done_at=620e-6, pulses=((500e-6, 510e-6), (552e-6, 562e-6))):
    t = np.linspace(0, sartrim.STOP, 7201)
    out = {"time": t, "v(VDD)": np.full_like(t, 1.475), "v(DET)": np.zeros_like(t)}
    for k, net in enumerate(sartrim.OUTPUTS[:4]):
        out[f"v({net})"] = np.full_like(t, float((code >> (3 - k)) & 1))
    out["v(done)"] = (t >= done_at).astype(float)
    rearm = np.zeros_like(t)
    for a, b in pulses:
        rearm[(t >= a) & (t < b)] = 1.0
    out["v(rearm)"] = rearm
    return out


@pytest.mark.parametrize("code", [10, 5, 1, 8, 0, 15])
def test_code_read_msb_first(code):
    assert sartrim.read_code(columns(code)) == code


def test_done_never_high_fails():
    with pytest.raises(SpiceError):
        sartrim.read_code(columns(5, done_at=1.0))


def test_done_too_early_fails():
    with pytest.raises(SpiceError):
        sartrim.read_code(columns(5, done_at=100e-6))


def test_done_falling_again_fails():
    c = columns(5)
    c["v(done)"][-10:] = 0.0
    with pytest.raises(SpiceError):
        sartrim.read_code(c)


def test_bit_between_levels_fails():
    c = columns(5)
    c["v(t1)"][:] = 0.5
    with pytest.raises(SpiceError):
        sartrim.read_code(c)


def test_rearm_widths():
    widths = sartrim.rearm_pulses(columns(5, pulses=((490e-6, 510e-6), (552e-6, 572e-6))))
    assert widths == pytest.approx([10.0, 20.0], abs=0.1)
