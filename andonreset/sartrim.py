import os
import subprocess
import sys

from andonreset.bench import (BITS, ROOT, SEARCH_RAMP, SEARCH_SETTLE, SEARCH_STEP, SEARCH_TEMP, SEARCH_VDD,
                              TOP, Corner, pwl, search, show, write)
from andonreset.spice import Session, SpiceError, read_wrdata, run_batch

RTL = os.path.join(ROOT, "rtl", "por_trim_sar.sv")
CLOCK = 1e-6
RESET_RELEASE = SEARCH_RAMP + SEARCH_SETTLE
# four trials of REARM 10 cycles, wait 41, decide 1, with room to spare
TRIALS_END = RESET_RELEASE + 4 * 52 * CLOCK
STOP = TRIALS_END + 10 * CLOCK
OUTPUTS = ("t3", "t2", "t1", "t0", "rearm", "done")


def compile_rtl(folder):
    vvp = os.path.join(folder, "por_trim_sar.vvp")
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", vvp, RTL], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SpiceError(f"iverilog: {error}") from error
    if done.returncode != 0 or not os.path.isfile(vvp):
        raise SpiceError("iverilog failed: " + done.stdout.decode(errors="replace")[-500:])
    return vvp


def controller_deck(corner, vvp, data):
    # the tester: VDD held at 1.475 V behind its source, a 1 MHz clock, reset released once VDD has
    # settled; por_trim_sar drives TRIM and REARM through 1 kohm from drivers on the held supply
    lines = [
        "* production trim: por_trim_sar in Icarus acting on the macro",
        f".include {corner.header_at(SEARCH_TEMP)}",
        f".include {corner.netlist}",
        f".include {TOP}",
        f"Vsupply supply 0 {pwl([(0, 0), (SEARCH_RAMP, SEARCH_VDD), (STOP, SEARCH_VDD)])}",
        "Rsupply supply VDD 1",
        "Cdecouple VDD 0 100n",
        "Xmacro VDD 0 TRIM3 TRIM2 TRIM1 TRIM0 REARM DET RST andonreset",
        "Crst RST 0 1p",
        "Cdet DET 0 50f",
        f"Vclk clk 0 pulse(0 1 {CLOCK / 2:g} 10n 10n {CLOCK / 2 - 10e-9:g} {CLOCK:g})",
        f"Vrstn rstn 0 {pwl([(0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + 10e-9, 1)])}",
        # DET read at half the held supply
        f"Bdet detn 0 v = v(DET) / {SEARCH_VDD}",
        "Ain [clk rstn detn] [dclk drstn ddet] tester_in",
        ".model tester_in adc_bridge(in_low=0.45 in_high=0.55)",
        "Adut [dclk drstn ddet] [d3 d2 d1 d0 drearm ddone] null sar",
        f".model sar d_cosim(simulation=\"ivlng\" sim_args=[\"{vvp}\"])",
        "Aout [d3 d2 d1 d0 drearm ddone] [t3 t2 t1 t0 rearm done] tester_out",
        ".model tester_out dac_bridge(out_low=0 out_high=1 t_rise=10n t_fall=10n)",
    ]
    for name, net in zip(BITS + ("REARM",), ("t3", "t2", "t1", "t0", "rearm")):
        lines.append(f"B{name.lower()} {name.lower()}_drive 0 v = v({net}) * v(VDD)")
        lines.append(f"R{name.lower()} {name} {name.lower()}_drive 1k")
    lines += [
        ".control",
        f"tran {SEARCH_STEP:g} {STOP:.9g} 0 {SEARCH_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v(VDD) v(DET) " + " ".join(f"v({net})" for net in OUTPUTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_code(columns):
    # the code the controller holds once done is high; done must rise after four trials
    t = columns["time"]
    done = columns["v(done)"]
    high = done > 0.5
    if not high.any():
        raise SpiceError("the controller never raised done")
    first = t[high.argmax()]
    if first < RESET_RELEASE or first > TRIALS_END:
        raise SpiceError(f"done rose at {first * 1e6:.1f} us, outside {RESET_RELEASE * 1e6:.0f} to "
                         f"{TRIALS_END * 1e6:.0f} us")
    if not high[t >= first].all():
        raise SpiceError("done fell again")
    code = 0
    for net in OUTPUTS[:4]:
        level = columns[f"v({net})"][-1]
        if 0.1 < level < 0.9:
            raise SpiceError(f"{net} ends at {level}, not a logic level")
        code = 2 * code + int(level > 0.5)
    return code


def rearm_pulses(columns):
    # widths of the REARM pulses after reset, in us
    t, level = columns["time"], columns["v(rearm)"] > 0.5
    after = t >= RESET_RELEASE
    t, level = t[after], level[after]
    edges = [k for k in range(1, len(level)) if level[k] != level[k - 1]]
    widths, start = [], RESET_RELEASE if level[0] else None
    for k in edges:
        if level[k]:
            start = t[k]
        elif start is not None:
            widths.append((t[k] - start) * 1e6)
            start = None
    return widths


def main():
    corner = Corner()
    session = Session()
    code_search, held = search(session, corner)
    held.finish()
    session.close()

    vvp = compile_rtl(corner.folder)
    data = os.path.join(corner.folder, "sartrim.data")
    run_batch(write(corner, "sartrim.sp", controller_deck(corner, vvp, data)), corner.folder)
    columns = read_wrdata(data, ["v(VDD)", "v(DET)"] + [f"v({net})" for net in OUTPUTS])
    code_sar = read_code(columns)
    widths = rearm_pulses(columns)
    # the first pulse began during reset, and is counted from the release
    print("controller REARM pulses after reset (us): " + " ".join(f"{w:.2f}" for w in widths))
    for guess, _, above in held.trials:
        print(f"python search trial code {guess}: {'above' if above else 'below'}")
    show("code_search", code_search)
    show("code_sar", code_sar)
    show("sar_code_diff", abs(code_sar - code_search))


if __name__ == "__main__":
    sys.exit(main())
