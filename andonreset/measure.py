import math

import numpy as np

VDD_MIN = 0.9
HOLD = 0.9
DIP_EDGE = 1e-6
DIP_BOTTOM = 60e-6
DIP_SETTLE = 10e-6


class MeasureError(Exception):
    pass


def _arrays(t, *signals):
    t = np.asarray(t, dtype=float)
    out = [t]
    for s in signals:
        s = np.asarray(s, dtype=float)
        if s.shape != t.shape:
            raise MeasureError(f"signal length {s.shape} differs from time {t.shape}")
        out.append(s)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("need at least 2 samples of 1-d data")
    for a in out:
        if not np.all(np.isfinite(a)):
            raise MeasureError("data holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not increasing")
    return out


def _crossings(t, d, rising):
    # zero crossings of d, linear between samples; d = 0 counts as low
    high = d > 0
    if rising:
        i = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        i = np.nonzero(high[:-1] & ~high[1:])[0]
    return t[i] - d[i] * (t[i + 1] - t[i]) / (d[i + 1] - d[i])


def first_crossing(t, v, level, rising, start=0.0):
    t, v = _arrays(t, v)
    times = _crossings(t, v - level, rising)
    times = times[times >= start]
    if times.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {level} after {start}")
    return float(times[0])


def threshold(t, vdd, det, rising, start=0.0):
    t, vdd, det = _arrays(t, vdd, det)
    tc = first_crossing(t, det - vdd / 2, 0.0, rising, start)
    return float(np.interp(tc, t, vdd))


def count_edges(t, vdd, sig, vmin=VDD_MIN):
    t, vdd, sig = _arrays(t, vdd, sig)
    keep = vdd >= vmin
    if not np.any(keep):
        raise MeasureError(f"vdd never reaches {vmin}")
    high = sig[keep] - vdd[keep] / 2 > 0
    return int(np.count_nonzero(high[1:] != high[:-1]))


def release_time(t, vdd, rst, start, stop=math.inf):
    t, vdd, rst = _arrays(t, vdd, rst)
    times = _crossings(t, rst - vdd / 2, rising=False)
    times = times[(times >= start) & (times < stop)]
    times = times[np.interp(times, t, vdd) >= VDD_MIN]
    if times.size == 0:
        raise MeasureError(f"no release between {start} and {stop}")
    return float(times[0])


# least rst/vdd at the window's start, read between samples, and at the samples up to its stop (a hold's
# stop is where rst leaves 0.9 vdd for the release, so it is not read there)
def hold_min_pct(t, vdd, rst, start, stop):
    t, vdd, rst = _arrays(t, vdd, rst)
    if not t[0] <= start <= stop <= t[-1]:
        raise MeasureError(f"window {start} to {stop} is reversed or outside {t[0]} to {t[-1]}")
    keep = (t > start) & (t <= stop)
    tw = np.concatenate(([start], t[keep]))
    vw, rw = np.interp(tw, t, vdd), np.interp(tw, t, rst)
    if np.any(vw <= 0):
        raise MeasureError("vdd at or below 0 in the hold window")
    return float(np.min(100 * rw / vw))


def hold_end(t, vdd, rst, release):
    t, vdd, rst = _arrays(t, vdd, rst)
    times = _crossings(t, rst - HOLD * vdd, rising=False)
    times = times[times <= release]
    if times.size == 0:
        raise MeasureError(f"rst never at {HOLD} vdd before {release}")
    return float(times[-1])


def _held(t, vdd, rst, start, release):
    # rst >= 0.9 vdd from start until it leaves for the release
    try:
        end = hold_end(t, vdd, rst, release)
    except MeasureError:
        return False
    return end >= start and hold_min_pct(t, vdd, rst, start, end) >= 100 * HOLD


