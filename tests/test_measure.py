import math

import numpy as np
import pytest

from andonreset.measure import (MeasureError, average, count_edges, det_early, dips, first_crossing, hold_end,
                                hold_min_pct, iq_ua, powerup, release_time, stall, threshold)

US = 1e-6
STEP = 0.1 * US
VRISE = 1.5


def pwl(t, *points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def gate(t, *edges):
    # 0/1 gate, 0.1 us edges, starting low; edges are the switch times
    points = [(0.0, 0.0)]
    level = 0.0
    for e in edges:
        points += [(e, level), (e + STEP, 1.0 - level)]
        level = 1.0 - level
    points.append((t[-1], level))
    return pwl(t, *points)


def ramp(tramp, stop):
    t = np.arange(0, stop, STEP)
    start = 10 * US
    vdd = pwl(t, (0, 0), (start, 0), (start + tramp, 1.8), (stop, 1.8))
    cross = start + tramp * VRISE / 1.8
    return t, vdd, cross


def test_first_crossing_triangle():
    t = np.arange(11.0)
    v = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    assert first_crossing(t, v, 2.5, rising=True) == pytest.approx(2.5)
    assert first_crossing(t, v, 2.5, rising=False) == pytest.approx(7.5)
    assert first_crossing(t, v, 0.5, rising=False, start=3) == pytest.approx(9.5)
    with pytest.raises(MeasureError):
        first_crossing(t, v, 2.5, rising=True, start=3)
    with pytest.raises(MeasureError):
        first_crossing(t, v, 6.0, rising=True)


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, 1, 3], [0, 1, 2, 3]),
    ([0, 2, 1, 3], [0, 1, 2, 3]),
    ([0, 1, 2], [0, math.nan, 2]),
    ([0], [0]),
    ([], []),
])
def test_garbled_arrays_raise(t, v):
    with pytest.raises(MeasureError):
        first_crossing(t, v, 0.5, rising=True)


def test_threshold_up_and_down():
    t = np.arange(0, 2e-3, STEP)
    vdd = pwl(t, (0, 0), (1e-3, 1.98), (2e-3, 0))
    up = t < 1e-3
    det = np.where((up & (vdd >= 1.5)) | (~up & (vdd >= 1.4)), vdd, 0.0)
    assert threshold(t, vdd, det, rising=True) == pytest.approx(1.5, abs=1e-3)
    assert threshold(t, vdd, det, rising=False) == pytest.approx(1.4, abs=1e-3)
    with pytest.raises(MeasureError):
        threshold(t, vdd, det, rising=True, start=1e-3)


def test_count_edges_bridges_a_dip():
    t = np.arange(10.0)
    vdd = np.array([1.8, 1.8, 1.8, 0.5, 0.5, 1.8, 1.8, 1.8, 1.8, 1.8])
    sig = np.array([0, 0, 0, 0, 0.5, 1.8, 1.8, 1.8, 1.8, 1.8])
    assert count_edges(t, vdd, sig) == 1
    sig = np.array([0, 1.8, 0, 0, 0.5, 1.8, 0, 1.8, 1.8, 1.8])
    assert count_edges(t, vdd, sig) == 5
    with pytest.raises(MeasureError):
        count_edges(t, vdd * 0.4, sig)


def test_release_time_ignores_low_supply():
    t = np.arange(0, 1e-3, STEP)
    vdd = pwl(t, (0, 0), (1e-3, 1.8))
    t_low, t_high = 1e-3 * 0.6 / 1.8, 1e-3 * 1.7 / 1.8
    rst = vdd * gate(t, 0.0, t_low, t_low + 10 * US, t_high)
    assert release_time(t, vdd, rst, 0.0) == pytest.approx(t_high + STEP / 2, abs=STEP)
    with pytest.raises(MeasureError):
        release_time(t, vdd, rst, t_high + US)


