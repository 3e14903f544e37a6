import os
import sys

import numpy as np

from andonreset import measure
from andonreset.spice import SpiceError, read_wrdata


def vrise(path):
    data = read_wrdata(path, ["v(vdd)", "v(det)"])
    t, vdd, det = data["time"], data["v(vdd)"], data["v(det)"]
    start = measure.first_crossing(t, vdd, measure.VDD_MIN, rising=True)
    return measure.threshold(t, vdd, det, rising=True, start=start)


def thresholds(folder, codes):
    return {code: vrise(os.path.join(folder, f"code_{code}.txt")) for code in codes}


def steps_mv(levels):
    # adjacent codes, in code order; a fall shows as a negative step
    codes = sorted(levels)
    if codes != list(range(codes[0], codes[0] + len(codes))) or len(codes) < 2:
        raise SpiceError(f"codes {codes} are not a run of adjacent codes")
    return 1e3 * np.diff([levels[code] for code in codes])


def main(argv=sys.argv[1:]):
    if argv not in (["step"], ["reach"]):
        raise SystemExit("usage: python3 -m andonreset.codes step|reach")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SpiceError("SIGNOFF_DIR is not set")
    if argv == ["step"]:
        levels = thresholds(folder, range(16))
        steps = steps_mv(levels)
        for code, level in levels.items():
            print(f"code {code}: vrise {level:.4f} V")
        print(f"step_max_mv = {steps.max():.6g}")
        print(f"step_min_mv = {steps.min():.6g}")
    else:
        levels = thresholds(folder, (0, 15))
        print(f"vrise_lowest_v = {levels[0]:.6g}")
        print(f"vrise_highest_v = {levels[15]:.6g}")
        # the untrimmed threshold: the middle of the trim range
        print(f"vrise_mid_v = {(levels[0] + levels[15]) / 2:.6g}")


if __name__ == "__main__":
    sys.exit(main())
