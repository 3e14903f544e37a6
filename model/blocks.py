# block simulations for the model's parameters, plain ngspice decks run in batch
# every deck places por_bmref, then por_vstack, first: a mismatch seed draws the same devices in each
import os

import numpy as np

from andonreset import measure
from andonreset.bench import BITS, bits, deck, pwl
from andonreset.spice import SpiceError, read_wrdata, run_batch

TAPS = ("n1", "n2", "t3", "t2", "t1", "t0", "th")
STACK_SWEEP = (100e-9, 420e-9, 10e-9)
TRIP_COARSE = (1.10, 1.98, 10e-3)
TRIP_FINE = 8e-3
TRIP_STEP = 0.2e-3
LAG_BEFORE = 0.08
LAG_AFTER = 0.06
LAG_BELOW = 0.03
LAG_MAX_STEP = 5e-6
LAG_STEP = 0.2e-3
TIMER_START = 150e-6
TIMER_RUN = 350e-6
TIMER_STEP = 0.2e-6
RAMP_TOP = 1.98
RAMP_TIME = 1e-3

REFERENCE = "Xref {vdd} 0 {pb} {nb} {refok} por_bmref"
# the last device of the timer's charge copy, whose drain feeds the capacitor
COPY = "@m.xtimer.xmc5.msky130_fd_pr__pfet_01v8_lvt[id]"