def test_hold_end_and_least_hold():
    t = np.arange(0, 100 * US, STEP)
    vdd = np.full_like(t, 1.8)
    rst = vdd * pwl(t, (0, 1), (50 * US, 1), (60 * US, 0), (t[-1], 0))
    release = release_time(t, vdd, rst, 0.0)
    assert release == pytest.approx(55 * US, abs=1e-10)
    assert hold_end(t, vdd, rst, release) == pytest.approx(51 * US, abs=1e-10)
    with pytest.raises(MeasureError):
        hold_end(t, vdd, vdd * 0.6, release)
    for first, second in [(0.95, 0.92), (0.92, 0.95)]:
        sag = pwl(t, (0, 1), (10 * US, 1), (11 * US, first), (12 * US, 1), (20 * US, 1),
                  (21 * US, second), (22 * US, 1), (t[-1], 1))
        assert hold_min_pct(t, vdd, vdd * sag, 0, 50 * US) == pytest.approx(92.0)
    # a window between two samples is read at its start
    assert hold_min_pct(t, vdd, rst, 50.05 * US, 50.06 * US) == pytest.approx(99.5)
    for start, stop in [(-1 * US, 50 * US), (50 * US, 200 * US), (40 * US, 30 * US)]:
        with pytest.raises(MeasureError):
            hold_min_pct(t, vdd, rst, start, stop)


def test_hold_read_at_the_window_start_between_samples():
    # 50 ns samples; rst/vdd climbs from 60 % to 100 % over 100 ns, and the window opens at 25 ns
    t = np.arange(0, 1 * US, 0.05 * US)
    vdd = np.full_like(t, 1.8)
    rst = vdd * pwl(t, (0, 0.6), (0.1 * US, 1.0), (t[-1], 1.0))
    assert hold_min_pct(t, vdd, rst, 0.025 * US, t[-1]) == pytest.approx(70.0)
    assert hold_min_pct(t, vdd, rst, 0.075 * US, t[-1]) == pytest.approx(90.0)
    # falling to 60 % at 0.1 us: the samples up to the stop are read, not the stop between samples
    fall = rst[::-1]
    assert hold_min_pct(t, vdd, fall, 0, t[-1] - 0.025 * US) == pytest.approx(80.0)
    assert hold_min_pct(t, vdd, fall, 0, t[-1]) == pytest.approx(60.0)


@pytest.mark.parametrize("tramp", [1 * US, 1e-3, 10e-3])
def test_powerup_known_delay(tramp):
    t, vdd, cross = ramp(tramp, tramp + 1.2e-3)
    rst = vdd * (1 - gate(t, cross + 66 * US))
    got = powerup(t, vdd, rst, VRISE)
    assert got["delay_us"] == pytest.approx(66.05, abs=0.06)
    assert got["release"] == pytest.approx(cross + 66.05 * US, abs=0.06 * US)
    assert got["on"] == pytest.approx(10 * US + tramp * 0.9 / 1.8, rel=1e-3)
    assert got["hold_min_pct"] == pytest.approx(100.0)
    assert got["rst_edges"] == 1
    assert got["ok"] == 1


def test_powerup_failures():
    t, vdd, cross = ramp(1e-3, 2.2e-3)
    on = 10 * US + 1e-3 * 0.9 / 1.8
    release = cross + 66 * US
    sag = pwl(t, (0, 1), (on + 100 * US, 1), (on + 101 * US, 0.8), (on + 102 * US, 1), (t[-1], 1))
    got = powerup(t, vdd, vdd * sag * (1 - gate(t, release)), VRISE)
    assert got["hold_min_pct"] == pytest.approx(80.0) and got["ok"] == 0
    got = powerup(t, vdd, vdd * (1 - gate(t, release, release + 5 * US, release + 10 * US)), VRISE)
    assert got["rst_edges"] == 3 and got["ok"] == 0
    assert got["delay_us"] == pytest.approx(66.05, abs=0.06)
    got = powerup(t, vdd, vdd * (1 - gate(t, cross + 10 * US)), VRISE)
    assert got["delay_us"] == pytest.approx(10.05, abs=0.06) and got["ok"] == 0
    got = powerup(t, vdd, vdd * (1 - gate(t, cross + 250 * US)), VRISE)
    assert got["delay_us"] == pytest.approx(250.05, abs=0.06) and got["ok"] == 0
    # rst at 60 % of vdd from 0.85 V on: the hold was lost before 0.9 V
    lost = pwl(t, (0, 1), (on - 28 * US, 1), (on - 27.9 * US, 0.6), (t[-1], 0.6))
    got = powerup(t, vdd, vdd * lost * (1 - gate(t, release)), VRISE)
    assert got["hold_min_pct"] == pytest.approx(60.0) and got["ok"] == 0
    with pytest.raises(MeasureError):
        powerup(t, vdd, vdd, VRISE)
    with pytest.raises(MeasureError):
        powerup(t, vdd, vdd * 0, VRISE)
    with pytest.raises(MeasureError):
        powerup(t, vdd, vdd * (1 - gate(t, release)), 1.9)


