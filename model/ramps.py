# power-up on 100 ms ramps from the model at three corners, and one on the transistors at tt: doc/ramps.md
# python3 -m model.ramps [--jobs 2]
import argparse
import concurrent.futures
import copy
import datetime
import os
import sys
import time

import numpy as np

from andonreset import measure
from andonreset.bench import SEARCH_TEMP, SEARCH_VDD, deck, search, tran, write
from andonreset.spice import Session
from model import blocks, fit, parameters, runs
from model import threshold as th

OUT = "build/ramps"
DOC = "doc/ramps.md"
CORNERS = ("tt", "ss_cold", "ff_hot")
TRAMP = 100e-3
AFTER = 1.3e-3
STEP = 2e-6


def slow_lag(corner, die, record, slope):
    # the ramp term fitted around the 100 ms ramp's own slope, on the bench's held decisions
    path = parameters.header(corner, corner.temp)
    held = {}
    for code in parameters.CAL_CODES:
        for hyst, word in ((True, "rise"), (False, "fall")):
            held[code, hyst] = record["notes"]["held"][f"{code} {word}"]
    slopes = (slope / 3, slope, 3 * slope)
    ramps = {code: blocks.lag(corner, path, code, held[code, True], held[code, False], slopes)
             for code in parameters.CAL_CODES}
    lag, residuals = fit.lag(die, held, ramps)
    return lag, residuals


def model_corner(name, bench):
    started = time.time()
    folder, record, text, line = bench
    corner = runs.corner(name, folder, os.path.join(runs.ROOT, OUT, name, "model"))
    die = parameters.from_dict(record["die"])
    if corner.temp == SEARCH_TEMP:
        die_27 = die
    else:
        die_27, _ = parameters.extract(corner, SEARCH_TEMP, lag=False, timer=False)
    code = th.search(die_27, SEARCH_VDD)
    slope = corner.vdd / TRAMP
    slow = copy.copy(die)
    slow.lag, residuals = slow_lag(corner, die, record, slope)
    v_release, delay = th.release(code, slow, slope, corner.vdd)
    return {
        "corner": name, "temp": corner.temp, "vdd": corner.vdd, "code": code,
        "vheld": th.v_held(code, die), "vrise_1ms": th.v_rise(code, die, 1.98e3),
        "lag_mv": 1e3 * (th.v_rise(code, slow, slope) - th.v_held(code, die)),
        "v_release": v_release, "delay_us": 1e6 * delay,
        "timer_us": 1e6 * th.t_timer(th.v_rise(code, slow, slope), die.timer),
        "bench": line, "agreement_mv": _figure(text, "vrise_err_mv"), "fit_mv": [1e3 * r for r in residuals],
        "seconds": time.time() - started,
    }


def _figure(text, name):
    for line in text.splitlines():
        for token in line.replace(":", ",").split(","):
            token = token.strip()
            if token.startswith(name + "="):
                return float(token.split("=")[1])
    return None


def transistors(name, bench):
    """the whole macro: production search, then one 100 ms ramp with the found code"""
    started = time.time()
    folder, _, _, line = bench
    corner = runs.corner(name, folder, os.path.join(runs.ROOT, OUT, name, "macro"))
    session = Session()
    try:
        code, held = search(session, corner)
        held.finish()
        stop = TRAMP + AFTER
        supply = [(0, 0), (TRAMP, corner.vdd), (stop, corner.vdd)]
        text, _ = deck(corner, corner.header, supply, code=code, save=("v(VDD)", "v(DET)", "v(RST)"))
        session.load(write(corner, "ramp100m.sp", text))
        t = tran(session, stop, STEP)
        vdd, det, rst = session.vector("vdd"), session.vector("det"), session.vector("rst")
    finally:
        session.close()
    # held-supply decision of the core at that code, and the 1 ms ramp threshold of the macro
    v_held = blocks.trips(corner, corner.header, [(code, True)])[code, True]["v"]
    v_1ms = blocks.transistors(corner, [code])[code]
    t_on = measure.first_crossing(t, vdd, measure.VDD_MIN, rising=True)
    release = measure.release_time(t, vdd, rst, t_on)
    t_held = measure.first_crossing(t, vdd, v_held, rising=True)
    t_det = measure.first_crossing(t, det - vdd / 2, 0.0, rising=True, start=t_on)
    return {
        "corner": name, "temp": corner.temp, "vdd": corner.vdd, "code": code, "vheld": v_held, "vrise_1ms": v_1ms,
        "lag_mv": 1e3 * (float(np.interp(t_det, t, vdd)) - v_held),
        "v_release": float(np.interp(release, t, vdd)), "delay_us": 1e6 * (release - t_held),
        "timer_us": 1e6 * (release - t_det), "edges": measure.count_edges(t, vdd, rst),
        "hold_pct": measure.hold_min_pct(t, vdd, rst, t_on, measure.hold_end(t, vdd, rst, release)),
        "bench": line, "seconds": time.time() - started,
    }


