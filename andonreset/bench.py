import os
import re

import numpy as np

from andonreset import measure
from andonreset.search import sar
from andonreset.spice import Session, SpiceError, _number

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "andonreset.spice")

SEARCH_VDD = 1.475
SEARCH_TEMP = 27
RAMP_TOP = 1.98
RAMP_TIME = 1e-3

# tester: VDD up to 1.475 V and held; per trial TRIM set, REARM pulsed, DET read 40 us after REARM falls
SEARCH_RAMP = 200e-6
SEARCH_SETTLE = 300e-6
TRIM_TO_REARM = 1e-6
REARM_WIDTH = 10e-6
READ_WAIT = 40e-6
TRIAL_GAP = 1e-6
SEARCH_STEP = 0.2e-6
EDGE = 100e-9

BITS = ("TRIM3", "TRIM2", "TRIM1", "TRIM0")


class Corner:
    def __init__(self, environ=os.environ):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                   "SIGNOFF_TEMP") if not environ.get(key)]
        if missing:
            raise SpiceError("not set: " + " ".join(missing))
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.folder = environ["SIGNOFF_DIR"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.environ = environ
        for path in (self.header, self.netlist, TOP):
            if not os.path.isfile(path):
                raise SpiceError(f"no file {path}")
        os.makedirs(self.folder, exist_ok=True)

    def param(self, name, default):
        return self.environ.get("SIGNOFF_" + name.upper(), default)

    def header_at(self, temp):
        with open(self.header) as f:
            text = f.read()
        text, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
        if count == 0:
            raise SpiceError(f"{self.header} sets no .temp")
        path = os.path.join(self.folder, f"header_{temp:g}C.spice")
        with open(path, "w") as f:
            f.write(text)
        return path


def seconds(text):
    scale = {"u": 1e-6, "m": 1e-3, "n": 1e-9}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    if not _number(text):
        raise SpiceError(f"{text!r} is not a time")
    return float(text)


def bits(code):
    # TRIM3 first
    return [(code >> (3 - k)) & 1 for k in range(4)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def top_with_ammeters():
    # a copy of the top level with a 0 V source in each block's VDD, for the current shares
    with open(TOP) as f:
        lines = f.read().splitlines()
    out, blocks = [], []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) > 2 and fields[1] == "VDD":
            name = fields[0][1:].lower()
            blocks.append(name)
            fields[1] = f"VDD_{name}"
            out.append(" ".join(fields))
            out.append(f"Vshare_{name} VDD VDD_{name} 0")
        else:
            out.append(line)
    if not blocks:
        raise SpiceError(f"{TOP} has no block on VDD")
    return "\n".join(out) + "\n", blocks


def deck(corner, header, supply, code=None, rearm=None, save=("v(VDD)", "v(DET)"), shares=False):
    lines = ["* andonreset macro bench", f".include {header}", f".include {corner.netlist}"]
    blocks = []
    if shares:
        text, blocks = top_with_ammeters()
        lines.append(f".include {write(corner, 'andonreset_shares.spice', text)}")
    else:
        lines.append(f".include {TOP}")
    lines += [
        f"Vsupply supply 0 {pwl(supply)}",
        "Rsupply supply VDD 1",
        "Cdecouple VDD 0 100n",
        "Vpin VDD VDDM 0",
        "Xmacro VDDM 0 TRIM3 TRIM2 TRIM1 TRIM0 REARM DET RST andonreset",
        "Crst RST 0 1p",
        "Cdet DET 0 50f",
    ]

    # fuse ties: 1 kohm to the pin's VDD for a 1, to VSS for a 0
    for name, bit in zip(BITS, bits(code or 0)):
        key = name.lower()
        lines.append(f".param {key}={bit}")
        lines.append(f"R{key}_high {name} VDD {{1k + (1 - {key}) * 1e12}}")
        lines.append(f"R{key}_low {name} 0 {{1k + {key} * 1e12}}")
    if rearm is None:
        lines.append("Rrearm REARM 0 1k")
    else:
        lines.append(f"Vrearm rearm_drive 0 {pwl(rearm)}")
        lines.append("Rrearm REARM rearm_drive 1k")
    saves = list(save) + [f"i(v.xmacro.vshare_{name})" for name in blocks]
    lines.append(".save " + " ".join(saves))
    lines.append(".end")
    return "\n".join(lines) + "\n", blocks


def write(corner, name, text):
    path = os.path.join(corner.folder, name)
    with open(path, "w") as f:
        f.write(text)
    return path


def tran(session, stop, step):
    session.run(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}")
    t = session.vector("time")
    if t[-1] < stop * 0.999:
        raise SpiceError(f"transient stopped at {t[-1]} before {stop}")
    return t


def set_ties(session, code):
    # the fuse ties of a held supply: 1 kohm to VDD for a 1, to VSS for a 0
    for name, bit in zip(BITS, bits(code)):
        key = name.lower()
        session.command(f"alter r{key}_high = {1e3 + (1 - bit) * 1e12:g}")
        session.command(f"alter r{key}_low = {1e3 + bit * 1e12:g}")


def trial_times(widths, start):
    # (set, rise, fall, read) of each trial, back to back
    slots = []
    t = start
    for width in widths:
        if not width > 0:
            raise SpiceError(f"REARM width {width} is not positive")
        rise = t + TRIM_TO_REARM
        fall = rise + width
        read = fall + READ_WAIT
        slots.append((t, rise, fall, read))
        t = read + TRIAL_GAP
    return slots


def rearm_wave(slots, level):
    points = [(0, 0)]
    for _, rise, fall, _ in slots:
        points += [(rise, 0), (rise + EDGE, level), (fall, level), (fall + EDGE, 0)]
    return points


class HeldSupply:
    """the tester's sequence on one loaded deck: VDD held at 1.475 V, TRIM changed between trials"""

    def __init__(self, session, corner, widths):
        self.slots = trial_times(widths, SEARCH_RAMP + SEARCH_SETTLE)
        self.stop = self.slots[-1][3] + TRIAL_GAP
        supply = [(0, 0), (SEARCH_RAMP, SEARCH_VDD), (self.stop, SEARCH_VDD)]
        text, _ = deck(corner, corner.header_at(SEARCH_TEMP), supply, code=0,
                       rearm=rearm_wave(self.slots, SEARCH_VDD))
        session.load(write(corner, "search.sp", text))
        self.session = session
        self.widths = list(widths)
        self.trials = []
        self.running = False

    def _run_to(self, time):
        session = self.session
        session.command("delete all")
        session.command(f"stop when time > {time:.9g}")
        if self.running:
            session.command("resume")
        else:
            session.command("destroy all")
            session.command(f"tran {SEARCH_STEP:g} {self.stop:.9g} 0 {SEARCH_STEP:g}")
            self.running = True
        reached = session.vector("time")[-1]
        if reached < time:
            raise SpiceError(f"held-supply run paused at {reached}, before {time}")

    def trial(self, code):
        if len(self.trials) == len(self.slots):
            raise SpiceError(f"all {len(self.slots)} trial slots are used")
        if not 0 <= code <= 15:
            raise SpiceError(f"code {code} is outside 0 to 15")
        start, _, _, read = self.slots[len(self.trials)]
        self._run_to(start)
        set_ties(self.session, code)
        self._run_to(read)
        vdd, det = self.session.vector("vdd")[-1], self.session.vector("det")[-1]
        above = bool(det > vdd / 2)
        self.trials.append((code, self.widths[len(self.trials)], above))
        return above

    def finish(self):
        self.session.command("delete all")
        self.session.command("resume")
        if self.session.vector("time")[-1] < self.stop * 0.999:
            raise SpiceError("held-supply run did not reach its end")


def search(session, corner, extra=()):
    # the production search: one ramp to 1.475 V at 27 C, four trials with a 10 us REARM
    held = HeldSupply(session, corner, [REARM_WIDTH] * 4 + list(extra))
    return sar(held.trial), held


def threshold_run(session, corner, code):
    # 0 to 1.98 V in 1 ms and back, at the corner's own temperature
    supply = [(0, 0), (RAMP_TIME, RAMP_TOP), (RAMP_TIME + 50e-6, RAMP_TOP), (2 * RAMP_TIME + 50e-6, 0)]
    text, _ = deck(corner, corner.header, supply, code=code)
    session.load(write(corner, "threshold.sp", text))
    t = tran(session, 2 * RAMP_TIME + 50e-6, 0.5e-6)
    vdd, det = session.vector("vdd"), session.vector("det")
    start = measure.first_crossing(t, vdd, measure.VDD_MIN, rising=True)
    vrise = measure.threshold(t, vdd, det, rising=True, start=start)
    vfall = measure.threshold(t, vdd, det, rising=False, start=RAMP_TIME)
    return vrise, vfall


def trimmed(corner):
    session = Session()
    code, held = search(session, corner)
    held.finish()
    vrise, vfall = threshold_run(session, corner, code)
    return session, code, held.trials, vrise, vfall


def keep_wave(corner, name, columns):
    # the run's waveforms beside its deck, for the plots of make sim
    names = list(columns)
    data = np.column_stack([np.asarray(columns[key], dtype=float) for key in names])
    path = os.path.join(corner.folder, f"wave_{name}.txt")
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.6e")
    return path


def show(name, value):
    if not np.isfinite(value):
        raise SpiceError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)