def _run(corner, name, text):
    folder = os.path.join(corner.folder, name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as f:
        f.write(text)
    lines = run_batch(path, folder)
    return folder, lines


def _gates(vdd, code, hyst):
    # switch k is open for bit k = 1; the hysteresis switch is open while hyst is in
    lines = [f"Etb{3 - k} tb{3 - k} 0 {vdd} 0 {1 - b}" for k, b in enumerate(bits(code))]
    lines.append(f"Ehb hb 0 {vdd} 0 {0 if hyst else 1}")
    return lines


def stack(corner, header):
    """por_vstack alone, its string current forced: node voltages against the current,
    all switches closed, then all open"""
    start, stop, step = STACK_SWEEP
    probes = " ".join(["v(top)"] + [f"v(xdut.{n})" for n in TAPS])
    text = "\n".join([
        "* por_vstack alone: string current forced, comparator copy in its below state",
        f".include {header}",
        f".include {corner.netlist}",
        "* reference idle, for the draws only",
        "Vref vref 0 {vdd}",
        REFERENCE.format(vdd="vref", pb="pbr", nb="nbr", refok="refok"),
        "Iin 0 top 200n",
        "* PB copies fully on: out held high, the copy saturated as below the trip",
        "Xdut top 0 0 0 0 tb3 tb2 tb1 tb0 hb yb por_vstack",
        "* switch gates at the stack's top, as the bit inverters drive them",
        *[f"Etb{k} tb{k} 0 top 0 1" for k in range(4)],
        "Ehb hb 0 top 0 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Iin {start:g} {stop:g} {step:g}",
        f"wrdata closed.txt {probes}",
        *[f"alter etb{k} gain = 0" for k in range(4)],
        "alter ehb gain = 0",
        f"dc Iin {start:g} {stop:g} {step:g}",
        f"wrdata open.txt {probes}",
        ".endc",
        ".end",
    ]) + "\n"
    folder, _ = _run(corner, f"stack_{_tag(header)}", text)
    names = ["v(top)"] + [f"v(xdut.{n})" for n in TAPS]
    out = {}
    for case in ("closed", "open"):
        data = read_wrdata(os.path.join(folder, f"{case}.txt"), names)
        i = data["i-sweep"] if "i-sweep" in data else None
        if i is None:
            raise SpiceError(f"{folder}/{case}.txt has no current sweep column")
        out[case] = {"i": i, "top": data["v(top)"], **{n: data[f"v(xdut.{n})"] for n in TAPS}}
    return out


def _tag(header):
    return os.path.splitext(os.path.basename(header))[0]


def _trip_deck(corner, header, cases, sweeps):
    lines = [
        "* por_bmref and por_vstack, VDD held and swept: the comparator's decision",
        f".include {header}",
        f".include {corner.netlist}",
        "Vdd vdd 0 1.5",
        REFERENCE.format(vdd="vdd", pb="pb", nb="nb", refok="refok"),
        "Xdut vdd 0 pb nb 0 tb3 tb2 tb1 tb0 hb yb por_vstack",
        *_gates("vdd", 0, True),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for n, ((code, hyst), (lo, hi, step)) in enumerate(zip(cases, sweeps)):
        for k, b in enumerate(bits(code)):
            lines.append(f"alter etb{3 - k} gain = {1 - b}")
        lines.append(f"alter ehb gain = {0 if hyst else 1}")
        lines.append(f"dc Vdd {lo:.6f} {hi:.6f} {step:g}")
        lines.append(f"wrdata case_{n}.txt v(yb) v(refok) v(xdut.n2) v(xdut.t3)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _crossing(path, start=None):
    data = read_wrdata(path, ["v(yb)", "v(refok)", "v(xdut.n2)", "v(xdut.t3)"])
    v = data["v-sweep"] if "v-sweep" in data else None
    if v is None:
        raise SpiceError(f"{path} has no supply sweep column")
    yb = data["v(yb)"]
    try:
        vt = measure.first_crossing(v, yb - v / 2, 0.0, rising=True)
    except measure.MeasureError as error:
        raise SpiceError(f"{path}: the comparator never decides: {error}") from None
    at = {name: float(np.interp(vt, v, data[f"v({name})"])) for name in ("refok", "xdut.n2", "xdut.t3")}
    if at["refok"] < vt / 2:
        raise SpiceError(f"{path}: REFOK is low at the decision ({vt:.4f} V): the reference is not running")
    return vt, at


def trips(corner, header, cases):
    """held-supply decision of each (code, hyst) case: supply, n2 and t3 there"""
    lo, hi, step = TRIP_COARSE
    tag = _tag(header)
    folder, _ = _run(corner, f"trip_coarse_{tag}", _trip_deck(corner, header, cases, [TRIP_COARSE] * len(cases)))
    coarse = [_crossing(os.path.join(folder, f"case_{n}.txt"))[0] for n in range(len(cases))]
    sweeps = [(v - TRIP_FINE, v + TRIP_FINE, TRIP_STEP) for v in coarse]
    folder, _ = _run(corner, f"trip_fine_{tag}", _trip_deck(corner, header, cases, sweeps))
    out = {}
    for n, case in enumerate(cases):
        vt, at = _crossing(os.path.join(folder, f"case_{n}.txt"))
        out[case] = {"v": vt, "n2": at["xdut.n2"], "t3": at["xdut.t3"]}
    return out


def _path_deck(corner, header, code, supply, stop, step):
    """the detection path as in the macro, without the timer: DET against the supply"""
    lines = [
        "* detection path: por_bmref, por_vstack, por_vdet, the decide Schmitt and por_outbuf",
        f".include {header}",
        f".include {corner.netlist}",
        f"Vsupply supply 0 {pwl(supply)}",
        "Rsupply supply VDD 1",
        "Cdecouple VDD 0 100n",
        REFERENCE.format(vdd="VDD", pb="PB", nb="NB", refok="REFOK"),
        "Xstack VDD 0 PB NB REARM tb3 tb2 tb1 tb0 hb yb por_vstack",
        "Xdetect VDD 0 NB REFOK TRIM3 TRIM2 TRIM1 TRIM0 REARM lo yb ab tb3 tb2 tb1 tb0 hb por_vdet",
        "Xdecide VDD 0 ab lo por_schmitt",
        "Xdrive VDD 0 VDD lo RST DET por_outbuf",
        "* wire load between blocks, as at the top",
        *[f"Cw{net} {net} 0 5f" for net in ("PB", "NB", "REFOK", "yb", "tb3", "tb2", "tb1", "tb0", "hb", "ab", "lo")],
        "Crst RST 0 1p",
        "Cdet DET 0 50f",
        "Rrearm REARM 0 1k",
    ]
    for name, bit in zip(BITS, bits(code)):
        lines.append(f"R{name}_tie {name} {'VDD' if bit else '0'} 1k")
    lines += [
        ".save v(VDD) v(DET)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "wrdata path.txt v(vdd) v(det)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lag(corner, header, code, held_rise, held_fall, slopes):
    """DET on slow ramps through both decisions, at each slope (V/s): (rise, fall) thresholds"""
    out = {}
    tag = _tag(header)
    for slope in slopes:
        # below the falling threshold first: an early decision of the start-up is undone there
        v_a = min(held_rise - LAG_BEFORE, held_fall - LAG_BELOW)
        v_b = held_rise + LAG_AFTER
        v_c = held_fall - LAG_AFTER
        t_a = 100e-6
        t_b = t_a + 100e-6
        t_c = t_b + (v_b - v_a) / slope
        t_d = t_c + 20e-6
        t_e = t_d + (v_b - v_c) / slope
        supply = [(0, 0), (t_a, v_a), (t_b, v_a), (t_c, v_b), (t_d, v_b), (t_e, v_c)]
        step = min(LAG_STEP / slope, LAG_MAX_STEP)
        text = _path_deck(corner, header, code, supply, t_e, step)
        folder, _ = _run(corner, f"lag_{tag}_code{code}_{slope:.4g}", text)
        data = read_wrdata(os.path.join(folder, "path.txt"), ["v(vdd)", "v(det)"])
        t, vdd, det = data["time"], data["v(vdd)"], data["v(det)"]
        if np.interp(t_b, t, det) > np.interp(t_b, t, vdd) / 2:
            raise SpiceError(f"lag at {slope:g} V/s: DET is high at {v_a:.4f} V, before the slow ramp")
        try:
            rise = measure.threshold(t, vdd, det, rising=True, start=t_b)
            fall = measure.threshold(t, vdd, det, rising=False, start=t_d)
        except measure.MeasureError as error:
            raise SpiceError(f"lag at {slope:g} V/s: {error}") from None
        out[slope] = (rise, fall)
    return out


def timer(corner, header, levels):
    """por_timer from `lo` falling with VDD held: charge current, capacitance, trip and latency;
    the charge current is read on the last device of the copy, since the supply current also carries
    the threshold branch and the comparator"""
    out = {}
    tag = _tag(header)
    for level in levels:
        t0 = TIMER_START
        stop = t0 + TIMER_RUN
        supply = [(0, 0), (100e-6, level), (stop, level)]
        lo = [(0, 0), (100e-6, level), (t0, level), (t0 + 10e-9, 0)]
        text = "\n".join([
            "* por_timer, the wait Schmitt and por_outbuf after `lo` falls, VDD held",
            f".include {header}",
            f".include {corner.netlist}",
            f"Vsupply supply 0 {pwl(supply)}",
            "Rsupply supply VDD 1",
            "Cdecouple VDD 0 100n",
            REFERENCE.format(vdd="VDD", pb="PB", nb="NB", refok="REFOK"),
            "Xstack VDD 0 PB NB 0 0 0 0 0 0 yb por_vstack",
            f"Vlo lo 0 {pwl(lo)}",
            "Xtimer VDD 0 PB lo wt cap tc por_timer",
            "Xwait VDD 0 tc wt por_schmitt",
            "Xdrive VDD 0 wt lo RST DET por_outbuf",
            *[f"Cw{net} {net} 0 5f" for net in ("PB", "NB", "REFOK", "yb", "lo", "cap", "tc", "wt")],
            "Crst RST 0 1p",
            "Cdet DET 0 50f",
            f".save v(VDD) v(cap) v(wt) v(RST) {COPY}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {TIMER_STEP:g} {stop:.6g} 0 {TIMER_STEP:g}",
            f"let icopy = abs({COPY})",
            "wrdata timer.txt v(vdd) v(cap) v(wt) v(rst) icopy",
            ".endc",
            ".end",
        ]) + "\n"
        folder, _ = _run(corner, f"timer_{tag}_{level:g}", text)
        data = read_wrdata(os.path.join(folder, "timer.txt"), ["v(vdd)", "v(cap)", "v(wt)", "v(rst)", "icopy"])
        t, vdd, cap = data["time"], data["v(vdd)"], data["v(cap)"]
        try:
            t_trip = measure.first_crossing(t, data["v(wt)"] - vdd / 2, 0.0, rising=False, start=t0)
            t_rst = measure.first_crossing(t, data["v(rst)"] - vdd / 2, 0.0, rising=False, start=t0)
            charge = measure.average(t, data["icopy"], t0, t_trip) * (t_trip - t0)
        except measure.MeasureError as error:
            raise SpiceError(f"timer at {level} V: {error}") from None
        v_start = float(np.interp(t0, t, cap))
        v_trip = float(np.interp(t_trip, t, cap))
        if not v_trip - v_start > 0.1 or not charge > 0:
            raise SpiceError(f"timer at {level} V: cap went from {v_start} to {v_trip} V with {charge} C")
        out[level] = {"t_charge": t_trip - t0, "charge": charge, "v_start": v_start, "v_trip": v_trip,
                      "t_release": t_rst - t0}
    return out


def transistors(corner, codes):
    """the whole macro on a 1 ms ramp from 0 to 1.98 V at the corner: DET's rising threshold"""
    supply = [(0, 0), (RAMP_TIME, RAMP_TOP), (RAMP_TIME + 50e-6, RAMP_TOP)]
    out = {}
    for code in codes:
        text, _ = deck(corner, corner.header, supply, code=code)
        text = text[:text.rindex(".end\n")] + "\n".join([
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran 0.5u {RAMP_TIME + 50e-6:.6g} 0 0.5u",
            "wrdata ramp.txt v(vdd) v(det)",
            ".endc",
            ".end",
        ]) + "\n"
        folder, _ = _run(corner, f"macro_code{code}", text)
        data = read_wrdata(os.path.join(folder, "ramp.txt"), ["v(vdd)", "v(det)"])
        t, vdd, det = data["time"], data["v(vdd)"], data["v(det)"]
        try:
            start = measure.first_crossing(t, vdd, measure.VDD_MIN, rising=True)
            out[code] = measure.threshold(t, vdd, det, rising=True, start=start)
        except measure.MeasureError as error:
            raise SpiceError(f"macro at code {code}: {error}") from None
    return out
