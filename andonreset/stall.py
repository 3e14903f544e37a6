import sys

from andonreset import measure
from andonreset.bench import Corner, deck, seconds, show, tran, trimmed, write
from andonreset.dips import dip
from andonreset.spice import SpiceError

HOLD = 300e-6
RAMPS = ("3u", "10u", "30u", "100u", "1m")
POWERUP = 1e-3
DIP = 1.5e-3


def levels(vrise, vfall):
    return {"rise15": vrise - 0.015, "rise40": vrise - 0.040, "fall20": vfall + 0.020}


def held_run(session, corner, code, name, supply, stop, step, start=0.0):
    text, _ = deck(corner, corner.header, supply, code=code, save=("v(VDD)", "v(DET)", "v(RST)"))
    session.load(write(corner, f"stall_{name}.sp", text))
    t = tran(session, stop, step)
    found = measure.stall(t, session.vector("vdd"), session.vector("rst"), session.vector("det"), start)
    print(f"{name}: hold {found['hold_min_pct']:.4g} %, RST edges {found['rst_edges']}, "
          f"DET edges {found['det_edges']}", flush=True)
    return found


def main():
    corner = Corner()
    ramps = corner.param("tramp", "")
    ramps = ramps.split(",") if ramps else list(RAMPS)
    session, code, _, vrise, vfall = trimmed(corner)
    targets = levels(vrise, vfall)
    if not targets["fall20"] < targets["rise40"] < targets["rise15"]:
        raise SpiceError(f"levels out of order: {targets}")

    # fast ramps that stop short of the rising threshold, then a held supply
    cases = []
    for ramp in ramps:
        tramp = seconds(ramp)
        for label, level in targets.items():
            stop = tramp + HOLD
            supply = [(0, 0), (tramp, level), (stop, level)]
            cases.append(held_run(session, corner, code, f"{ramp}_{label}", supply, stop,
                                  min(tramp / 20, 0.5e-6)))

    # a released macro, a 0.5 V dip, and a recovery that stops 15 mV short of the threshold
    stop = DIP + 2 * measure.DIP_EDGE + measure.DIP_BOTTOM + HOLD
    supply = [(0, 0), (POWERUP, corner.vdd)] + dip(DIP, 0.5, corner.vdd)[:-1]
    supply += [(DIP + 2 * measure.DIP_EDGE + measure.DIP_BOTTOM, targets["rise15"]), (stop, targets["rise15"])]
    after = DIP + measure.DIP_EDGE + measure.DIP_BOTTOM
    dipped = held_run(session, corner, code, "dip0v5_rise15", supply, stop, 0.5e-6, start=after)
    session.close()

    show("code", code)
    show("vrise_v", vrise)
    show("vfall_v", vfall)
    show("hold_min_pct", min(case["hold_min_pct"] for case in cases))
    show("rst_edges", sum(case["rst_edges"] for case in cases))
    show("det_edges", sum(case["det_edges"] for case in cases))
    show("dip_hold_min_pct", dipped["hold_min_pct"])
    show("dip_rst_edges", dipped["rst_edges"])
    show("dip_det_edges", dipped["det_edges"])


if __name__ == "__main__":
    sys.exit(main())
