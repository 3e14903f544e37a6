# model parameters fitted to the block simulations
import numpy as np
from scipy.optimize import least_squares

from model import threshold as th

TAPS = ("n2", "t3", "t2", "t1", "t0", "th")
SEGMENTS = ("r_base", "r_trim3", "r_trim2", "r_trim1", "r_trim0", "r_h")
SWITCHES = ("r_on3", "r_on2", "r_on1", "r_on0", "r_onh")


class FitError(Exception):
    pass


def _segments(case):
    # voltage across each segment, n2 down to VSS
    volts = [case[a] - case[b] for a, b in zip(TAPS, TAPS[1:])] + [case["th"]]
    return dict(zip(SEGMENTS, volts))


def _at(i, x, y):
    if not x[0] <= i <= x[-1]:
        raise FitError(f"{i * 1e9:.1f} nA is outside the stack block's sweep, {x[0] * 1e9:.0f} to {x[-1] * 1e9:.0f} nA")
    return float(np.interp(i, x, y))


def stack(raw):
    """V_GS of both stack devices against the string current and their source voltage"""
    i, v_s, v_gs = [], [], []
    for case in raw.values():
        for lower, upper in (("n2", "n1"), ("n1", "top")):
            i.append(case["i"])
            v_s.append(case[lower])
            v_gs.append(case[upper] - case[lower])
    i, v_s, v_gs = (np.concatenate(x) for x in (i, v_s, v_gs))

    def error(p):
        st = th.Stack(*p)
        return np.array([th.v_gs(a, b, st) for a, b in zip(i, v_s)]) - v_gs

    result = least_squares(error, [0.45, 0.04, 0.0, 0.4, 0.7], bounds=([0, 0, -1, 0, 0.05], [2, 0.2, 1, 3, 3]))
    if not result.success:
        raise FitError(f"V_GS fit: {result.message}")
    return th.Stack(*result.x), float(np.max(np.abs(result.fun)))


def string(raw, i):
    """every segment from the open string, every switch from the closed one, at current i"""
    opened = _segments(raw["open"])
    closed = _segments(raw["closed"])
    r = {name: _at(i, raw["open"]["i"], opened[name] / raw["open"]["i"]) for name in SEGMENTS}
    for name, switch in zip(SEGMENTS[1:], SWITCHES):
        r_par = _at(i, raw["closed"]["i"], closed[name] / raw["closed"]["i"])
        if not 0 < r_par < r[name]:
            raise FitError(f"closed {name} reads {r_par:.4g} ohm against {r[name]:.4g} ohm open")
        r[switch] = 1 / (1 / r_par - 1 / r[name])
    return th.String(**r)


def trip_current(raw_stack, trip):
    """string current at a decision: the base segment's voltage over its resistance there"""
    base = raw_stack["open"]
    r_base = (base["n2"] - base["t3"]) / base["i"]
    i = (trip["n2"] - trip["t3"]) / float(np.mean(r_base))
    for _ in range(3):
        i = (trip["n2"] - trip["t3"]) / _at(i, base["i"], r_base)
    return i


def die(raw_stack, raw_trips, cases):
    """the DC parameters: I_t at two codes' decisions gives I_t0 and its supply slope λ"""
    low, high = cases
    points = [(raw_trips[c]["v"], trip_current(raw_stack, raw_trips[c])) for c in (low, high)]
    (v1, i1), (v2, i2) = points
    v_t0 = (v1 + v2) / 2
    i_t0 = (i1 + i2) / 2
    trip = th.Trip(i_t0=i_t0, lam=(i2 - i1) / (v2 - v1) / i_t0, v_t0=v_t0)
    st, residual = stack(raw_stack)
    return th.Die(st, string(raw_stack, i_t0), trip), residual


def lag(d, held, ramps, limits=(3e-3, 3e-3)):
    """Q_c and t_c of the rising and the falling decision: DET on ramps, each code against its held decision"""
    out, residuals = [], []
    for k, (hyst, sign) in enumerate(((True, 1), (False, -1))):
        points = [(slope, th.r_t(code, d, hyst), sign * (v[k] - held[code, hyst]))
                  for code, runs in ramps.items() for slope, v in runs.items()]
        slope, r, excess = (np.array(x) for x in zip(*points))

        def error(p):
            return np.array([th.ramp_term(s, p[0] * 1e-15, p[1] * 1e-6, x) for s, x in zip(slope, r)]) - excess

        result = least_squares(error, [10, 0.5], bounds=([0, -5], [1e4, 50]))
        if not result.success:
            raise FitError(f"ramp term fit: {result.message}")
        residual = float(np.max(np.abs(result.fun)))
        if residual > limits[k]:
            raise FitError(f"ramp term fit ({'rising' if hyst else 'falling'}) leaves {residual * 1e3:.2f} mV")
        out += [result.x[0] * 1e-15, result.x[1] * 1e-6]
        residuals.append(residual)
    return th.Lag(*out), residuals


def timer(raw):
    """C from the charge and the swing, I_charge and the trip voltage at two supplies, latency after the trip"""
    levels = sorted(raw)
    if len(levels) != 2:
        raise FitError(f"timer needs two supply levels, not {levels}")
    c = [raw[v]["charge"] / (raw[v]["v_trip"] - raw[v]["v_start"]) for v in levels]
    i = [raw[v]["charge"] / raw[v]["t_charge"] for v in levels]
    v_tp = [raw[v]["v_trip"] for v in levels]
    (a, b) = levels
    v_c0 = (a + b) / 2
    i0 = (i[0] + i[1]) / 2
    c_mean = float(np.mean(c))
    lat = [raw[v]["t_release"] - c_mean * v_tp[k] / i[k] for k, v in enumerate(levels)]
    return th.Timer(c=c_mean, i_charge0=i0, kappa=(i[1] - i[0]) / (b - a) / i0, v_c0=v_c0,
                    v_th0=(v_tp[0] + v_tp[1]) / 2, mu=(v_tp[1] - v_tp[0]) / (b - a), t_lat=float(np.mean(lat)))
