import numpy as np
import pytest

from andonreset import collapse
from andonreset.measure import MeasureError

US = 1e-6
VRISE = 1.5


def run(first_share, return_share, release=100 * US, toff=60 * US, vdd_top=1.8):
    # the bench's supply on its own fine grid; RST is a share of VDD until VDD = 0.95 V, then VDD until
    # the release
    points, back, stop = collapse.supply(vdd_top, toff)
    times, levels = zip(*points)
    t = np.union1d(np.asarray(times), np.arange(0, stop, 0.5 * US))
    vdd = np.interp(t, times, levels)
    rst = np.zeros_like(t)
    for start, share in ((0.0, first_share), (back, return_share)):
        end = collapse.COLLAPSE if start == 0.0 else stop
        inside = (t >= start) & (t < end)
        on = start + collapse.EDGE * 0.95 / vdd_top
        cross = start + collapse.EDGE * VRISE / vdd_top
        ratio = np.where(t < on, share, 1.0)
        ratio = np.where(t >= cross + release, 0.0, ratio)
        rst[inside] = (vdd * ratio)[inside]
    return t, vdd, rst, back, stop


def test_supply_edges_and_fine_steps():
    points, back, stop = collapse.supply(1.8, 60 * US)
    times = np.array([p[0] for p in points])
    assert np.all(np.diff(times) > 0)
    assert back == pytest.approx(collapse.COLLAPSE + 61 * US)
    assert stop == pytest.approx(back + collapse.EDGE + collapse.AFTER)
    rising = (times > 0) & (times < collapse.EDGE)
    assert np.max(np.diff(times[rising])) == pytest.approx(collapse.FINE)
    levels = dict(points)
    assert levels[collapse.COLLAPSE] == 1.8 and levels[back] == 0
    assert np.interp(collapse.COLLAPSE + 0.5 * US, times, [p[1] for p in points]) == pytest.approx(0.9)


@pytest.mark.parametrize("first, again", [(0.6, 0.8), (0.8, 0.6)])
def test_phases_read_their_own_ramp(first, again):
    t, vdd, rst, back, stop = run(first, again)
    one = collapse.phase(t, vdd, rst, VRISE, 0.0, collapse.COLLAPSE)
    two = collapse.phase(t, vdd, rst, VRISE, back, stop)
    assert one["at_0v9_pct"] == pytest.approx(100 * first)
    assert one["hold_min_pct"] == pytest.approx(100 * first)
    assert two["at_0v9_pct"] == pytest.approx(100 * again)
    assert two["hold_min_pct"] == pytest.approx(100 * again)
    assert one["delay_us"] == pytest.approx(100, abs=0.5)
    assert two["delay_us"] == pytest.approx(100, abs=0.5)
    assert one["rst_edges"] == 1 and two["rst_edges"] == 1


def test_phase_without_a_release_fails():
    t, vdd, rst, back, stop = run(0.8, 0.8, release=2e-3)
    with pytest.raises(MeasureError):
        collapse.phase(t, vdd, rst, VRISE, back, stop)
    with pytest.raises(MeasureError):
        collapse.phase(t, vdd, rst * np.nan, VRISE, 0.0, collapse.COLLAPSE)
