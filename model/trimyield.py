# trim yield from the model: 1000 dies a corner drawn from a fixed-seed mismatch run of the blocks: doc/yield.md
# python3 -m model.trimyield [--jobs 2] [--samples 30] [--dies 1000]
import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
import time

import numpy as np

from andonreset.bench import SEARCH_TEMP, SEARCH_VDD
from model import parameters, runs
from model import threshold as th

OUT = "build/yield"
DOC = "doc/yield.md"
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPS = (0, 27, 70)
SLOPE = 1.98e3
SEED = 20240601
WINDOW = (1.35, 1.60)
TIGHT = (1.45, 1.55)
HYST = (60e-3, 200e-3)
MACRO_SAMPLES = 20
MACRO_OUT = os.path.join(OUT, "trim_mc")


def sample_header(folder, seed):
    # the mismatch switch on and a fixed seed, as signoff writes a sample's header
    with open(os.path.join(folder, "header.spice")) as f:
        text = f.read()
    text, n = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)
    text, m = re.subn(r"(?m)^\.option seed=\S+\s*$", f".option seed={seed}", text)
    if n != 1 or m != 1:
        raise th.ModelError(f"{folder}/header.spice: mismatch switch or seed not found")
    return text


def extract(job):
    """one die's parameters at 0, 27 and 70 C; sample 0 is the nominal die, with its ramp terms"""
    name, folder, sample, reuse = job
    started = time.time()
    work = os.path.join(runs.ROOT, OUT, name, f"sample_{sample}")
    record = os.path.join(work, "dies.json")
    if reuse and os.path.isfile(record):
        return job, parameters.load(record), None, 0.0
    os.makedirs(work, exist_ok=True)
    header = None
    if sample:
        header = os.path.join(work, "header.spice")
        with open(header, "w") as f:
            f.write(sample_header(folder, sample))
    corner = runs.corner(name, folder, work, header=header)
    dies = {}
    try:
        for temp in TEMPS:
            die, _ = parameters.extract(corner, temp, lag=not sample, timer=False)
            dies[temp] = parameters.to_dict(die)
    except Exception as error:
        return job, None, f"{type(error).__name__}: {error}".replace("\n", " ").replace("|", "/"), time.time() - started
    parameters.save(record, {str(t): d for t, d in dies.items()})
    return job, {str(t): d for t, d in dies.items()}, None, time.time() - started


def die_at(data):
    return parameters.from_dict(data)


def offset_only(sample, nominal):
    """a sample's V_GS as the nominal curve moved by one offset, its I_t at the nominal reference supply:
    the parameters that mismatch moves, each with a meaning of its own"""
    st, ref = sample.stack, nominal.stack
    grid = [(i, v) for i in np.linspace(0.7, 1.4, 8) * nominal.trip.i_t0 for v in np.linspace(0.1, 1.3, 13)]
    moved = [th.v_gs(i, v, st) - th.v_gs(i, v, ref) for i, v in grid]
    offset = float(np.mean(moved))
    spread = float(np.max(np.abs(np.array(moved) - offset)))
    v = nominal.trip.v_t0
    trip = th.Trip(i_t0=th.i_t(v, sample.trip), lam=sample.trip.lam, v_t0=v)
    stack = th.Stack(v_0=ref.v_0 + offset, m_0=ref.m_0, m_1=ref.m_1, gamma=ref.gamma, phi=ref.phi)
    return th.Die(stack, sample.string, trip, lag=nominal.lag), spread


MOVED = ("v_0", "r_base", "r_trim3", "r_trim2", "r_trim1", "r_trim0", "r_h", "r_on3", "r_on2", "r_on1", "r_on0",
         "r_onh", "i_t0", "lam")


def moved(d):
    return [getattr(part, name) for name in MOVED for part in (d.stack, d.string, d.trip) if hasattr(part, name)]


def with_moved(values, like):
    values = dict(zip(MOVED, values))
    st = th.Stack(**{**vars(like.stack), "v_0": values["v_0"]})
    s = th.String(**{k: values[k] for k in vars(like.string)})
    tr = th.Trip(i_t0=values["i_t0"], lam=values["lam"], v_t0=like.trip.v_t0)
    return th.Die(st, s, tr, lag=like.lag)


