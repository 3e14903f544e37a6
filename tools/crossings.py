# each block's shortest bench at the corner crossings, through signoff sim: writes doc/crossings.md
# python3 tools/crossings.py [--jobs 2] [--only CROSSING,...]
import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/crossings.toml"
OUT = "build/crossings"
DOC = "doc/crossings.md"

# block, bench, its parameters, figures shown, rows judged
CASES = [
    ("reference", "startup", {"tramp": "1u"}, ["late_us", "unit_na"], ["ref_startup"]),
    ("reference", "tb_bmref", {}, ["unit_na", "total_na", "startup_na", "running_v", "refok_rise_v",
                                   "refok_rise_pct", "kick_us", "refok_bad_us", "refok_early_us"], []),
    ("detector", "trim", {"temp": "27"}, ["code", "code_rearm100", "sequence_ok", "vrise_v", "hyst_mv"],
     ["vrise_trimmed", "vrise_trimmed_tight", "hysteresis", "rearm_code", "rearm_sequence"]),
    ("detector", "trimstep", {}, ["step_max_mv", "step_min_mv"], ["trim_step"]),
    ("settle", "stall", {}, ["code", "vrise_v", "vfall_v", "hold_min_pct", "det_edges", "dip_hold_min_pct",
                             "dip_det_edges"], ["stall_hold", "stall_det", "stall_dip_hold", "stall_dip_det"]),
    ("timer", "tb_timer", {}, ["delay_us", "cap_at_release_v", "discharge_ns", "rst_fall_ns", "rst_rise_ns",
                               "follow_min_pct", "hyst_pct_vdd", "itimer_na"], []),
    ("timer", "tb_rearm", {"vdip": "0.5"}, ["cap_end_stuck_v", "cap_end_follow_v", "hold_stuck_pct",
                                            "hold_follow_pct", "release_stuck_us", "release_follow_us"], []),
    ("chain", "powerup", {"tramp": "1m"}, ["code", "vrise_v", "hold_min_pct", "rst_edges", "delay_us", "iq_ua",
                                           "det_early"],
     ["por_hold", "por_once", "por_delay", "function", "det_early"]),
    ("chain", "powerup", {"tramp": "10m"}, ["code", "vrise_v", "hold_min_pct", "rst_edges", "delay_us",
                                            "det_early"],
     ["por_hold", "por_once", "por_delay", "det_early"]),
    ("chain", "dips", {"trec": "1u"}, ["code", "vrise_v", "reasserts", "rst_edges", "delay_1v0_us",
                                       "delay_0v5_us", "cap_0v5_v", "lo_0v5_v", "det_early"],
     ["dip_reassert", "dip_once", "dip_delay_1v0", "dip_delay_0v5", "det_early_dips"]),
    ("chain", "dips", {"trec": "10m"}, ["code", "vrise_v", "reasserts", "rst_edges", "delay_1v0_us",
                                        "delay_0v5_us", "det_early"],
     ["dip_reassert", "dip_once", "dip_delay_1v0", "dip_delay_0v5", "det_early_dips"]),
]

# slowest first, so that two workers end together
ORDER = {("dips", "10m"): 0, ("powerup", "10m"): 1, ("trimstep", ""): 2, ("dips", "1u"): 3, ("powerup", "1m"): 4}

# benches with rows at a set supply
PIN_VDD = ("powerup", "dips")

