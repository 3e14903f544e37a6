import sys

import numpy as np

from andonreset import measure
from andonreset.bench import Corner, deck, seconds, show, tran, trimmed, write
from andonreset.spice import SpiceError

# a 1 us power-up; after the release VDD falls to 0 V in 1 us, stays there for toff (60 us unless set)
# and returns in 1 us: the hold is read from VDD = 0.9 V on both rising ramps
EDGE = 1e-6
COLLAPSE = 400e-6
AFTER = 450e-6
# supply points every 2 ns along each edge and 200 ns past it, so that the time step resolves RST's
# rise (about 100 ns long near VDD = 0.9 V on a 1 us ramp) and the fall that leaves the nodes' charge
# for the return; 0.5 us steps elsewhere
FINE = 2e-9
FINE_AFTER = 200e-9
STEP = 0.5e-6


def edge(start, v0, v1):
    times = start + np.arange(FINE, EDGE + FINE_AFTER + FINE / 2, FINE)
    return [(float(t), float(v0 + (v1 - v0) * min(1.0, (t - start) / EDGE))) for t in times]


def supply(vdd, toff):
    back = COLLAPSE + EDGE + toff
    points = [(0, 0)] + edge(0.0, 0, vdd) + [(COLLAPSE, vdd)] + edge(COLLAPSE, vdd, 0) + [(back, 0)]
    points += edge(back, 0, vdd)
    return points, back, back + EDGE + AFTER


def phase(t, vdd, rst, vrise, start, stop):
    # one rising ramp as the power-up bench reads it, and RST/VDD at the 0.9 V crossing itself
    keep = (t >= start) & (t <= stop)
    t, vdd, rst = t[keep], vdd[keep], rst[keep]
    figures = measure.powerup(t, vdd, rst, vrise)
    figures["at_0v9_pct"] = 100 * float(np.interp(figures["on"], t, rst)) / measure.VDD_MIN
    return figures


def main():
    corner = Corner()
    toff = seconds(corner.param("toff", "60u"))
    session, code, _, vrise, _ = trimmed(corner)
    points, back, stop = supply(corner.vdd, toff)
    text, _ = deck(corner, corner.header, points, code=code, save=("v(VDD)", "v(RST)"))
    session.load(write(corner, "collapse.sp", text))
    t = tran(session, stop, STEP)
    vdd, rst = session.vector("vdd"), session.vector("rst")
    session.close()

    first = phase(t, vdd, rst, vrise, 0.0, COLLAPSE)
    if first["release"] > COLLAPSE - 50e-6:
        raise SpiceError(f"first release at {first['release'] * 1e6:.1f} us, too near the collapse")
    again = phase(t, vdd, rst, vrise, back, stop)
    if stop < again["release"] + 200e-6:
        raise SpiceError(f"run ends less than 200 us past the release at {again['release'] * 1e6:.1f} us")

    show("code", code)
    show("vrise_v", vrise)
    for name, figures in (("first", first), ("return", again)):
        show(f"{name}_hold_pct", figures["hold_min_pct"])
        show(f"{name}_at_0v9_pct", figures["at_0v9_pct"])
        show(f"{name}_edges", figures["rst_edges"])
        show(f"{name}_delay_us", figures["delay_us"])


if __name__ == "__main__":
    sys.exit(main())