DIP1 = 1.3e-3
DIP2 = 1.6e-3


def dip_run(delay1, delay2, assert1=0.6 * US, late2=None):
    t = np.arange(0, 2.0e-3, STEP)
    points = [(0, 0), (10 * US, 0), (1.01e-3, 1.8)]
    for start, low in [(DIP1, 1.0), (DIP2, 0.5)]:
        points += [(start, 1.8), (start + US, low), (start + 61 * US, low), (start + 62 * US, 1.8)]
    vdd = pwl(t, *points, (t[-1], 1.8))
    cross1 = DIP1 + 61 * US + US * (VRISE - 1.0) / 0.8
    cross2 = DIP2 + 61 * US + US * (VRISE - 0.5) / 1.3
    back2 = DIP2 + 61 * US + US * 0.4 / 1.3
    edges = [10 * US + 1e-3 * VRISE / 1.8 + 66 * US]
    if assert1 is not None:
        edges += [DIP1 + assert1, cross1 + delay1]
    edges += [DIP2 + 0.6 * US]
    if late2 is not None:
        edges += [DIP2 + 30 * US, back2 + late2]
    edges += [cross2 + delay2]
    return t, vdd, vdd * (1 - gate(t, *edges))


@pytest.mark.parametrize("delay1, delay2", [(80 * US, 120 * US), (120 * US, 80 * US)])
def test_dips_known_delays(delay1, delay2):
    got = dips(*dip_run(delay1, delay2), VRISE, DIP1, DIP2)
    assert got["reasserts"] == 2
    assert got["rst_edges"] == 5
    assert got["delay_1v0_us"] == pytest.approx(delay1 / US + 0.05, abs=0.06)
    assert got["delay_0v5_us"] == pytest.approx(delay2 / US + 0.05, abs=0.06)


def test_dip1_late_or_missing():
    got = dips(*dip_run(80 * US, 80 * US, assert1=20 * US), VRISE, DIP1, DIP2)
    assert got["reasserts"] == 1
    run = dip_run(80 * US, 80 * US, assert1=None)
    with pytest.raises(MeasureError):
        dips(*run, VRISE, DIP1, DIP2)
    got = dips(*run, VRISE, DIP1, DIP2, missing_release="fail")
    assert got["reasserts"] == 1 and got["delay_1v0_us"] == math.inf
    assert got["delay_0v5_us"] == pytest.approx(80.05, abs=0.06)
    with pytest.raises(ValueError):
        dips(*run, VRISE, DIP1, DIP2, missing_release="skip")


def test_dip2_late_or_missing():
    t, vdd, rst = dip_run(80 * US, 80 * US, late2=5 * US)
    got = dips(t, vdd, rst, VRISE, DIP1, DIP2)
    assert got["reasserts"] == 1
    rst = np.where(t > DIP2 + 30 * US, 0.0, rst)
    with pytest.raises(MeasureError):
        dips(t, vdd, rst, VRISE, DIP1, DIP2)
    got = dips(t, vdd, rst, VRISE, DIP1, DIP2, missing_release="fail")
    assert got["reasserts"] == 1 and got["delay_0v5_us"] == math.inf


def test_dips_outside_data_raise():
    run = dip_run(80 * US, 80 * US)
    with pytest.raises(MeasureError):
        dips(*run, VRISE, DIP1, DIP1 + 30 * US)
    with pytest.raises(MeasureError):
        dips(*run, VRISE, DIP1, 1.99e-3)


def test_iq_average():
    t = np.linspace(0, 1e-3, 11)
    assert iq_ua(t, np.full_like(t, 0.5e-6), 0, 1e-3) == pytest.approx(0.5)
    i = t * 1e-3
    assert iq_ua(t, i, 0.25e-3, 0.75e-3) == pytest.approx(0.5)
    assert iq_ua(t, i, 0, 0.5e-3) == pytest.approx(0.25)
    for t0, t1 in [(0.5e-3, 0.5e-3), (0.6e-3, 0.5e-3), (-1e-6, 0.5e-3), (0.5e-3, 1.1e-3)]:
        with pytest.raises(MeasureError):
            iq_ua(t, i, t0, t1)
    with pytest.raises(MeasureError):
        iq_ua(t, -i, 0, 1e-3)


