"""The datasheet's curves, each from a signoff sim run made here (schematic blocks, extracted por_vstack):
the trim transfer curve, the trimmed threshold against temperature and the release delay against ramp
time, at tt, ss_cold and ff_hot. Writes doc/trim_transfer.png, doc/vrise_temp.png, doc/delay_ramp.png
and doc/curves.md (the figures behind them, with the runs that made them)."""
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from andonreset.spice import figures  # noqa: E402

CONFIG = "signoff/andonreset.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPS = (0, 27, 70)
RAMPS = ("1u", "10u", "100u", "1m", "10m")
CODE_LINE = re.compile(r"^code (\d+): vrise ([0-9.]+) V$")


MISSES = []


def sim(bench, corner, at=None):
    # a missed row is recorded with the curves; a run that gave no value stops the script
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    if at:
        command += ["--at", at]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    lines = done.stdout.decode(errors="replace").splitlines()
    missed = [line.strip() for line in lines if line.startswith("row ") and ", missed" in line]
    broken = [line.strip() for line in lines if line.startswith("row ") and "not measured" in line]
    if broken or (done.returncode != 0 and not missed):
        sys.exit(f"{' '.join(command)} exited {done.returncode}:\n" + "\n".join((broken or lines)[-20:]))
    MISSES.extend(f"`{' '.join(command)}`: {line}" for line in missed)
    return " ".join(command)


def log(bench, folder, name):
    path = f"build/signoff/andonreset.sim.{bench}/spec/{bench}/{folder}/{name}"
    if not os.path.isfile(path):
        sys.exit(f"no {path}")
    with open(path) as f:
        return f.read().splitlines()


def value(text):
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def folder(bench, corner, param, wanted):
    # signoff names a run folder CORNER_PARAM_VALUE, the value as it formats it
    root = f"build/signoff/andonreset.sim.{bench}/spec/{bench}"
    prefix = f"{corner}_{param}_"
    found = []
    for name in os.listdir(root):
        if not name.startswith(prefix):
            continue
        try:
            got = value(name[len(prefix):])
        except ValueError:
            continue  # a row's run with more parameters than this one
        if abs(got - value(wanted)) <= 1e-9 * max(1.0, abs(value(wanted))):
            found.append(name)
    if len(found) != 1:
        sys.exit(f"{root}: {len(found)} run folders for {corner} {param} = {wanted}")
    return found[0]


def run_figures(bench, folder):
    found = figures(log(bench, folder, "command.log"))
    if not found:
        sys.exit(f"{bench} {folder}: no figures")
    return found


def transfer():
    curves, runs = {}, []
    for corner in CORNERS:
        runs.append(sim("trimstep", corner))
        levels = {}
        for line in log("trimstep", corner, "post.log"):
            match = CODE_LINE.match(line.strip())
            if match:
                levels[int(match.group(1))] = float(match.group(2))
        if sorted(levels) != list(range(16)):
            sys.exit(f"trimstep {corner}: codes {sorted(levels)}, not 0 to 15")
        curves[corner] = [levels[code] for code in range(16)]
    return curves, runs


def temperature():
    curves, codes, runs = {}, {}, []
    for corner in CORNERS:
        runs.append(sim("trim", corner, "temp=" + ",".join(str(t) for t in TEMPS)))
        values = [run_figures("trim", folder("trim", corner, "temp", str(t))) for t in TEMPS]
        curves[corner] = [v["vrise_v"] for v in values]
        codes[corner] = int(values[0]["code"])
    return curves, codes, runs


def delays():
    curves, runs = {}, []
    for corner in CORNERS:
        runs.append(sim("powerup", corner, "tramp=" + ",".join(RAMPS)))
        curves[corner] = [run_figures("powerup", folder("powerup", corner, "tramp", r))["delay_us"] for r in RAMPS]
    return curves, runs


def seconds(text):
    return float(text[:-1]) * {"u": 1e-6, "m": 1e-3}[text[-1]]


def main():
    os.makedirs("doc", exist_ok=True)
    trans, trans_runs = transfer()
    temp, codes, temp_runs = temperature()
    delay, delay_runs = delays()

    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        ax.plot(range(16), trans[corner], "o-", ms=3, label=corner)
    ax.axhline(1.475, color="k", lw=0.8, ls=":", label="trim target 1.475 V")
    ax.set_xlabel("TRIM code")
    ax.set_ylabel("rising threshold, 1 ms ramp (V)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/trim_transfer.png", dpi=90)

    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        ax.plot(TEMPS, temp[corner], "o-", label=f"{corner}, code {codes[corner]}")
    for level in (1.35, 1.60):
        ax.axhline(level, color="r", lw=0.8, ls="--")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("trimmed rising threshold (V)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/vrise_temp.png", dpi=90)

    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    ramp_s = [seconds(r) for r in RAMPS]
    for corner in CORNERS:
        ax.semilogx(ramp_s, delay[corner], "o-", label=corner)
    for level in (20, 200):
        ax.axhline(level, color="r", lw=0.8, ls="--")
    ax.set_xlabel("VDD ramp time, 0 to corner VDD (s)")
    ax.set_ylabel("release delay after V_rise (us)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/delay_ramp.png", dpi=90)

    lines = ["# Datasheet curves", "",
             "Generated by `tools/plots.py` (`make plots`) from the signoff sim runs listed below: schematic",
             "blocks with the extracted por_vstack, no mismatch. Do not edit by hand.", "",
             "## Trim transfer (bench trimstep, 1 ms ramp, corner temperature)", "",
             "| code | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    lines += [f"| {code} | " + " | ".join(f"{trans[c][code]:.4f}" for c in CORNERS) + " |" for code in range(16)]
    lines += ["", "## Trimmed threshold against temperature (bench trim, code searched at 27 C)", "",
              "| corner | code | " + " | ".join(f"{t} C" for t in TEMPS) + " |", "|---|---|" + "---|" * len(TEMPS)]
    lines += [f"| {c} | {codes[c]} | " + " | ".join(f"{v:.4f}" for v in temp[c]) + " |" for c in CORNERS]
    lines += ["", "## Release delay against ramp time (bench powerup, us)", "",
              "| corner | " + " | ".join(RAMPS) + " |", "|---|" + "---|" * len(RAMPS)]
    lines += [f"| {c} | " + " | ".join(f"{v:.1f}" for v in delay[c]) + " |" for c in CORNERS]
    lines += ["", "## Rows missed in these runs", ""]
    lines += [f"- {line}" for line in MISSES] or ["- none"]
    lines += ["", "## Runs", ""] + [f"- `{run}`" for run in trans_runs + temp_runs + delay_runs]
    with open("doc/curves.md", "w") as f:
        f.write("\n".join(lines) + "\n")
    print("wrote doc/trim_transfer.png doc/vrise_temp.png doc/delay_ramp.png doc/curves.md")


if __name__ == "__main__":
    main()
