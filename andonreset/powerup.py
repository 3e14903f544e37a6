import sys

from andonreset import measure
from andonreset.bench import Corner, deck, keep_wave, seconds, show, tran, trimmed, write
from andonreset.spice import SpiceError

SETTLE = 500e-6
WINDOW = 100e-6
AFTER = 1.5e-3


def main():
    corner = Corner()
    tramp = seconds(corner.param("tramp", "1m"))
    session, code, _, vrise, vfall = trimmed(corner)

    # the power-up ramp, run 1.5 ms past its end
    stop = tramp + AFTER
    supply = [(0, 0), (tramp, corner.vdd), (stop, corner.vdd)]
    text, blocks = deck(corner, corner.header, supply, code=code,
                        save=("v(VDD)", "v(DET)", "v(RST)", "i(Vpin)"), shares=True)
    session.load(write(corner, "powerup.sp", text))
    t = tran(session, stop, min(tramp / 20, 1e-6))
    vdd, det, rst = session.vector("vdd"), session.vector("det"), session.vector("rst")
    keep_wave(corner, "powerup", {"time": t, "vdd": vdd, "det": det, "rst": rst})
    figures = measure.powerup(t, vdd, rst, vrise)
    release = figures["release"]
    if stop < release + 1e-3:
        raise SpiceError(f"run ends {stop * 1e6:.0f} us, less than 1 ms past the release at {release * 1e6:.0f} us")

    # quiescent current after both the ramp and the release have settled
    t0 = max(tramp, release) + SETTLE
    iq = measure.iq_ua(t, session.vector("i(vpin)"), t0, t0 + WINDOW)
    # a block that only leaks can show a few pA either way
    shares = {name: 1e6 * measure.average(t, session.vector(f"i(v.xmacro.vshare_{name})"), t0, t0 + WINDOW)
              for name in blocks}
    session.close()
    if abs(sum(shares.values()) - iq) > 0.02 * iq + 1e-3:
        raise SpiceError(f"block currents add to {sum(shares.values())} uA, not {iq} uA")

    show("code", code)
    show("vrise_v", vrise)
    for name in ("hold_min_pct", "rst_edges", "delay_us", "ok"):
        show(name, figures[name])
    show("iq_ua", iq)
    for name, value in shares.items():
        show(f"iq_{name}_ua", value)
    show("det_early", measure.det_early(t, vdd, det, vfall))


if __name__ == "__main__":
    sys.exit(main())