def test_det_early_counts_rising_only():
    t = np.arange(0, 1e-3, STEP)
    vdd = pwl(t, (0, 0), (1e-3, 1.8))
    at = [1e-3 * v / 1.8 for v in (1.30, 1.37, 1.39, 1.50)]
    edges = [e for a in at for e in (a, a + 5 * US)]
    det = vdd * gate(t, *edges)
    assert det_early(t, vdd, det, 1.40) == 2
    assert det_early(t, vdd, det, 1.40, margin=0.0) == 3
    assert det_early(t, vdd, det, 1.20) == 0


def test_det_early_ignores_levels_below_0v9():
    t = np.arange(0, 1e-3, STEP)
    vdd = pwl(t, (0, 0), (1e-3, 1.8))
    at = [1e-3 * v / 1.8 for v in (0.40, 0.95, 1.50)]
    det = vdd * gate(t, *[e for a in at for e in (a, a + 5 * US)])
    assert det_early(t, vdd, det, 1.40) == 1
    assert det_early(t, vdd, det, 0.97, margin=0.0) == 1


def test_average_keeps_its_sign():
    t = np.arange(0, 1e-3, STEP)
    i = np.where(t < 0.5e-3, -2e-12, -4e-12)
    assert average(t, i, 0.4e-3, 0.6e-3) == pytest.approx(-3e-12, rel=1e-3)
    assert average(t, -i, 0.6e-3, 0.8e-3) == pytest.approx(4e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        average(t, i, 0.6e-3, 2e-3)


def stall_run(level=1.45, tramp=10 * US, hold=300 * US):
    t = np.arange(0, tramp + hold, STEP)
    vdd = pwl(t, (0, 0), (tramp, level), (t[-1], level))
    return t, vdd


def test_stall_held():
    t, vdd = stall_run()
    got = stall(t, vdd, vdd, 0 * vdd)
    assert got == {"hold_min_pct": pytest.approx(100.0), "rst_edges": 0, "det_edges": 0}


def test_stall_release_and_det():
    t, vdd = stall_run()
    rst = vdd * (1 - gate(t, 110 * US))
    det = vdd * gate(t, 105 * US)
    got = stall(t, vdd, rst, det)
    assert got["hold_min_pct"] == pytest.approx(0.0)
    assert got["rst_edges"] == 1 and got["det_edges"] == 1
    # a DET pulse counts both its edges, a sag of RST counts by its depth
    det = vdd * gate(t, 105 * US, 110 * US)
    sag = pwl(t, (0, 1), (200 * US, 1), (201 * US, 0.85), (202 * US, 1), (t[-1], 1))
    got = stall(t, vdd, vdd * sag, det)
    assert got["hold_min_pct"] == pytest.approx(85.0)
    assert got["rst_edges"] == 0 and got["det_edges"] == 2


def test_stall_counts_from_start_and_0v9():
    # an edge before the window does not count; one after it does
    t = np.arange(0, 400 * US, STEP)
    vdd = pwl(t, (0, 1.8), (100 * US, 1.8), (101 * US, 0.5), (161 * US, 0.5), (162 * US, 1.45), (t[-1], 1.45))
    rst = vdd * (1 - gate(t, 50 * US, 130 * US))
    got = stall(t, vdd, rst, 0 * vdd, start=161 * US)
    assert got["rst_edges"] == 0 and got["hold_min_pct"] == pytest.approx(100.0)
    # without the start, the fall at 50 us and the change of level across the dip both count
    got = stall(t, vdd, rst, 0 * vdd)
    assert got["rst_edges"] == 2
    rst = vdd * (1 - gate(t, 50 * US, 130 * US, 300 * US))
    got = stall(t, vdd, rst, 0 * vdd, start=161 * US)
    assert got["rst_edges"] == 1 and got["hold_min_pct"] == pytest.approx(0.0)


def test_stall_garbled_or_short_raise():
    t, vdd = stall_run()
    with pytest.raises(MeasureError):
        stall(t, vdd, vdd[:-1], vdd)
    with pytest.raises(MeasureError):
        stall(t, vdd * 0.4, vdd, vdd)
    with pytest.raises(MeasureError):
        stall(t, vdd, vdd, vdd, start=t[-1])
    bad = vdd.copy()
    bad[5] = math.nan
    with pytest.raises(MeasureError):
        stall(t, vdd, bad, vdd)