def failure(error):
    return f"{type(error).__name__}: {error}".replace("\n", " ").replace("|", "/")


def bench_run(name):
    try:
        return name, runs.bench(name, os.path.join(OUT, name, "bench")), None
    except Exception as error:
        return name, None, failure(error)


def run(job):
    kind, name, bench = job
    if bench is None:
        return (kind, name), None, "the model bench did not run"
    try:
        return (kind, name), (model_corner(name, bench) if kind == "model" else transistors(name, bench)), None
    except Exception as error:
        return (kind, name), None, failure(error)


def table(results):
    out = ["| corner | source | code | held threshold (V) | 1 ms threshold (V) | decision after the held crossing (mV) "
           "| release voltage (V) | delay after the held crossing (µs) | of which the timer (µs) "
           "| release after the 1 ms threshold's crossing (µs) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for (kind, name), result, error in results:
        source = "model" if kind == "model" else "transistors"
        if error:
            out.append(f"| {name} | {source} | failed: {error} | | | | | | | |")
            continue
        r = result
        out.append(f"| {name} ({r['temp']:g} C, 0 to {r['vdd']:g} V) | {source} | {r['code']} | {r['vheld']:.4f} "
                   f"| {r['vrise_1ms']:.4f} | {r['lag_mv']:.2f} | {r['v_release']:.4f} | {r['delay_us']:.1f} "
                   f"| {r['timer_us']:.1f} | {after_1ms(r):.0f} |")
    return out


def after_1ms(r):
    # negative: released before VDD reaches the threshold that a 1 ms ramp measures
    slope = r["vdd"] / TRAMP
    return r["delay_us"] - 1e6 * (r["vrise_1ms"] - r["vheld"]) / slope


def write_doc(results, seconds, commit):
    lines = [
        "# Power-up on 100 ms ramps",
        "",
        f"Written by `make ramps` (`python3 -m model.ramps`, model/ramps.py) on {datetime.date.today()}, tree at "
        f"{commit}; it took {seconds / 60:.1f} minutes. Failed runs stay in the table.",
        "",
        "Each ramp goes from 0 V to the corner's supply in 100 ms through the bench supply (1 Ω, 100 nF). The code is",
        "the one the production search picks at 27 C with VDD held at 1.475 V: on the model, its search on the",
        "held-supply thresholds; on the transistors, the project's search on the whole macro. The held threshold",
        "is the decision of a held supply: the model's own, and for the transistors the DC decision of",
        "por_bmref and the extracted por_vstack at that code. Delays run from the first time VDD reaches the held",
        "threshold to the release of RST; the decision column is how far above the held threshold DET rose.",
        "The last column counts the delay as the power-up rows of the specification do, from the crossing of the",
        "threshold that a 1 ms ramp measures: negative where RST is released before VDD gets there.",
        "",
        *table(results),
        "",
        "The runs:",
        "",
    ]
    for (kind, name), result, error in results:
        if error:
            lines.append(f"- {kind} at {name}: failed ({error})")
            continue
        if kind == "model":
            lines.append(f"- model at {name}: parameters from `{result['bench']}` (extracted por_vstack, "
                         f"model against the macro within {result['agreement_mv']:.2f} mV on 1 ms ramps), the code searched on "
                         f"block simulations at 27 C, the ramp term fitted on ramps at a third of, at and three times "
                         f"the 100 ms slope (within {max(result['fit_mv']):.2f} mV); {result['seconds']:.0f} s.")
        else:
            lines.append(f"- transistors at {name}: the whole macro on its extracted por_vstack with the header and "
                         f"cells of `{result['bench']}`; production search, then a {TRAMP * 1e3:g} ms ramp run "
                         f"{AFTER * 1e3:g} ms past its end at {STEP * 1e6:g} µs steps; RST edges {result['edges']}, "
                         f"least hold {result['hold_pct']:.1f} %; {result['seconds']:.0f} s.")
    with open(os.path.join(runs.ROOT, DOC), "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    started = time.time()
    workers = max(1, min(args.jobs, 2))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        benches = {name: (bench, error) for name, bench, error in pool.map(bench_run, CORNERS)}
    jobs = [("transistors", "tt", benches["tt"][0])] + [("model", n, benches[n][0]) for n in CORNERS]
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        done = {job: (result, error) for job, result, error in pool.map(run, jobs)}
    for name, (bench, error) in benches.items():
        if error:
            done["model", name] = (None, error)
    results = [(job, *done[job]) for job in [("model", n) for n in CORNERS] + [("transistors", "tt")]]
    commit = runs.tree()
    write_doc(results, time.time() - started, commit)
    for line in table(results):
        print(line)
    print(f"wrote {DOC}")
    return 1 if any(error for _, _, error in results) else 0


if __name__ == "__main__":
    sys.exit(main())