def thresholds(dies, lags):
    """per die: the code searched at 27 C, then V_rise and V_fall on 1 ms ramps at each temperature"""
    code = th.search(dies[SEARCH_TEMP], SEARCH_VDD)
    rise, hyst = {}, {}
    for temp in TEMPS:
        d = dies[temp]
        d.lag = lags[temp]
        rise[temp] = th.v_rise(code, d, SLOPE)
        hyst[temp] = rise[temp] - th.v_fall(code, d, SLOPE)
    return code, rise, hyst


def draw(nominal, samples, count, seed):
    """dies drawn about the nominal parameters with the mismatch samples' covariance, all temperatures at once"""
    vectors = np.array([np.concatenate([moved(s[t]) for t in TEMPS]) for s in samples])
    centre = np.concatenate([moved(nominal[t]) for t in TEMPS])
    # relative moves: ohms and nanoamps in one covariance would drown the currents in rounding
    scale = np.abs(centre)
    cov = np.cov(vectors / scale, rowvar=False)
    rng = np.random.default_rng(seed)
    drawn = centre * (1 + rng.multivariate_normal(np.zeros(len(centre)), cov, size=count, method="eigh"))
    width = len(MOVED)
    return [{t: with_moved(row[k * width:(k + 1) * width], nominal[t]) for k, t in enumerate(TEMPS)} for row in drawn]


def summary(results):
    codes = np.array([r[0] for r in results])
    rise = np.array([[r[1][t] for t in TEMPS] for r in results])
    hyst = np.array([[r[2][t] for t in TEMPS] for r in results])
    inside = np.all((rise >= WINDOW[0]) & (rise <= WINDOW[1]), axis=1)
    tight = np.all((rise >= TIGHT[0]) & (rise <= TIGHT[1]), axis=1)
    hyst_ok = np.all((hyst >= HYST[0]) & (hyst <= HYST[1]), axis=1)
    return {"n": len(results), "codes": codes, "rise": rise, "hyst": hyst, "inside": inside.mean(),
            "tight": tight.mean(), "hyst_ok": hyst_ok.mean(), "both": (inside & hyst_ok).mean()}


def corner_result(name, nominal_data, sample_data, count):
    nominal = {t: die_at(nominal_data[str(t)]) for t in TEMPS}
    lags = {t: nominal[t].lag for t in TEMPS}
    samples = [{t: die_at(s[str(t)]) for t in TEMPS} for s in sample_data]
    sampled = summary([thresholds(s, lags) for s in samples])
    projected, spreads = [], []
    for s in samples:
        dies = {}
        for t in TEMPS:
            dies[t], spread = offset_only(s[t], nominal[t])
            spreads.append(spread)
        projected.append(dies)
    as_moved = summary([thresholds(p, lags) for p in projected])
    drawn_dies = draw(nominal, projected, count, SEED + CORNERS.index(name))
    drawn = []
    refused = 0
    for dies in drawn_dies:
        try:
            drawn.append(thresholds(dies, lags))
        except (th.ModelError, ValueError):
            refused += 1
    if refused:
        raise th.ModelError(f"{name}: {refused} drawn dies have no threshold")
    return {"nominal": thresholds(nominal, lags), "samples": sampled, "projected": as_moved,
            "drawn": summary(drawn), "offset_spread_mv": 1e3 * max(spreads)}


