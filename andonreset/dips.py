import sys

import numpy as np

from andonreset import measure
from andonreset.bench import Corner, deck, keep_wave, seconds, show, tran, trimmed, write

POWERUP = 1e-3
DIP1 = 1.5e-3
DIP2 = 2.2e-3
AFTER = 0.5e-3
FIRST = 1.0
SECOND = 0.5


def dip(start, level, vdd, recovery=measure.DIP_EDGE):
    edge, bottom = measure.DIP_EDGE, measure.DIP_BOTTOM
    return [(start, vdd), (start + edge, level), (start + edge + bottom, level),
            (start + edge + bottom + recovery, vdd)]


def main():
    corner = Corner()
    # the second dip's depth; its figures are named for 0.5 V only at 0.5 V
    level = float(corner.param("vdip", SECOND))
    suffix = "0v5" if level == SECOND else "low"
    # the second dip's recovery time: 1 us unless set
    recovery = seconds(corner.param("trec", "1u"))
    session, code, _, vrise, vfall = trimmed(corner)

    stop = DIP2 + measure.DIP_EDGE + measure.DIP_BOTTOM + recovery + AFTER
    supply = [(0, 0), (POWERUP, corner.vdd)] + dip(DIP1, FIRST, corner.vdd)
    supply += dip(DIP2, level, corner.vdd, recovery) + [(stop, corner.vdd)]
    text, _ = deck(corner, corner.header, supply, code=code,
                   save=("v(VDD)", "v(DET)", "v(RST)", "v(xmacro.cap)", "v(xmacro.lo)"))
    session.load(write(corner, "dips.sp", text))
    t = tran(session, stop, 0.5e-6)
    vdd, det, rst = session.vector("vdd"), session.vector("det"), session.vector("rst")
    cap, lo = session.vector("xmacro.cap"), session.vector("xmacro.lo")
    session.close()
    keep_wave(corner, "dips", {"time": t, "vdd": vdd, "det": det, "rst": rst, "cap": cap, "lo": lo})
    figures = measure.dips(t, vdd, rst, vrise, DIP1, DIP2, missing_release="fail")

    # inside the second dip, just before VDD recovers
    end = DIP2 + measure.DIP_EDGE + measure.DIP_BOTTOM
    show("code", code)
    show("vrise_v", vrise)
    show("reasserts", figures["reasserts"])
    show("rst_edges", figures["rst_edges"])
    for name in ("delay_1v0_us", "delay_0v5_us"):
        value = figures[name]
        if not np.isfinite(value):
            print(f"{name}: no release after the dip")
            return 1
    show("delay_1v0_us", figures["delay_1v0_us"])
    show(f"delay_{suffix}_us", figures["delay_0v5_us"])
    show(f"cap_{suffix}_v", float(np.interp(end, t, cap)))
    show(f"lo_{suffix}_v", float(np.interp(end, t, lo)))
    show("det_early", measure.det_early(t, vdd, det, vfall))


if __name__ == "__main__":
    sys.exit(main())
