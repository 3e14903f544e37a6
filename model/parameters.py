# a corner's model parameters from its block simulations, and their record
import json
import math
from dataclasses import asdict

from model import blocks, fit
from model import threshold as th

CAL_CODES = (3, 12)
BENCH_SLOPES = (660.0, 1980.0, 6600.0)
TIMER_LEVELS = (1.4, 1.6)


def header(corner, temp):
    return corner.header if temp == corner.temp else corner.header_at(temp)


def extract(corner, temp, slopes=BENCH_SLOPES, lag=True, timer=True):
    """the die at temp: stack and string, the comparator's decisions at the calibration codes,
    then the ramp term and the timer; returns the die and what the fits left"""
    path = header(corner, temp)
    raw_stack = blocks.stack(corner, path)
    cases = [(code, hyst) for hyst in (True, False) for code in CAL_CODES]
    raw_trips = blocks.trips(corner, path, cases)
    die, vgs_residual = fit.die(raw_stack, raw_trips, [(code, True) for code in CAL_CODES])
    notes = {"vgs_fit_mv": 1e3 * vgs_residual,
             "held": {f"{code} {'rise' if hyst else 'fall'}": raw_trips[code, hyst]["v"] for code, hyst in cases}}
    if lag:
        held = {case: raw_trips[case]["v"] for case in cases}
        ramps = {code: blocks.lag(corner, path, code, held[code, True], held[code, False], slopes)
                 for code in CAL_CODES}
        die.lag, residuals = fit.lag(die, held, ramps)
        notes["lag_fit_mv"] = [1e3 * r for r in residuals]
    if timer:
        die.timer = fit.timer(blocks.timer(corner, path, TIMER_LEVELS))
    return die, notes


def to_dict(die):
    return {name: (asdict(part) if part is not None else None)
            for name, part in (("stack", die.stack), ("string", die.string), ("trip", die.trip),
                               ("lag", die.lag), ("timer", die.timer))}


def _numbers(part, name):
    if not isinstance(part, dict):
        raise th.ModelError(f"{name} is not a table of parameters")
    for key, value in part.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise th.ModelError(f"{name}.{key} is {value!r}, not a finite number")
    return part


def from_dict(data):
    if not isinstance(data, dict):
        raise th.ModelError("not a parameter set")
    for name in ("stack", "string", "trip", "lag", "timer"):
        if data.get(name) is not None:
            _numbers(data[name], name)
    try:
        return th.Die(th.Stack(**data["stack"]), th.String(**data["string"]), th.Trip(**data["trip"]),
                      lag=th.Lag(**data["lag"]) if data.get("lag") else None,
                      timer=th.Timer(**data["timer"]) if data.get("timer") else None)
    except (KeyError, TypeError) as error:
        raise th.ModelError(f"not a parameter set: {error}") from None


def save(path, record):
    with open(path, "w") as f:
        json.dump(record, f, indent=1, sort_keys=True)


def load(path):
    with open(path) as f:
        return json.load(f)