def macro_samples(workers, count):
    """the project's trim bench on the whole macro with mismatch at tt: code and V_rise of each sample"""
    line = ["signoff", "sim", "-j", str(workers), "--samples", str(count), "--out", MACRO_OUT, runs.CONFIG, "trim",
            "--corner", "tt"]
    subprocess.run(line, cwd=runs.ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    out = {}
    for k in range(1, count + 1):
        out[k] = {}
        for temp in TEMPS:
            folder = os.path.join(runs.ROOT, MACRO_OUT, "spec", "trim", f"tt_temp_{temp}_sample_{k}")
            try:
                with open(os.path.join(folder, "header.spice")) as f:
                    header = f.read()
                with open(os.path.join(folder, "command.log")) as f:
                    text = f.read()
            except OSError as error:
                raise th.ModelError(f"transistor sample {k} at {temp} C: {error}") from None
            if not re.search(rf"(?m)^\.option seed={k}\s*$", header):
                raise th.ModelError(f"{folder}: not seed {k}")
            found = {name: re.search(rf"(?m)^{name} = (\S+)$", text) for name in ("code", "vrise_v")}
            if not all(found.values()):
                raise th.ModelError(f"{folder}: no code or vrise_v")
            out[k]["code"] = int(float(found["code"].group(1)))
            out[k][temp] = float(found["vrise_v"].group(1))
    return " ".join(line), out


def beside_macro(nominal_data, sample_data, macro):
    """the model's samples of the same seeds, die by die"""
    nominal = {t: die_at(nominal_data[str(t)]) for t in TEMPS}
    lags = {t: nominal[t].lag for t in TEMPS}
    rows = []
    for k, m in macro.items():
        code, rise, _ = thresholds({t: die_at(sample_data[k - 1][str(t)]) for t in TEMPS}, lags)
        rows.append((k, m["code"], code, [(m[t], rise[t]) for t in TEMPS]))
    return rows


def fmt_range(a):
    return f"{a.min():.4f} to {a.max():.4f}"


def write_doc(args, results, failures, seconds, commit, bench_lines, compare=None):
    lines = [
        "# Trim yield from the model",
        "",
        f"Written by `make yield` (`python3 -m model.trimyield`, model/trimyield.py) on {datetime.date.today()}, "
        f"tree at {commit}; it took {seconds / 60:.1f} minutes.",
        "",
        f"Each corner's model parameters (model/threshold.py) come from the block simulations of the model bench "
        f"at 0, 27 and 70 C, on the extracted por_vstack, with the header and cells that `signoff sim` wrote for "
        f"the bench at that corner. The spreads come from a mismatch run of the same blocks: {args.samples} samples, "
        f"each the corner's header with the kit's mismatch switch on (MC_MM_SWITCH = 1) and `.option seed` = 1 to "
        f"{args.samples}, as signoff writes a sample's header. Every block deck instantiates por_bmref and por_vstack "
        f"first, so one seed is one die in all of them and at all three temperatures. {args.dies} dies a corner "
        f"are drawn (numpy, seed {SEED} plus the corner's index) from a normal distribution about the nominal "
        f"parameters with the samples' covariance, all temperatures in one vector. Each die is trimmed by the "
        f"production search on the model (VDD held at {SEARCH_VDD} V, 27 C: a bit is kept when the held threshold "
        f"is at or below it), then its rising and falling thresholds on 1 ms ramps (0 to 1.98 V) are taken at "
        f"0, 27 and 70 C, with the nominal ramp term at each temperature. A die counts inside a window only if its "
        f"threshold is inside at all three temperatures.",
        "",
        "| corner | dies | inside 1.35 to 1.60 V | inside 1.45 to 1.55 V | hysteresis 60 to 200 mV | codes | "
        "V_rise at 0 C (V) | at 27 C (V) | at 70 C (V) | hysteresis (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name in CORNERS:
        if name not in results:
            lines.append(f"| {name} | failed: {failures.get(name, 'not run')} | | | | | | | | |")
            continue
        for label, s in (("drawn", results[name]["drawn"]), (f"the {args.samples} samples", results[name]["samples"]),
                         (f"the {args.samples} samples, V_GS as an offset", results[name]["projected"])):
            lines.append(
                f"| {name}, {label} | {s['n']} | {100 * s['inside']:.1f} % | {100 * s['tight']:.1f} % | "
                f"{100 * s['hyst_ok']:.1f} % | {s['codes'].min()} to {s['codes'].max()} | "
                + " | ".join(fmt_range(s["rise"][:, k]) for k in range(len(TEMPS)))
                + f" | {1e3 * s['hyst'].min():.1f} to {1e3 * s['hyst'].max():.1f} |")
    lines += ["", "Nominal die (no mismatch) and the spread of the drawn dies, mean ± σ:", "",
              "| corner | nominal code | nominal V_rise at 0 / 27 / 70 C (V) | drawn V_rise at 0 / 27 / 70 C (V) "
              "| samples' V_rise at 27 C (V) |", "|---|---|---|---|---|"]
    for name in CORNERS:
        if name not in results:
            continue
        r = results[name]
        code, rise, _ = r["nominal"]
        d, s = r["drawn"], r["samples"]
        lines.append(f"| {name} | {code} | " + " / ".join(f"{rise[t]:.4f}" for t in TEMPS) + " | "
                     + " / ".join(f"{d['rise'][:, k].mean():.4f} ± {1e3 * d['rise'][:, k].std():.1f} mV"
                                  for k in range(len(TEMPS)))
                     + f" | {s['rise'][:, 1].mean():.4f} ± {1e3 * s['rise'][:, 1].std():.1f} mV |")
    lines += ["", "Each sample's V_GS curve is carried into the draw as the nominal curve moved by one offset, "
              "and its I_t at the nominal reference supply; the offset leaves each sample's curve within "
              + ", ".join(f"{results[n]['offset_spread_mv']:.2f} mV ({n})" for n in CORNERS if n in results)
              + " over 0.7 to 1.4 times I_t and 0.1 to 1.3 V of source. The rows 'V_GS as an offset' are the samples "
              "themselves in that form, beside their own fits.", "", "The runs:", ""]
    lines += [f"- {line}" for line in bench_lines]
    for name, error in failures.items():
        lines.append(f"- {name}: failed: {error}")
    if compare:
        line, rows = compare
        worst = max(abs(a - b) for _, _, _, pairs in rows for a, b in pairs)
        same = sum(1 for _, a, b, _ in rows if a == b)
        lines += ["", "## The model beside the transistors' own mismatch samples", "",
                  f"The project's trim bench with mismatch at tt (`{line}`: the production search on the whole "
                  f"macro, then 1 ms ramps at 0, 27 and 70 C) draws its sample k with `.option seed` = k too, and "
                  f"its decks place por_bmref and por_vstack first, so its sample k is the model's sample k. The "
                  f"same code in {same} of {len(rows)} samples; the model's rising threshold within "
                  f"{1e3 * worst:.1f} mV of the transistors' at every temperature.", "",
                  "| sample | code, transistors | code, model | V_rise at 0 C, transistors / model (V) | at 27 C | at 70 C |",
                  "|---|---|---|---|---|---|"]
        for k, a, b, pairs in rows:
            lines.append(f"| {k} | {a} | {b} | " + " | ".join(f"{x:.4f} / {y:.4f}" for x, y in pairs) + " |")
    with open(os.path.join(runs.ROOT, DOC), "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--dies", type=int, default=1000)
    parser.add_argument("--reuse", action="store_true", help="read the samples' parameters of an earlier run")
    args = parser.parse_args(argv)
    started = time.time()
    workers = max(1, min(args.jobs, 2))
    failures, benches, bench_lines = {}, {}, []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(runs.bench, name, os.path.join(OUT, name, "bench")) for name in CORNERS}
        for name, future in futures.items():
            try:
                folder, record, _, line = future.result()
                benches[name] = folder
                bench_lines.append(f"{name}: `{line}` (model against the macro: vrise_err_mv = "
                                   f"{record_error(record):.2f}), then our block decks on its header and cells")
            except Exception as error:
                failures[name] = f"model bench: {error}"
    jobs = [(name, benches[name], k, args.reuse) for name in benches for k in range(args.samples + 1)]
    extracted = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        for (name, _, k, _), dies, error, secs in pool.map(extract, jobs):
            if error:
                failures[name] = f"sample {k}: {error}"
            else:
                extracted[name, k] = dies
            print(f"{name} sample {k}: {'failed: ' + error if error else 'done'} in {secs:.0f} s", flush=True)
    results = {}
    for name in benches:
        if name in failures:
            continue
        try:
            results[name] = corner_result(name, extracted[name, 0],
                                          [extracted[name, k] for k in range(1, args.samples + 1)], args.dies)
        except th.ModelError as error:
            failures[name] = str(error)
    compare = None
    if "tt" in results and args.samples >= MACRO_SAMPLES:
        try:
            line, macro = macro_samples(workers, MACRO_SAMPLES)
            compare = line, beside_macro(extracted["tt", 0], [extracted["tt", k] for k in range(1, args.samples + 1)],
                                         macro)
        except (OSError, th.ModelError) as error:
            failures["tt transistors"] = str(error)
    commit = runs.tree()
    write_doc(args, results, failures, time.time() - started, commit, bench_lines, compare)
    for name, r in results.items():
        d = r["drawn"]
        print(f"{name}: {100 * d['inside']:.1f} % inside {WINDOW}, {100 * d['tight']:.1f} % inside {TIGHT}")
    print(f"wrote {DOC}")
    return 1 if failures else 0


def record_error(record):
    die = parameters.from_dict(record["die"])
    return max(abs(th.v_rise(int(code), die, SLOPE) - v) * 1e3 for code, v in record["macro"].items())


if __name__ == "__main__":
    sys.exit(main())