def powerup(t, vdd, rst, vrise):
    t, vdd, rst = _arrays(t, vdd, rst)
    t_on = first_crossing(t, vdd, VDD_MIN, rising=True)
    release = release_time(t, vdd, rst, t_on)
    # a hold lost before 0.9 V leaves the window open to the release
    try:
        end = hold_end(t, vdd, rst, release)
    except MeasureError:
        end = release
    if end <= t_on:
        end = release
    hold = hold_min_pct(t, vdd, rst, t_on, end)
    edges = count_edges(t, vdd, rst)
    delay = (release - first_crossing(t, vdd, vrise, rising=True)) * 1e6
    ok = int(hold >= 100 * HOLD and edges == 1 and 20 <= delay <= 200)
    return {"hold_min_pct": hold, "rst_edges": edges, "delay_us": delay, "ok": ok, "release": release, "on": t_on}


def _dip_min(t, vdd, start):
    keep = (t >= start) & (t <= start + 2 * DIP_EDGE + DIP_BOTTOM)
    if start < t[0] or start + 2 * DIP_EDGE + DIP_BOTTOM > t[-1] or not np.any(keep):
        raise MeasureError(f"dip at {start} is not inside the data")
    return float(t[keep][np.argmin(vdd[keep])])


# a dip with no release raises, or with missing_release="fail" is not re-asserted, delay inf
def dips(t, vdd, rst, vrise, dip1_start, dip2_start, missing_release="raise"):
    if missing_release not in ("raise", "fail"):
        raise ValueError(f"missing_release must be 'raise' or 'fail', not {missing_release!r}")
    t, vdd, rst = _arrays(t, vdd, rst)
    if dip2_start <= dip1_start + 2 * DIP_EDGE + DIP_BOTTOM:
        raise MeasureError("dip 2 starts before dip 1 ends")
    low1 = _dip_min(t, vdd, dip1_start)
    low2 = _dip_min(t, vdd, dip2_start)
    back2 = first_crossing(t, vdd, VDD_MIN, rising=True, start=low2)
    # dip 1: held from 10 us in; dip 2: held from vdd back at 0.9 V
    windows = [(dip1_start + DIP_SETTLE, dip2_start, low1), (back2, math.inf, low2)]
    reasserts = 0
    delays = []
    for n, (start, stop, low) in enumerate(windows, 1):
        try:
            release = release_time(t, vdd, rst, start, stop)
        except MeasureError as error:
            if missing_release == "raise":
                raise MeasureError(f"dip {n}: {error}") from error
            delays.append(math.inf)
            continue
        reasserts += _held(t, vdd, rst, start, release)
        delays.append((release - first_crossing(t, vdd, vrise, rising=True, start=low)) * 1e6)
    return {"reasserts": reasserts, "rst_edges": count_edges(t, vdd, rst),
            "delay_1v0_us": delays[0], "delay_0v5_us": delays[1]}


def average(t, x, t0, t1):
    t, x = _arrays(t, x)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0} to {t1} is empty or outside {t[0]} to {t[-1]}")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    xw = np.interp(tw, t, x)
    return float(np.sum((xw[1:] + xw[:-1]) / 2 * np.diff(tw)) / (t1 - t0))


def iq_ua(t, i_supply, t0, t1):
    mean = average(t, i_supply, t0, t1)
    if mean < 0:
        raise MeasureError(f"supply current {mean} A is negative: check its sign")
    return mean * 1e6


# DET releases below vfall - margin, counted while vdd >= 0.9 V as the edges are
def det_early(t, vdd, det, vfall, margin=0.020):
    t, vdd, det = _arrays(t, vdd, det)
    times = _crossings(t, det - vdd / 2, rising=True)
    level = np.interp(times, t, vdd)
    return int(np.count_nonzero((level < vfall - margin) & (level >= VDD_MIN)))


# a supply that stops short of the threshold: from vdd = 0.9 V to the end of the hold, RST must stay
# asserted and DET must not move
def stall(t, vdd, rst, det, start=0.0):
    t, vdd, rst, det = _arrays(t, vdd, rst, det)
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than 2 samples after {start}")
    t, vdd, rst, det = t[keep], vdd[keep], rst[keep], det[keep]
    t_on = first_crossing(t, vdd, VDD_MIN, rising=True)
    return {"hold_min_pct": hold_min_pct(t, vdd, rst, t_on, t[-1]),
            "rst_edges": count_edges(t, vdd, rst),
            "det_edges": count_edges(t, vdd, det)}
