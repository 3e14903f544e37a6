# command bench model: block simulations at the corner, the model fitted to them, and the macro beside it
import os
import sys
import time

from andonreset.bench import RAMP_TIME, RAMP_TOP, Corner, show
from andonreset.measure import MeasureError
from andonreset.spice import SpiceError
from model import blocks, parameters
from model import threshold as th
from model.fit import FitError

CODES = (0, 8, 15)
SLOPE = RAMP_TOP / RAMP_TIME


def describe(d):
    st, s, tr, lg, tm = d.stack, d.string, d.trip, d.lag, d.timer
    lines = [
        f"V_GS: V_0 {st.v_0:.4f} V, m_0 {st.m_0 * 1e3:.2f} mV, m_1 {st.m_1 * 1e3:.2f} mV/V, "
        f"gamma {st.gamma:.4f} V^0.5, phi {st.phi:.4f} V (I_0 {th.I_0 * 1e9:g} nA, N = {th.N})",
        "R: base " + ", ".join(f"{getattr(s, k) / 1e3:.2f}" for k in ("r_base", "r_trim3", "r_trim2", "r_trim1",
                                                                    "r_trim0", "r_h"))
        + " kohm (base, TRIM3, TRIM2, TRIM1, TRIM0, hysteresis)",
        "R_on: " + ", ".join(f"{getattr(s, k):.0f}" for k in ("r_on3", "r_on2", "r_on1", "r_on0", "r_onh"))
        + " ohm (TRIM3 to TRIM0, hysteresis)",
        f"I_t: {tr.i_t0 * 1e9:.2f} nA at {tr.v_t0:.4f} V, lambda {tr.lam * 100:.2f} %/V",
    ]
    if lg:
        lines.append(f"ramp term: Q_c {lg.q_rise * 1e15:.2f} fC, t_c {lg.t_rise * 1e6:.3f} us rising; "
                     f"{lg.q_fall * 1e15:.2f} fC, {lg.t_fall * 1e6:.3f} us falling")
    if tm:
        lines.append(f"timer: C {tm.c * 1e12:.3f} pF, I_charge {tm.i_charge0 * 1e9:.2f} nA at {tm.v_c0:g} V "
                     f"(kappa {tm.kappa * 100:.2f} %/V), V_th {tm.v_th0:.4f} V (mu {tm.mu:.3f}), "
                     f"t_lat {tm.t_lat * 1e9:.1f} ns")
    return lines


def main():
    started = time.time()
    corner = Corner()
    die, notes = parameters.extract(corner, corner.temp)
    macro = blocks.transistors(corner, CODES)
    print(f"model at {os.environ.get('SIGNOFF_CORNER', '?')}, {corner.temp:g} C, parameters from block simulations:")
    for line in describe(die):
        print("  " + line)
    rise, fall = notes["lag_fit_mv"]
    print(f"  fits: V_GS within {notes['vgs_fit_mv']:.2f} mV; ramp term within {rise:.2f} mV rising, "
          f"{fall:.2f} mV falling")

    errors = []
    for code in CODES:
        held = th.v_held(code, die)
        model = th.v_rise(code, die, SLOPE)
        errors.append(abs(model - macro[code]) * 1e3)
        print(f"code {code}: model {held:.4f} V held, {model:.4f} V on the 1 ms ramp; "
              f"transistors {macro[code]:.4f} V; difference {(model - macro[code]) * 1e3:+.2f} mV")
    levels = [th.v_held(code, die) for code in range(16)]
    steps = [1e3 * (b - a) for a, b in zip(levels, levels[1:])]
    print("model held thresholds, codes 0 to 15: " + " ".join(f"{v:.4f}" for v in levels))

    show("vrise_err_mv", max(errors))
    for code in CODES:
        show(f"vheld_code{code}_v", th.v_held(code, die))
    for code in CODES:
        show(f"vrise_model_code{code}_v", th.v_rise(code, die, SLOPE))
        show(f"vrise_macro_code{code}_v", macro[code])
    show("model_step_max_mv", max(steps))
    show("model_step_min_mv", min(steps))
    show("model_hyst_code8_mv", 1e3 * (th.v_rise(8, die, SLOPE) - th.v_fall(8, die, SLOPE)))
    release, delay = th.release(8, die, SLOPE, RAMP_TOP)
    show("model_delay_after_held_code8_1ms_us", delay * 1e6)

    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "temp": corner.temp, "die": parameters.to_dict(die),
              "notes": notes, "macro": {str(code): v for code, v in macro.items()}}
    parameters.save(os.path.join(corner.folder, "model.json"), record)
    print(f"bench took {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, MeasureError, FitError, th.ModelError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