ROW = re.compile(r"^row (\w+), (.+?): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def corners(path=CONFIG):
    with open(os.path.join(ROOT, path), "rb") as f:
        config = tomllib.load(f)
    found = config.get("corner", [])
    if not found:
        raise SystemExit(f"{path} defines no corner")
    return found


def case_label(bench, params):
    return " ".join([bench] + [f"{k}={v}" for k, v in params.items()])


def case_folder(corner, bench, params):
    return os.path.join(OUT, corner, "_".join([bench] + [f"{k}_{v}" for k, v in params.items()]))


def command(corner, bench, params):
    # the supply pinned where rows set another, so they add no runs here
    at = {"vdd": f"{corner['vdd']:g}"} if bench in PIN_VDD else {}
    at.update(params)
    line = ["signoff", "sim", "-j", "1", "--samples", "0", "--out", case_folder(corner["name"], bench, params),
            CONFIG, bench, "--corner", corner["name"]]
    for key, value in at.items():
        line += ["--at", f"{key}={value}"]
    return line


def parse(text, bench, corner):
    figures, rows, errors = {}, {}, []
    head = f"{bench} {corner}"
    runs = 0
    for line in text.splitlines():
        line = line.rstrip()
        match = ROW.match(line)
        if match:
            name, status, rest = match.groups()
            rows[name] = (status, rest)
            continue
        if line.startswith(head + " ") or line.startswith(head + ":"):
            runs += 1
            body = line.split(": ", 1)[1] if ": " in line else ""
            tokens = [token.strip() for token in body.split(", ")] if body else []
            pairs = [FIGURE.match(token) for token in tokens]
            if tokens and all(pairs):
                for pair in pairs:
                    figures[pair.group(1)] = pair.group(2)
            else:
                errors.append(body or line)
    if runs == 0:
        errors.append("no run of the bench was reported")
    elif runs > 1:
        errors.append(f"{runs} runs reported where one was asked for")
    return figures, rows, errors


def judge(case, figures, rows, errors, returncode):
    _, bench, _, shown, judged = case
    failures = []
    if errors:
        failures.append("crash")
    missing = [name for name in shown if name not in figures]
    if missing and not errors:
        failures.append("no figure: " + ", ".join(missing))
    for name in judged:
        if name not in rows:
            failures.append(f"no row: {name}")
        elif not rows[name][0].startswith("met"):
            failures.append(f"{rows[name][0].split(' on ')[0]}: {name}")
    if returncode != 0 and not failures:
        # a row left out here (tied to named corners) may be what failed
        other_missed = [name for name, (status, _) in rows.items() if not status.startswith("met")]
        if not other_missed:
            failures.append(f"signoff sim exited {returncode}")
    return failures


def run_case(corner, case):
    block, bench, params, _, _ = case
    line = command(corner, bench, params)
    started = time.monotonic()
    done = subprocess.run(line, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    text = done.stdout.decode(errors="replace")
    folder = os.path.join(ROOT, OUT, "logs")
    os.makedirs(folder, exist_ok=True)
    name = f"{corner['name']}_{case_label(bench, params).replace(' ', '_').replace('=', '_')}.log"
    with open(os.path.join(folder, name), "w") as f:
        f.write(" ".join(line) + "\n" + text)
    figures, rows, errors = parse(text, bench, corner["name"])
    return {"corner": corner["name"], "case": case, "figures": figures, "rows": rows, "errors": errors,
            "failures": judge(case, figures, rows, errors, done.returncode), "seconds": seconds,
            "returncode": done.returncode, "command": " ".join(line)}


def cell(text):
    return str(text).replace("|", "/").replace("\n", " ")


def short(text, length=160):
    text = cell(text)
    return text if len(text) <= length else text[:length - 3] + "..."


def row_text(name, rows, corner):
    if name not in rows:
        return f"{name}: no row"
    status, rest = rows[name]
    value = rest.split(f" at {corner}")[0]
    return f"{name} {status.split(' on ')[0]}: {value}"


def describe(corner):
    parts = [corner["process"], f"{corner['temp']:g} C", f"{corner['vdd']:g} V"]
    parts.append(f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}")
    return ", ".join(parts)


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "xschem", "spice", "benches", "andonreset",
                                "signoff"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def write_doc(results, found, wall, jobs, path=DOC):
    by_key = {(r["corner"], id(r["case"])): r for r in results}
    names = [c["name"] for c in found]
    lines = [
        "# Corner crossings",
        "",
        f"Generated by `tools/crossings.py` (`make crossings`) from `{CONFIG}`; do not edit by hand.",
        "",
        "Each block's shortest bench, run once at each crossing with `signoff sim`, outside CI: por_vstack "
        "from its extracted layout, the other leaves from their schematic netlists (`build/xschem`). signoff judges the specification's rows at the crossing; the block "
        "benches have no rows and give figures only. A crash, a missing figure and a missed row are written "
        "as such. Rows that the specification ties to named corners (iq, iq_fast_hot, function_typ and the "
        "project's supply-crossing rows) are not judged here.",
        "",
        f"Run of {datetime.date.today().isoformat()}, circuits at commit {revision()}, source: extracted core, "
        f"other leaves schematic. "
        f"{len(results)} runs, {jobs} at a time, {wall / 60:.1f} minutes for the whole target.",
        "",
        "| crossing | process, temperature, supply, passives |",
        "|---|---|",
    ]
    lines += [f"| {c['name']} | {describe(c)} |" for c in found]
    lines += ["", "## Summary", "",
              "| block | bench | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for case in CASES:
        block, bench, params, _, _ = case
        marks = []
        for name in names:
            r = by_key.get((name, id(case)))
            marks.append("not run" if r is None else ("ok" if not r["failures"] else
                                                      cell("; ".join(r["failures"]))))
        lines.append(f"| {block} | {case_label(bench, params)} | " + " | ".join(marks) + " |")
    failed = [r for r in results if r["failures"]]
    lines += ["", f"{len(results) - len(failed)} of {len(results)} runs are ok; {len(failed)} fail or miss a row."]

    block = None
    for case in CASES:
        name_block, bench, params, shown, judged = case
        if name_block != block:
            block = name_block
            lines += ["", f"## {block.capitalize()}"]
        lines += ["", f"### {case_label(bench, params)}", ""]
        head = ["crossing"] + shown + (["rows"] if judged else []) + ["result", "run s"]
        lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        for name in names:
            r = by_key.get((name, id(case)))
            if r is None:
                lines.append(f"| {name} | " + " | ".join(["not run"] * (len(head) - 1)) + " |")
                continue
            values = [r["figures"].get(figure, "no figure" if not r["errors"] else "-") for figure in shown]
            rows = ["<br>".join(cell(row_text(row, r["rows"], name)) for row in judged)] if judged else []
            if r["errors"]:
                result = "crash: " + short("; ".join(r["errors"]))
            else:
                result = "ok" if not r["failures"] else cell("; ".join(r["failures"]))
            lines.append(f"| {name} | " + " | ".join(values + rows + [result, f"{r['seconds']:.0f}"]) + " |")
    lines += ["", "Each run's command and all that it printed: `build/crossings/logs/`; its decks and logs: "
              "`build/crossings/CROSSING/`.", ""]
    with open(os.path.join(ROOT, path), "w") as f:
        f.write("\n".join(lines))


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(description="the corner crossings, written to " + DOC)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", help="crossings, with commas between them")
    args = parser.parse_args(argv)
    found = corners()
    if args.only:
        wanted = args.only.split(",")
        unknown = set(wanted) - {c["name"] for c in found}
        if unknown:
            raise SystemExit(f"no crossing {', '.join(sorted(unknown))} in {CONFIG}")
        found = [c for c in found if c["name"] in wanted]
    jobs = [(c, case) for case in CASES for c in found]
    jobs.sort(key=lambda job: ORDER.get((job[1][1], job[1][2].get("tramp", job[1][2].get("trec", ""))), 9))
    started = time.monotonic()
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        for r in pool.map(lambda job: run_case(*job), jobs):
            mark = "ok" if not r["failures"] else "; ".join(r["failures"])
            print(f"{r['corner']} {case_label(r['case'][1], r['case'][2])}: {mark} ({r['seconds']:.0f} s)",
                  flush=True)
            results.append(r)
    wall = time.monotonic() - started
    write_doc(results, found, wall, min(args.jobs, 2))
    failed = sum(1 for r in results if r["failures"])
    print(f"{len(results)} runs in {wall / 60:.1f} minutes, {failed} fail or miss a row; written {DOC}")
    # the table records failures: the target itself fails only if it could not run
    return 0


if __name__ == "__main__":
    sys.exit(main())
