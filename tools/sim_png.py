"""Power-up and dip waveforms of make sim, from the runs it just made, as one PNG."""
import glob
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUNS = "build/signoff/andonreset.sim.{bench}/spec/{bench}/{folder}/wave_{bench}.txt"
FOLDERS = {"powerup": "tt_tramp_1m", "dips": "tt"}


def load(bench):
    paths = glob.glob(RUNS.format(bench=bench, folder=FOLDERS[bench]))
    if len(paths) != 1:
        sys.exit(f"expected one waveform of bench {bench}, found {len(paths)}: {paths}")
    with open(paths[0]) as f:
        names = f.readline().split()
    data = np.loadtxt(paths[0], skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        sys.exit(f"{paths[0]}: not a waveform table")
    return paths[0], {name: data[:, k] for k, name in enumerate(names)}


def main(out):
    fig, axes = plt.subplots(2, 1, figsize=(7, 5.5))
    for ax, bench in zip(axes, ("powerup", "dips")):
        path, w = load(bench)
        t = w["time"] * 1e3
        ax.plot(t, w["vdd"], label="VDD", lw=1.2)
        ax.plot(t, w["rst"], label="RST", lw=1.2)
        ax.plot(t, w["det"], label="DET", lw=1, ls="--")
        ax.set_ylabel("V")
        ax.grid(alpha=0.3)
        ax.legend(loc="center right", fontsize=8)
        ax.set_title(f"make sim: {bench}, tt 27 C (schematic blocks, extracted por_vstack)", fontsize=8)
        print(f"{bench}: {path}")
    axes[-1].set_xlabel("time (ms)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"waveforms of make sim written to {out}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/sim.png")
