"""the detector's threshold and the release delay

    V_rise(code, T, S) = N·V_GS(I_t, T) + I_t·R_trim(code, T) + ΔV_ramp(S)
    V_fall(code, T, S) = N·V_GS(I_t, T) + I_t·(R_trim(code, T) − R_h + R_h ∥ R_on,h) − ΔV_ramp,fall(S)
    t_release          = ΔV_ramp(S)/S + C·V_th/I_charge + t_lat     (after the held threshold's crossing)

    V_GS(I, V_S)   = V_0 + (m_0 + m_1·V_S)·ln(I / I_0) + γ·(√(φ + V_S) − √φ)
    I_t(V)         = I_t0·(1 + λ·(V − V_t0))
    R_trim(code)   = R_base + Σ_k (bit_k ? R_k : R_k ∥ R_on,k) + R_h      (bit 1 opens switch k)
    ΔV_ramp(S)     = √(2·Q_c·r_t·S) + S·t_c,   r_t = dV/dI_t at the trip
    I_charge(V)    = I_c0·(1 + κ·(V − V_c0)),   V_th(V) = V_th0 + μ·(V − V_c0)

I_t is the string's current at the decision: the stack's own and its 1:1 comparator copy's, whose
source is the top of the string too, so V_GS is taken against the string current. Each stack device's
source sits on the one below it (body effect). Q_c is the charge the comparator node moves to decide;
r_t turns the supply's slope into the imbalance current that moves it. S is the supply's slope. V_th is
the timer capacitor's voltage at the trip: a PB copy through a resistor of the reference's type, so
C·V_th/I_charge follows R·C and hardly the supply.
"""
import math
from dataclasses import dataclass, fields

from scipy.optimize import brentq

N = 2
I_0 = 200e-9
BITS = (8, 4, 2, 1)
SEGMENTS = ("TRIM3", "TRIM2", "TRIM1", "TRIM0")


class ModelError(Exception):
    pass


@dataclass
class Stack:
    v_0: float
    m_0: float
    m_1: float
    gamma: float
    phi: float


@dataclass
class String:
    r_base: float
    r_trim3: float
    r_trim2: float
    r_trim1: float
    r_trim0: float
    r_h: float
    r_on3: float
    r_on2: float
    r_on1: float
    r_on0: float
    r_onh: float


@dataclass
class Trip:
    i_t0: float
    lam: float
    v_t0: float


@dataclass
class Lag:
    q_rise: float
    t_rise: float
    q_fall: float
    t_fall: float


@dataclass
class Timer:
    c: float
    i_charge0: float
    kappa: float
    v_c0: float
    v_th0: float
    mu: float
    t_lat: float


@dataclass
class Die:
    """one die at one temperature"""
    stack: Stack
    string: String
    trip: Trip
    lag: Lag = None
    timer: Timer = None


def v_gs(i, v_s, st):
    if not i > 0:
        raise ModelError(f"V_GS asked at I = {i}")
    return (st.v_0 + (st.m_0 + st.m_1 * v_s) * math.log(i / I_0)
            + st.gamma * (math.sqrt(st.phi + v_s) - math.sqrt(st.phi)))


def parallel(a, b):
    return a * b / (a + b)


def r_trim(code, s, hyst=True):
    if not 0 <= code <= 15 or int(code) != code:
        raise ModelError(f"code {code} is outside 0 to 15")
    segments = (s.r_trim3, s.r_trim2, s.r_trim1, s.r_trim0)
    switches = (s.r_on3, s.r_on2, s.r_on1, s.r_on0)
    r = s.r_base
    for bit, r_k, r_on in zip(BITS, segments, switches):
        r += r_k if code & bit else parallel(r_k, r_on)
    return r + (s.r_h if hyst else parallel(s.r_h, s.r_onh))


def v_top(i, r, st):
    """N stacked diodes over the string: each device's source is the drain of the one below"""
    v = i * r
    for _ in range(N):
        v += v_gs(i, v, st)
    return v


def i_t(v, tr):
    return tr.i_t0 * (1 + tr.lam * (v - tr.v_t0))


def v_held(code, d, hyst=True):
    """the supply at which the stack passes I_t: the decision of a held supply"""
    r = r_trim(code, d.string, hyst)
    f = lambda v: v_top(i_t(v, d.trip), r, d.stack) - v
    try:
        return brentq(f, 0.3, 3.5, xtol=1e-7)
    except ValueError as error:
        raise ModelError(f"no threshold for code {code}: {error}") from None


def r_t(code, d, hyst=True):
    """incremental resistance of stack and string at the trip, dV/dI_t"""
    r = r_trim(code, d.string, hyst)
    i = i_t(v_held(code, d, hyst), d.trip)
    h = 1e-3 * i
    return (v_top(i + h, r, d.stack) - v_top(i - h, r, d.stack)) / (2 * h)


def ramp_term(slope, q, t, r):
    if slope < 0:
        raise ModelError(f"slope {slope} is negative")
    return math.sqrt(2 * q * r * slope) + slope * t


def v_rise(code, d, slope):
    """rising threshold on a supply rising at slope (V/s); 0 for a held supply"""
    return v_held(code, d) + ramp_term(slope, d.lag.q_rise, d.lag.t_rise, r_t(code, d))


def v_fall(code, d, slope):
    return v_held(code, d, hyst=False) - ramp_term(slope, d.lag.q_fall, d.lag.t_fall, r_t(code, d, False))


def i_charge(v, tm):
    return tm.i_charge0 * (1 + tm.kappa * (v - tm.v_c0))


def v_th(v, tm):
    return tm.v_th0 + tm.mu * (v - tm.v_c0)


def t_timer(v, tm):
    return tm.c * v_th(v, tm) / i_charge(v, tm) + tm.t_lat


def release(code, d, slope, v_end):
    """a ramp from 0 to v_end at slope: (release voltage, delay after the held threshold's crossing)"""
    held = v_held(code, d)
    decide = v_rise(code, d, slope)
    if decide >= v_end:
        raise ModelError(f"code {code}: threshold {decide:.4f} V is not reached by a ramp to {v_end} V")
    t_decide = (decide - held) / slope
    delay = t_decide + t_timer(decide, d.timer)
    v_release = min(v_end, slope * (held / slope + delay))
    return v_release, delay


def search(d, level, bits=4):
    """the production search on the model: keep a bit while the held threshold is at or below level"""
    code = 0
    for bit in reversed(range(bits)):
        guess = code | 1 << bit
        if v_held(guess, d) <= level:
            code = guess
    return code


def flat(d):
    """the DC parameters of a die as one list, in a fixed order (for the mismatch spreads)"""
    return [getattr(part, f.name) for part in (d.stack, d.string, d.trip) for f in fields(part)]


def from_flat(values, like):
    values = list(values)
    parts = []
    for part in (like.stack, like.string, like.trip):
        n = len(fields(part))
        parts.append(type(part)(*values[:n]))
        values = values[n:]
    if values:
        raise ModelError(f"{len(values)} values left over")
    return Die(*parts, lag=like.lag, timer=like.timer)
